# Giar

Giar is an extended-range incremental ADC macro for the general-purpose analog front end of an
IHP SG13G2 microcontroller. It converts one multiplexed differential channel of ±0.4 V full scale
at 31.25 kS/s from a 1.08 to 1.32 V supply over -40 to 85 C. A second-order continuous-time CIFF
loop with a single-bit switched-capacitor-resistor DAC runs 64 cycles of a 2 MHz clock, then a
3-bit flash digitizes the second integrator's residue. An FIR combiner in the conversion control
(giar_ctrl) adds 64 taps of the bitstream and one reconstruction level for each flash code. The
taps and levels are register pins, fitted in production by least squares from conversions of
known DC inputs (`python3 -m giar.fit`); that fit is the only calibration. `doc/datasheet.md` is
the reference manual.

```
 INP/INN --R_in--+--> INT1 --x1--+--> INT2 --x2--+--> sampler --> FLASH (7 StrongARM, rppd ladder) --> THERM[6:0]
                 |               |               |
                 |               +-- -a1 --+     |
                 +--- b (feedforward) ---> passive rppd sum <--- a2 ---+
                 ^                         |
                 |                         v
            SCR DAC <-- DAC flop (CLK fall) <-- StrongARM --> BIT
                 ^
                VREF                      giar_ctrl: sequencer, raw readout, FIR combiner
```

## Results

