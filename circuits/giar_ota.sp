.subckt giar_ota vdda vssa en
r_stub vdda vssa 1g
.ends
