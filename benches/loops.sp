giar loop gains of both integrators

* Each state is a copy of the macro's analog loop wired as giar_adc wires it: both integrators, the
* dac, the loop comparator with its summer, the residue sampler and the flash, with the clocks parked.
* The integrators are bench copies whose ota pins are brought out, so that each loop can be cut at
* the ota input gates (differential) or between cms and cmg (common mode) while every other loop
* stays closed. Each cut is measured by a voltage and then a current injection, one ac run each, and
* the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2).

.include ../circuits/giar_flash.sp

.param vcm=0.45 vref=0.5

vdd vdda 0 {vdd}
vlo lo 0 0

* injection controls, one at a time set to 1 for its ac run
* d: differential at the gates, c: common mode at cmg; 1 and 2: the ota; v and i: the injection
vd1v d1v 0 dc 0 ac 0
vd1i d1i 0 dc 0 ac 0
vd2v d2v 0 dc 0 ac 0
vd2i d2i 0 dc 0 ac 0
vc1v c1v 0 dc 0 ac 0
vc1i c1i 0 dc 0 ac 0
vc2v c2v 0 dc 0 ac 0
vc2i c2i 0 dc 0 ac 0

* The integrators have no dc path from output to input, and leakage at fast moves an open one to a
* rail. A servo across each integrating capacitor nulls its differential voltage at dc: it acts on
* the differential mode alone like a 1 kH choke, which resonates with the capacitor below 3 kHz,
* under the sweep. A common-mode path there would let the ota latch with its input pair off.
.subckt dmdc xp xn gp gn lo
bsense lo s i = 1u*(v(xp,gp) - v(xn,gn))
csense s lo 1n
rsense s lo 1g
bfeedp lo gp i = 1u*v(s)
bfeedn lo gn i = -1u*v(s)
.ends

.subckt int1cut vdda vssa en vcm rst inp inn vgp vgn x1p x1n gp gn cms cmg
xbias vdda vssa en nb giar_bias
xota vdda vssa nb vcm gp gn x1p x1n cms cmg rstx rstn giar_ota ns=16 n5=8 cw=33.5u rl=13.3u csw=16u
xrip inp vgp vssa rppd w=1u l=419.6u
xrin inn vgn vssa rppd w=1u l=419.6u
xc1p x1p vgp cap_cmim w=81.6u l=81.6u
xc1n x1n vgn cap_cmim w=81.6u l=81.6u
xcvg vgp vgn cap_cmim w=44.72u l=44.72u
xdc x1p x1n vgp vgn vssa dmdc
xwx1p x1p vssa cap_cmim w=5.7u l=5.7u
xwx1n x1n vssa cap_cmim w=5.7u l=5.7u
xirst rstn rst hold vdda vssa sg13g2_nor2_1
xinv rstx rstn vdda vssa sg13g2_inv_1
xson x1p rstx x1n vssa sg13_lv_nmos w=16u l=0.13u
xsop x1p rstn x1n vdda sg13_lv_pmos w=32u l=0.13u
xsgn vgp rstx vgn vssa sg13_lv_nmos w=16u l=0.13u
xsgp vgp rstn vgn vdda sg13_lv_pmos w=32u l=0.13u
xhpn vgp hold vcm vssa sg13_lv_nmos w=4u l=0.13u
xhpp vgp holdb vcm vdda sg13_lv_pmos w=8u l=0.13u
xhnn vgn hold vcm vssa sg13_lv_nmos w=4u l=0.13u
xhnp vgn holdb vcm vdda sg13_lv_pmos w=8u l=0.13u
xrh en enr vssa rppd w=1u l=1934u
xch enr vssa cap_cmim w=44.66u l=44.66u
xih hold enr vdda vssa sg13g2_inv_1
xihb holdb hold vdda vssa sg13g2_inv_1
.ends

