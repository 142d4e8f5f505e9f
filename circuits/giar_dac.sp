.subckt giar_dac vdda vssa vref clk den pol vgp vgn
r_stub vdda vssa 1g
.ends
