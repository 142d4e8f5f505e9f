* supplies, references, clock, enable and the control logic's reset around giar_adc and giar_ctrl
* The deck that includes this file adds the inputs inp and inn and the controller's subcircuit.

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

* clock with 1 ns edges from 0.5 us, enable, and the control logic's reset
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 249n 500n)
rclk clk_src clk 200
ven en_src 0 pwl(0 0 250n 0 251n {vdd})
ren en_src en 1k
vrst rst_src 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_src rst_n 1k

* Time-step grid. The points of this source, which drives nothing of the macro, are breakpoints,
* and ngspice takes the first step after a breakpoint at a tenth of the gap to the next one. With
* points every 0.1 ns in the first ns after each clock edge and every 0.5 ns up to 6 ns after a
* rise and 9 ns after a fall, the cells that switch there are taken in steps of 10 to 200 ps. In
* larger steps the kit's OSDI transistor models, which have no voltage limiting, let the Newton
* iteration through a switching flop or latch diverge to NaN about once in a few hundred clock
* edges, and the run stops with a time step too small. The grid runs 50 ps behind the clock,
* because a grid point on a clock corner stopped a run at that corner.
vgrid grid 0 pwl(0 0 0.1n 0 0.2n 0 0.3n 0 0.4n 0 0.5n 0 0.6n 0 0.7n 0 0.8n 0 0.9n 0 1n 0 1.5n 0
+ 2n 0 2.5n 0 3n 0 3.5n 0 4n 0 4.5n 0 5n 0 5.5n 0 6n 0 250n 0 250.1n 0 250.2n 0 250.3n 0
+ 250.4n 0 250.5n 0 250.6n 0 250.7n 0 250.8n 0 250.9n 0 251n 0 251.5n 0 252n 0 252.5n 0 253n 0
+ 253.5n 0 254n 0 254.5n 0 255n 0 255.5n 0 256n 0 256.5n 0 257n 0 257.5n 0 258n 0 258.5n 0
+ 259n 0 500n 0)
+ r=0 td=500.05n
rgrid grid 0 1k

xdut vdda 0 inp inn vref vcm en clk c0 bit th0 th1 th2 th3 th4 th5 th6 giar_adc
xctrl vdda 0 clk rst_n en bit th0 th1 th2 th3 th4 th5 th6 c0 valid chan bit_q code2 code1 code0 giar_ctrl_cosim

* XSPICE devices cut trtol to 1 by default, which multiplies the time points of the whole macro
.options method=gear reltol=1e-3 xtrtol=7
