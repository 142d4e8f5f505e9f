giar convert: two DC inputs through the whole macro, with giar_ctrl in d_cosim

.include rtl/giar_ctrl_cosim.spice
.param grid_shift=0
.include benches/macro_fixture.sp

* inputs: +0.25 V for the settling conversion and the first result, then -0.3 V from the
* chan strobe at the cycle-0 rise of the third conversion (first cycle 0 at 1 us, 32 us each)
vinp inp_src 0 pwl(0 0 200n 0.575 65u 0.575 65.01u 0.3)
vinn inn_src 0 pwl(0 0 200n 0.325 65u 0.325 65.01u 0.6)
rinp inp_src inp 1k
rinn inn_src inn 1k

.save v(clk) v(bit) v(bit_q) v(valid) v(chan) v(code2) v(code1) v(code0) v(vcm) v(inp) v(inn)
+ v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(vdda) v(vref)
+ i(vdda) i(vref) i(vvcm)
+ v(xdut.hold) v(xdut.rst) v(xdut.pol) v(xdut.den) v(xdut.dclk) v(xdut.fstrobe)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.strobe) v(xdut.decision) v(xdut.xcmp.yp) v(xdut.xcmp.yn)
* the run starts from zero (uic) because the latches' operating point does not converge
.tran 10n 98u 0 10n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(clk) v(bit) v(bit_q) v(valid) v(chan) v(code2) v(code1) v(code0) v(vcm)
+ v(inp) v(inn) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(vdda) v(vref)
+ i(vdda) i(vref) i(vvcm) v(xdut.hold) v(xdut.rst) v(xdut.pol) v(xdut.den) v(xdut.dclk)
+ v(xdut.fstrobe) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.strobe) v(xdut.decision)
+ v(xdut.xcmp.yp) v(xdut.xcmp.yn)
.endc
.end