.subckt int2cut vdda vssa en vcm rst x1p x1n vgp vgn x2p x2n gp gn cms cmg
xbias vdda vssa en nb giar_bias
xota vdda vssa nb vcm gp gn x2p x2n cms cmg rstx rstn giar_ota nt=8 nf=2 nc=2 ns=4 n5=2 cw=40.8u rl=30u
xr2p x1p vgp vssa rppd w=1u l=1042.1u
xr2n x1n vgn vssa rppd w=1u l=1042.1u
xc2p x2p vgp cap_cmim w=51.58u l=51.58u
xc2n x2n vgn cap_cmim w=51.58u l=51.58u
xdc x2p x2n vgp vgn vssa dmdc
xwx2p x2p vssa cap_cmim w=5.7u l=5.7u
xwx2n x2n vssa cap_cmim w=5.7u l=5.7u
xirst rstn rst hold vdda vssa sg13g2_nor2_1
xinv rstx rstn vdda vssa sg13g2_inv_1
xson x2p rstx x2n vssa sg13_lv_nmos w=8u l=0.13u
xsop x2p rstn x2n vdda sg13_lv_pmos w=16u l=0.13u
xsgn vgp rstx vgn vssa sg13_lv_nmos w=8u l=0.13u
xsgp vgp rstn vgn vdda sg13_lv_pmos w=16u l=0.13u
xhpn vgp hold vcm vssa sg13_lv_nmos w=4u l=0.13u
xhpp vgp holdb vcm vdda sg13_lv_pmos w=8u l=0.13u
xhnn vgn hold vcm vssa sg13_lv_nmos w=4u l=0.13u
xhnp vgn holdb vcm vdda sg13_lv_pmos w=8u l=0.13u
xrh en enr vssa rppd w=1u l=1934u
xch enr vssa cap_cmim w=44.66u l=44.66u
xih hold enr vdda vssa sg13g2_inv_1
xihb holdb hold vdda vssa sg13g2_inv_1
.ends

* Injection at a cut from the return node r to the driven node g: a series source sets
* v(g) - v(r) = k v(cv), and a current k v(ci) enters g. The current from r toward g is that of vm.
.subckt inject r g cv ci lo k=1
vm r a 0
ev g a cv lo {k}
gi lo g ci lo {k}
.ends

.subckt loop vdda lo d1v d1i d2v d2i c1v c1i c2v c2i clk=0 den=0 rst=0 strobe=0

* clocks parked in the state, and the logic levels that follow as first guesses, because the
* latches of the comparators and the inverter chains otherwise cost hundreds of newton iterations
vclk clk lo {clk*vdd}
vden den lo {den*vdd}
vrst rst lo {rst*vdd}
vstrobe strobe lo {strobe*vdd}
.nodeset v(xi1.rstn)={(1-rst)*vdd} v(xi1.rstx)={rst*vdd} v(xi1.hold)=0 v(xi1.holdb)={vdd}
+ v(xi2.rstn)={(1-rst)*vdd} v(xi2.rstx)={rst*vdd} v(xi2.hold)=0 v(xi2.holdb)={vdd}
+ v(xdac.clkb)={(1-clk)*vdd} v(xdac.reqb)={(1-den*(1-clk))*vdd} v(xdac.p1)={clk*vdd} v(xdac.p2)={(1-clk)*vdd}
+ v(xdac.p1b)={(1-clk)*vdd} v(xdac.p1d)={clk*vdd} v(xdac.p2b)={clk*vdd} v(xdac.p2d)={(1-clk)*vdd}
+ v(xdac.polb)=0 v(xdac.spb)={clk*vdd} v(xdac.sp)={(1-clk)*vdd} v(xdac.snb)={vdd} v(xdac.sn)=0
+ v(xsmp.holdbuf)={rst*vdd} v(xsmp.holdb)={(1-rst)*vdd} v(xsmp.hold1)={rst*vdd} v(xsmp.track)={(1-rst)*vdd}
+ v(xsmp.trackb)={rst*vdd} v(xsmp.trackb1)={rst*vdd} v(xsmp.park)={rst*vdd}
+ v(xcmp.clkb)={(1-strobe)*vdd} v(xcmp.oa)={strobe*vdd} v(xcmp.ob)=0 v(decision)={strobe*vdd} v(xcmp.outb)={(1-strobe)*vdd}
+ v(xflash.refclkb)={vdd} v(xflash.strobe)=0 v(f0)=0 v(f1)=0 v(f2)=0 v(f3)=0 v(f4)=0 v(f5)=0 v(f6)=0
* the references, which the operating point otherwise misses at slow, and o1 near the level that the
* short second-stage devices hold it at, without which ff, 1.08 V and -40 C finds none
+ v(xi1.nb)=0.3 v(x1p)=0.45 v(x1n)=0.45 v(xi1.xota.o1p)=0.75 v(xi1.xota.o1n)=0.75
+ v(xi2.nb)=0.3 v(x2p)=0.45 v(x2n)=0.45 v(xi2.xota.o1p)=0.75 v(xi2.xota.o1n)=0.75