The tables are signoff's spec tables from the CI run of commit eb8dc3c (`.ci/run` on a clean
clone with an empty HOME, 8 cores, 2026-12-23 from 02:49 UTC, with one crossed-corner run of the
loops bench beside it for its first 7 minutes). Both configurations read `SIGNOFF PASS`: all 37
items of `signoff/giar.toml` and its two planted faults, and all of `signoff/giar_flash.toml` with
its fault. The run took 30.8 minutes of wall time and 223 CPU minutes. The flash comparator and ladder are
simulated from their extracted layouts in both configurations, every other block from its
schematic with estimated wire loads; signoff labels a bench with any schematic block "on the
schematic". The model rows are figures of the real-number model with block parameters from that
run's own simulations at the same corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model SNDR at -6 dBFS, after the coefficient fit | at least 68 | 68.049 | dB | slow | 68.049 | 72.157 | met on the schematic |
| Model SNDR at -6 dBFS, after the coefficient fit (stretch) | at least 72 | 68.049 | dB | slow | 68.049 | 72.157 | missed on the schematic (stretch) |
| Transistors: two DC inputs decoded with the design coefficients, largest error | at most 8 | 1.2034 | mV | tt | 1.2034 | 1.2034 | met on the schematic |
| Transistors: total power while converting | at most 250 | 239.04 | uW | tt | 239.04 | 239.04 | met on the schematic |
| Transistors: five-point DC error after the endpoint line, after the fit | at most 1 | 0.1032 | mV | slow | 0.0451 | 0.1032 | met on the schematic |
| Transistors: largest held residue over the flash half range, every transistor conversion of the bench | at most 0.8 | 0.3309 |  | fast | 0.1673 | 0.3309 | met on the schematic |
| Model against transistors on the five DC codes, same coefficients | at most 2 | 0.647 | mV | slow | 0.0366 | 0.647 | met on the schematic |
| Input-referred converter offset before calibration, first integrator and DAC | at most 3 | 0.98843 | mV | tt, sigma of 30 samples | 0.98843 | 0.98843 | met on the schematic |
| Flash comparator offset, extracted | at most 8 | 4.7531 | mV | tt, sigma of 30 samples | 4.7531 | 4.7531 | met on the schematic |
| First OTA unity-gain frequency, loaded by its integrator | at least 6 | 12.076 | MHz | slow | 12.076 | 12.076 | met on the schematic |
| First integrator loop phase margin | at least 55 | 68.414 | deg | slow | 68.414 | 68.414 | met on the schematic |
| Second OTA unity-gain frequency, loaded by its integrator | at least 6 | 8.5561 | MHz | slow | 8.5561 | 8.5561 | met on the schematic |
| Second integrator loop phase margin | at least 55 | 92.231 | deg | slow | 92.231 | 92.231 | met on the schematic |
| Least differential phase margin of both integrators, integrating and in reset | at least 45 | 57.969 | deg | fast | 57.969 | 68.414 | met on the schematic |
| Least common-mode feedback phase margin of both OTAs | at least 45 | 54.527 | deg | fast | 54.527 | 60.504 | met on the schematic |
| Each self-biased reference after a supply ramp and after enable, over its kicked value | at least 0.95 | 1 |  | slow | 1 | 1 | met on the schematic |
| Self-checking bench of the conversion control against its model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed conversion control, slow and fast, 5% derate | at least 0 | 15.819 | ns | tt | 15.819 | 15.819 | met |
| Worst hold slack of the routed conversion control, slow and fast, 5% derate | at least 0 | 0.099 | ns | tt | 0.099 | 0.099 | met |
| Routing and DRC violations of the routed conversion control | at most 0 | 0 |  | tt | 0 | 0 | met |
| Least Vds - Vdsat over every OTA and CMFB device, quiescent | at least 50 | 61.163 | mV | slow | 61.163 | 89.433 | met on the schematic |
| Worst flash trip point against its intended value at x2, behind the sampler | at most 20 | 12.697 | mV | fast | 5.4818 | 12.697 | met on the schematic |
| Comparator input against the input at dc, largest deviation from the endpoint line over its span | at most 1 | 7.1702e-08 | % | fast | 2.2224e-08 | 7.1702e-08 | met on the schematic |
| Integrator output common mode against VCM 2 us after enable, from a supply ramp | at most 50 | 19.353 | mV | fast | 9.5424 | 19.353 | met on the schematic |
| Loop decisions against the summer input by more than 20 mV, every transistor conversion | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Peak of x1 per side against VCM, every transistor conversion | at most 0.3 | 0.266 | V | fast | 0.2553 | 0.266 | met on the schematic |
| Model: dense-sweep largest residue over the flash half range, scaled by the largest transistor-to-model ratio | at most 0.8 | 0.4396 |  | fast | 0.0349 | 0.4396 | met on the schematic |
| Flash codes outside the held residue's bin by more than 20 mV, every transistor conversion | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Transistor chains rerun with the time-step grid shifted after a stop | at most 1 | 0 |  | tt | 0 | 0 | met on the schematic |
| Charge left on C_D at the CLK rise after a whole discharge, against the charge it took | at most 0.0001 | 5.1466e-05 |  | slow | 2.5008e-07 | 5.1466e-05 | met on the schematic |
| Sampler hold to integrator reset in cycle 0 | at least 5 | 7.174 | ns | fast | 7.174 | 11.915 | met on the schematic |
| DAC polarity valid to the start of its discharge in cycle 0 | at least 0.5 | 0.708 | ns | fast | 0.708 | 1.137 | met on the schematic |
| Loop comparator resolved to the DAC flop clock in cycle 0 | at least 1 | 155.43 | ns | slow | 155.43 | 187.89 | met on the schematic |
| THERM stable before the CLK rise of cycle 1 at which giar_ctrl samples it | at least 20 | 240.79 | ns | slow | 240.79 | 244.99 | met on the schematic |
| BIT stable before the CLK rise at which giar_ctrl samples it | at least 20 | 249.11 | ns | slow | 249.11 | 249.65 | met on the schematic |
| BIT stable after the CLK rise at which giar_ctrl samples it | at least 20 | 149.5 | ns | tt | 149.5 | 149.5 | met on the schematic |
| THERM stable after the CLK rise of cycle 1 at which giar_ctrl samples it | at least 20 | 149.5 | ns | tt | 149.5 | 149.5 | met on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Extracted: flash comparator offset, sigma of 30 samples | at most 8 | 6.4838 | mV | tt, sigma of 30 samples | 6.4838 | 6.4838 | met |
| Extracted: worst ladder tap against its share of VREF, before the first strobe | at most 1 | 0.08035 | mV | slow | 0.026779 | 0.08035 | met |

## Commands

