giar summer: comparator input against the input at dc, with x1 and x2 held

* the comparator only loads its summer here; its strobe stays low
vvdd vdda 0 {vdd}
vvcm vcm 0 0.45
vu ud 0 dc 0
einp inp_s vcm ud 0 0.5
einn inn_s vcm ud 0 -0.5
rinp inp_s inp 1k
rinn inn_s inn 1k
* x1 and x2 at a third of their swing, from sources of an OTA's output impedance
vx1p x1p_s 0 0.5
vx1n x1n_s 0 0.4
rx1p x1p_s x1p 100
rx1n x1n_s x1n 100
vx2p x2p_s 0 0.48
vx2n x2n_s 0 0.42
rx2p x2p_s x2p 100
rx2n x2n_s x2n 100
xcmp vdda 0 0 inp inn x1p x1n x2p x2n decision giar_cmp

.control
dc vu -0.4 0.4 0.01
let y = v(xcmp.yp) - v(xcmp.yn)
let u = v(ud)
let last = length(y) - 1
let slope = (y[last] - y[0]) / (u[last] - u[0])
let line = y[0] + slope * (u - u[0])
let deviation = abs(y - line)
let worst = vecmax(deviation) / abs(y[last] - y[0]) * 100
echo "summer_nonlinearity_pct = $&worst"
.endc
.end