* references and inputs through their source impedance
ven vdda en 0
vvcm vcm_s lo {vcm}
rvcm vcm_s vcm 50
vvref vref_s lo {vref}
rvref vref_s vref 50
vin in_s lo {vcm}
rinp in_s inp 1k
rinn in_s inn 1k
cinp inp lo 0.5p
cinn inn lo 0.5p

* loop, each ota gate fed from its virtual ground and each cmg from its cms through an injection,
* the dac polarity held at +1
xi1 vdda lo en vcm rst inp inn vgp vgn x1p x1n g1p g1n cs1 cg1 int1cut
xj1p vgn g1p d1v d1i lo inject k=0.5
xj1n vgp g1n d1v d1i lo inject k=-0.5
xj1c cs1 cg1 c1v c1i lo inject
xi2 vdda lo en vcm rst x1p x1n v2p v2n x2p x2n g2p g2n cs2 cg2 int2cut
xj2p v2n g2p d2v d2i lo inject k=0.5
xj2n v2p g2n d2v d2i lo inject k=-0.5
xj2c cs2 cg2 c2v c2i lo inject
xdac vdda lo vref clk den vdda vgp vgn giar_dac
xcmp vdda lo strobe inp inn x1p x1n x2p x2n decision giar_cmp

* residue path and its output buffers, the flash in its precharge phase, the sampler holding in reset
xsmp vdda lo rst vcm vmid x2p x2n rp rn giar_sampler
xflash vdda lo vref lo rp rn vmid f0 f1 f2 f3 f4 f5 f6 giar_flash
xth0 th0 f0 vdda lo sg13g2_buf_1
xth1 th1 f1 vdda lo sg13g2_buf_1
xth2 th2 f2 vdda lo sg13g2_buf_1
xth3 th3 f3 vdda lo sg13g2_buf_1
xth4 th4 f4 vdda lo sg13g2_buf_1
xth5 th5 f5 vdda lo sg13g2_buf_1
xth6 th6 f6 vdda lo sg13g2_buf_1
.ends

* integrating with c_d discharging, integrating with clk high and c_d charging, and reset in cycle 0
xa vdda lo d1v d1i d2v d2i c1v c1i c2v c2i loop clk=0 den=1 rst=0 strobe=0
xb vdda lo d1v d1i d2v d2i c1v c1i c2v c2i loop clk=1 den=0 rst=0 strobe=1
xc vdda lo d1v d1i d2v d2i c1v c1i c2v c2i loop clk=1 den=0 rst=1 strobe=0

* 100 newton iterations for each gmin step: a step that fails at 100 is retried smaller, where one
* that runs to 500 costs four times the whole stepping at slow
.options method=gear reltol=1e-4 itl2=100
.control

* one ac run for each injection, in the order of the controls; plots ac1 to ac8
foreach control vd1v vd1i vd2v vd2i vc1v vc1i vc2v vc2i
  alter @{$control}[acmag] = 1
  ac dec 50 10k 1g
  alter @{$control}[acmag] = 0
end

* saturation margins of both otas from the last run's operating point, in the discharging state
let satmin = 1
foreach ota xi1 xi2
  foreach dev xm1 xm2 xm1c xm2c xmt xmvn xmvd xmfn xm7 xm8 xmc1 xmc2 xmct
    let sat = abs(@n.xa.{$ota}.xota.{$dev}.nsg13_lv_nmos[vds]) - @n.xa.{$ota}.xota.{$dev}.nsg13_lv_nmos[vdss]
    if sat < satmin
      let satmin = sat
    end
  end
  foreach dev xmvp xmvc xm3 xm4 xm3c xm4c xmfb xm5 xm6 xmc3 xmc4
    let sat = abs(@n.xa.{$ota}.xota.{$dev}.nsg13_lv_pmos[vds]) - @n.xa.{$ota}.xota.{$dev}.nsg13_lv_pmos[vdss]
    if sat < satmin
      let satmin = sat
    end
  end
end
let sat_margin_mv = satmin*1000
print sat_margin_mv

