.subckt giar_adc vdda vssa inp inn vref vcm en clk c0 bit th0 th1 th2 th3 th4 th5 th6

* loop
xint1 vdda vssa en vcm rst inp inn vgp vgn x1p x1n giar_int1
xint2 vdda vssa en vcm rst x1p x1n x2p x2n giar_int2
xdac vdda vssa vref clkdac den pol vgp vgn giar_dac
xcmp vdda vssa strobe inp inn x1p x1n x2p x2n decision giar_cmp

* residue path
xsmp vdda vssa hold vcm vmid x2p x2n rp rn giar_sampler
xflash vdda vssa vref fstrobe rp rn vmid flash0 flash1 flash2 flash3 flash4 flash5 flash6 giar_flash

* wire estimates for the nets that cross the macro: x1p, x1n, x2p, x2n, vgp and vgn run about 200 um
* each (near 30 fF) beside 4 to 10 pF of integrating capacitance, so they are left to the blocks' own loads

* clock, enable and c0 inputs
xclkbuf clkb clk vdda vssa sg13g2_buf_4       ; drives the flops, the gates and the DAC
xclkinv dclk clkb vdda vssa sg13g2_inv_2      ; DAC flop clock and den gating
xenbuf enb en vdda vssa sg13g2_buf_1          ; flop resets, so every flop starts low with en low
xc0buf c0a c0 vdda vssa sg13g2_buf_1          ; input buffer for c0
xc0dly1 c0m c0a vdda vssa sg13g2_dlygate4sd3_1 ; c0 must move after clkb at the fall that changes it
xc0dly2 c0b c0m vdda vssa sg13g2_dlygate4sd3_1 ; second stage, 0.7 ns at fast in all

* Every cycle has two short groups of edges, within about 2 ns of each CLK edge. The cycle-0
* decision and the reset rise are the only edges in between, once per conversion.

* cycle-0 flag, taken at the clk rise
xq0 q0 q0n clkb c0b enb vdda vssa sg13g2_dfrbp_1 ; high during cycle 0
xholdbuf hold q0 vdda vssa sg13g2_buf_2         ; sampler switch drivers
xwhold hold vssa cap_cmim w=5u l=5u             ; wire estimate, 38 fF for 250 um to the sampler

* integrator reset: q0 delayed by 8 ns (at least 5 ns at fast), and only while clk is high
* c0b ends the pulse before the rise of cycle 1, where q0 and q0d are still high for one clock
* to q. Only inverters and gates follow the rc ramps, no latch.
xrq0d q0 q0rc vssa rppd w=0.5u l=100u         ; 52 kohm, with 216 fF about 8 ns
xcq0d q0rc vssa cap_cmim w=12u l=12u          ; 216 fF
xq0d1 q0dn q0rc vdda vssa sg13g2_inv_1        ; squares the rc ramp
xq0d2 q0d q0dn vdda vssa sg13g2_inv_1         ; restores the polarity
xrsta rsta q0d c0b clkb vdda vssa sg13g2_and3_1 ; falls with clkb at the fall of cycle 0
xrstbuf rst rsta vdda vssa sg13g2_buf_2        ; four reset switches in two integrators
xwrst rst vssa cap_cmim w=5u l=5u              ; wire estimate, 38 fF for 250 um to both integrators

* cycle-0 decision, about 80 ns into cycle 0: the integrators have been in reset for over 50 ns
* (10 time constants of their switches at slow) and the summer for 13 of its own, so the
* comparator sees b u alone and v[0] = sgn(b u) is ready long before the DAC flop takes it
xrq0s q0d q0src vssa rppd w=0.5u l=400u       ; 208 kohm
xcq0s q0src vssa cap_cmim w=17u l=17u         ; 433 fF, 90 ns, about 70 ns to the inverter threshold
xq0s1 q0sn q0src vdda vssa sg13g2_inv_1       ; squares the rc ramp
xq0s2 q0s q0sn vdda vssa sg13g2_inv_1         ; restores the polarity

* The loop strobe is armed by the first cycle 0 after enable. Before it the integrators are held
* with their outputs far from VCM, the comparator's pairs are nearly off at slow, and a strobe there
* regenerated for over 18 ns, long enough for the transient to stop on it.
xarm1 arm q0n armb vdda vssa sg13g2_nand2_1     ; set by q0
xarm2 armb enb arm vdda vssa sg13g2_nand2_1     ; cleared while en is low

* Loop comparator strobe. In cycles 1 to 63 it follows clkb, gated by c0, which has been stable
* for half a cycle at that edge, so no decision is taken at the rise that starts cycle 0. The
* cycle-0 strobe ends with clkb, so the comparator precharges for the whole low half of cycle 0.
xstrn stroben dclk c0b armb vdda vssa sg13g2_nor3_1 ; clkb, not c0, and armed
xstr0 strobe0 q0s c0b clkb vdda vssa sg13g2_and3_1  ; late in the high half of cycle 0
xstror strobea strobe0 stroben vdda vssa sg13g2_or2_1 ; either strobe
xstrbuf strobe strobea vdda vssa sg13g2_buf_4       ; strongarm clock load
xwstrobe strobe vssa cap_cmim w=5u l=5u             ; wire estimate, 38 fF for 250 um to the comparator

* flash strobe from the fall in cycle 0 to the rise of cycle 1
xfsa fstrobea q0n clkb vdda vssa sg13g2_nor2_1  ; q0 and clk low
xfsbuf fstrobe fstrobea vdda vssa sg13g2_buf_4  ; seven strongarm clock loads
xwfstrobe fstrobe vssa cap_cmim w=5u l=5u       ; wire estimate, 38 fF for 250 um along the flash row

* DAC flop on the clk fall; every decision, v[0] included, is at least 150 ns old there
xpol pol poln dclk decision enb vdda vssa sg13g2_dfrbp_1 ; pol = 1 means v = +1
xbitbuf bit pol vdda vssa sg13g2_buf_2          ; output to the control logic

* discharge enable, about 1 ns after the DAC flop clock and low from the clk rise
xdend1 dclkd1 dclk vdda vssa sg13g2_dlygate4sd3_1 ; two stages, pol settles first
xdend2 dclkd dclkd1 vdda vssa sg13g2_dlygate4sd3_1
xdena den dclkd dclk vdda vssa sg13g2_and2_2    ; dclk ends it at the rise
xwden den vssa cap_cmim w=5u l=5u               ; wire estimate, 38 fF for 250 um to the DAC

* DAC charge clock; the DAC's own non-overlap keeps the charge switches open until den is low
xclkdac clkdac clkb vdda vssa sg13g2_buf_2      ; DAC phase generator
xwclkdac clkdac vssa cap_cmim w=5u l=5u         ; wire estimate, 38 fF for 250 um to the DAC

* thermometer outputs
xth0 th0 flash0 vdda vssa sg13g2_buf_1          ; drives the route to the control logic
xth1 th1 flash1 vdda vssa sg13g2_buf_1          ; as xth0
xth2 th2 flash2 vdda vssa sg13g2_buf_1          ; as xth0
xth3 th3 flash3 vdda vssa sg13g2_buf_1          ; as xth0
xth4 th4 flash4 vdda vssa sg13g2_buf_1          ; as xth0
xth5 th5 flash5 vdda vssa sg13g2_buf_1          ; as xth0
xth6 th6 flash6 vdda vssa sg13g2_buf_1          ; as xth0
.ends
