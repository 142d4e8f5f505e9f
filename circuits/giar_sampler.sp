.subckt giar_sampler vdda vssa hold vcm vmid x2p x2n rp rn
r_stub vdda vssa 1g
.ends
