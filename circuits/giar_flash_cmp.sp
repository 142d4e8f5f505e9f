.subckt giar_flash_cmp vdda vssa clk inp inn refp refn out
r_stub vdda vssa 1g
.ends
