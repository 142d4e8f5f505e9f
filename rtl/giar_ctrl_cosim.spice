* giar_ctrl in d_cosim (Icarus), built by make -C rtl into build/giar_ctrl_cosim.vvp
.subckt giar_ctrl_cosim vdda vssa clk rst_n en bit th0 th1 th2 th3 th4 th5 th6 c0 valid chan bit_q code2 code1 code0

* input pins
xclk clkb clk vdda vssa sg13g2_buf_2            ; clock tree of the control logic
xrst rst_nb rst_n vdda vssa sg13g2_buf_1        ; input pin
xen enb en vdda vssa sg13g2_buf_1               ; input pin
xbit bitb bit vdda vssa sg13g2_buf_1            ; input pin
xth0 th0b th0 vdda vssa sg13g2_buf_1            ; input pin
xth1 th1b th1 vdda vssa sg13g2_buf_1            ; input pin
xth2 th2b th2 vdda vssa sg13g2_buf_1            ; input pin
xth3 th3b th3 vdda vssa sg13g2_buf_1            ; input pin
xth4 th4b th4 vdda vssa sg13g2_buf_1            ; input pin
xth5 th5b th5 vdda vssa sg13g2_buf_1            ; input pin
xth6 th6b th6 vdda vssa sg13g2_buf_1            ; input pin

abridgein [rst_nb enb bitb th6b th5b th4b th3b th2b th1b th0b clkb]
+ [drst_n den dbit dth6 dth5 dth4 dth3 dth2 dth1 dth0 dclk] giar_ctrl_in
.model giar_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* one vector each way, most significant bit first
acontrol [drst_n den dbit dth6 dth5 dth4 dth3 dth2 dth1 dth0 dclk]
+ [dc0 dvalid dchan dbit_q dtq6 dtq5 dtq4 dtq3 dtq2 dtq1 dtq0 dcode2 dcode1 dcode0
+ dcycle5 dcycle4 dcycle3 dcycle2 dcycle1 dcycle0] giar_ctrl_sim
.model giar_ctrl_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/giar_ctrl_cosim.vvp"] delay=100p

abridgeout [dc0 dvalid dchan dbit_q dcode2 dcode1 dcode0] [c0d valid chan bit_q code2 code1 code0] giar_ctrl_out
.model giar_ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* c0 output pin
xc0 c0 c0d vdda vssa sg13g2_buf_2               ; drives the route to the macro
.ends
