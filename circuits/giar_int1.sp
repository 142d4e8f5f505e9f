.subckt giar_int1 vdda vssa en vcm rst inp inn vgp vgn x1p x1n
r_stub vdda vssa 1g
.ends
