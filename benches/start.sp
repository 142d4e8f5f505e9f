giar reference start-up

* each reference with its own OTA as load, started three ways: by a 10 us supply ramp with EN high,
* by EN rising with the supply on, and by force (a current kick into nb); the figure is the least
* ratio of a supply current at 30 us to its kicked value; cm_start_mv is the larger distance of the
* two integrators' output common mode from vcm, 2 us after en rises in a 200 ns supply ramp

.param vcm=0.45

vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 1k
cvcm vcm 0 100n

* supply ramp, EN tied to the supply through 1 kohm
vramp sramp 0 pwl(0 0 10u {vdd})
rrampen sramp enramp 1k

* supply on, EN rises at 12 us
vsup ssup 0 pwl(0 0 100n {vdd})
ven ens 0 pwl(0 0 12u 0 12.002u {vdd})
rven ens enstep 1k

* supply on, start forced
vkick skick 0 pwl(0 0 100n {vdd})
rkicken skick enkick 1k

.subckt refpair sup en vcm kick1=0 kick2=0
va1 sup s1 0
xb1 s1 0 en nb1 giar_bias
xo1 sup 0 nb1 vcm vcm vcm o1p o1n c1 c1 0 sup giar_ota ns=16 n5=8 cw=33.5u rl=13.3u csw=16u
ik1 0 nb1 pwl(0 0 1u 0 1.01u {kick1} 3u {kick1} 3.01u 0)
va2 sup s2 0
xb2 s2 0 en nb2 giar_bias
xo2 sup 0 nb2 vcm vcm vcm o2p o2n c2 c2 0 sup giar_ota nt=8 nf=2 nc=2 ns=4 n5=2 cw=40.8u rl=30u
ik2 0 nb2 pwl(0 0 1u 0 1.01u {kick2} 3u {kick2} 3.01u 0)
.ends

xr sramp enramp vcm refpair kick1=0 kick2=0
xe ssup enstep vcm refpair kick1=0 kick2=0
xk skick enkick vcm refpair kick1=5u kick2=5u

* both integrators with the dac, started as in the macro: supply, vref and vcm ramped in 200 ns,
* en rising at 250 ns, clock and dac running for the first 3 us
.param vref=0.5
vsi si 0 pwl(0 0 200n {vdd})
rsi si vdi 1
vcmi cmis 0 pwl(0 0 200n {vcm})
rcmi cmis vcmi 10
ccmi vcmi 0 10n
vrfi rfis 0 pwl(0 0 200n {vref})
rrfi rfis vrfi 10
crfi vrfi 0 100n
veni enis 0 pwl(0 0 250n 0 252n {vdd})
reni enis eni 1k
vinpi inpis 0 pwl(0 0 200n {vcm})
rinpi inpis inpi 1k
vinni innis 0 pwl(0 0 200n {vcm})
rinni innis inni 1k
vclki clkis 0 pwl(0 0 1n {vdd} 250n {vdd} 251n 0 500n 0 501n {vdd} 750n {vdd} 751n 0 1000n 0 1001n {vdd} 1250n {vdd} 1251n 0 1500n 0 1501n {vdd} 1750n {vdd} 1751n 0 2000n 0 2001n {vdd} 2250n {vdd} 2251n 0 2500n 0 2501n {vdd} 2750n {vdd} 2751n 0)
rclki clkis clki 1k
vdeni denis 0 pwl(0 0 270n 0 271n {vdd} 499n {vdd} 500n 0 770n 0 771n {vdd} 999n {vdd} 1000n 0 1270n 0 1271n {vdd} 1499n {vdd} 1500n 0 1770n 0 1771n {vdd} 1999n {vdd} 2000n 0 2270n 0 2271n {vdd} 2499n {vdd} 2500n 0 2770n 0 2771n {vdd} 2999n {vdd} 3000n 0)
rdeni denis deni 1k
vpoli polis 0 pwl(0 0 255n 0 256n {vdd} 755n {vdd} 756n 0 1255n 0 1256n {vdd} 1755n {vdd} 1756n 0 2255n 0 2256n {vdd} 2755n {vdd} 2756n 0)
rpoli polis poli 1k
vrsti rstis 0 0
rrsti rstis rsti 1k
xi1 vdi 0 eni vcmi rsti inpi inni vgpi vgni x1p x1n giar_int1
xdi vdi 0 vrfi clki deni poli vgpi vgni giar_dac
xi2 vdi 0 eni vcmi rsti x1p x1n x2p x2n giar_int2
xrsum1 x1p sp 0 rppd w=1u l=773.6u
xrsum2 x1n sn 0 rppd w=1u l=773.6u
xrsum3 sp vcmi 0 rppd w=1u l=663.0u
xrsum4 sn vcmi 0 rppd w=1u l=663.0u

.options method=gear reltol=1e-4
.save v(x1p) v(x1n) v(x2p) v(x2n) v(vcmi) i(v.xr.va1) i(v.xr.va2) i(v.xe.va1) i(v.xe.va2) i(v.xk.va1) i(v.xk.va2)
.control
tran 20n 30u
meas tran ir1 find i(v.xr.va1) at=30u
meas tran ir2 find i(v.xr.va2) at=30u
meas tran ie1 find i(v.xe.va1) at=30u
meas tran ie2 find i(v.xe.va2) at=30u
meas tran ik1 find i(v.xk.va1) at=30u
meas tran ik2 find i(v.xk.va2) at=30u
let start_ratio = ir1/ik1
if ir2/ik2 < start_ratio
  let start_ratio = ir2/ik2
end
if ie1/ik1 < start_ratio
  let start_ratio = ie1/ik1
end
if ie2/ik2 < start_ratio
  let start_ratio = ie2/ik2
end
print start_ratio

* common mode of each integrator 2 us after en
let cm1 = abs((v(x1p) + v(x1n))/2 - v(vcmi))
let cm2 = abs((v(x2p) + v(x2n))/2 - v(vcmi))
meas tran cma find cm1 at=2.25u
meas tran cmb find cm2 at=2.25u
let cm_start_mv = 1000*cma
if cmb > cma
  let cm_start_mv = 1000*cmb
end
print cm_start_mv
.endc
.end
