.subckt giar_int2 vdda vssa en vcm rst x1p x1n x2p x2n
xbias vdda vssa en nb giar_bias
* lighter load than integrator 1, so 0.6 of its pair current, half its sink and a 2.5 pf miller capacitor
xota vdda vssa nb vcm vgn vgp x2p x2n cm cm giar_ota nt=6 nf=1 nc=3 ns=4 n5=2 cw=40.8u rl=30u

* input resistors and integrating capacitors
xr2p x1p vgp vssa rppd w=1u l=1206.9u         ; 312 kohm with c2 gives k2 = 0.4
xr2n x1n vgn vssa rppd w=1u l=1206.9u         ; matched to r2p
xc2p x2p vgp cap_cmim w=51.58u l=51.58u       ; 4 pf
xc2n x2n vgn cap_cmim w=51.58u l=51.58u       ; matched to c2p

* wire to the summer and the residue sampler
xwx2p x2p vssa cap_cmim w=5.7u l=5.7u        ; 50 ff estimate
xwx2n x2n vssa cap_cmim w=5.7u l=5.7u        ; 50 ff estimate

* reset, differential
* the switches short the outputs and the virtual grounds across, not each capacitor, because a short
* across each capacitor ties the input common mode to the output and lets the OTA latch with its pair off
xinv rstb rst vdda vssa sg13g2_inv_1         ; drives about 0.1 pf of switch gates
xson x2p rst x2n vssa sg13_lv_nmos w=8u l=0.13u ; about 0.9 kohm at slow, tau near 4 ns on the 4 pf pair
xsop x2p rstb x2n vdda sg13_lv_pmos w=16u l=0.13u ; pmos twice the nmos width
xsgn vgp rst vgn vssa sg13_lv_nmos w=8u l=0.13u ; same as the output switch
xsgp vgp rstb vgn vdda sg13_lv_pmos w=16u l=0.13u ; same as the output switch
.ends
