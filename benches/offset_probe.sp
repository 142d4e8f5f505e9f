giar offset of integrator 1: virtual-ground offset, dac charge and class-ab sink after each reset

* The stimulus is that of the offset bench at zero input, run on past its window. A second reset
* at 7 us lasts one clock half, as in cycle 0 of a conversion, where the offset bench's own reset
* has held the integrator since the operating point.
.param vcm=0.45 vref=0.5 vd=0

vdd vdda 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 1k
cvcm vcm 0 100n
vvref vref_s 0 {vref}
rvref vref_s vref 10
cvref vref 0 100n

vinp inp_s 0 {vcm+vd/2}
rinp inp_s inp 1k
vinn inn_s 0 {vcm-vd/2}
rinn inn_s inn 1k

vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclk clk_s clk_r 1k
xck1 clkb clk_r vdda 0 sg13g2_inv_1
xck2 clk clkb vdda 0 sg13g2_inv_2
vrst rst_s 0 pwl(0 {vdd} 250n {vdd} 251n 0 7005n 0 7006n {vdd} 7250n {vdd} 7251n 0)
rrst rst_s rst 1k
vden den_s 0 pulse(0 {vdd} 270n 1n 1n 228n 500n)
rden den_s den 1k
vpol pol_s 0 pulse(0 {vdd} 255n 1n 1n 499n 1u)
rpol pol_s pol 1k

xint1 vdda 0 en vcm rst inp inn vgp vgn x1p x1n giar_int1
xdac vdda 0 vref clk den pol vgp vgn giar_dac

xint2 vdda 0 en vcm rst x1p x1n x2p x2n giar_int2
xsumnx1 x1p sn 0 rppd w=0.5u l=377.3u
xsumpx1 x1n sp 0 rppd w=0.5u l=377.3u
xsumpu vcm sp 0 rppd w=0.5u l=787.4u
xsumnu vcm sn 0 rppd w=0.5u l=787.4u
xsumpx2 vcm sp 0 rppd w=0.5u l=484.1u
xsumnx2 vcm sn 0 rppd w=0.5u l=484.1u

.options method=gear reltol=1e-4
.save v(x1p) v(x1n) v(xdac.ca) v(xdac.cb) v(vgp) v(vgn)
+ v(xint1.xota.g7) v(xint1.xota.g8) v(xint1.xota.o1n) v(xint1.xota.o1p)
.control
tran 2n 10.1u
let dx = v(x1p) - v(x1n)
let dvg = v(vgp) - v(vgn)
let dcap = v(xdac.ca) - v(xdac.cb)
let stage1 = v(xint1.xota.o1n) - v(xint1.xota.o1p)
let sink = v(xint1.xota.g7) - v(xint1.xota.g8)

* window of the offset bench, cycles 2 to 6 after the first reset
meas tran xa find dx at=1.0u
meas tran xb find dx at=3.0u
meas tran dvgmean avg dvg from=1.0u to=3.0u
meas tran dvgend1 find dvg at=1.495u
meas tran dvgend2 find dvg at=1.995u
meas tran dvgend3 find dvg at=2.495u
meas tran dvgend4 find dvg at=2.995u
let drift_mv = 1000 * (xb - xa)
let dvg_mean_mv = 1000 * dvgmean
let dvg_end_mv = 250 * (dvgend1 + dvgend2 + dvgend3 + dvgend4)

* c_d at the end of each charge and discharge, polarity high in the first and third
meas tran cap1on find dcap at=1.265u
meas tran cap1off find dcap at=1.495u
meas tran cap2on find dcap at=1.765u
meas tran cap2off find dcap at=1.995u
meas tran cap3on find dcap at=2.265u
meas tran cap3off find dcap at=2.495u
meas tran cap4on find dcap at=2.765u
meas tran cap4off find dcap at=2.995u
let cap_net_mv = 1000 * ((cap1on - cap1off) - (cap2on - cap2off) + (cap3on - cap3off) - (cap4on - cap4off))

* cycles 10 to 14 after the first reset
meas tran xc find dx at=5.0u
meas tran xd find dx at=7.0u
meas tran dvglate avg dvg from=5.0u to=7.0u
let late_drift_mv = 1000 * (xd - xc)
let dvg_late_mv = 1000 * dvglate

* cycles 2 to 6 after the second reset
meas tran xe find dx at=8.0u
meas tran xf find dx at=10.0u
meas tran dvgsecond avg dvg from=8.0u to=10.0u
let second_drift_mv = 1000 * (xf - xe)
let dvg_second_mv = 1000 * dvgsecond

* first stage and sink gates, differential
meas tran stage1reset find stage1 at=0.2u
meas tran stage1run find stage1 at=1.0u
meas tran stage1second find stage1 at=7.2u
meas tran sink1 find sink at=1.0u
meas tran sink3 find sink at=3.0u
meas tran sink7 find sink at=7.0u
meas tran sink8 find sink at=8.0u
let stage1_reset_mv = 1000 * stage1reset
let stage1_run_mv = 1000 * stage1run
let stage1_second_reset_mv = 1000 * stage1second
let sink_1us_mv = 1000 * sink1
let sink_3us_mv = 1000 * sink3
let sink_7us_mv = 1000 * sink7
let sink_8us_mv = 1000 * sink8

print drift_mv dvg_mean_mv dvg_end_mv cap_net_mv
print late_drift_mv dvg_late_mv second_drift_mv dvg_second_mv
print stage1_reset_mv stage1_run_mv stage1_second_reset_mv
print sink_1us_mv sink_3us_mv sink_7us_mv sink_8us_mv
.endc
.end
