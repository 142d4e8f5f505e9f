giar_ctrl in d_cosim, c0 through a kit buffer

.include ../giar_ctrl_cosim.spice

vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 200n 1n 1n 249n 500n)
rclk clksrc clk 200
vrst rstsrc 0 pwl(0 0 100n 0 101n {vdd})
rrst rstsrc rst_n 1k
ven ensrc 0 pwl(0 0 50n 0 51n {vdd})
ren ensrc en 1k

* a bit that toggles every cycle, after the clock fall
vbit bitsrc 0 pulse(0 {vdd} 470n 1n 1n 499n 1000n)
rbit bitsrc bit 1k
vth thsrc 0 {vdd}
rth thsrc thon 1k
rtl tlow 0 1k

xctrl vdd 0 clk rst_n en bit thon thon thon tlow tlow tlow tlow c0 valid chan bit_q code2 code1 code0 giar_ctrl_cosim
xload c0l c0 vdd 0 sg13g2_inv_4

.options method=gear reltol=1e-4
.tran 20n 34u
.meas tran c0_first when v(c0)='vdd/2' rise=1
.meas tran c0_rise when v(c0)='vdd/2' rise=2
.meas tran c0_fall when v(c0)='vdd/2' fall=2
.meas tran clk_fall when v(clk)='vdd/2' fall=65
.meas tran c0_period_us param='(c0_rise - c0_first) * 1e6'
.meas tran c0_width_ns param='(c0_fall - c0_rise) * 1e9'
.meas tran c0_after_fall_ns param='(c0_rise - clk_fall) * 1e9'
.meas tran chan_rise when v(chan)='vdd/2' rise=2
.meas tran clk_rise when v(clk)='vdd/2' rise=66
.meas tran chan_after_rise_ns param='(chan_rise - clk_rise) * 1e9'
.meas tran bit_q_high avg v(bit_q) from=1u to=30u
.meas tran code0 find v(code0) at=33.5u
.meas tran code1 find v(code1) at=33.5u
.meas tran code2 find v(code2) at=33.5u
.end
