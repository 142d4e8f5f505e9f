giar flash comparator: input-referred offset, ladder taps

.options method=gear reltol=1e-4

* supplies and the ladder reference
* The run starts from zero (uic) with the supplies ramped, because the operating point of the
* latch with its floating tail does not converge at -40 C.
vsup vdda 0 pwl(0 0 10n {vdd})
vrefsource refsource 0 pwl(0 0 10n 0.5)
rref refsource vref 100
cref vref 0 10p

* references at the mid-tap, held as in the flash
xladder vref 0 m3 m2 m1 mid p1 p2 p3 giar_flash_ladder
chold mid 0 360f

* residue around the mid-tap, stepped by the search after each decision
vinp inpsource mid dc 0
vinn innsource mid dc 0
rinp inpsource inp 2k
rinn innsource inn 2k
cinp inp 0 180f
cinn inn 0 180f

* 500 ns cycles, strobe high for the second half as in the macro
vstrobe strobesource 0 pulse(0 {vdd} 250n 0.2n 0.2n 250n 500n)
rstrobe strobesource strobein 100
xstrobedrv strobe strobein vdda 0 sg13g2_buf_4
cstrobe strobe 0 38f

* comparator, its output loaded by the thermometer buffer
xcmp vdda 0 strobe inp inn mid mid out giar_flash_cmp
xload load out vdda 0 sg13g2_buf_1

.control
save v(out) v(vref) v(m3) v(m2) v(m1) v(mid) v(p1) v(p2) v(p3)

* decisions are read 10 ns after each strobe falls
let cycle = 1
while cycle < 14
  let when = cycle * 500e-9 + 10e-9
  stop when time = $&when
  let cycle = cycle + 1
end

* bisection on the input difference in mV, first guess 0
set low = -60
set high = 60
set guess = 0
* Steps of at most 0.2 ns: near its trip point the latch regenerates for several ns, and at slow a
* larger step through that stopped the run with a time step too small.
tran 0.2n 6520n 0 0.2n uic
repeat 13
  let last = length(time) - 1
  let decision = v(out)[last]
  if decision > 0.5
    set high = $guess
  else
    set low = $guess
  end
  let next = ($low + $high) / 2
  set guess = $&next
  let half = next / 2000
  let halfneg = -half
  alter vinp dc = $&half
  alter vinn dc = $&halfneg
  resume
end

* a bracket still on the window edge means no trip was found
let offset = ($low + $high) / 2
if abs(offset) > 59
  echo "no trip inside the +-60 mV window"
  let offset = 1000
end
echo "offset_mv = $&offset"

* ladder taps against their share of VREF before the first strobe, in units of the 134-unit string
let units = vector(7)
let units[0] = 18
let units[1] = 54
let units[2] = 60
let units[3] = 67
let units[4] = 74
let units[5] = 80
let units[6] = 116
let taps = vector(7)
meas tran top find v(vref) at=240n
meas tran tap0 find v(m3) at=240n
meas tran tap1 find v(m2) at=240n
meas tran tap2 find v(m1) at=240n
meas tran tap3 find v(mid) at=240n
meas tran tap4 find v(p1) at=240n
meas tran tap5 find v(p2) at=240n
meas tran tap6 find v(p3) at=240n
let taps[0] = tap0
let taps[1] = tap1
let taps[2] = tap2
let taps[3] = tap3
let taps[4] = tap4
let taps[5] = tap5
let taps[6] = tap6
let ladder = vecmax(1000 * abs(taps - units / 134 * top))
echo "ladder_err_mv = $&ladder"
.endc
.end
