# Giar datasheet

Giar is an extended-range incremental ADC macro for IHP SG13G2. It converts one differential
channel of ±0.4 V full scale at 31.25 kS/s from a 1.08 to 1.32 V supply over -40 to 85 C. Each
conversion runs a second-order continuous-time loop for 64 cycles of a 2 MHz clock, holds the
second integrator's residue and digitizes it with a 3-bit flash. The conversion control
(giar_ctrl) combines the 64 loop decisions and the flash code through an FIR combiner whose
coefficients are registers, fitted once in production by least squares from conversions of known
DC inputs. That fit is the only calibration.

The analog macro (giar_adc) is a set of hand-written SPICE subcircuits on kit devices and
standard cells. The flash comparator and its ladder are drawn and extracted; every other block is
simulated from its schematic with estimated wire loads. giar_ctrl is synthesisable
SystemVerilog, taken through the kit's stock OpenROAD flow.

## Operation

The input is integrated by the first active-RC integrator, whose switched-capacitor-resistor DAC
returns a charge of ±C_D VREF in every cycle. The second integrator integrates x1. A passive
summer adds the input, x1 and x2 for the StrongARM loop comparator, which decides once a cycle.
Both integrators are reset at the start of every conversion, and the first decision is taken on
the reset state, so that no conversion depends on its predecessor.

With k1 = C_D/C1, k2 = T/(R2 C2) and the decisions v[n] = ±1, the held residue is

    x2[64] = k1 k2 sum_n (63.5 - n - d) (u/U_ref - v[n])

where d is the DAC charge's delay in cycles and U_ref = 2 R_in C_D VREF / T (0.667 V at
typical). The combiner computes

    result = sum_n h[n] v[n] + L[code]

with 64 taps h[n] and 8 levels L[code]. The ideal taps are proportional to 63.5 - n - d; the
fitted ones absorb what the RC corner, the OTAs' finite gain and bandwidth, the DAC's pulse and
the summer do to the loop as built. A common shift of the eight levels is the offset.

## Ports of giar_adc

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | 1.08 to 1.32 V |
| INP, INN | input | Differential input, ±0.4 V full scale about VCM; about 111 kOhm to each virtual ground and 400 kOhm into the summer |
| VREF | input | DAC and ladder reference, 0.5 V above VSSA |
| VCM | input | Common mode of the input and of both integrators, 0.45 V |
| EN | input | High enables the references and OTAs; the integrators are held for about 1 us after it rises |
| CLK | input | 2 MHz, 50% duty |
| C0 | input | High during cycle 0 of each conversion, from giar_ctrl, changed on the CLK fall |
| BIT | output | Loop decision of the current cycle, from the DAC flop, changed after the CLK fall |
| TH0 to TH6 | output | Flash thermometer code, held from the CLK fall in cycle 0 to the next one |

## Ports and registers of giar_ctrl

| Port | Width | Direction | Description |
|---|---|---|---|
| clk | 1 | input | The macro's CLK |
| rst_n | 1 | input | Asynchronous reset, low active |
| en | 1 | input | The macro's EN |
| bit_in | 1 | input | BIT of the macro, sampled on the CLK rise |
| therm | 7 | input | TH0 to TH6, sampled on the CLK rise of cycle 1 |
| taps | 64 x 16 | input | Tap registers h[0] to h[63], signed, in steps of 1.526 uV |
| levels | 8 x 16 | input | Level registers L[0] to L[7], signed, in steps of 1.526 uV |
| c0 | 1 | output | To the macro's C0 |
| cycle | 6 | output | Cycle counter, 0 to 63 |
| chan | 1 | output | One clock from the CLK rise that starts cycle 0. The input multiplexer switches at its rise, and the input must settle before the cycle-0 decision, about 85 ns later. |
| raw, code | 64, 3 | output | The last conversion's decisions (v[0] in raw[0], 1 for +1) and flash code, for calibration |
| valid | 1 | output | raw and code are new; suppressed for the start-up conversion after en rises |
| result | 16 | output | Signed result in steps of 12.2 uV (full scale over 2^16), saturated |
| result_valid | 1 | output | result is new, one clock after valid |

The result is the sum of the taps (each with the sign of its decision) and the level of the flash
code, in steps of 1.526 uV, rounded half up to the 12.2 uV result step and saturated to 16 bits.
The tap and level steps are an eighth of the result step, because rounding the coefficients to
the result step itself cost 0.7 to 1.7 dB of SNDR at the loop's quantization floor.

## Conversion timing

| When | Event |
|---|---|
| CLK rise, cycles 1 to 63 | the loop comparator decides v[n] |
| CLK high | C_D charges to VREF |
| CLK fall | the DAC flop takes the decision, BIT changes, and the discharge of C_D into integrator 1 starts about 1 ns later |
| CLK rise that starts cycle 0 | the sampler holds x2; the integrators are reset about 8 ns later, until the CLK fall |
| late in the high half of cycle 0 | v[0] = sgn(b u) is decided on the reset state |
| CLK fall in cycle 0 | the reset ends, the DAC flop takes v[0], and the flash is strobed on the held residue |
| CLK rise | giar_ctrl samples BIT; in cycle 1 it also samples the thermometer code |

