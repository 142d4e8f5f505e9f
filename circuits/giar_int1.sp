.subckt giar_int1 vdda vssa en vcm rst inp inn vgp vgn x1p x1n
xbias vdda vssa en nb giar_bias
xota vdda vssa nb vcm vgn vgp x1p x1n cm cm giar_ota

* input resistors and integrating capacitors
xrip inp vgp vssa rppd w=1u l=429.2u          ; 111 kohm sets u_ref with c_d
xrin inn vgn vssa rppd w=1u l=429.2u          ; matched to rip
xc1p x1p vgp cap_cmim w=81.6u l=81.6u         ; 10 pf, k1 = c_d/c1 = 0.3
xc1n x1n vgn cap_cmim w=81.6u l=81.6u         ; matched to c1p

* wire to integrator 2, the summer and the comparator side
xwx1p x1p vssa cap_cmim w=5.7u l=5.7u        ; 50 ff estimate
xwx1n x1n vssa cap_cmim w=5.7u l=5.7u        ; 50 ff estimate

* reset, differential
* the switches short the outputs and the virtual grounds across, not each capacitor, because a short
* across each capacitor ties the input common mode to the output and lets the OTA latch with its pair off
xinv rstb rst vdda vssa sg13g2_inv_1         ; drives about 0.1 pf of switch gates
xson x1p rst x1n vssa sg13_lv_nmos w=16u l=0.13u ; about 0.45 kohm at slow, tau near 5 ns on the 10 pf pair
xsop x1p rstb x1n vdda sg13_lv_pmos w=32u l=0.13u ; pmos twice the nmos width
xsgn vgp rst vgn vssa sg13_lv_nmos w=16u l=0.13u ; same as the output switch
xsgp vgp rstb vgn vdda sg13_lv_pmos w=32u l=0.13u ; same as the output switch
.ends
