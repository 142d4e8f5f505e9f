giar convert: two DC inputs through the whole macro, with giar_ctrl in d_cosim

.include rtl/giar_ctrl_cosim.spice

* supply ramped from zero in 200 ns; references with their source impedance
* The supply is fed directly: a 1 ohm, 1 nF supply network stopped the run with a time step too
* small at the comparator strobe.
vdda vdda 0 pwl(0 0 200n {vdd})
vref vref_src 0 pwl(0 0 200n 0.5)
rref vref_src vref 5
cref vref 0 1n
vvcm vcm_src 0 pwl(0 0 200n 0.45)
rvcm vcm_src vcm 10
cvcm vcm 0 1n

* inputs: +0.25 V for the settling conversion and the first result, then -0.3 V from the
* chan strobe at the cycle-0 rise of the third conversion (first cycle 0 at 1 us, 32 us each)
vinp inp_src 0 pwl(0 0 200n 0.575 65u 0.575 65.01u 0.3)
vinn inn_src 0 pwl(0 0 200n 0.325 65u 0.325 65.01u 0.6)
rinp inp_src inp 1k
rinn inn_src inn 1k

* the run starts from zero (uic) because the latches' operating point does not converge

* clock with 1 ns edges, enable and the control logic's reset
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 249n 500n)
rclk clk_src clk 200
ven en_src 0 pwl(0 0 250n 0 251n {vdd})
ren en_src en 1k
vrst rst_src 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_src rst_n 1k

xdut vdda 0 inp inn vref vcm en clk c0 bit th0 th1 th2 th3 th4 th5 th6 giar_adc
xctrl vdda 0 clk rst_n en bit th0 th1 th2 th3 th4 th5 th6 c0 valid chan bit_q code2 code1 code0 giar_ctrl_cosim

* XSPICE devices cut trtol to 1 by default, which multiplies the time points of the whole macro
.options method=gear reltol=1e-3 xtrtol=7
.save v(clk) v(bit) v(bit_q) v(valid) v(chan) v(code2) v(code1) v(code0) v(vcm) v(inp) v(inn)
+ v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(vdda) v(vref)
+ i(vdda) i(vref) i(vvcm)
+ v(xdut.hold) v(xdut.rst) v(xdut.pol) v(xdut.den) v(xdut.dclk) v(xdut.fstrobe)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.tran 10n 98u 0 10n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(clk) v(bit) v(bit_q) v(valid) v(chan) v(code2) v(code1) v(code0) v(vcm)
+ v(inp) v(inn) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(vdda) v(vref)
+ i(vdda) i(vref) i(vvcm) v(xdut.hold) v(xdut.rst) v(xdut.pol) v(xdut.den) v(xdut.dclk)
+ v(xdut.fstrobe) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
.end
