.subckt giar_flash_ladder vref vssa rm3 rm2 rm1 rmid rp1 rp2 rp3
r_stub vref vssa 1g
.ends
