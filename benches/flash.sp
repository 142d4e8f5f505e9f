giar flash: comparator offset, trip points behind the sampler, held common mode

.options method=gear reltol=1e-4

* supplies and references
* The run starts from zero (uic) and ramps the supplies in the first cycle, because the
* operating point of the eight latches and their floating tails fails to converge at -40 C.
vsup vdda 0 pwl(0 0 10n {vdd})
vrefsource refsource 0 pwl(0 0 10n 0.5)
rref refsource vref 100
cref vref 0 10p
vcmsource cmsource 0 pwl(0 0 10n 0.45)
rcm cmsource vcm 100
ccm vcm 0 10p

* residue from the second integrator, stepped by the search between cycles
vx2p x2psource 0 dc 0.55
vx2n x2nsource 0 dc 0.35
rx2p x2psource x2p 500
rx2n x2nsource x2n 500

* 200 ns cycles: track, hold at 150 ns, strobe from 160 to 170 ns, read at 175 ns
vhold holdsource 0 pulse(0 {vdd} 150n 0.1n 0.1n 48n 200n)
rhold holdsource holdin 100
xholddrv hold holdin vdda 0 sg13g2_buf_2
vstrobe strobesource 0 pulse(0 {vdd} 160n 0.1n 0.1n 10n 200n)
rstrobe strobesource strobein 100
xstrobedrv strobe strobein vdda 0 sg13g2_buf_4

* sampler and flash, thermometer loaded by the controller's flops
xsampler vdda 0 hold vcm vmid x2p x2n rp rn giar_sampler
xflash vdda 0 vref strobe rp rn vmid th0 th1 th2 th3 th4 th5 th6 giar_flash
cth0 th0 0 5f
cth1 th1 0 5f
cth2 th2 0 5f
cth3 th3 0 5f
cth4 th4 0 5f
cth5 th5 0 5f
cth6 th6 0 5f

* one comparator alone for its offset, references at a ladder's mid-tap
xoffladder vref 0 om3 om2 om1 omid op1 op2 op3 giar_flash_ladder
voffp offpsource omid dc 0
voffn offnsource omid dc 0
roffp offpsource offp 2k
roffn offnsource offn 2k
xoffcmp vdda 0 strobe offp offn omid omid offout giar_flash_cmp
coff offout 0 5f

.control
save v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(offout) v(rp) v(rn) v(vmid)

* one transient, halted before each cycle ends so that the search can step the sources
let cycle = 1
while cycle < 37
  let when = cycle * 200e-9 + 175e-9
  stop when time = $&when
  let cycle = cycle + 1
end

* design thresholds at x2 in mV: 0, 0.17, 0.35 and 0.80 of the 0.47 V residue
set intended = ( -376 -164.5 -79.9 0 79.9 164.5 376 )

* cycle 0 powers up, cycle 1 holds a 200 mV residue for the gain and the held common mode
tran 0.2n 7400n 0 2n uic
let sample = 359.9e-9
meas tran heldp find v(rp) at=$&sample
meas tran heldn find v(rn) at=$&sample
meas tran midtap find v(vmid) at=$&sample
let gain = (heldp - heldn) / 0.2
let cmerror = 1000 * ((heldp + heldn) / 2 - midtap)
echo "sampler_gain = $&gain"
echo "cm_err_mv = $&cmerror"

* the offset search rides on the first ten cycles of the trip search
set offlow = -40
set offhigh = 40
set offsteps = 0
set worst = 0
set pending = 0

set k = 0
foreach target $intended
  let lowvalue = $target - 20
  let highvalue = $target + 20
  set low = $&lowvalue
  set high = $&highvalue
  repeat 5
    let guess = ($low + $high) / 2
    let offguess = ($offlow + $offhigh) / 2
    set guessvalue = $&guess
    set offguessvalue = $&offguess
    let positive = 0.45 + guess / 2000
    let negative = 0.45 - guess / 2000
    let offhalf = offguess / 2000
    let offhalfneg = -offhalf
    alter vx2p dc = $&positive
    alter vx2n dc = $&negative
    alter voffp dc = $&offhalf
    alter voffn dc = $&offhalfneg
    resume
    let last = length(time) - 1
    let decision = v(th$k)[last]
    if decision > 0.5
      set high = $guessvalue
    else
      set low = $guessvalue
    end
    if $offsteps < 10
      let offdecision = v(offout)[last]
      if offdecision > 0.5
        set offhigh = $offguessvalue
      else
        set offlow = $offguessvalue
      end
      let offcount = $offsteps + 1
      set offsteps = $&offcount
    end
  end
  let trip = ($low + $high) / 2
  let error = abs(trip - $target)
  let worse = max(error, $worst)
  set worst = $&worse
  echo "trip{$k}_mv = $&trip"
  let next = $k + 1
  set k = $&next
end

let offset = ($offlow + $offhigh) / 2
echo "offset_mv = $&offset"
echo "trip_err_mv = $worst"
.endc
.end
