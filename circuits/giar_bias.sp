.subckt giar_bias vdda vssa en
r_stub vdda vssa 1g
.ends
