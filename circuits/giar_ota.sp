.subckt giar_ota vdda vssa nb vcm ip in op on cms cmg clr clrb
* unit counts and compensation, set per instance
+ nt=10 nf=3 nc=2 ns=8 n5=4 cw=38.7u rl=15.2u csw=8u

* input pair, cascodes, tail
xm1 d1n ip tail vssa sg13_lv_nmos w=72u l=3u ng=6 ; 216 um2 for offset, weak to moderate inversion
xm2 d1p in tail vssa sg13_lv_nmos w=72u l=3u ng=6 ; matched to m1, separate draw
xm1c o1n vcas d1n vssa sg13_lv_nmos w=72u l=1u ng=12 ; cascode, the pair alone gives under 35 dB at 0.3 V
xm2c o1p vcas d1p vssa sg13_lv_nmos w=72u l=1u ng=12 ; matched to m1c
xmt tail nb vssa vssa sg13_lv_nmos w={(nt+1)*4u} l=2u ng={nt+1} ; mirror units of about 2.3 uA at typ, one feeds the cascode bias

* cascode bias, 0.2 V across the pair
* the diode matches the cascode current density and its branch returns into the tail, so the pair
* drain sits one i*r above the common source at every corner and input common mode
xmvn pv nb vssa vssa sg13_lv_nmos w=4u l=2u    ; one mirror unit
xmvp pv pv vdda vdda sg13_lv_pmos w=4u l=2u    ; long, matches mvc
xmvc vcas pv vdda vdda sg13_lv_pmos w=4u l=2u  ; copy of mvp
xmvd vcas vcas rv vssa sg13_lv_nmos w=18u l=1u ng=3 ; quarter of the cascode width at a quarter of its current
xrv rv tail vssa rppd w=1u l=328.6u            ; 85 kohm

* first-stage loads, a fixed share and the rest from cmfb
xm3 o1n pbf vdda vdda sg13_lv_pmos w=32u l=6u ng=8 ; 192 um2, long for gain, strong inversion keeps gm near 0.4 of the pair
xm4 o1p pbf vdda vdda sg13_lv_pmos w=32u l=6u ng=8 ; matched to m3
xm3c o1n cmf vdda vdda sg13_lv_pmos w=10u l=2u ng=2 ; 1.25 x mc3 centres the cmfb pair, short for a low vdsat when o1 sits high
xm4c o1p cmf vdda vdda sg13_lv_pmos w=10u l=2u ng=2 ; matched to m3c
xmfb pbf pbf vdda vdda sg13_lv_pmos w=32u l=6u ng=8 ; diode copy of m3
xmfn pbf nb vssa vssa sg13_lv_nmos w={nf*4u} l=2u ng={nf} ; fixed share of each load, the rest comes from the cmfb pair

* second stage
* short, wide m5 fingers give a low vsg, which holds o1 high enough for the cascodes at 1.08 V and 85 C
xm5 op o1n vdda vdda sg13_lv_pmos w={n5*30u} l=1u ng={3*n5} ; 10 um fingers, a wide single finger has a threshold 0.2 V higher
xm6 on o1p vdda vdda sg13_lv_pmos w={n5*30u} l=1u ng={3*n5} ; matched to m5
xm7 op g7 vssa vssa sg13_lv_nmos w={ns*4u} l=2u ng={ns} ; mirror units, quiescent sink
xm8 on g8 vssa vssa sg13_lv_nmos w={ns*4u} l=2u ng={ns} ; matched to m7

* class ab sink
* the sink gates follow the first stage through a capacitor, so the output can sink the dac
* pulse well above its bias; the resistors hold them at nb for anything slower than 1 us. They keep
* a share of the last conversion's output level for microseconds, which the 250 ns reset alone
* left on the integrating capacitors, so the reset also equalizes them.
xca7 o1n g7 cap_cmim w=25.78u l=25.78u        ; 1 pf, about half the swing of o1n reaches the sink gate
xca8 o1p g8 cap_cmim w=25.78u l=25.78u        ; matched to ca7
xrb7 nb g7 vssa rppd w=1u l=1934u             ; 500 kohm, a faster return leaves more error at the cycle end
xrb8 nb g8 vssa rppd w=1u l=1934u             ; matched to rb7
xclr g7 clr g8 vssa sg13_lv_nmos w=2u l=0.13u  ; equalizes the sink gates in reset, about 5 ns on their 1.6 pf

* first-stage outputs equalized in reset
* with the output and input pairs shorted the first stage has no feedback, and o1 moves over
* microseconds on the miller capacitors, so it too would carry the last conversion's level
xclron o1n clr o1p vssa sg13_lv_nmos w=2u l=0.13u  ; o1 sits one pmos vsg below the supply, so a pair conducts at every corner
xclrop o1n clrb o1p vdda sg13_lv_pmos w=2u l=0.13u ; as xclron

* miller compensation with nulling resistor
xccp op zp cap_cmim w={cw} l={cw}             ; sets gbw with the pair gm
xrzp zp o1n vssa rppd w=1u l={rl}             ; near 1/gm5, zero moved into the left half plane
xccn on zn cap_cmim w={cw} l={cw}             ; matched to ccp
xrzn zn o1p vssa rppd w=1u l={rl}             ; matched to rzp

* common-mode sense and feedback
xrsp op cms vssa rppd w=1u l=1160u            ; 300 kohm, light against the integrator loads
xrsn on cms vssa rppd w=1u l=1160u            ; matched to rsp
xcsp op cms cap_cmim w={csw} l={csw}          ; lead across each sense resistor, 0.1 pf at 8 um
xcsn on cms cap_cmim w={csw} l={csw}          ; matched to csp
xmc1 cmf cmg ct vssa sg13_lv_nmos w=16u l=1u  ; one 16 um finger, low vgs for tail headroom, gm low enough for the cm margin
xmc2 cmr vcm ct vssa sg13_lv_nmos w=16u l=1u  ; matched to mc1
xmct ct nb vssa vssa sg13_lv_nmos w={nc*4u} l=2u ng={nc} ; mirror units, about the load current that m3c needs
xmc3 cmf cmf vdda vdda sg13_lv_pmos w=8u l=2u ng=2 ; diode for m3c, short so cmf stays high enough for mc1 at 1.08 V
xmc4 cmr cmr vdda vdda sg13_lv_pmos w=8u l=2u ng=2 ; balances mc3
.ends