| Command | What it does |
|---|---|
| `make test` | What CI runs: builds the d_cosim module and the flash layout, runs the Python and RTL tests, then `signoff run` on every configuration in `signoff/` (`giar.toml` and `giar_flash.toml`), and prints `signoff/pending` |
| `make sim` | The plain convert deck at tt: three conversions through the whole macro with giar_ctrl in d_cosim, decoded with the design coefficients (outside CI) |
| `make layout` | Draws the flash comparator and its ladder into `build/gds` with `layout/giar_flash.py` |
| `make sweep` | Dense residue sweep of the loop model at every corner and the search for the loop coefficients (recorded below); `ARGS=--recorded` judges the recorded choice alone |
| `make converter` | The convert bench at one corner (`CORNER=tt` by default) with the production fit made on transistor conversions of the 256 calibration inputs, and the memory pair: 277 conversions, about 46 CPU hours |
| `make stopped-chain` | The converter chain that once stopped with a time step too small, at slow to just past the stop; it fails if the transient stops |
| `make model-long` | The model's long records at tt, slow and fast (4096-point DC sweep with INL and DNL, 16384-conversion spectrum), then the datasheet's plots (needs matplotlib, `PYTHON=...`) |
| `make flow` | giar_ctrl through the kit's stock OpenROAD flow (ORFS) into `build/flow`, the platform's DRC deck on its GDS, and the worst setup and hold slack of the routed block at slow and fast with a 5% derate |
| `make crossed` | Each block's shortest bench at the crossed corners of `benches/crossed.toml`; results in `doc/crossed_corners.md` |
| `make mismatch` | The offset and flash benches with 200 mismatch samples each |
| `make offset-shift` | The offset bench on a copy of the OTA with 2 mV in series with one input gate, and without it |
| `make logic` | The logic bench: giar_ctrl with the real-number model (`model/giar_model.sv`) in Icarus over 340 conversions, every result against the Python decode of the model's own bits and code, and the reset test of giar_ctrl alone (rows logic_bench and logic_reset) |
| `make rnm-check` | The real-number model with the ideal blocks of each corner against the loop model on 200 DC inputs: equal decisions and the largest residue difference |

`signoff` is a tool the project needs: it is the sign-off command installed on the design
machines (`signoff help`), and the project does not carry or change it. The last line of a run is
its verdict, and only `SIGNOFF PASS` is signed off. Rows that are not met yet, and parts of the
specification that are not built yet, are listed in `signoff/pending`, which CI prints.

## Loop model and coefficients

The loop model (`giar/model.py`) is the discrete-time equivalent of the loop with ideal blocks and
the real timing: both integrators are reset while CLK is high in cycle 0, v[0] = sgn(b u) is
decided on the reset state, and each DAC charge lands a tenth of a cycle after the CLK fall. The
design coefficients are k1 = 0.3 and k2 = 0.464 at typical (k2 moving with 1/RC), summer weights
b : a1 : a2 = 1 : 3.13 : 2.44 in units of U_ref = 0.667 V, and a design residue D = 0.559 V at x2
with thresholds at 0, ±0.1 D, ±0.2 D and ±0.725 D. The outer bin is as wide as its neighbour, so
the resolved half range is 1.25 D.

`make sweep` chose them. It searches k1 k2 and the summer weights on a grid, then the threshold
shape, for the best worst-corner SNDR of the ideal loop over a DC sweep weighted as a -6 dBFS
sine after the coefficient fit, keeping the design residue ratio at most 0.72, the integrator
peaks inside ±0.3 V per side less a 10% guard, and the finest flash step at least six sigmas of an
8 mV comparator offset; D is the largest residue of a 256001-point sweep over every corner plus a
10% guard for the transistor loop. The run of commit 1a4f4d8 (484 CPU seconds) gives, with no
noise, against the first transistor design (k2 0.4, a1 3, a2 2, D 0.47 V, thresholds 0.17, 0.35
and 0.80 of D):

