.subckt giar_cmp vdda vssa clk inp inn x1p x1n x2p x2n out

* passive summer, conductances 1.5 : 3 : 2 (x1 crossed)
xsumpu inp yp vssa rppd w=0.5u l=787.4u ; 400 kohm
xsumpx1 x1n yp vssa rppd w=0.5u l=377.3u ; 192 kohm, a1 = 3.13 against the input branch
xsumpx2 x2p yp vssa rppd w=0.5u l=484.1u ; 246 kohm, a2 = 2.44
xsumnu inn yn vssa rppd w=0.5u l=787.4u ; matched to xsumpu
xsumnx1 x1p yn vssa rppd w=0.5u l=377.3u ; matched to xsumpx1
xsumnx2 x2n yn vssa rppd w=0.5u l=484.1u ; matched to xsumpx2
xsumcp yp vssa cap_cmim w=5.8u l=5.8u ; 50 fF absorbs kickback, 4.2 ns with the 85 kohm summer
xsumcn yn vssa cap_cmim w=5.8u l=5.8u ; matched to xsumcp

* strobe
xclkb clkb clk vdda vssa sg13g2_inv_2

* tail and input pair, side a takes yn
xtail tail clkb vdda vdda sg13_lv_pmos w=4u l=0.13u ; strong tail, the pair sits only 0.63 V below vdda at slow; kit computes as, ad, ps, pd
xinpa xa yn tail vdda sg13_lv_pmos w=4u l=0.2u ; wide for speed at 0.45 V common mode, 0.8 um2
xinpb xb yp tail vdda sg13_lv_pmos w=4u l=0.2u ; matched to xinpa

* regenerative latch
xlpa oa ob xa vdda sg13_lv_pmos w=2u l=0.13u ; fast regeneration
xlpb ob oa xb vdda sg13_lv_pmos w=2u l=0.13u ; matched to xlpa
xlna oa ob vssa vssa sg13_lv_nmos w=1u l=0.13u ; fast regeneration
xlnb ob oa vssa vssa sg13_lv_nmos w=1u l=0.13u ; matched to xlna

* precharge to ground while clk is low
xrsa xa clkb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ; clears the internal node within a few ns
xrsb xb clkb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ; matched to xrsa
xroa oa clkb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ; clears the output within a few ns
xrob ob clkb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ; matched to xroa

* set-reset latch holds the decision between strobes
xnorq out ob outb vdda vssa sg13g2_nor2_1
xnorb outb oa out vdda vssa sg13g2_nor2_1
.ends
