giar reference start-up

* each reference with its own OTA as load, started three ways: by a 10 us supply ramp with EN high,
* by EN rising with the supply on, and by force (a current kick into nb); the figure is the least
* ratio of a supply current at 30 us to its kicked value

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
xo1 sup 0 nb1 vcm vcm vcm o1p o1n c1 c1 giar_ota
ik1 0 nb1 pwl(0 0 1u 0 1.01u {kick1} 3u {kick1} 3.01u 0)
va2 sup s2 0
xb2 s2 0 en nb2 giar_bias
xo2 sup 0 nb2 vcm vcm vcm o2p o2n c2 c2 giar_ota nt=6 nf=1 nc=3 ns=4 n5=2 cw=40.8u rl=30u
ik2 0 nb2 pwl(0 0 1u 0 1.01u {kick2} 3u {kick2} 3.01u 0)
.ends

xr sramp enramp vcm refpair kick1=0 kick2=0
xe ssup enstep vcm refpair kick1=0 kick2=0
xk skick enkick vcm refpair kick1=5u kick2=5u

.options method=gear reltol=1e-4
.save i(v.xr.va1) i(v.xr.va2) i(v.xe.va1) i(v.xe.va2) i(v.xk.va1) i(v.xk.va2)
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
.endc
.end
