.subckt giar_flash vdda vssa vref clk rp rn vmid th0 th1 th2 th3 th4 th5 th6
r_stub vdda vssa 1g
.ends
