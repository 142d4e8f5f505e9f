giar converter offset of integrator 1 and the dac

* the dac polarity alternates every cycle, so its charge cancels over a period and x1 drifts only
* with the input plus the offset; the drift over the four cycles after a cycle-0 reset is taken at
* zero input and at +2 mV, and the offset is the input that nulls it
* The integrator is held in reset from the operating point for the first half cycle and again for
* one half cycle at 5 us, as in cycle 0 of a conversion. Measured after the first reset, the class-AB
* sink gates were still settling from the long initial one, and a 2 mV shift of one input device
* read 6.1 mV instead of the 4.7 mV that 1 + U_ref/VREF gives.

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

* input through the source impedance
vinp inp_s 0 {vcm+vd/2}
rinp inp_s inp 1k
vinn inn_s 0 {vcm-vd/2}
rinn inn_s inn 1k

* clock buffer from kit cells, reset in cycle 0, polarity at the clock fall, discharge enable about
* 1 ns after it as in giar_adc
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclk clk_s clk_r 1k
xck1 clkb clk_r vdda 0 sg13g2_inv_1
xck2 clk clkb vdda 0 sg13g2_inv_2
vrst rst_s 0 pwl(0 {vdd} 250n {vdd} 251n 0 5005n 0 5006n {vdd} 5250n {vdd} 5251n 0)
rrst rst_s rst 1k
vden den_s 0 pulse(0 {vdd} 251.7n 1n 1n 246.8n 500n)
rden den_s den 1k
vpol pol_s 0 pulse(0 {vdd} 250.2n 1n 1n 499n 1u)
rpol pol_s pol 1k

xint1 vdda 0 en vcm rst inp inn vgp vgn x1p x1n giar_int1
xdac vdda 0 vref clk den pol vgp vgn giar_dac

* next stages: integrator 2 and the summer, its other two branches at vcm
xint2 vdda 0 en vcm rst x1p x1n x2p x2n giar_int2
xsumnx1 x1p sn 0 rppd w=0.5u l=377.3u
xsumpx1 x1n sp 0 rppd w=0.5u l=377.3u
xsumpu vcm sp 0 rppd w=0.5u l=787.4u
xsumnu vcm sn 0 rppd w=0.5u l=787.4u
xsumpx2 vcm sp 0 rppd w=0.5u l=484.1u
xsumnx2 vcm sn 0 rppd w=0.5u l=484.1u

.options method=gear reltol=1e-4
.save v(x1p) v(x1n) v(xdac.ca) v(xdac.cb) v(vgp) v(vgn)
.control
tran 2n 8.1u
let dx = v(x1p) - v(x1n)
* in the cycle from 7.25 us (pol high) a complete discharge leaves c_d at v(vgn) - v(vgp)
let dc = v(xdac.ca) - v(xdac.cb) + v(vgp) - v(vgn)
meas tran xa find dx at=6.0u
meas tran xb find dx at=8.0u
meas tran cdon find dc at=7.24u
meas tran cdend find dc at=7.495u
let drift0 = xb - xa
let dac_left = abs(cdend/cdon)
set drift0 = $&drift0
set dac_left = $&dac_left
alterparam vd=2m
reset
tran 2n 8.1u
let dx = v(x1p) - v(x1n)
meas tran xa find dx at=6.0u
meas tran xb find dx at=8.0u
let drift2 = xb - xa
let offset_mv = -2*$drift0/(drift2 - $drift0)
let dac_left = $dac_left
print offset_mv dac_left
.endc
.end
