* giar_ctrl in d_cosim (Icarus), built by make -C rtl into build/giar_ctrl_cosim.vvp
.subckt giar_ctrl_cosim vdda vssa clk rst_n en bit th0 th1 th2 th3 th4 th5 th6 c0 valid chan bit_q code2 code1 code0

* input pins: the bridges read the macro's outputs directly, and each pin carries the control
* logic's input load, so that no kit cell is spent outside the IP
cclk clk vssa 5f
crst rst_n vssa 2f
cen en vssa 2f
cbit bit vssa 5f
cth0 th0 vssa 5f
cth1 th1 vssa 5f
cth2 th2 vssa 5f
cth3 th3 vssa 5f
cth4 th4 vssa 5f
cth5 th5 vssa 5f
cth6 th6 vssa 5f

abridgein [rst_n en bit th6 th5 th4 th3 th2 th1 th0 clk]
+ [drst_n den dbit dth6 dth5 dth4 dth3 dth2 dth1 dth0 dclk] giar_ctrl_in
.model giar_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* one vector each way, most significant bit first
acontrol [drst_n den dbit dth6 dth5 dth4 dth3 dth2 dth1 dth0 dclk]
+ [dc0 dvalid dchan dbit_q dtq6 dtq5 dtq4 dtq3 dtq2 dtq1 dtq0 dcode2 dcode1 dcode0
+ dcycle5 dcycle4 dcycle3 dcycle2 dcycle1 dcycle0] giar_ctrl_sim
.model giar_ctrl_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/giar_ctrl_cosim.vvp"] delay=100p

abridgeout [dc0 dvalid dchan dbit_q dcode2 dcode1 dcode0] [c0d valid chan bit_q code2 code1 code0] giar_ctrl_out
* 1 ns edges, as from a routed logic output; sharper ones only add time points
.model giar_ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* c0 output pin
xc0 c0 c0d vdda vssa sg13g2_buf_2               ; drives the route to the macro
.ends
