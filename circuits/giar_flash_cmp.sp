.subckt giar_flash_cmp vdda vssa clk inp inn refp refn out

* strobe
xclkb clkb clk vdda vssa sg13g2_inv_2

* tail and input pairs, side a takes inn and refp
xtail tail clkb vdda vdda sg13_lv_pmos w=0.5u l=1u ; weak tail ramps the pairs on over a few ns, so kickback is quasi-static; kit computes as, ad, ps, pd
xresa xa inn tail vdda sg13_lv_pmos w=5u l=0.4u ; 2 um2 per device, so the offset sigma keeps margin to 8 mV after extraction
xresb xb inp tail vdda sg13_lv_pmos w=5u l=0.4u ; matched to xresa
xrefa xa refp tail vdda sg13_lv_pmos w=5u l=0.4u ; reference pair equal to the residue pair so that the trip is exact at equal common mode
xrefb xb refn tail vdda sg13_lv_pmos w=5u l=0.4u ; matched to xrefa

* regenerative latch
xlpa oa ob xa vdda sg13_lv_pmos w=1u l=0.13u ; fast regeneration
xlpb ob oa xb vdda sg13_lv_pmos w=1u l=0.13u ; matched to xlpa
xlna oa ob vssa vssa sg13_lv_nmos w=0.5u l=0.13u ; fast regeneration
xlnb ob oa vssa vssa sg13_lv_nmos w=0.5u l=0.13u ; matched to xlna

* precharge to ground while clk is low
xrstail tail clkb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ; holds the pairs off in precharge, so their gate load on the held residue is the same at every corner
xrsa xa clkb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ; minimum, clears the internal node within the low phase
xrsb xb clkb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ; matched to xrsa
xroa oa clkb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ; minimum, small load on the output
xrob ob clkb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ; matched to xroa

* set-reset latch holds the decision through the precharge
xnorq out ob outb vdda vssa sg13g2_nor2_1
xnorb outb oa out vdda vssa sg13g2_nor2_1
.ends