| Corner | Loop | Largest residue (V) | residue_ratio | Peak x1 (V) | Peak x2 (V) | SNDR, reduced fit (dB) | SNDR, all taps fitted (dB) | SNDR, 12 inputs, 14-bit registers (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | previous | 0.2217 | 0.377 | 0.444 | 0.222 | 67.35 | 68.04 | 64.12 |
| tt | chosen | 0.2442 | 0.350 | 0.445 | 0.244 | 71.48 | 71.98 | 66.37 |
| slow | previous | 0.2210 | 0.376 | 0.442 | 0.224 | 64.19 | 65.02 | 61.97 |
| slow | chosen | 0.1947 | 0.279 | 0.442 | 0.197 | 68.51 | 68.87 | 62.35 |
| fast | previous | 0.3752 | 0.639 | 0.444 | 0.390 | 70.69 | 71.39 | 66.80 |
| fast | chosen | 0.5025 | 0.719 | 0.447 | 0.525 | 74.03 | 74.62 | 68.83 |

The design residue ratio is 0.719. Peaks are differential, so the per-side swing stays near
±0.26 V. The 8001-point sweep recorded earlier for the first design read a ratio of 0.619 at fast;
it missed the largest residue, which peaks within input ranges under 0.1 mV wide. Rounding the
fitted coefficients to registers in whole steps of the 16-bit result cost 0.7 to 1.7 dB at this
floor, so the tap and level registers carry three bits below the result's step. With them, `make
sweep ARGS=--recorded` on commit 69ac78d (39 CPU seconds) reads the production fit on the ideal
loop at 71.70, 68.67 and 72.70 dB at tt, slow and fast in the registers, 0.08 dB or less under
its unrounded coefficients, with the five check inputs within 0.051, 0.107 and 0.187 mV after the
endpoint line. Its reduced-fit and full-fit columns, fitted on 8000 inputs, now use the cubic tap
basis: 71.97, 68.81 and 74.67 dB reduced, 71.98, 68.87 and 74.62 dB full.

The ladder's taps are 7, 13 and 49 units of 134 from the mid-tap. They are placed for the trip
gain of the whole flash behind the sampler, about 0.885 from x2 to the reference difference on the
extracted cells, rather than the sampler's own 0.936, so that the trip points land on the design
thresholds (trips bench at tt: -405.6, -107.0, -56.3, 2.8, 62.2, 113.4 and 412.5 mV against 0,
±55.9, ±111.8 and ±405.3 mV).

## Flash layout

`layout/giar_flash.py` draws the flash comparator (21.40 by 32.75 um, 700.85 um2) and its ladder
(3348.3 um2) with the kit's PCells and standard cells, placed and wired by hand. The comparator's
residue and reference pairs are interdigitated between dummies and the comparator is routed
mirror-symmetric about its centre line, because 1 fF more on one regeneration node moves its trip
by 6 to 10 mV. The ladder is one rppd segment between taps, of equal width, with dummies at both
ends. `signoff/giar_flash.toml` judges both cells on their extracted netlists; the flash, trips
and convert benches and the converter chains simulate the extracted cells.

![Flash comparator and ladder](doc/flash_layout.png)

## Routed conversion control

`flow/run_flow.sh` (`make flow`, and the bench flow of `signoff/giar.toml`) takes giar_ctrl
through the kit's stock ORFS flow for ihp-sg13g2 into `build/flow`, from Yosys with its
SystemVerilog front end (slang) to the routed GDS. The flow repairs setup and hold at the slow and
fast corners together, with 0.1 ns of margin. The GDS is then checked with the platform's KLayout
deck (sg13g2_minimal), and the routed block is timed in one OpenROAD session per corner with only
that corner's Liberty loaded, OpenRCX parasitics scaled 11% up at slow and 11% down at fast, and
the derate of 5% (early 0.95, late 1.05) that the SDC sets on cells and nets. The bench prints the
worst setup and hold slack of the two corners and one violation count: router markers, DRC
markers, antenna violations, and slew, capacitance and fanout violators, where fanout is counted
without the router's antenna diodes, which OpenSTA takes for loads.

The SDC (`flow/giar_ctrl.sdc`) has a 500 ns clock with 0.2 ns of setup and 0.05 ns of hold
uncertainty. Inputs are driven by sg13g2_buf_4 and outputs carry 10 fF.

| Ports | Timed against | External delay |
|---|---|---|
| bit_in, therm | the CLK fall that launches them in the macro, sampled at the next rise | 230 ns late and -230 ns early, so that each is stable 20 ns before and after the sampling rise, the limit of the rows bit_window, bit_hold, therm_window and therm_hold |
| c0 | launched at the CLK fall, taken by the macro's flop at the next rise | the same 20 ns before and after that rise |
| rst_n, en, taps, levels | CLK rise, from the microcontroller | 100 ns (a fifth of the period) late, 0 early |
| every other output | CLK rise, to the microcontroller | 100 ns late, 0 early |

Taps and levels are loaded once after the fit and then held, so they have no hold check.

Global routing takes 75% of Metal2 and 55% of Metal3 away (20% of Metal4 and Metal5), which moves
the long wires from the register pins up and halves the detailed router's time. The tracks are on
the cells' grid (0.48 um by 0.42 um on Metal1 to Metal5), the clock tree's clusters hold at most
8 sinks, and the gaps are filled with sg13g2_fill_1 and sg13g2_fill_2 only. The deck's global
density rules are switched off, because the block carries no fill and the flow has no Activ or
GatPoly fill. They are met by the chip's fill and are not checked here.

| Run | Setup slack, slow / fast (ns) | Hold slack, slow / fast (ns) | Violations | Wall time | CPU time |
|---|---|---|---|---|---|
| giar_ctrl.sv without the combiner (commit 21040d6) and the flow of commit 0264b37, `signoff sim signoff/giar.toml flow --corner tt`, one thread | 18.754 / 19.383 | 0.382 / 0.127 | 0 | 204 s | 210 s |
| giar_ctrl.sv with the combiner (commit 2a14b6c) and the flow of commit ceb82bb, the same command, one thread | 15.819 / 18.231 | 0.322 / 0.099 | 0 | 647 s | 649 s |
| the same RTL, `FLOW_THREADS=2 flow/run_flow.sh` | 15.819 / 18.231 | 0.322 / 0.099 | 0 | 538 s | 804 s |
| the same RTL and flow, `FLOW_THREADS=4 flow/run_flow.sh` (2026-12-22, beside the one-thread flow of a CI run) | 15.819 / 18.231 | 0.322 / 0.099 | 0 | 506 s | 940 s |

With the combiner the block has 3298 cells besides fill (1540 buffers, most of them at the
ports, and 214 flops) on a die of 389 um square. The worst setup path at
slow runs from bit_in through the combiner's adder into its sum and leaves 15.8 ns of the 20 ns
window. The runs with the combiner shared the machine with other jobs. The detailed router took
5.4 of the 10.8 minutes on one thread and 3.3 minutes on two. The script runs four threads
unless FLOW_THREADS says otherwise, since signoff starts it late in a CI run. The platform's larger
deck (sg13g2_maximal, 153 s) found no marker on the GDS of the block without the combiner and has
not been run on the combiner's.

## Simulating the macro

The macro's decks (convert, timing and the converter chains) share `benches/macro_fixture.sp`:
supplies ramped from zero with `uic`, references and inputs through their source impedance, a
2 MHz clock with 1 ns edges, gear integration with reltol 1e-3 and `xtrtol=7`, and a time-step
grid. The kit's OSDI transistor models have no voltage limiting: when a flop or latch switches
inside a long time step, the Newton iteration can diverge to NaN, every retry starts from the
diverged iterate, and the run stops with a time step too small. The macro is timed so that this
cannot happen. Every cycle has two short groups of edges, the strobe within about 2 ns of the CLK
rise and the DAC flop and discharge enable within about 2 ns of the fall, and no flop or latch
follows an rc delay. The cycle-0 decision, strobed about 85 ns into cycle 0 while both
integrators are in reset, is the only latch edge in between, once per conversion. The grid is a
source that drives nothing; its breakpoints, 22 a cycle after the two edge groups, a second set
from 50 to 120 ns after each cycle-0 rise, a third around the EN rise and the control logic's
reset release and a fourth over the supply ramp, make ngspice take those edges in steps of 20 to
200 ps. `doc/failures.md` records the runs behind this.

## Simulation time

The convert bench (three conversions and the start-up, 98 us) ran whole at tt, slow and fast on
the timing of commit 163bf97, in 51,048, 50,716 and 51,598 time points, about 260 a cycle, and
26.2, 26.8 and 26.4 CPU minutes, three runs side by side with five to seven other ngspice jobs on
8 cores. One transistor conversion of the whole macro therefore costs 9 to 10 CPU minutes, against
15 before (81,840 points for the same deck at commit d58dffe) and the two minutes first budgeted.
A 12 us copy of the tt deck (23 cycles) spent 204 of its 231 seconds loading the matrix, 8.2 ms
for each of 24,859 Newton iterations over 722 compact-model instances, 657 of them PSP
transistors. The KLU solver, a run without the time-step grid and a larger charge tolerance
gained at most a fifth or stopped a run (`doc/failures.md`), so the target of 3 CPU minutes a
conversion is missed (pending). The finer grid after each CLK rise that mended the stopped chain
adds 12% of time points.

The convert bench runs nine transistor conversions a corner (three chains of a settling
conversion and two inputs), and the model and convert benches share one set of block runs a
corner. The CI run of commit eb8dc3c took 30.8 minutes of wall time and 223 CPU minutes; its
convert chains took 304, 309 and 313 CPU seconds a conversion at tt, slow and fast, against 735
to 748 in the 92.3-minute CI run of commit e7ad479, which had the model-moving fault, the flow on
one thread and the block decks four at a time. Each bench's wall time in the run of commit
eb8dc3c, from the first to the last file of its run folder:

| Bench | tt | slow | fast | Started |
|---|---|---|---|---|
| convert | 27.1 min | 27.5 min | 27.9 min | at once |
| model | 8.6 min | 10.2 min | 8.2 min | at once, waits on the shared block runs |
| offset (nominal and 30 samples at tt) | 27.5 min in all | | | at once |
| flash (30 samples at tt) | 4.2 min in all | | | after 18 minutes |
| loops | 3.0 min | 4.9 min | 2.5 min | after 22 minutes |
| start | 1.0 min | 0.9 min | 0.9 min | after 22 minutes |
| logic, summer | under 0.5 min | | | after 25 minutes |
| flow | 5.6 min | | | after 25 minutes, last to end |
| timing | 1.2 min | 1.2 min | 0.8 min | after 27 minutes |
| giar_flash.toml, spec | 18.5 min | | | at once, on its own core |

The faults took 38 s for the macro's configuration and 99 s for the flash's. The model-moving
fault stays in `signoff/pending`.

## Mismatch runs

`make mismatch` runs the offset and flash benches with 200 mismatch samples each at tt. The flash
bench ran on commit c01d964, whose flash, ladder and sampler are those of the present circuits
(`signoff sim signoff/giar.toml flash --corner tt --samples 200 -j 2`, 2026-12-21 from 20:40 UTC):
flash_offset_sigma 5.49 mV (limit 8 mV), samples from -14.0 to 16.0 mV, against 4.75 mV over the
30 samples of CI; the ladder error over the same samples reached 0.62 mV (sigma 0.10 mV). The
offset bench ran its 200 samples on the circuits of commit 3b57e52 (`signoff sim signoff/giar.toml
offset --corner tt --samples 200 -j 5`, 2026-12-22 from 03:13 to 04:43 UTC, beside other jobs):
offset_sigma 1.00 mV (limit 3 mV), samples from -3.09 to 2.69 mV, against 0.99 mV over the 30
samples of CI, and at most 2.1e-6 of C_D's charge left in any sample. An earlier run on the
circuits of commit a90d029 was stopped after 52 samples (sigma 1.01 mV).

## Convert bench

The convert bench (`giar/converter.py`) is one command bench that judges the whole converter on
transistors at tt, slow and fast. Its three chains, each one ngspice run of back-to-back
conversions with giar_ctrl in d_cosim, start at once: +0.4 V then the checks -0.36 and 0.011 V,
-0.4 V then 0.37 and -0.18 V, and 0 V then 0.19 V and the loop model's worst-residue input of
that corner. The first conversion of each chain only settles, as giar_ctrl marks the first
conversion after enable invalid, and the two full-scale openings put a check of the other sign
right behind full scale. Beside the chains the bench characterizes the blocks at the same corner
with the model bench's own code, makes the production fit on the model's conversions of the 256
calibration inputs (noise on), and has the model convert the same check inputs. It then decodes
the transistor bits and the model's with the same registers and prints:

| Figure | What it is | Row |
|---|---|---|
| dc_error_mv | largest error of the five checks on transistors after the endpoint line, with the registers fitted on the model, so it includes the model's gap to the transistors | dc_error (1 mV) |
| model_gap_mv | largest difference between the transistor and the model results of the five checks, same registers | model_agreement (2 mV) |
| residue_ratio | largest held residue over every transistor conversion, over the flash's resolved half range | loop_bounded (0.8) |
| model_residue_ratio | model figure: the loop model's dense-sweep largest residue at the corner times the largest transistor-to-model ratio of the held residue over the bench's inputs | model_residue (0.8) |
| error_mv, power_uw | the two full-scale checks decoded with the design coefficients; power over the converted conversions | function_tt, power_tt (tt only) |
| x1_peak_v | largest excursion of x1p or x1n from VCM in any conversion | x1_swing (0.3 V) |
| wrong_decisions, therm_mismatches | loop decisions against the summer input by more than 20 mV, and flash codes outside the held residue's bin by more than 20 mV | loop_decisions, therm_bins (0) |
| reruns | chains rerun after a stop, with every clock-timed grid of the fixture 50 ps later | convert_reruns (at most one) |
| bit_setup_ns, bit_hold_ns, therm_hold_ns | least time BIT and THERM hold their levels around the edges at which giar_ctrl samples them | bit_window, bit_hold, therm_hold (20 ns) |

Because the registers come from the model, dc_error includes the model's gap to the transistors;
`make converter` makes the same fit on transistor conversions of the calibration inputs instead
(277 conversions, about 46 CPU hours, not run yet).

The first run of the bench, at tt on commit 5dda8ce, read dc_error 0.078 mV, model_gap 0.488 mV,
residue_ratio 0.200, model_residue_ratio 0.398 (transistor-to-model ratio 1.138), error 5.51 mV,
power 186.46 uW, no wrong decision, no THERM mismatch and no rerun, and an x1 peak of 0.364 V per
side, over the row. Its three chains took 30 CPU minutes each.

On the circuits of commit a90d029 (the x1 mend, the OTA mend for ff, 1.08 V and 85 C, and the
trimmed input resistors) the bench ran at tt, slow and fast side by side (`signoff sim
signoff/giar.toml convert --corner C`, 2026-12-21 from 22:17 UTC, next to up to 20 other
ngspice jobs on 8 cores):

| Figure | tt | slow | fast |
|---|---|---|---|
| dc_error_mv | 0.056 | 0.090 | 0.105 |
| model_gap_mv | 0.110 | 0.269 | 0.098 |
| residue_ratio | 0.190 | 0.213 | 0.325 |
| model_residue_ratio | 0.592 | 0.122 | 0.326 |
| error_mv (design coefficients) | 0.428 | 62.3 | 81.7 |
| x1_peak_v | 0.256 | 0.254 | 0.273 |
| power_uw | 239.0 | 134.2 | 386.4 |
| wrong decisions, THERM mismatches, reruns | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| CPU seconds a conversion | 700 | 730 | 727 |

The design coefficients are judged at tt only, where the RC product is nominal.

With OTA1's Miller capacitor cut to 33.5 um (circuits of commit 3b57e52) the bench read, at tt
and fast side by side with the model bench (2026-12-22 from 02:21 UTC), and at slow with the
fixture's supply-ramp grid (from 03:13 UTC, next to up to ten other ngspice jobs):

| Figure | tt | slow | fast |
|---|---|---|---|
| dc_error_mv | 0.088 | 0.076 | 0.044 |
| model_gap_mv | 0.110 | 0.659 | 0.049 |
| residue_ratio | 0.164 | 0.212 | 0.329 |
| model_residue_ratio | 0.433 | 0.041 | 0.438 |
| error_mv (design coefficients) | 1.20 | 61.1 | 82.2 |
| x1_peak_v | 0.261 | 0.256 | 0.268 |
| power_uw | 239.0 | 134.2 | 386.5 |
| wrong decisions, THERM mismatches, reruns | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| CPU seconds a conversion | 742 | 837 | 762 |

The first slow run, before the grid, lost a chain during the supply ramp (`doc/failures.md`,
Simulation time).

With the lead across OTA1's common-mode sense resistors (commit eb8dc3c) the CI run read:

| Figure | tt | slow | fast |
|---|---|---|---|
| dc_error_mv | 0.082 | 0.103 | 0.045 |
| model_gap_mv | 0.110 | 0.647 | 0.037 |
| residue_ratio | 0.167 | 0.209 | 0.331 |
| model_residue_ratio | 0.382 | 0.035 | 0.440 |
| error_mv (design coefficients) | 1.20 | 60.9 | 82.2 |
| x1_peak_v | 0.261 | 0.255 | 0.266 |
| power_uw | 239.0 | 134.2 | 386.5 |
| wrong decisions, THERM mismatches, reruns | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| CPU seconds a conversion | 304 | 309 | 313 |

Earlier runs of the former converter bench (`make converter` before the model existed, fitted on
24 transistor calibration inputs) read dc_error 1.232, 1.029, 0.644 and 0.105 mV at tt as the fit
and the integrators' reset were mended (commits aa9852c, 0b3014c, 9924cd4 and e1759ef), and a
memory figure of 0.000 mV on e1759ef; `doc/failures.md` has them.

## Real-number model

`model/giar_model.sv` is the converter as equations in SystemVerilog, run in Icarus with giar_ctrl
clocking it: both integrators with the gain loss and output lag of their OTAs, the DAC's charge
with its delay and time constant, the summer weights, the comparator, the sampler gain, the seven
trip points, and noise. Between clock and DAC events it advances each state by the exact solution
of its linear equations. The model bench (`giar/model_bench.py`) takes every parameter from block
runs at its corner (`giar/characterize.py`, through signoff's header and netlist):

| Runs | Parameters |
|---|---|
| both integrators, the DAC and the summer through two twelve-cycle conversions with the loop model's decisions, least squares over every cycle | input gain, whole DAC step, the summer's feedback into the input node, integrator 2's gain, the DAC charge's centroid; the charge left on C_D gives its time constant |
| AC of each integrator in its loading at 1 kHz and 1 MHz | gain loss and output lag |
| DC of the summer | b, a1, a2 |
| the trips deck | sampler gain and trip points |
| .noise of each integrator from 5 to 50 kHz, and of one input-size rppd against 4kTR | input-referred density (the first OTA's share scaled by 1 + U_ref/VREF, which C_D returns every cycle), x1 density; the bench fails if the resistor makes less than 0.8 or more than 1.25 of its thermal noise |

The model and convert benches at one corner use one set of block runs. They are run under
`build/blocks/` in a folder named by a digest of signoff's header and netlist (comment lines left
out) and of the project's circuits, benches and sources: the first bench to ask runs them while
the other waits on the folder's lock, then reads the same result, and each bench's own folder
says which it did (`blocks/shared.txt`). In CI this saves three of the six block runs that the
two benches made before at tt, slow and fast.

The noise is an estimate from .noise plus the DAC's kT/C (2kT/C_D per charge), applied in the
transient as a seeded sequence, because devices are silent in a transient. The bench fits the
production registers on the model's conversions of the calibration inputs and prints the SNDR of
a coherent -6 dBFS sine of 1024 conversions (13 periods) with noise (sndr_db), without it
(sndr_quiet_db), and with unrounded coefficients (sndr_exact_db), the noise by part and the trip
error. `make rnm-check` holds the model with ideal blocks to the loop model: 200 of 200 decisions
equal at every corner and the residue within 0.02 mV.

`make model-long` on commit 6e8b1b8 (circuits of 3b57e52, 2026-12-22) read INL 1.26, 1.09 and
1.71 LSB12, DNL 1.08, 1.21 and 1.82 LSB12 over the 4096-point sweep, and an SNDR of 71.04, 68.21
and 72.17 dB over 16384 conversions at tt, slow and fast; the datasheet shows the curves. On the
circuits of a90d029, before OTA1's Miller capacitor was cut, the same records read INL 0.74, 0.84
and 1.68 LSB12, DNL 0.75, 1.15 and 1.69 LSB12 and 70.88, 67.98 and 71.54 dB.

## Production fit

One fit procedure, `giar.fit`, serves the product, the model bench, the convert bench and
`make converter`. It takes one record for each of 256 calibration inputs, evenly over ±0.38 V and
each moved by up to 1 mV by a golden-ratio sequence, and fits the design taps plus a cubic in the
tap index, the design levels times one scale plus an offset, and a correction for each code with at
least four records but two. The result is rounded to 16-bit tap and level registers in eighths of
the 16-bit result's step. On the ideal loop the rounding cost 0.05 to 0.15 dB against 0.7 to 1.7 dB
with coefficients in whole result steps, and the checks stayed within 0.18 mV after the endpoint
line at every corner. On the model with the slow corner's parameters the count of inputs mattered:
128 gave 67.0 dB, 256 gave 67.9 dB and 1024 no more. `python3 -m giar.fit RECORDS -o REGISTERS`
writes the registers; tests/cases holds records made from the loop model and a garbled set.

## Conversion control

giar_ctrl adds one tap a cycle to its sum as each decision arrives and the level of the flash
code once the code is taken, and presents the 16-bit result one clock after the raw readout. The
logic bench (`giar/logic_bench.py`) runs giar_ctrl around the real-number model in Icarus with
the design registers and with random full-range ones, DC inputs to ±1.03 times full scale and a
noisy sine, and enable dropped in and out of cycle 0, and compares every result with
`decode.result_code` of the same bits; it also checks chan, valid after enable and result_valid,
and runs giar_ctrl's reset test for unknown outputs. The flow script (`flow/`) takes giar_ctrl
through the kit's stock OpenROAD flow and times it at slow and fast with a 5% derate.

The tools used are ngspice 45 with d_cosim and Icarus Verilog 13, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with NumPy, and pytest for the unit tests.
