.subckt giar_dac vdda vssa vref clk den pol vgp vgn
* phases
xiclk clkb clk vdda vssa sg13g2_inv_1
xireq reqb den clkb vdda vssa sg13g2_nand2_1

* non-overlap, each phase waits for the other's driver
xnor1 p1 clkb p2d vdda vssa sg13g2_nor2_1
xnor2 p2 reqb p1d vdda vssa sg13g2_nor2_1
xd1a p1b p1 vdda vssa sg13g2_inv_2
xd1b p1d p1b vdda vssa sg13g2_inv_2
xd2a p2b p2 vdda vssa sg13g2_inv_1
xd2b p2d p2b vdda vssa sg13g2_inv_1

* switch drivers
xipol polb pol vdda vssa sg13g2_inv_1
xnsp spb p2d pol vdda vssa sg13g2_nand2_1
xisp sp spb vdda vssa sg13g2_inv_2
xnsn snb p2d polb vdda vssa sg13g2_nand2_1
xisn sn snb vdda vssa sg13g2_inv_2

* dac capacitor and r_d
xcd ca cb cap_cmim w=44.66u l=44.66u          ; 3 pf, u_ref = 2 r_in c_d vref / t
xrda ca a vssa rppd w=2u l=14.8u               ; 2 kohm each side, slows the discharge jump on the virtual grounds
xrdb cb b vssa rppd w=2u l=14.8u               ; matched to rda

* charge to vref while clk is high
xsan a p1d vref vssa sg13_lv_nmos w=10u l=0.13u  ; about 2 kohm at 0.5 V and slow, c_d settles in 20 time constants
xsap a p1b vref vdda sg13_lv_pmos w=10u l=0.13u  ; equal width, the pmos carries little at 0.5 V
xsbn b p1d vssa vssa sg13_lv_nmos w=10u l=0.13u  ; full gate drive at vssa

* discharge, pol high puts the vssa plate on vgp
xspbn b sp vgp vssa sg13_lv_nmos w=10u l=0.13u   ; about 0.9 kohm near vcm at slow, part of r_d
xspbp b spb vgp vdda sg13_lv_pmos w=10u l=0.13u   ; same for every discharge switch
xspan a sp vgn vssa sg13_lv_nmos w=10u l=0.13u
xspap a spb vgn vdda sg13_lv_pmos w=10u l=0.13u
xsnan a sn vgp vssa sg13_lv_nmos w=10u l=0.13u
xsnap a snb vgp vdda sg13_lv_pmos w=10u l=0.13u
xsnbn b sn vgn vssa sg13_lv_nmos w=10u l=0.13u
xsnbp b snb vgn vdda sg13_lv_pmos w=10u l=0.13u
.ends
