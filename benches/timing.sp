giar cycle-0 sequence of the macro with giar_ctrl in d_cosim

.include ../rtl/giar_ctrl_cosim.spice

* The run starts from zero with a supply ramp, because the latches give no operating point, and the
* first cycle 0 after the control logic's reset starts at 1 us. The edges are measured in
* the last cycle 0 of the run. Every edge comes from CLK and C0, so the first cycle 0 serves, and
* conversions=1 (about 40 CPU minutes) measures it after a real predecessor.
.param tconv=32u
.param conversions=0

* supplies and references
vdda vdda 0 pwl(0 0 200n {vdd})
vref vrefsrc 0 pwl(0 0 200n 0.5)
rvref vrefsrc vref 5
cvref vref 0 1n
vvcm vcmsrc 0 pwl(0 0 200n 0.45)
rvcm vcmsrc vcm 10
cvcm vcm 0 1n

* input, +0.1 V differential
vinp inpsrc 0 pwl(0 0 200n 0.5)
rinp inpsrc inp 1k
vinn innsrc 0 pwl(0 0 200n 0.4)
rinn innsrc inn 1k

* clock with 1 ns edges, enable, and the control logic's reset
vclk clksrc 0 pulse(0 {vdd} 500n 1n 1n 249n 500n)
rclk clksrc clk 200
ven ensrc 0 pwl(0 0 250n 0 251n {vdd})
ren ensrc en 1k
vrst rstsrc 0 pwl(0 0 300n 0 301n {vdd})
rrst rstsrc rst_n 1k

xdut vdda 0 inp inn vref vcm en clk c0 bit th0 th1 th2 th3 th4 th5 th6 giar_adc
xctrl vdda 0 clk rst_n en bit th0 th1 th2 th3 th4 th5 th6 c0 valid chan bit_q code2 code1 code0 giar_ctrl_cosim

* XSPICE devices cut trtol to 1 by default, which multiplies the time points of the whole macro
.options method=gear reltol=1e-3 xtrtol=7
.save v(vdda) v(clk) v(c0) v(bit) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(valid) v(chan)
+ v(xdut.hold) v(xdut.rst) v(xdut.strobe) v(xdut.fstrobe) v(xdut.pol) v(xdut.den) v(xdut.dclk)
+ v(xdut.decision)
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

* cycle-0 strobe after reset, and the precharge gap before the cycle-1 strobe
let fall0 = t0 + 240e-9
meas tran rst_fall when v(xdut.rst)=$&half fall=1 td=$&fall0
meas tran strobe0_rise when v(xdut.strobe)=$&half rise=1 td=$&fall0
meas tran strobe0_fall when v(xdut.strobe)=$&half fall=1 td=$&fall0
meas tran strobe1_rise when v(xdut.strobe)=$&half rise=2 td=$&fall0
let rst_off_to_strobe_ns = (strobe0_rise - rst_fall) * 1e9
let strobe_gap_ns = (strobe1_rise - strobe0_fall) * 1e9
let mid0 = t0 + 100e-9
meas tran strobe_in_reset find v(xdut.strobe) at=$&mid0

* time left to the comparator before the DAC flop takes v[0]
meas tran dclk_rise when v(xdut.dclk)=$&half rise=1 td=$&fall0
let strobe_to_dac_clock_ns = (dclk_rise - strobe0_rise) * 1e9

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
print rst_off_to_strobe_ns
print strobe_gap_ns
print strobe_to_dac_clock_ns
print pol_to_den_ns
print therm_setup_ns
.endc
.end
