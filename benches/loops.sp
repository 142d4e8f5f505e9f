giar loop gains of both integrators

* each ota sits in a bench copy of its integrator with the same kit passives, reset switches, dac cell
* and next-stage loads. The loop is broken at the ota input gates and at the cmfb pair gate, where a
* 1 kH choke closes it at dc and a 1 F capacitor brings the test signal, so T = -returned/injected.
* Kit devices of the pair sizes stand in for the gate load lost at the break, and 10 Mohm across each
* integrating capacitor fixes the operating point (it acts below 2 kHz).

.param vcm=0.45 vref=0.5

* supplies and references
vdd vdda 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 1k
cvcm vcm 0 100n
vvref vref_s 0 {vref}
rvref vref_s vref 10
cvref vref 0 100n
vlo lo 0 0
vhi hi 0 {vdd}
vrep rep 0 0.25

* injection
vdmp dmp 0 dc 0 ac 0.5
vdmn dmn 0 dc 0 ac -0.5
vcmi cmi 0 dc 0 ac 1

.subckt open1 vdda en vcm vref clk den rst lo dmp dmn cmi rep
xb vdda lo en nb giar_bias
xo vdda lo nb vcm gip gin x1p x1n cms cmg lo vdda giar_ota ns=16 n5=8 cw=33.5u rl=13.3u
lbp gip vgn 1k
cbp gip dmp 1
lbn gin vgp 1k
cbn gin dmn 1
lcm cmg cms 1k
ccm cmg cmi 1
xgp rep vgn rep lo sg13_lv_nmos w=72u l=3u ng=6
xgn rep vgp rep lo sg13_lv_nmos w=72u l=3u ng=6
xgc rep cms rep lo sg13_lv_nmos w=16u l=1u

* integrator 1 passives, reset switches and the open start-up pin, as in giar_int1
xrsp vcm inp lo rppd w=2u l=7.4u
xrsn vcm inn lo rppd w=2u l=7.4u
xrip inp vgp lo rppd w=1u l=419.6u
xrin inn vgn lo rppd w=1u l=419.6u
xc1p x1p vgp cap_cmim w=81.6u l=81.6u
xc1n x1n vgn cap_cmim w=81.6u l=81.6u
xcvg vgp vgn cap_cmim w=44.72u l=44.72u
rfp x1p vgp 10meg
rfn x1n vgn 10meg
xinv rstb rst vdda lo sg13g2_inv_1
xson x1p rst x1n lo sg13_lv_nmos w=16u l=0.13u
xsop x1p rstb x1n vdda sg13_lv_pmos w=32u l=0.13u
xsgn vgp rst vgn lo sg13_lv_nmos w=16u l=0.13u
xsgp vgp rstb vgn vdda sg13_lv_pmos w=32u l=0.13u
xhpn vgp lo vcm lo sg13_lv_nmos w=4u l=0.13u
xhpp vgp vdda vcm vdda sg13_lv_pmos w=8u l=0.13u
xhnn vgn lo vcm lo sg13_lv_nmos w=4u l=0.13u
xhnp vgn vdda vcm vdda sg13_lv_pmos w=8u l=0.13u
xdac vdda lo vref clk den vdda vgp vgn giar_dac

* next stages: r2 into integrator 2 (its virtual ground taken as vcm), the summer with its other
* two branches at vcm, and the wire, each a copy of the block's own device
xr2p x1p vcm lo rppd w=1u l=1042.1u
xr2n x1n vcm lo rppd w=1u l=1042.1u
xsumnx1 x1p sn lo rppd w=0.5u l=377.3u
xsumpx1 x1n sp lo rppd w=0.5u l=377.3u
xsumpu vcm sp lo rppd w=0.5u l=787.4u
xsumnu vcm sn lo rppd w=0.5u l=787.4u
xsumpx2 vcm sp lo rppd w=0.5u l=484.1u
xsumnx2 vcm sn lo rppd w=0.5u l=484.1u
xsumcp sp lo cap_cmim w=5.8u l=5.8u
xsumcn sn lo cap_cmim w=5.8u l=5.8u
xwx1p x1p lo cap_cmim w=5.7u l=5.7u
xwx1n x1n lo cap_cmim w=5.7u l=5.7u
.ends

.subckt open2 vdda en vcm rst lo dmp dmn cmi rep
xb vdda lo en nb giar_bias
xo vdda lo nb vcm gip gin x2p x2n cms cmg lo vdda giar_ota nt=8 nf=2 nc=2 ns=4 n5=2 cw=40.8u rl=30u
lbp gip vgn 1k
cbp gip dmp 1
lbn gin vgp 1k
cbn gin dmn 1
lcm cmg cms 1k
ccm cmg cmi 1
xgp rep vgn rep lo sg13_lv_nmos w=72u l=3u ng=6
xgn rep vgp rep lo sg13_lv_nmos w=72u l=3u ng=6
xgc rep cms rep lo sg13_lv_nmos w=16u l=1u