A conversion takes 64 cycles (32 us). The input is integrated for 63.5 cycles, from the reset's
end. giar_ctrl raises valid with raw and code at the CLK rise that starts cycle 1 of the next
conversion, and result_valid one clock later.

## Calibration

The taps and levels are fitted once in production by `python3 -m giar.fit RECORDS`, from one
record for each of 256 known DC inputs: the input in volts, the 64 decisions from raw, and the
flash code. The inputs lie evenly over ±0.38 V, each moved by up to 1 mV by a golden-ratio
sequence (`giar.inputs.calibration_inputs`), so that the residue, which repeats every 0.3 to
0.5 mV of input, is sampled at every phase. The fit solves linear least squares for

- the design taps plus a cubic in the tap index (four terms),
- the design levels times one scale, plus one offset,
- a correction of its own for each flash code with at least four records, except two, which the
  scale and offset fix.

A code that never occurs keeps its level from the design shape, so the system stays well posed.
The fit refuses a garbled record, fewer records than three times its parameters, a rank-deficient
system and a condition number over 1e4, with an error that names the cause. It writes the 64 tap
and 8 level register codes:

    python3 -m giar.fit calibration.csv -o registers.txt

The fit is made from the model's conversions in the convert and model benches, and from
transistor conversions in `make converter`; the product makes it from the silicon's own.

## Specification

Every row of the specification and of the project's own, from the CI run of commit eb8dc3c at
tt, slow and fast, which signed off both configurations. "Worst" is the worst corner's figure.
The Status column says whether the bench ran the schematic ("on the schematic": any block in it
simulated from its schematic, with the flash comparator and ladder extracted) or the extracted
cells alone; the rows named "Model" are figures of the real-number model with that corner's
block parameters. The stretch row for the model SNDR (72 dB) is met at fast only.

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

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDDA | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Clock | 2 MHz, 50% duty, 31.25 kS/s |
| Full scale | ±0.4 V differential |
| VREF, VCM | 0.5 V, 0.45 V |
| Corners judged | tt (1.2 V, 27 C); slow (ss, rppd and MIM at wcs, 1.08 V, -40 C); fast (ff, rppd and MIM at bcs, 1.32 V, 85 C) |

## Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise is
an estimate: the input-referred density of integrator 1 with its input resistors, OTA1 and its
loads from .noise over 5 to 50 kHz, with OTA1's share counted 1 + U_ref/VREF times because C_D
returns the virtual ground's noise every cycle, the density of integrator 2 referred to x1, and
the DAC's kT/C as 2kT/C_D per charge. The model applies them as a seeded sequence. Through the
triangular weighting of one conversion (about 4/(3N) of each cycle's noise) they give, in the
model bench at each corner in the CI run of commit eb8dc3c (2026-12-23):

| Corner | Input resistors and OTA1 (uV rms) | DAC kT/C (uV rms) | Total (uV rms) |
|---|---|---|---|
| tt | 11.53 | 10.07 | 15.31 |
| slow | 11.21 | 10.16 | 15.13 |
| fast | 11.69 | 9.48 | 15.05 |

The same runs read the model SNDR with and without noise:

| Corner | With noise (dB) | Without noise (dB) | Unrounded registers, with noise (dB) |
|---|---|---|---|
| tt | 71.35 | 72.11 | 71.44 |
| slow | 68.05 | 68.39 | 68.05 |
| fast | 72.16 | 72.71 | 72.14 |

## Power and area

| Corner | Power while converting (uW) | Source |
|---|---|---|
| tt, 1.2 V | 239.0 | convert bench at tt in the CI run of commit eb8dc3c |
| slow, 1.08 V | 134.2 | convert bench at slow, same run |
| fast, 1.32 V | 386.5 | convert bench at fast, same run |

Power counts VDDA, VREF and VCM over the converted conversions. The specification limits it at
typical and 1.2 V only (250 uW). The flash comparator is drawn at
21.40 by 32.75 um (700.85 um2, seven instances) and its ladder at 3348.3 um2; the other blocks are
not drawn yet. giar_ctrl routes to 3298 cells besides fill in the kit's stock flow.

![Flash comparator and ladder](flash_layout.png)

## Curves

The curves come from the model's long records (`make model-long` on commit 6e8b1b8, whose circuits
are those of 3b57e52, 2026-12-22 from 04:04 UTC, block parameters from each corner's own runs,
production fit on the model's calibration conversions), drawn by `giar/plots.py`. The DC sweep has
4096 inputs over ±0.396 V without noise; the spectrum is one coherent record of 16384 conversions
with noise.

| Corner | INL (LSB12) | DNL (LSB12) | SNDR, 16384 conversions (dB) |
|---|---|---|---|
| tt | 1.26 | 1.08 | 71.04 |
| slow | 1.09 | 1.21 | 68.21 |
| fast | 1.71 | 1.82 | 72.17 |

LSB12 is full scale over 4096 (195 uV). INL is taken against the endpoint line and DNL between
neighbouring inputs of the sweep, so both include the residue's quantization, which the flash
resolves to its step and no finer.

![Held residue against the input](residue.png)

![Spectrum at tt, -6 dBFS](spectrum.png)

![INL and DNL](linearity.png)
