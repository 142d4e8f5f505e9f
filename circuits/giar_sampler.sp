.subckt giar_sampler vdda vssa hold vcm vmid x2p x2n rp rn

* hold sequencing
* On the rising edge the mid-tap switches open first, then the tracking switches, then the
* vcm switches close. On the falling edge the vcm switches open before tracking resumes, so
* x2 is never shorted to vcm.
xbufhold holdbuf hold vdda vssa sg13g2_buf_1
xinvhold holdb hold vdda vssa sg13g2_inv_1
xdelay1 hold1 hold vdda vssa sg13g2_dlygate4sd3_1
xnortrack track hold1 park vdda vssa sg13g2_nor2_1
xinvtrack trackb track vdda vssa sg13g2_inv_1
xdelay2 trackb1 trackb vdda vssa sg13g2_dlygate4sd3_1
xandpark park hold trackb1 vdda vssa sg13g2_and2_1

* hold capacitors, crossed so that rp - rn = +g (x2p - x2n)
xholdp ap rp cap_cmim w=28.6u l=28.6u ; 1.23 pF, gain 0.936 at tt against seven gates, kT/C 0.06 mV; bottom plate on the driven side
xholdn an rn cap_cmim w=28.6u l=28.6u ; matched to xholdp

* comparator-side plates to the mid-tap
xmidpn rp holdb vmid vssa sg13_lv_nmos w=4u l=0.13u ; 1.5 kohm at slow, 2 ns with the hold capacitor so rp follows x2 steps; kit computes as, ad, ps, pd
xmidpp rp holdbuf vmid vdda sg13_lv_pmos w=4u l=0.13u ; partner of xmidpn, cancels part of its injection
xmidnn rn holdb vmid vssa sg13_lv_nmos w=4u l=0.13u ; matched to xmidpn
xmidnp rn holdbuf vmid vdda sg13_lv_pmos w=4u l=0.13u ; matched to xmidpp

* x2-side plates track x2
xtrkpn ap track x2n vssa sg13_lv_nmos w=2u l=0.13u ; about 1.5 kohm with xtrkpp, 2 ns with the hold capacitor
xtrkpp ap trackb x2n vdda sg13_lv_pmos w=4u l=0.13u ; twice the nmos width for mobility
xtrknn an track x2p vssa sg13_lv_nmos w=2u l=0.13u ; matched to xtrkpn
xtrknp an trackb x2p vdda sg13_lv_pmos w=4u l=0.13u ; matched to xtrkpp

* x2-side plates to vcm in hold
* The strobe's kickback current returns to vcm through these switches, and their drop moves the
* residue's common mode against the grounded reference caps, which shifts every trip outward.
* A pmos partner would be off at 0.45 V, and the long nmos has the lower threshold.
xparkpn ap park vcm vssa sg13_lv_nmos w=40u l=0.5u ; about 120 ohm at slow, where 8u/0.13u measured 1.1 kohm
xparknn an park vcm vssa sg13_lv_nmos w=40u l=0.5u ; matched to xparkpn
.ends
