.subckt giar_cmp vdda vssa clk inp inn x1p x1n x2p x2n out
r_stub vdda vssa 1g
.ends
