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

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make sim` | One transistor run of the convert bench at tt: three conversions through the whole macro with giar_ctrl in d_cosim, printing each result's flash code and its error with the design coefficients |
| `make test` | What CI runs: builds the d_cosim module, runs the Python and RTL tests, then `signoff run signoff/giar.toml`, and prints `signoff/pending` |
| `make sweep` | Dense residue sweep of the loop model at every corner (recorded below) |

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
corner, run on this commit's tree) gives:

| Corner | Largest residue (V) | At input (V) | residue_ratio | Peak x1 (V) | Peak x2 (V) |
|---|---|---|---|---|---|
| tt | 0.2013 | -0.0054 | 0.343 | 0.433 | 0.219 |
| slow | 0.2131 | +0.0063 | 0.363 | 0.435 | 0.220 |
| fast | 0.3636 | +0.3936 | 0.619 | 0.437 | 0.379 |

The design residue ratio is therefore 0.619, inside the 0.72 that sizing allows. Peaks are
differential, so the per-side swing stays near ±0.22 V.

## Simulation time

One transistor conversion of the whole macro, with giar_ctrl in d_cosim, takes about 16 CPU
minutes on one core here (profile of an 8 us stretch at tt: 3,269 time points in 252 s, 8.4 Newton
iterations a point at about 9 ms each). That is eight times the two minutes the plan budgeted.
ngspice cuts trtol to 1 for the whole circuit when XSPICE devices are present, which alone
tripled the time points; the benches set `xtrtol=7`. The converter bench (66 conversions over three
corners) therefore stays out of CI until the macro simulates faster, and its rows are pending.

Wall time of each bench in the CI run of commit 521a943 (`.ci/run` on a clean clone, 8 cores,
benches side by side): offset (30 samples) and flash (30 samples) about 6 minutes, loops 6, start
and timing 8, trips 15. The convert bench stopped at 36.8 us after about 20 minutes (see `signoff/pending`).

The tools used are ngspice 45 with d_cosim and Icarus Verilog 13, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with NumPy, and pytest for the unit tests.