* loop gains in the last plot: Tv = -v(r)/v(g) and Ti = -i/(injected + i), with i from r toward g
foreach state xa xb xc
  let v1r = ac1.v({$state}.vgn) - ac1.v({$state}.vgp)
  let v1g = ac1.v({$state}.g1p) - ac1.v({$state}.g1n)
  let i1 = ac2.v.{$state}.xj1p.vm#branch - ac2.v.{$state}.xj1n.vm#branch
  let tv = -v1r/v1g
  let ti = -i1/(1 + i1)
  let dm1_$state = (tv*ti - 1)/(tv + ti + 2)
  let a1_{$state} = (ac1.v({$state}.x1p) - ac1.v({$state}.x1n))/v1g
  let v2r = ac3.v({$state}.v2n) - ac3.v({$state}.v2p)
  let v2g = ac3.v({$state}.g2p) - ac3.v({$state}.g2n)
  let i2 = ac4.v.{$state}.xj2p.vm#branch - ac4.v.{$state}.xj2n.vm#branch
  let tv = -v2r/v2g
  let ti = -i2/(1 + i2)
  let dm2_$state = (tv*ti - 1)/(tv + ti + 2)
  let a2_{$state} = (ac3.v({$state}.x2p) - ac3.v({$state}.x2n))/v2g
  let tv = -ac5.v({$state}.cs1)/ac5.v({$state}.cg1)
  let ti = -ac6.v.{$state}.xj1c.vm#branch/(1 + ac6.v.{$state}.xj1c.vm#branch)
  let cm1_$state = (tv*ti - 1)/(tv + ti + 2)
  let tv = -ac7.v({$state}.cs2)/ac7.v({$state}.cg2)
  let ti = -ac8.v.{$state}.xj2c.vm#branch/(1 + ac8.v.{$state}.xj2c.vm#branch)
  let cm2_$state = (tv*ti - 1)/(tv + ti + 2)
end

* unity-gain frequency of each ota's loaded gain and the margin at each crossover
foreach gain a1_xa a1_xb a2_xa a2_xb
  let mag = db({$gain})
  meas ac f_{$gain} when mag=0 fall=1
end
foreach loop dm1_xa dm1_xb dm2_xa dm2_xb cm1_xa cm1_xb cm1_xc cm2_xa cm2_xb cm2_xc
  let mag = db({$loop})
  let phase = 180/pi*cph({$loop})
  meas ac f_{$loop} when mag=0 fall=1
  meas ac q_{$loop} find phase at=f_{$loop}
  let pm_{$loop} = 180 + q_{$loop} - 360*floor((360 + q_{$loop})/360)
end

* least over the integrating states for gbw and pm, over every state for the stability rows
let gbw1 = 1e12
let gbw2 = 1e12
let pm1_deg = 360
let pm2_deg = 360
let cm_pm_min_deg = 360
foreach state xa xb
  if f_a1_$state < gbw1
    let gbw1 = f_a1_$state
  end
  if f_a2_$state < gbw2
    let gbw2 = f_a2_$state
  end
  if pm_dm1_$state < pm1_deg
    let pm1_deg = pm_dm1_$state
  end
  if pm_dm2_$state < pm2_deg
    let pm2_deg = pm_dm2_$state
  end
end
foreach state xa xb xc
  if pm_cm1_$state < cm_pm_min_deg
    let cm_pm_min_deg = pm_cm1_$state
  end
  if pm_cm2_$state < cm_pm_min_deg
    let cm_pm_min_deg = pm_cm2_$state
  end
end
let gbw1_mhz = gbw1/1e6
let gbw2_mhz = gbw2/1e6
let dm_pm_min_deg = pm1_deg
if pm2_deg < dm_pm_min_deg
  let dm_pm_min_deg = pm2_deg
end

* in reset the outputs and the virtual grounds are shorted across, so the differential loop gain
* stays below unity and has no crossover; its peak is printed in place of a margin
let dm_reset_peak_db = vecmax(db(dm1_xc))
if vecmax(db(dm2_xc)) > dm_reset_peak_db
  let dm_reset_peak_db = vecmax(db(dm2_xc))
end
if dm_reset_peak_db > 0
  let dm_pm_min_deg = 0
end
print gbw1_mhz pm1_deg gbw2_mhz pm2_deg dm_pm_min_deg dm_reset_peak_db cm_pm_min_deg
echo cm1 $&pm_cm1_xa $&pm_cm1_xb $&pm_cm1_xc at $&f_cm1_xa $&f_cm1_xb $&f_cm1_xc
echo cm2 $&pm_cm2_xa $&pm_cm2_xb $&pm_cm2_xc at $&f_cm2_xa $&f_cm2_xb $&f_cm2_xc
.endc
.end
