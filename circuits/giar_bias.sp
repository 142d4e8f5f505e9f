.subckt giar_bias vdda vssa en nb
* beta multiplier core, gm set by rb
xmn1 nb nb vssa vssa sg13_lv_nmos w=8u l=2u ng=2 ; two op-amp mirror units, moderate inversion near 4.6 uA at typ
xmn2 n2 nb rs vssa sg13_lv_nmos w=64u l=2u ng=16 ; k = 8 against mn1, same 4 um fingers
xrb rs vssa vssa rppd w=1u l=77.1u            ; 20 kohm, about 10 uA for the whole reference at typ
xmp3 n2 n2 vdda vdda sg13_lv_pmos w=8u l=2u ng=2 ; long mirror, vsd match within 0.4 V
xmp4 nb n2 vdda vdda sg13_lv_pmos w=8u l=2u ng=2 ; copy of mp3

* start-up
xmps st enb vdda vdda sg13_lv_pmos w=0.5u l=20u ; weak pull-up, well under one mirror unit at fast
xmns st nb vssa vssa sg13_lv_nmos w=4u l=2u     ; one mirror unit overrides mps once running
xmnk n2 st nb vssa sg13_lv_nmos w=1u l=0.5u     ; kicks both rails of the core while st is high

* enable
xmpi enb en vdda vdda sg13_lv_pmos w=1u l=0.13u ; enable inverter, static load only
xmni enb en vssa vssa sg13_lv_nmos w=0.5u l=0.13u ; enable inverter
xmnoff nb enb vssa vssa sg13_lv_nmos w=1u l=0.13u ; holds the core off when disabled
xmpoff n2 en vdda vdda sg13_lv_pmos w=1u l=0.13u  ; holds the core off when disabled
xmnst st enb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ; clears start-up when disabled
.ends
