.subckt giar_int2 vdda vssa en vcm rst x1p x1n x2p x2n
xbias vdda vssa en nb giar_bias
* lighter load than integrator 1, so 0.8 of its pair current, half its sink and a 2.5 pf miller capacitor.
* Four units a side put the cascodes at the density of their bias diode, which they need at ff, 1.08 V
* and 85 C, and two fixed load units against two cmfb units keep the cmfb pair near balance.
xota vdda vssa nb vcm vgn vgp x2p x2n cm cm rstx rstn giar_ota nt=8 nf=2 nc=2 ns=4 n5=2 cw=40.8u rl=30u

* input resistors and integrating capacitors
xr2p x1p vgp vssa rppd w=1u l=1042.1u         ; 269 kohm with c2 gives k2 = 0.464
xr2n x1n vgn vssa rppd w=1u l=1042.1u         ; matched to r2p
xc2p x2p vgp cap_cmim w=51.58u l=51.58u       ; 4 pf
xc2n x2n vgn cap_cmim w=51.58u l=51.58u       ; matched to c2p

* wire to the summer and the residue sampler
xwx2p x2p vssa cap_cmim w=5.7u l=5.7u        ; 50 ff estimate
xwx2n x2n vssa cap_cmim w=5.7u l=5.7u        ; 50 ff estimate

* reset, differential
* the switches short the outputs and the virtual grounds across, not each capacitor, because a short
* across each capacitor ties the input common mode to the output and lets the OTA latch with its pair off
xirst rstn rst hold vdda vssa sg13g2_nor2_1   ; reset while held
xinv rstx rstn vdda vssa sg13g2_inv_1        ; drives about 0.1 pf of switch gates
xson x2p rstx x2n vssa sg13_lv_nmos w=8u l=0.13u ; about 0.9 kohm at slow, tau near 4 ns on the 4 pf pair
xsop x2p rstn x2n vdda sg13_lv_pmos w=16u l=0.13u ; pmos twice the nmos width
xsgn vgp rstx vgn vssa sg13_lv_nmos w=8u l=0.13u ; same as the output switch
xsgp vgp rstn vgn vdda sg13_lv_pmos w=16u l=0.13u ; same as the output switch

* common-mode pin
* while held the virtual grounds are tied to vcm and the reset switches are closed, so the ota biases
* settle with the input common mode in range and the integrating capacitors keep no common-mode
* charge. Started otherwise, the outputs overshoot, the virtual grounds follow through c1, and the
* input pair turns off once they fall about 0.1 V below vcm, which the loop through c1 then holds.
* The pin is not used in reset because c1 on the outputs costs 12 deg of cmfb margin at fast
xhpn vgp hold vcm vssa sg13_lv_nmos w=4u l=0.13u ; near zero volts across in operation, so no leakage into the virtual ground
xhpp vgp holdb vcm vdda sg13_lv_pmos w=8u l=0.13u ; pmos twice the nmos width
xhnn vgn hold vcm vssa sg13_lv_nmos w=4u l=0.13u ; matched to hpn
xhnp vgn holdb vcm vdda sg13_lv_pmos w=8u l=0.13u ; matched to hpp

* start-up hold, ends about 1 us after en rises, once the ota biases have settled
xrh en enr vssa rppd w=1u l=1934u             ; 500 kohm
xch enr vssa cap_cmim w=44.66u l=44.66u       ; 3 pf
xih hold enr vdda vssa sg13g2_inv_1           ; slow input only at enable
xihb holdb hold vdda vssa sg13g2_inv_1
.ends