* integrator 2 passives, reset switches and the open start-up pin, as in giar_int2
xr2p vcm vgp lo rppd w=1u l=1042.1u
xr2n vcm vgn lo rppd w=1u l=1042.1u
xc2p x2p vgp cap_cmim w=51.58u l=51.58u
xc2n x2n vgn cap_cmim w=51.58u l=51.58u
rfp x2p vgp 10meg
rfn x2n vgn 10meg
xinv rstb rst vdda lo sg13g2_inv_1
xson x2p rst x2n lo sg13_lv_nmos w=8u l=0.13u
xsop x2p rstb x2n vdda sg13_lv_pmos w=16u l=0.13u
xsgn vgp rst vgn lo sg13_lv_nmos w=8u l=0.13u
xsgp vgp rstb vgn vdda sg13_lv_pmos w=16u l=0.13u
xhpn vgp lo vcm lo sg13_lv_nmos w=4u l=0.13u
xhpp vgp vdda vcm vdda sg13_lv_pmos w=8u l=0.13u
xhnn vgn lo vcm lo sg13_lv_nmos w=4u l=0.13u
xhnp vgn vdda vcm vdda sg13_lv_pmos w=8u l=0.13u

* next stages: the summer with its other two branches at vcm, the residue sampler's hold capacitors
* (their far plates at the mid-tap while tracking) and the wire, each a copy of the block's own device
xsumpx2 x2p sp lo rppd w=0.5u l=484.1u
xsumnx2 x2n sn lo rppd w=0.5u l=484.1u
xsumpu vcm sp lo rppd w=0.5u l=787.4u
xsumnu vcm sn lo rppd w=0.5u l=787.4u
xsumpx1 vcm sp lo rppd w=0.5u l=377.3u
xsumnx1 vcm sn lo rppd w=0.5u l=377.3u
xsumcp sp lo cap_cmim w=5.8u l=5.8u
xsumcn sn lo cap_cmim w=5.8u l=5.8u
xholdp x2n vmid cap_cmim w=28.6u l=28.6u
xholdn x2p vmid cap_cmim w=28.6u l=28.6u
vmid vmid lo 0.25
xwx2p x2p lo cap_cmim w=5.7u l=5.7u
xwx2n x2n lo cap_cmim w=5.7u l=5.7u
.ends

* integrator 1 discharging the dac, charging it, and in reset; integrator 2 integrating and in reset
xa vdda en vcm vref lo hi lo lo dmp dmn cmi rep open1
xb vdda en vcm vref hi lo lo lo dmp dmn cmi rep open1
xc vdda en vcm vref hi lo hi lo dmp dmn cmi rep open1
xd vdda en vcm lo lo dmp dmn cmi rep open2
xe vdda en vcm hi lo dmp dmn cmi rep open2

* start the references, which the operating point otherwise misses at slow, and o1 near the level
* that the short second-stage devices hold it at, without which ff, 1.08 V and -40 C finds none
.nodeset v(xa.nb)=0.3 v(xa.x1p)=0.45 v(xa.x1n)=0.45 v(xa.xo.o1p)=0.75 v(xa.xo.o1n)=0.75
+ v(xb.nb)=0.3 v(xb.x1p)=0.45 v(xb.x1n)=0.45 v(xb.xo.o1p)=0.75 v(xb.xo.o1n)=0.75
+ v(xc.nb)=0.3 v(xc.x1p)=0.45 v(xc.x1n)=0.45 v(xc.xo.o1p)=0.75 v(xc.xo.o1n)=0.75
+ v(xd.nb)=0.3 v(xd.x2p)=0.45 v(xd.x2n)=0.45 v(xd.xo.o1p)=0.75 v(xd.xo.o1n)=0.75
+ v(xe.nb)=0.3 v(xe.x2p)=0.45 v(xe.x2n)=0.45 v(xe.xo.o1p)=0.75 v(xe.xo.o1n)=0.75
* 500 iterations for each gmin step against the default 50, because one step needs more than 200 at
* ff, 1.08 V and -40 C. The transient fallback never settles with the 1 F and 1 kH parts and ends in
* what looks like a latch.
.options method=gear reltol=1e-4 itl2=500
.control
* at slow the first operating point falls back to a transient one; the second starts from it and converges
op
* the differential and common-mode loops are measured in separate runs, because in the discharging
* state the outputs sit apart and each test signal also returns in the other mode
alter @vcmi[acmag] = 0
ac dec 50 100 1g

