.subckt giar_flash vdda vssa vref clk rp rn vmid th0 th1 th2 th3 th4 th5 th6

xladder vref vssa rm3 rm2 rm1 vmid rp1 rp2 rp3 giar_flash_ladder

* strobe, reference switches open one gate delay before the tails turn on
xinvref refclkb clk vdda vssa sg13g2_inv_2
xbufcmp strobe clk vdda vssa sg13g2_buf_2

* references held during the strobe
* Each held tap carries 180 fF per comparator gate, as the residue does (1.26 pF over seven
* gates), so kickback moves residue and references alike and the trip stays at the ladder value.
xswm3 rm3 refclkb hm3 vssa sg13_lv_nmos w=1u l=0.13u ; weak at slow near the 0.42 V tap, settles within the 250 ns low phase; kit computes as, ad, ps, pd
xswm2 rm2 refclkb hm2 vssa sg13_lv_nmos w=1u l=0.13u ; as xswm3
xswm1 rm1 refclkb hm1 vssa sg13_lv_nmos w=1u l=0.13u ; as xswm3
xswmid vmid refclkb hmid vssa sg13_lv_nmos w=1u l=0.13u ; as xswm3
xswp1 rp1 refclkb hp1 vssa sg13_lv_nmos w=1u l=0.13u ; as xswm3
xswp2 rp2 refclkb hp2 vssa sg13_lv_nmos w=1u l=0.13u ; as xswm3
xswp3 rp3 refclkb hp3 vssa sg13_lv_nmos w=1u l=0.13u ; as xswm3
xcm3 hm3 vssa cap_cmim w=15.5u l=15.5u ; 360 fF for two gates
xcm2 hm2 vssa cap_cmim w=15.5u l=15.5u ; as xcm3
xcm1 hm1 vssa cap_cmim w=15.5u l=15.5u ; as xcm3
xcmid hmid vssa cap_cmim w=15.5u l=15.5u ; as xcm3
xcp1 hp1 vssa cap_cmim w=15.5u l=15.5u ; as xcm3
xcp2 hp2 vssa cap_cmim w=15.5u l=15.5u ; as xcm3
xcp3 hp3 vssa cap_cmim w=15.5u l=15.5u ; as xcm3

* mid-tap decoupling against the sampler's common-mode charge
xvmid vmid vssa cap_cmim w=26u l=26u ; 1 pF, 34 ns with the 34 kohm tap

* residue wiring along the comparator row
xwirep rp vssa cap_cmim w=4u l=4u ; wire estimate, 24 fF for the run past seven comparators
xwiren rn vssa cap_cmim w=4u l=4u ; wire estimate, matched to xwirep

* comparators, th0 lowest
xcmp0 vdda vssa strobe rp rn hm3 hp3 th0 giar_flash_cmp
xcmp1 vdda vssa strobe rp rn hm2 hp2 th1 giar_flash_cmp
xcmp2 vdda vssa strobe rp rn hm1 hp1 th2 giar_flash_cmp
xcmp3 vdda vssa strobe rp rn hmid hmid th3 giar_flash_cmp
xcmp4 vdda vssa strobe rp rn hp1 hm1 th4 giar_flash_cmp
xcmp5 vdda vssa strobe rp rn hp2 hm2 th5 giar_flash_cmp
xcmp6 vdda vssa strobe rp rn hp3 hm3 th6 giar_flash_cmp
.ends
