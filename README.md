# Giar

Giar is an extended-range incremental ADC macro for the general-purpose analog front end of an
IHP SG13G2 microcontroller. It converts one multiplexed differential channel of ±0.4 V full scale
at 31.25 kS/s from a 1.08 to 1.32 V supply over -40 to 85 C. A second-order continuous-time CIFF
loop with a single-bit switched-capacitor-resistor DAC runs 64 cycles of a 2 MHz clock, then a
3-bit flash digitizes the second integrator's residue. An FIR combiner adds 64 taps of the
bitstream and one reconstruction level for each flash code. The taps and levels are register
pins, fitted in production by least squares from conversions of known DC inputs; that fit is the
only calibration.

```
 INP/INN --R_in--+--> INT1 --x1--+--> INT2 --x2--+--> sampler --> FLASH (7 StrongARM, rppd ladder) --> THERM[6:0]
                 |               |               |
                 |               +-- -a1 --+     |
                 +--- b (feedforward) ---> passive rppd sum <--- a2 ---+
                 ^                         |
                 |                         v
            SCR DAC <-- DAC flop (CLK fall) <-- StrongARM --> BIT
                 ^
                VREF                      giar_ctrl: sequencer, raw readout (FIR combiner to come)
```

## Results

The table is signoff's spec table from the CI run of commit e8783a3 (`.ci/run` on a clean clone,
8 cores); every figure comes from the schematic with estimated wire loads. Rows that are not
measured or not met are listed with their reasons in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model SNDR at -6 dBFS, after the coefficient fit | at least 68 |  | dB |  |  |  | not measured |
| Model SNDR at -6 dBFS, after the coefficient fit (stretch) | at least 72 |  | dB |  |  |  | not measured (stretch) |
| Transistors: two DC inputs decoded with the design coefficients, largest error | at most 8 | 3.7285 | mV | tt | 3.7285 | 3.7285 | met on the schematic |
| Transistors: total power while converting | at most 250 | 187.15 | uW | tt | 187.15 | 187.15 | met on the schematic |
| Transistors: five-point DC error after the endpoint line, after the fit | at most 1 |  | mV |  |  |  | not measured |
| Transistors: largest residue over the flash half range, calibration and check inputs | at most 0.8 |  |  |  |  |  | not measured |
| Model against transistors on the five DC codes, same coefficients | at most 2 |  | mV |  |  |  | not measured |
| Input-referred converter offset before calibration, first integrator and DAC | at most 3 | 1.4306 | mV | tt, sigma of 30 samples | 1.4306 | 1.4306 | met on the schematic |
| Flash comparator offset, extracted | at most 8 | 4.3163 | mV | tt, sigma of 30 samples | 4.3163 | 4.3163 | met on the schematic |
| First OTA unity-gain frequency, loaded by its integrator | at least 6 | 8.5531 | MHz | slow | 8.5531 | 8.5531 | met on the schematic |
| First integrator loop phase margin | at least 55 | 74.895 | deg | slow | 74.895 | 74.895 | met on the schematic |
| Second OTA unity-gain frequency, loaded by its integrator | at least 6 | 7.4191 | MHz | slow | 7.4191 | 7.4191 | met on the schematic |
| Second integrator loop phase margin | at least 55 | 87.097 | deg | slow | 87.097 | 87.097 | met on the schematic |
| Least differential phase margin of both integrators, integrating and in reset | at least 45 | 56.708 | deg | fast | 56.708 | 74.895 | met on the schematic |
| Least common-mode feedback phase margin of both OTAs | at least 45 | 51.127 | deg | fast | 51.127 | 65.888 | met on the schematic |
| Each self-biased reference after a supply ramp and after enable, over its kicked value | at least 0.95 | 0.99999 |  | slow | 0.99999 | 1 | met on the schematic |
| Self-checking bench of the conversion control against its model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed conversion control, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed conversion control, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the routed conversion control | at most 0 |  |  |  |  |  | not measured |
| Least Vds - Vdsat over every OTA and CMFB device, quiescent | at least 50 | 61.824 | mV | slow | 61.824 | 89.744 | met on the schematic |
| Worst flash trip point against its intended value at x2, behind the sampler | at most 20 | 12.039 | mV | fast | 5.7578 | 12.039 | met on the schematic |
| Integrator output common mode against VCM 2 us after enable, from a supply ramp | at most 50 | 27.916 | mV | fast | 3.6013 | 27.916 | met on the schematic |
| Sampler hold to integrator reset in cycle 0 | at least 5 | 6.972 | ns | fast | 6.972 | 11.149 | met on the schematic |
| DAC polarity valid to the start of its discharge in cycle 0 | at least 0.5 | 0.717 | ns | fast | 0.717 | 1.152 | met on the schematic |
| Loop comparator resolved to the DAC flop clock in cycle 0 | at least 1 | 1.47 | ns | fast | 1.47 | 1.563 | met on the schematic |
| THERM stable before the CLK rise of cycle 1 at which giar_ctrl samples it | at least 20 | 242.39 | ns | slow | 242.39 | 246.68 | met on the schematic |
| BIT stable before the CLK rise at which giar_ctrl samples it | at least 20 | 247.36 | ns | tt | 247.36 | 247.36 | met on the schematic |
| BIT stable after the CLK rise at which giar_ctrl samples it | at least 20 | 252.59 | ns | tt | 252.59 | 252.59 | met on the schematic |
| THERM stable after the CLK rise of cycle 1 at which giar_ctrl samples it | at least 20 | 499.5 | ns | tt | 499.5 | 499.5 | met on the schematic |