* saturation margins from the operating point of the ac analysis
let satmin = 1
let sat = abs(@n.xa.xo.xm1.nsg13_lv_nmos[vds]) - @n.xa.xo.xm1.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xm2.nsg13_lv_nmos[vds]) - @n.xa.xo.xm2.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xm1c.nsg13_lv_nmos[vds]) - @n.xa.xo.xm1c.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xm2c.nsg13_lv_nmos[vds]) - @n.xa.xo.xm2c.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xmt.nsg13_lv_nmos[vds]) - @n.xa.xo.xmt.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xmvn.nsg13_lv_nmos[vds]) - @n.xa.xo.xmvn.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xmvp.nsg13_lv_pmos[vds]) - @n.xa.xo.xmvp.nsg13_lv_pmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xmvc.nsg13_lv_pmos[vds]) - @n.xa.xo.xmvc.nsg13_lv_pmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xmvd.nsg13_lv_nmos[vds]) - @n.xa.xo.xmvd.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xm3.nsg13_lv_pmos[vds]) - @n.xa.xo.xm3.nsg13_lv_pmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xm4.nsg13_lv_pmos[vds]) - @n.xa.xo.xm4.nsg13_lv_pmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xm3c.nsg13_lv_pmos[vds]) - @n.xa.xo.xm3c.nsg13_lv_pmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xm4c.nsg13_lv_pmos[vds]) - @n.xa.xo.xm4c.nsg13_lv_pmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xmfb.nsg13_lv_pmos[vds]) - @n.xa.xo.xmfb.nsg13_lv_pmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xmfn.nsg13_lv_nmos[vds]) - @n.xa.xo.xmfn.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xm5.nsg13_lv_pmos[vds]) - @n.xa.xo.xm5.nsg13_lv_pmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xm6.nsg13_lv_pmos[vds]) - @n.xa.xo.xm6.nsg13_lv_pmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xm7.nsg13_lv_nmos[vds]) - @n.xa.xo.xm7.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xm8.nsg13_lv_nmos[vds]) - @n.xa.xo.xm8.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xmc1.nsg13_lv_nmos[vds]) - @n.xa.xo.xmc1.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xmc2.nsg13_lv_nmos[vds]) - @n.xa.xo.xmc2.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xmct.nsg13_lv_nmos[vds]) - @n.xa.xo.xmct.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xmc3.nsg13_lv_pmos[vds]) - @n.xa.xo.xmc3.nsg13_lv_pmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xa.xo.xmc4.nsg13_lv_pmos[vds]) - @n.xa.xo.xmc4.nsg13_lv_pmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xm1.nsg13_lv_nmos[vds]) - @n.xd.xo.xm1.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xm2.nsg13_lv_nmos[vds]) - @n.xd.xo.xm2.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xm1c.nsg13_lv_nmos[vds]) - @n.xd.xo.xm1c.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xm2c.nsg13_lv_nmos[vds]) - @n.xd.xo.xm2c.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xmt.nsg13_lv_nmos[vds]) - @n.xd.xo.xmt.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xmvn.nsg13_lv_nmos[vds]) - @n.xd.xo.xmvn.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xmvp.nsg13_lv_pmos[vds]) - @n.xd.xo.xmvp.nsg13_lv_pmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xmvc.nsg13_lv_pmos[vds]) - @n.xd.xo.xmvc.nsg13_lv_pmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xmvd.nsg13_lv_nmos[vds]) - @n.xd.xo.xmvd.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xm3.nsg13_lv_pmos[vds]) - @n.xd.xo.xm3.nsg13_lv_pmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xm4.nsg13_lv_pmos[vds]) - @n.xd.xo.xm4.nsg13_lv_pmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xm3c.nsg13_lv_pmos[vds]) - @n.xd.xo.xm3c.nsg13_lv_pmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xm4c.nsg13_lv_pmos[vds]) - @n.xd.xo.xm4c.nsg13_lv_pmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xmfb.nsg13_lv_pmos[vds]) - @n.xd.xo.xmfb.nsg13_lv_pmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xmfn.nsg13_lv_nmos[vds]) - @n.xd.xo.xmfn.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xm5.nsg13_lv_pmos[vds]) - @n.xd.xo.xm5.nsg13_lv_pmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xm6.nsg13_lv_pmos[vds]) - @n.xd.xo.xm6.nsg13_lv_pmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xm7.nsg13_lv_nmos[vds]) - @n.xd.xo.xm7.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xm8.nsg13_lv_nmos[vds]) - @n.xd.xo.xm8.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xmc1.nsg13_lv_nmos[vds]) - @n.xd.xo.xmc1.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xmc2.nsg13_lv_nmos[vds]) - @n.xd.xo.xmc2.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xmct.nsg13_lv_nmos[vds]) - @n.xd.xo.xmct.nsg13_lv_nmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xmc3.nsg13_lv_pmos[vds]) - @n.xd.xo.xmc3.nsg13_lv_pmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat = abs(@n.xd.xo.xmc4.nsg13_lv_pmos[vds]) - @n.xd.xo.xmc4.nsg13_lv_pmos[vdss]
if sat < satmin
  let satmin = sat
