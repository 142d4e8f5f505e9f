.subckt giar_int1 vdda vssa en vcm rst inp inn vgp vgn x1p x1n
xbias vdda vssa en nb giar_bias
* The output common mode reaches the input pair through c1 and the virtual grounds, a positive loop
* that turns the cmfb loop's phase by 180 deg while its gain is still high. A 0.38 pf lead across
* each sense resistor (csw) puts its zero near 1.4 MHz, under the cmfb crossover at 1.8 to 3.2 MHz.
xota vdda vssa nb vcm vgn vgp x1p x1n cm cm rstx rstn giar_ota ns=16 n5=8 cw=33.5u rl=13.3u csw=16u ; output stage doubled and miller cap cut so the dac discharge settles within the cycle at slow, 58 deg at fast

* input resistors and integrating capacitors
xrip inp vgp vssa rppd w=1u l=419.6u          ; u_ref with c_d: r_in c_d at tt matches the design coefficients, 2.3% under 429 um
xrin inn vgn vssa rppd w=1u l=419.6u          ; matched to rip
xc1p x1p vgp cap_cmim w=81.6u l=81.6u         ; 10 pf, k1 = c_d/c1 = 0.3
xc1n x1n vgn cap_cmim w=81.6u l=81.6u         ; matched to c1p
xcvg vgp vgn cap_cmim w=44.72u l=44.72u       ; 3 pf across the virtual grounds takes the dac's first charge, x1 jumps less

* wire to integrator 2, the summer and the comparator side
xwx1p x1p vssa cap_cmim w=5.7u l=5.7u        ; 50 ff estimate
xwx1n x1n vssa cap_cmim w=5.7u l=5.7u        ; 50 ff estimate

* reset, differential
* the switches short the outputs and the virtual grounds across, not each capacitor, because a short
* across each capacitor ties the input common mode to the output and lets the OTA latch with its pair off
xirst rstn rst hold vdda vssa sg13g2_nor2_1   ; reset while held
xinv rstx rstn vdda vssa sg13g2_inv_1        ; drives about 0.1 pf of switch gates
xson x1p rstx x1n vssa sg13_lv_nmos w=16u l=0.13u ; about 0.45 kohm at slow, tau near 5 ns on the 10 pf pair
xsop x1p rstn x1n vdda sg13_lv_pmos w=32u l=0.13u ; pmos twice the nmos width
xsgn vgp rstx vgn vssa sg13_lv_nmos w=16u l=0.13u ; same as the output switch
xsgp vgp rstn vgn vdda sg13_lv_pmos w=32u l=0.13u ; same as the output switch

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