## Commands

| Command | What it does |
|---|---|
| `make sim` | One transistor run of the convert bench at tt: three conversions through the whole macro with giar_ctrl in d_cosim, printing each result's flash code and its error with the design coefficients |
| `make test` | What CI runs: builds the d_cosim module, runs the Python and RTL tests, then `signoff run signoff/giar.toml`, and prints `signoff/pending` |
| `make sweep` | Dense residue sweep of the loop model at every corner (recorded below) |
| `make converter` | The converter bench at one corner (`CORNER=tt` by default): 22 back-to-back transistor conversions in three chains, the fit, and the rows dc_error and loop_bounded; outside CI for its run time (recorded below) |

`signoff` is a tool the project needs: it is the sign-off command installed on the design
machines (`signoff help`), and the project does not carry or change it. The last line of a run is
its verdict, and only `SIGNOFF PASS` is signed off. Rows that are not met yet, and parts of the
specification that are not built yet, are listed in `signoff/pending`, which CI prints.

## Loop model and flash sizing

The loop model (`giar/model.py`) is the discrete-time equivalent of the loop with ideal blocks and
the real timing: both integrators are reset while CLK is high in cycle 0, v[0] = sgn(b u) is
decided after the reset, and each DAC charge lands a tenth of a cycle after the CLK fall. The
design coefficients are k1 = 0.3, k2 = 0.4 at typical (moving with 1/RC), summer weights
b : a1 : a2 = 1 : 3 : 2 in units of U_ref = 0.667 V, and a design residue D = 0.47 V at x2 with
thresholds at 0, ±0.17 D, ±0.35 D and ±0.80 D. `make sweep` (8001 inputs over full scale at each
corner, run on the loop model of commit 2770816, unchanged since) gives:

| Corner | Largest residue (V) | At input (V) | residue_ratio | Peak x1 (V) | Peak x2 (V) |
|---|---|---|---|---|---|
| tt | 0.2013 | -0.0054 | 0.343 | 0.433 | 0.219 |
| slow | 0.2131 | +0.0063 | 0.363 | 0.435 | 0.220 |
| fast | 0.3636 | +0.3936 | 0.619 | 0.437 | 0.379 |

The design residue ratio is therefore 0.619, inside the 0.72 that sizing allows. Peaks are
differential, so the per-side swing stays near ±0.22 V.

## Simulating the macro

The macro's decks (convert, timing and the converter chains) share `benches/macro_fixture.sp`:
supplies ramped from zero with `uic`, references and inputs through their source impedance, a
2 MHz clock with 1 ns edges, gear integration with reltol 1e-3 and `xtrtol=7`, and a time-step
grid. The grid is a source that drives nothing; its breakpoints make ngspice take the cells that
switch within a few ns of each clock edge in steps of 10 to 200 ps. Without it, ngspice took
those transitions in steps of up to 10 ns, the Newton iteration of the kit's OSDI transistor
models (which have no voltage limiting) diverged to NaN at a switching flop or latch every few
tens of microseconds, and the run stopped with a time step too small. For the same reason every
flop and latch edge inside the macro follows a CLK edge within a few ns. `doc/failures.md`
records the runs behind this.

## Simulation time

One transistor conversion of the whole macro, with giar_ctrl in d_cosim, takes about 15 CPU
minutes on one core here: the convert deck at tt (three conversions, 98 us, 81,840 time points,
418 a cycle) took 45.4 CPU minutes with the fixture of commit d58dffe (`signoff sim
signoff/giar.toml convert --corner tt`, beside five other ngspice runs on 8 cores). That is more
than seven times the two minutes budgeted for it. The converter bench (66 conversions over three
corners) therefore stays out of CI, and its rows are pending; `make converter` runs it at one
corner.

In the CI run of commit e8783a3 (`.ci/run` on a clean clone, 8 cores, 44.9 minutes in all) the
benches ran side by side and ended, counted from the start of `signoff run`, after: offset (30
samples) 4.8 minutes, flash (30 samples) 5.3, loops 5.5, start 6.5, timing 7.4, trips 11.3 and
convert 44.2. Three ngspice runs of the converter bench shared the machine for most of that run.

The tools used are ngspice 45 with d_cosim and Icarus Verilog 13, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with NumPy, and pytest for the unit tests.
