giar flash: trip points behind the residue sampler, sampler gain, held common mode

.options method=gear reltol=1e-4

* the flash level is included here and not listed as a cell, so that its comparators and ladder are
* the extracted ones
.include circuits/giar_flash.sp

* supplies and references
* The run starts from zero (uic) and ramps the supplies, because the operating point of the
* seven latches and their floating tails does not converge at -40 C.
vsup vdda 0 pwl(0 0 10n {vdd})
vrefsource refsource 0 pwl(0 0 10n 0.5)
rref refsource vref 100
cref vref 0 10p
vcmsource cmsource 0 pwl(0 0 10n 0.45)
rcm cmsource vcm 100
ccm vcm 0 10p

* residue from the second integrator, stepped by the search while the sampler tracks
vx2p x2psource 0 dc 0.55
vx2n x2nsource 0 dc 0.35
rx2p x2psource x2p 500
rx2n x2nsource x2n 500

* 1 us cycles after a 1 us settling start, timed as cycle 0 of the macro: hold rises at 400 ns,
* the strobe 250 ns later, and both fall together at 900 ns
vhold holdsource 0 pulse(0 {vdd} 1400n 0.2n 0.2n 500n 1u)
rhold holdsource holdin 100
xholddrv hold holdin vdda 0 sg13g2_buf_2
chold hold 0 38f
vstrobe strobesource 0 pulse(0 {vdd} 1650n 0.2n 0.2n 250n 1u)
rstrobe strobesource strobein 100
xstrobedrv strobe strobein vdda 0 sg13g2_buf_4
cstrobe strobe 0 38f

* sampler and flash, thermometer loaded by its output buffers
xsampler vdda 0 hold vcm vmid x2p x2n rp rn giar_sampler
xflash vdda 0 vref strobe rp rn vmid th0 th1 th2 th3 th4 th5 th6 giar_flash
xload0 load0 th0 vdda 0 sg13g2_buf_1
xload1 load1 th1 vdda 0 sg13g2_buf_1
xload2 load2 th2 vdda 0 sg13g2_buf_1
xload3 load3 th3 vdda 0 sg13g2_buf_1
xload4 load4 th4 vdda 0 sg13g2_buf_1
xload5 load5 th5 vdda 0 sg13g2_buf_1
xload6 load6 th6 vdda 0 sg13g2_buf_1

.control
save v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(rp) v(rn) v(vmid)
+ v(xflash.xcmp0.oa) v(xflash.xcmp0.ob) v(xflash.xcmp1.oa) v(xflash.xcmp1.ob)
+ v(xflash.xcmp2.oa) v(xflash.xcmp2.ob) v(xflash.xcmp3.oa) v(xflash.xcmp3.ob)
+ v(xflash.xcmp4.oa) v(xflash.xcmp4.ob) v(xflash.xcmp5.oa) v(xflash.xcmp5.ob)
+ v(xflash.xcmp6.oa) v(xflash.xcmp6.ob)

* one transient, halted 10 ns before each strobe ends to see that every comparator decided, and
* 50 ns after it so that the search can step the residue
set steps = 52
let cycle = 1
while cycle <= $steps
  let when = cycle * 1e-6 + 890e-9
  stop when time = $&when
  let when = cycle * 1e-6 + 950e-9
  stop when time = $&when
  let cycle = cycle + 1
end

* design thresholds at x2 in mV: 0, 0.1, 0.2 and 0.725 of the 0.559 V residue
let intended = vector(7)
let intended[0] = -405.3
let intended[1] = -111.8
let intended[2] = -55.9
let intended[3] = 0
let intended[4] = 55.9
let intended[5] = 111.8
let intended[6] = 405.3

* windows reach 40 mV plus a quarter of each threshold beyond it
let low = intended - 40 - abs(intended) / 4
let high = intended + 40 + abs(intended) / 4
let firstlow = low
let firsthigh = high

* cycle 1 holds 200 mV for the gain and the held common mode, then each step tests the middle of
* the widest bracket and every comparator narrows its own
let stopat = $steps * 1e-6 + 0.96e-6
tran 0.2n $&stopat 0 5n uic
meas tran heldp find v(rp) at=1.64e-6
meas tran heldn find v(rn) at=1.64e-6
meas tran midtap find v(vmid) at=1.64e-6
let gain = (heldp - heldn) / 0.2
let cmerror = 1000 * ((heldp + heldn) / 2 - midtap)
echo "sampler_gain = $&gain"
echo "cm_err_mv = $&cmerror"

let guess = 200
let undecided = 0
let step = 0
while step < $steps
  let last = length(time) - 1
  let k = 0
  while k < 7
    let split = v(xflash.xcmp{$&k}.oa)[last] - v(xflash.xcmp{$&k}.ob)[last]
    if abs(split) < 0.5
      let undecided = undecided + 1
    end
    let k = k + 1
  end
  resume

  let last = length(time) - 1
  let k = 0
  while k < 7
    let decision = v(th{$&k})[last]
    if guess > low[k] and guess < high[k]
      if decision > 0.5
        let high[k] = guess
      else
        let low[k] = guess
      end
    end
    let k = k + 1
  end
  let width = high - low
  let widest = 0
  let k = 1
  while k < 7
    if width[k] > width[widest]
      let widest = k
    end
    let k = k + 1
  end
  let guess = (low[widest] + high[widest]) / 2
  let positive = 0.45 + guess / 2000
  let negative = 0.45 - guess / 2000
  alter vx2p dc = $&positive
  alter vx2n dc = $&negative
  let step = step + 1
  resume
end

* a bracket still on its window edge, or a comparator that failed to decide, fails the run
let trip = (low + high) / 2
let error = abs(trip - intended)
let worst = 0
let k = 0
while k < 7
  let value = trip[k]
  echo "trip{$&k}_mv = $&value"
  if low[k] = firstlow[k] or high[k] = firsthigh[k]
    echo "trip{$&k} is on the edge of its search window"
    let error[k] = 1000
  end
  if error[k] > worst
    let worst = error[k]
  end
  let k = k + 1
end
if undecided > 0
  echo "undecided strobes: $&undecided"
  let worst = 1000
end
echo "trip_err_mv = $&worst"
.endc
.end
