.subckt giar_adc vdda vssa inp inn vref vcm en clk c0 bit th0 th1 th2 th3 th4 th5 th6
r_stub vdda vssa 1g
.ends
