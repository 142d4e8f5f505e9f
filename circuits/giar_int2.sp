.subckt giar_int2 vdda vssa en vcm rst x1p x1n x2p x2n
r_stub vdda vssa 1g
.ends
