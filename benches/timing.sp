giar cycle-0 sequence of the macro with giar_ctrl in d_cosim

.include ../rtl/giar_ctrl_cosim.spice
.param grid_shift=0
.include macro_fixture.sp

* The run starts from zero with a supply ramp, because the latches give no operating point, and the
* first cycle 0 after the control logic's reset starts at 1 us. The edges are measured in
* the last cycle 0 of the run. Every edge comes from CLK and C0, so the first cycle 0 serves, and
* conversions=1 (about 40 CPU minutes) measures it after a real predecessor.
.param tconv=32u
.param conversions=0

* input, +0.1 V differential
vinp inpsrc 0 pwl(0 0 200n 0.5)
rinp inpsrc inp 1k
vinn innsrc 0 pwl(0 0 200n 0.4)
rinn innsrc inn 1k

.save v(vdda) v(clk) v(c0) v(bit) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(valid) v(chan)
+ v(xdut.hold) v(xdut.rst) v(xdut.strobe) v(xdut.fstrobe) v(xdut.pol) v(xdut.den) v(xdut.dclk)
+ v(xdut.decision) v(xdut.xcmp.oa) v(xdut.xcmp.ob)
.tran 10n {1u + conversions * tconv + 1u} 0 10n uic

.control
run
meas tran supply find v(vdda) at=900e-9
let half = supply / 2

* last cycle 0 in the run
meas tran t0 when v(xdut.hold)=$&half rise=last

* reset follows hold by at least 5 ns
let t0m = t0 - 10e-9
meas tran hold_rise when v(xdut.hold)=$&half rise=1 td=$&t0m
meas tran rst_rise when v(xdut.rst)=$&half rise=1 td=$&t0m
let hold_to_rst_ns = (rst_rise - hold_rise) * 1e9

* cycle-0 strobe late in the high half, and the precharge gap before the cycle-1 strobe
let fall0 = t0 + 240e-9
meas tran strobe0_rise when v(xdut.strobe)=$&half rise=1 td=$&t0m
meas tran strobe0_fall when v(xdut.strobe)=$&half fall=1 td=$&t0m
meas tran strobe1_rise when v(xdut.strobe)=$&half rise=2 td=$&t0m
let strobe_gap_ns = (strobe1_rise - strobe0_fall) * 1e9

* the DAC flop takes v[0] after the comparator has resolved it
let split = abs(v(xdut.xcmp.oa) - v(xdut.xcmp.ob))
meas tran resolved when split=$&half rise=1 td=$&t0m
meas tran dclk_rise when v(xdut.dclk)=$&half rise=1 td=$&fall0
let cmp_to_dac_clock_ns = (dclk_rise - resolved) * 1e9

* pol settles before den rises; where pol keeps its level the flop clock stands for it
meas tran den_rise when v(xdut.den)=$&half rise=1 td=$&fall0
meas tran pol_before find v(xdut.pol) at=$&fall0
meas tran pol_after find v(xdut.pol) at=den_rise
let pol_valid = dclk_rise
if abs(pol_after - pol_before) > half
  meas tran pol_edge when v(xdut.pol)=$&half cross=1 td=$&fall0
  let pol_valid = pol_edge
end
let pol_to_den_ns = (den_rise - pol_valid) * 1e9

* THERM settles before the clock rise that starts cycle 1
meas tran sample_rise when v(clk)=$&half rise=1 td=$&fall0
meas tran fstrobe_rise when v(xdut.fstrobe)=$&half rise=1 td=$&fall0
let therm_last = fstrobe_rise
foreach line th0 th1 th2 th3 th4 th5 th6
  meas tran level_before find v($line) at=$&fall0
  meas tran level_after find v($line) at=sample_rise
  if abs(level_after - level_before) > half
    meas tran level_edge when v($line)=$&half cross=1 td=$&fall0
    if level_edge > therm_last
      let therm_last = level_edge
    end
  end
end
let therm_setup_ns = (sample_rise - therm_last) * 1e9

print hold_to_rst_ns
print strobe_gap_ns
print cmp_to_dac_clock_ns
print pol_to_den_ns
print therm_setup_ns
.endc
.end
