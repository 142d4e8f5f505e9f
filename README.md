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

The tools used are ngspice 45 with d_cosim and Icarus Verilog 13, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with NumPy, and pytest for the unit tests.