end
let sat_margin_mv = satmin*1000
print sat_margin_mv


* dm loop gain: the gate fed from vgn (ip) returns as vgn, so T = v(vgp) - v(vgn)
let ta = v(xa.vgp) - v(xa.vgn)
let tb = v(xb.vgp) - v(xb.vgn)
let tc = v(xc.vgp) - v(xc.vgn)
let td = v(xd.vgp) - v(xd.vgn)
let te = v(xe.vgp) - v(xe.vgn)
let aa = v(xa.x1p) - v(xa.x1n)
let ab = v(xb.x1p) - v(xb.x1n)
let ad = v(xd.x2p) - v(xd.x2n)

let mta = db(ta)
let pta = 180/pi*cph(ta)
meas ac fta when mta=0 fall=1
meas ac qta find pta at=fta
let pmta = 180 + qta
let mtb = db(tb)
let ptb = 180/pi*cph(tb)
meas ac ftb when mtb=0 fall=1
meas ac qtb find ptb at=ftb
let pmtb = 180 + qtb
let mtc = db(tc)
let mtd = db(td)
let ptd = 180/pi*cph(td)
meas ac ftd when mtd=0 fall=1
meas ac qtd find ptd at=ftd
let pmtd = 180 + qtd
let mte = db(te)
let maa = db(aa)
meas ac faa when maa=0 fall=1
let mab = db(ab)
meas ac fab when mab=0 fall=1
let mad = db(ad)
meas ac fad when mad=0 fall=1

* least over the integrating states for gbw and pm, over every state for the stability rows
let gbw1 = faa
if fab < gbw1
  let gbw1 = fab
end
let gbw1_mhz = gbw1/1e6
let pm1_deg = pmta
if pmtb < pm1_deg
  let pm1_deg = pmtb
end
let gbw2_mhz = fad/1e6
let pm2_deg = pmtd
let dm_pm_min_deg = pmta
if pmtb < dm_pm_min_deg
  let dm_pm_min_deg = pmtb
end
if pmtd < dm_pm_min_deg
  let dm_pm_min_deg = pmtd
end

* in reset the outputs and the virtual grounds are shorted across, so the differential loop gain
* stays below unity and has no crossover; its peak is printed in place of a margin
let dm_reset_peak_db = vecmax(mtc)
if vecmax(mte) > dm_reset_peak_db
  let dm_reset_peak_db = vecmax(mte)
end
if dm_reset_peak_db > 0
  let dm_pm_min_deg = 0
end
let gain1_db = vecmax(maa)
let gain2_db = vecmax(mad)
print gbw1_mhz pm1_deg gbw2_mhz pm2_deg dm_pm_min_deg dm_reset_peak_db gain1_db gain2_db

* common-mode loop gain, T = -v(cms)
alter @vcmi[acmag] = 1
alter @vdmp[acmag] = 0
alter @vdmn[acmag] = 0
op
ac dec 50 100 1g
let ca = -v(xa.cms)
let cb = -v(xb.cms)
let cc = -v(xc.cms)
let cd = -v(xd.cms)
let ce = -v(xe.cms)
let mca = db(ca)
let pca = 180/pi*cph(ca)
meas ac fca when mca=0 fall=1
meas ac qca find pca at=fca
let pmca = 180 + qca
let mcb = db(cb)
let pcb = 180/pi*cph(cb)
meas ac fcb when mcb=0 fall=1
meas ac qcb find pcb at=fcb
let pmcb = 180 + qcb
let mcc = db(cc)
let pcc = 180/pi*cph(cc)
meas ac fcc when mcc=0 fall=1
meas ac qcc find pcc at=fcc
let pmcc = 180 + qcc
let mcd = db(cd)
let pcd = 180/pi*cph(cd)
meas ac fcd when mcd=0 fall=1
meas ac qcd find pcd at=fcd
let pmcd = 180 + qcd
let mce = db(ce)
let pce = 180/pi*cph(ce)
meas ac fce when mce=0 fall=1
meas ac qce find pce at=fce
let pmce = 180 + qce

* least over every state
let cm_pm_min_deg = pmca
if pmcb < cm_pm_min_deg
  let cm_pm_min_deg = pmcb
end
if pmcc < cm_pm_min_deg
  let cm_pm_min_deg = pmcc
end
if pmcd < cm_pm_min_deg
  let cm_pm_min_deg = pmcd
end
if pmce < cm_pm_min_deg
  let cm_pm_min_deg = pmce
end
print cm_pm_min_deg
echo pmca $&pmca pmcb $&pmcb pmcc $&pmcc pmcd $&pmcd pmce $&pmce fca $&fca fcb $&fcb fcc $&fcc fcd $&fcd fce $&fce
.endc
.end
