# Crossed corners

The locked corners pair the slow process with 1.08 V and -40 C and the fast process with 1.32 V and 85 C. The crossed corners pair each process with the other end of the supply and temperature ranges, and hold the transistors typical while the resistors and capacitors move to one end together. They are defined in `benches/crossed.toml`, which includes `signoff/giar.toml` and adds four corners. The passives of the ss and ff crossings follow their transistors as in the locked slow and fast corners, so ss takes wcs and ff takes bcs.

| Corner | Transistors | Supply | Temperature | res, cap |
|---|---|---|---|---|
| ss_hot_high | ss | 1.32 V | 85 C | wcs |
| ff_cold_low | ff | 1.08 V | -40 C | bcs |
| tt_rc_wcs | tt | 1.2 V | 27 C | wcs |
| tt_rc_bcs | tt | 1.2 V | 27 C | bcs |

`make crossed` runs each block's shortest bench once at each corner, two runs at a time, with mismatch off:

    signoff sim benches/crossed.toml BENCH --corner CORNER --samples 0 -j 1 --out build/signoff/crossed_CORNER_BENCH

It prints every figure and row and ends by listing the rows that were not met. These runs are not part of CI.

## Results

The figures below come from one `make crossed` run started at 2026-12-21 01:24 UTC, which took 33 minutes beside other jobs. Its circuits, benches and `signoff/giar.toml` were those of commit 3ed462d (the re-chosen loop, ladder taps 7, 13 and 49 units, the offset bench measuring after a cycle-0 reset). The flash comparator and ladder were simulated from their extracted layouts, every other block from its schematic. signoff replaces each row's corners with the one asked for, so the rows that the specification sets at the slow corner alone (gbw_int1, pm_int1, gbw_int2, pm_int2) are printed here against their limits for information. An earlier run at 00:28 UTC on commit 1a4f4d8 (ladder taps 7, 14 and 50) read trip errors of 12.7 to 19.3 mV; every other figure moved little.

### Integrator loops (loops)

| Figure | Row | Limit | ss_hot_high | ff_cold_low | tt_rc_wcs | tt_rc_bcs |
|---|---|---|---|---|---|---|
| gbw1_mhz | gbw_int1 (slow) | at least 6 | 9.34 | 13.74* | 9.70 | 13.27 |
| pm1_deg | pm_int1 (slow) | at least 55 | 69.0 | 64.7* | 70.3 | 63.0 |
| gbw2_mhz | gbw_int2 (slow) | at least 6 | 7.71 | 11.52* | 8.05 | 10.98 |
| pm2_deg | pm_int2 (slow) | at least 55 | 76.0 | 70.5* | 77.4 | 69.2 |
| dm_pm_min_deg | stable_dm | at least 45 | 69.0 | 64.7* | 70.3 | 63.0 |
| cm_pm_min_deg | stable_cm | at least 45 | 60.4 | 53.6* | 60.5 | 53.7 |
| sat_margin_mv | saturation_margin | at least 50 | 64.3 | 87.8* | 96.0 | 82.5 |
| gain1_db | | | 71.2 | 73.8* | 72.5 | 72.1 |
| gain2_db | | | 70.0 | 73.0* | 71.6 | 71.1 |

### Bias start-up (start)

| Figure | Row | Limit | ss_hot_high | ff_cold_low | tt_rc_wcs | tt_rc_bcs |
|---|---|---|---|---|---|---|
| start_ratio | bias_start | at least 0.95 | 1.000 | 1.000 | 1.000 | 1.000 |
| cm_start_mv | cm_start | at most 50 | 14.3 | 8.1 | 10.7 | 14.7 |

### Integrator 1 and DAC offset (offset)

These are nominal runs. The row offset_sigma is a sigma over 30 mismatch samples and does not apply to one run, so the figures are the systematic offset alone.

| Figure | ss_hot_high | ff_cold_low | tt_rc_wcs | tt_rc_bcs |
|---|---|---|---|---|
| offset_mv | -0.050 | 0.019 | -0.008 | -0.018 |
| dac_left | 3.1e-5 | 2.6e-7 | 2.5e-5 | 1.0e-6 |

### Flash comparator (flash)

Nominal runs, as for the offset bench. The row flash_offset_sigma is a sigma over 30 samples.

| Figure | ss_hot_high | ff_cold_low | tt_rc_wcs | tt_rc_bcs |
|---|---|---|---|---|
| offset_mv | 1.25 | 1.06 | 1.24 | 1.24 |
| ladder_err_mv | 0.121 | 0.073 | 0.097 | 0.048 |

### Sampler, ladder and whole flash (trips)

| Figure | Row | Limit | ss_hot_high | ff_cold_low | tt_rc_wcs | tt_rc_bcs |
|---|---|---|---|---|---|---|
| trip_err_mv | trip_error | at most 20 | 6.1 | 10.2 | 5.7 | 10.8 |
| sampler_gain | | | 0.932 | 0.920 | 0.932 | 0.921 |
| cm_err_mv | | | -0.70 | -0.77 | -0.65 | -0.84 |
| trip0_mv to trip6_mv | | | -402.5, -106.1, -55.5, 2.8, 61.4, 112.3, 411.4 | -409.2, -107.9, -57.2, 2.8, 62.2, 113.4, 415.5 | -402.8, -106.1, -56.3, 2.8, 61.4, 112.3, 410.3 | -408.1, -107.9, -56.3, 3.4, 62.2, 113.4, 416.1 |

### Cycle-0 timing (timing)

| Figure | Row | Limit | ss_hot_high | ff_cold_low | tt_rc_wcs | tt_rc_bcs |
|---|---|---|---|---|---|---|
| hold_to_rst_ns | hold_to_reset | at least 5 | 10.37 | 7.59 | 10.69 | 7.53 |
| pol_to_den_ns | discharge_after_polarity | at least 0.5 | 0.704 | 0.802 | 0.866 | 0.856 |
| cmp_to_dac_clock_ns | dac_clock_after_decision | at least 1 | 158.7 | 186.5 | 158.0 | 187.1 |
| therm_setup_ns | therm_window | at least 20 | 244.1 | 244.8 | 244.4 | 244.4 |
| strobe_gap_ns | | | 250.1 | 250.1 | 250.1 | 250.1 |

## Rows not met

Every row was met at every crossed corner. In that run the seven rows of the loops bench at ff_cold_low gave no value: the bench's operating point did not converge at ff, 1.08 V and -40 C, and the transient start that ngspice falls back on ended in a state with the OTA inputs off that was not a DC solution. One dynamic gmin step there needs more than 200 Newton iterations against the default limit of 50, so the loops bench now sets itl2=500. The figures marked * come from a rerun of the loops bench alone at ff_cold_low with that option (`signoff sim benches/crossed.toml loops --corner ff_cold_low --samples 0`, 2026-12-21 about 05:40 UTC, working tree of commit 0b3014c plus the option). With it, tt, slow and fast read as before in every printed figure (slow to the tenth significant digit).

The closest margins are the trip error at tt_rc_bcs (10.8 mV against 20 mV) and pol_to_den_ns at ss_hot_high (0.704 ns against 0.5 ns).

## Offset bench with a 2 mV input shift

`make offset-shift` writes a copy of giar_ota with a 2 mV source in series with the gate of m1 into `build/offset_shift/` and runs the offset bench and `benches/offset_probe.sp` at tt with mismatch off, once on the copy and once on the unchanged OTA (`-D otadir=circuits`). The copy serves both integrators. Run at 2026-12-21 00:23 UTC, it read:

| Run | offset_mv |
|---|---|
| unchanged OTA | -0.025 |
| 2 mV shift | 6.107 |
| difference | 6.132 |

The offset of OTA1 reaches the input through the input resistors at unity and through the DAC charge, which ends each discharge at the virtual-ground difference, at U_ref/VREF = 2 R_in C_D / T = 1.333. For 2 mV that is 2.33 times, or 4.67 mV. The factor holds, and the excess comes from the virtual-ground difference itself, which is larger than the 2 mV shift during the bench's window.

The offset bench starts from an operating point with RST asserted. Reset shorts the outputs and the virtual grounds differentially, so an offset has no differential feedback and the first-stage outputs split (o1n - o1p is -367 mV at 0.2 us with the shift and 0 without it). The class-AB sink gates follow o1 through 1 pF and return to nb through 500 kOhm, so at the operating point they sit at nb. When RST falls at 250 ns, o1 returns and the step is coupled onto the sink gates. The sink current imbalance that follows decays over microseconds, and it is balanced by an extra input difference. The probe reads these differences between the shifted and the unchanged OTA:

| Quantity | Cycles 2 to 6 (1 to 3 us) | Cycles 10 to 14 (5 to 7 us) | Cycles 2 to 6 after a second, 245 ns reset at 7 us |
|---|---|---|---|
| Virtual grounds, mean (mV) | 2.80 | 1.97 | 1.95 |
| Virtual grounds at discharge end (mV) | 2.55 | | |
| x1 drift (mV) | 10.76 | 8.34 | 8.31 |
| Input-referred (mV) | 6.13 | 4.75 | 4.73 |
| g7 - g8 (mV) | 75.6 at 1 us | | 3.7 at 8 us |

The input-referred values divide the drift by 1.756 mV of drift per mV of input, which is the offset bench's own calibration. In the bench's window the two paths add up to 2.80 + 1.333 x 2.55 = 6.21 mV, within 1.3% of the 6.13 mV read. The bench's nulling by a 2 mV input step is linear and correct, and the finite gain moves the virtual grounds by under 2% of the shift once the sink gates have settled.

In a conversion RST lasts one clock half. During it o1 moves only 61 mV, and 0.75 us after it the sink gates differ by 3.7 mV, so the offset after it is 4.73 mV, 2.36 times the shift. The remaining 1.4% above 2.33 was not separated further (nominal R_in C_D against the drawn values and the DAC's parasitic capacitance). The review's earlier 5.78 mV was read on an earlier OTA.

The bench was therefore wrong for this row: it measures the integrator while the sink gates still carry the charge of a reset held since the operating point, which no conversion sees. With mismatch the effect is larger, because every source of OTA offset drives the first stage apart in that reset. Four samples at tt (seeds 1 to 4) read 1.02, 1.67, 0.50 and -1.82 mV on the offset bench (`signoff sim signoff/giar.toml offset --corner tt --samples 4 -j 1 --out build/signoff/offset_mismatch4`, sigma 1.52 mV) and 0.68, 1.15, 0.34 and -1.20 mV with the change below (`build/signoff/offset_cycle0_mismatch4`, sigma 1.02 mV), smaller by a factor of 1.45 to 1.52 in every sample. Both ran at about 00:10 UTC, before the summer loads in the bench were retuned. The offset bench overstates offset_sigma by about half, on the safe side.

The offset bench now adds a cycle-0 reset and measures after it, where the sink gates have settled (commit 93a37fb, which also enables the discharge about 1 ns after the clock fall, as in giar_adc):

- `vrst rst_s 0 pwl(0 {vdd} 250n {vdd} 251n 0)` becomes `vrst rst_s 0 pwl(0 {vdd} 250n {vdd} 251n 0 5005n 0 5006n {vdd} 5250n {vdd} 5251n 0)`.
- Both `tran 2n 3.1u` become `tran 2n 8.1u`.
- In both runs `at=1.0u` becomes `at=6.0u` and `at=3.0u` becomes `at=8.0u`.
- `cdon` is taken `at=7.24u` and `cdend` `at=7.495u`, which keeps the same polarity as before.
- The comment names the window as the four cycles after a cycle-0 reset.

`make offset-shift` on the corrected bench (commit 93a37fb, started at 2026-12-21 00:57 UTC) read 4.734 mV with the shift and -0.011 mV without it, 2.37 times the shift.

A copy with these changes (written by sed into `build/offset_shift/offset_cycle0.sp`, run through `build/offset_shift/cycle0.toml`) read 4.717 mV with the shift and -0.012 mV without it at 00:23 UTC. A run costs about 2.7 times as much CPU as before (about 2 minutes instead of 50 s at tt on this machine while it was loaded).

## Mismatch runs

`make mismatch` runs the offset and flash benches with 200 samples each at tt (`signoff sim signoff/giar.toml BENCH --corner tt --samples 200 -j 2 --out build/signoff/mismatch_BENCH`) and prints each sigma row. The flash bench alone was run with 200 samples on the circuits of commit 3ed462d, unchanged through aa9852c (started 2026-12-21 01:24 UTC, one worker, 118 minutes): flash_offset_sigma 5.49 mV on the extracted comparator, samples from -14.0 to 16.0 mV, against 4.75 mV over the 30 samples of CI. The flash bench's 200 samples were run again on commit c01d964 with the same result (README, Mismatch runs). The offset bench's 200 samples on the circuits of commit 3b57e52 read offset_sigma 1.00 mV, samples from -3.09 to 2.69 mV (README, Mismatch runs).

## Three more crossings

`benches/crossed.toml` adds ff at 1.08 V and 85 C (ff_hot_low, fast and hot at the low supply),
and ss and ff with the passives at the other end (ss_rc_bcs, ff_rc_wcs, 1.2 V and 27 C). One
`make crossed CROSSED_CORNERS="ff_hot_low ss_rc_bcs ff_rc_wcs" CROSSED_JOBS=8` run, started at
17:29 UTC on commit 07740e8 (circuits of commit c1ee563), gave:

| Row | Limit | ff_hot_low | ss_rc_bcs | ff_rc_wcs |
|---|---|---|---|---|
| gbw_int1 (MHz) | at least 6 | 13.19 | 12.56 | 10.26 |
| pm_int1 (deg) | at least 55 | 56.5 | 64.2 | 69.6 |
| gbw_int2 (MHz) | at least 6 | 10.61 | 10.40 | 8.56 |
| pm_int2 (deg) | at least 55 | 66.2 | 69.6 | 76.9 |
| stable_dm (deg) | at least 45 | 56.5 | 64.2 | 69.6 |
| stable_cm (deg) | at least 45 | 53.3 | 56.2 | 57.9 |
| saturation_margin (mV) | at least 50 | -85.0, missed | 52.2 | 108.6 |
| bias_start | at least 0.95 | 1.000 | 1.000 | 1.000 |
| cm_start (mV) | at most 50 | 444.3, missed | 10.8 | 14.6 |
| hold_to_reset (ns) | at least 5 | 7.61 | 7.42 | 10.60 |
| discharge_after_polarity (ns) | at least 0.5 | 0.731 | 0.989 | 0.751 |
| dac_clock_after_decision (ns) | at least 1 | 185.5 | 186.9 | 158.5 |
| therm_window (ns) | at least 20 | 243.1 | 242.1 | 244.4 |

The offset bench (one sample, mismatch off) read -0.181, -0.017 and -0.045 mV with 1.1e-5, 2.0e-6
and 1.3e-5 of C_D's charge left; the flash bench 1.06, 1.25 and 1.25 mV of systematic offset and
a ladder error of 0.027, 0.048 and 0.097 mV; the trips deck held its common mode within 0.79 mV
of the mid-tap at ff_hot_low and ss_rc_bcs. The trips deck at ff_rc_wcs, stopped unfinished in
that run, was rerun alone on 2026-12-21 at 20:50 UTC (`signoff sim benches/crossed.toml trips
--corner ff_rc_wcs --samples 0`, flash circuits of commit c1ee563): trip error 5.48 mV, sampler
gain 0.931 and the held common mode 0.70 mV from the mid-tap, every figure within its row.

At ff, 1.08 V and 85 C the OTAs' first stage had no room. Its output o1 sits one second-stage Vsg
below the low supply, while the tail sits high with ff thresholds at 85 C and the tracking cascode
bias holds the pair drains a PTAT i*R (0.27 V) above it. The cascodes (m1c, m2c) had 50 to 90 mV
across them against a Vdsat of 135 mV, and the CMFB pair (mc1) was 30 mV short of saturation because
its 4/4 um loads held cmf at 0.41 to 0.45 V. The CMFB then pulled the outputs down only slowly from
their overshoot at enable, and with OTA1's earlier output stage the outputs, still 0.11 V high when
the start-up hold ended, carried the virtual grounds below VCM through C1 and turned the pairs off
(the 444 mV). With OTA1's output stage doubled, the start bench read 44.7 mV, most of it the CMFB
pair's static imbalance. The second-stage PMOS is now short and wide, the CMFB loads are 10/2 um
against 8/2 um diodes, and OTA2 runs four pair units a side with two fixed load units and two CMFB
units (`doc/failures.md`). The loops bench also measures its differential and common-mode loops in
separate AC runs and sets its o1 nodesets to 0.75 V.

The mended circuits (commit ce2f75d, loops bench of commit 3f804ef) read as follows. The runs started
at 21:43 and 22:22 UTC, two at a time, as
`signoff sim benches/crossed.toml BENCH --corner ff_hot_low --samples 0 -j 1 --out build/signoff/hot_BENCH_mended`
for start, `signoff sim signoff/giar.toml BENCH --corner CORNER --samples 0 -j 1 --out build/signoff/BENCH_CORNER`
for start, offset and timing, and `build/signoff/ns75_loops_CORNER` for the loops bench at every
corner. The column before the mend is commit 202e19a at ff_hot_low (`build/signoff/hot_loops` and
`build/signoff/hot_start`).

| Row | Limit | ff_hot_low before | ff_hot_low | tt | slow | fast |
|---|---|---|---|---|---|---|
| gbw_int1 (MHz) | at least 6 | 13.66 | 15.44 | 12.89 | 9.81 | 16.13 |
| pm_int1 (deg) | at least 55 | 55.0 | 64.7 | 68.9 | 72.7 | 65.0 |
| gbw_int2 (MHz) | at least 6 | 10.61 | 17.63 | 16.02 | 11.73 | 19.17 |
| pm_int2 (deg) | at least 55 | 66.2 | 75.5 | 81.0 | 87.9 | 76.2 |
| stable_dm (deg) | at least 45 | 55.0 | 64.7 | 68.9 | 72.7 | 65.0 |
| stable_cm (deg) | at least 45 | 53.3 | 56.3 | 61.7 | 67.4 | 54.5 |
| saturation_margin (mV) | at least 50 | -85.0 | 59.6 | 89.2 | 64.5 | 66.9 |
| bias_start | at least 0.95 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| cm_start (mV) | at most 50 | 44.7 | 36.9 | 9.6 | 11.3 | 19.4 |

Before the mend the locked corners read a saturation margin of 89.8, 61.8 and 68.5 mV and a CMFB
margin of 57.4, 64.0 and 49.3 deg at tt, slow and fast. The offset bench (one sample, mismatch off)
read -0.042, 0.007 and -0.083 mV at tt, slow and fast, against -0.050, 0.007 and -0.073 mV before,
with 5.0e-8, 2.6e-4 and 3.5e-6 of C_D's charge left against 7.0e-6, 2.5e-6 and 3.0e-6. At slow the
virtual grounds now settle without the small overshoot they had, with a time constant of about
29 ns, near the loop's crossover. The timing bench at tt read hold_to_reset 8.79 ns,
discharge_after_polarity 0.861 ns, dac_clock_after_decision 173.4 ns and therm_window 243.3 ns.
OTA2 draws 53.6 uA at tt against 48.7 uA before, and OTA1 121.1 uA against 122.0 uA (sums of the
supply-side device currents at the loops bench's operating point).

At the six other crossed corners the loops bench read saturation margins of 63.7 (ss_hot_high), 90.7
(ff_cold_low), 95.5 (tt_rc_wcs), 81.8 (tt_rc_bcs), 51.6 (ss_rc_bcs) and 108.6 mV (ff_rc_wcs), a
least CMFB margin of 58.8 deg and a least differential margin of 65.9 deg, and the start bench read
cm_start of 6.4 to 12.1 mV.

## Circuits of commit a90d029

The circuits of commit a90d029 add OTA1's zero resistor at 13.3 um and the trimmed input resistors
to the mended OTA. `make crossed CROSSED_BENCHES="loops start offset timing" CROSSED_JOBS=3` ran
the four benches whose blocks changed at all seven crossings (2026-12-21 from 23:10 UTC) and missed
no row:

| Row | Limit | ss_hot_high | ff_cold_low | tt_rc_wcs | tt_rc_bcs | ff_hot_low | ss_rc_bcs | ff_rc_wcs |
|---|---|---|---|---|---|---|---|---|
| gbw_int1 (MHz) | at least 6 | 12.01 | 17.52 | 12.50 | 16.87 | 17.15 | 15.77 | 13.46 |
| pm_int1 (deg) | at least 55 | 78.9 | 73.0 | 79.3 | 72.8 | 71.3 | 73.3 | 78.9 |
| gbw_int2 (MHz) | at least 6 | 13.29 | 19.78 | 14.21 | 18.31 | 17.63 | 17.14 | 15.27 |
| pm_int2 (deg) | at least 55 | 84.2 | 77.1 | 84.7 | 76.9 | 75.5 | 77.5 | 84.0 |
| stable_dm (deg) | at least 45 | 78.9 | 73.0 | 79.3 | 72.8 | 71.3 | 73.3 | 78.9 |
| stable_cm (deg) | at least 45 | 66.3 | 61.0 | 66.4 | 60.8 | 58.3 | 62.7 | 64.1 |
| saturation_margin (mV) | at least 50 | 63.7 | 90.7 | 95.5 | 81.8 | 59.6 | 51.6 | 108.6 |
| bias_start | at least 0.95 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| cm_start (mV) | at most 50 | 12.1 | 6.4 | 9.4 | 10.3 | 36.9 | 7.5 | 11.9 |
| dac_complete | at most 1e-4 | 7.4e-5 | 2.9e-7 | 7.5e-5 | 2.3e-7 | 8.4e-6 | 3.4e-8 | 5.3e-5 |
| hold_to_reset (ns) | at least 5 | 10.75 | 7.44 | 10.86 | 7.17 | 7.61 | 7.44 | 10.42 |
| discharge_after_polarity (ns) | at least 0.5 | 0.929 | 0.802 | 0.866 | 0.855 | 0.731 | 0.989 | 0.753 |
| dac_clock_after_decision (ns) | at least 1 | 158.5 | 186.5 | 158.0 | 187.2 | 185.8 | 186.9 | 158.6 |
| therm_window (ns) | at least 20 | 243.9 | 243.8 | 243.3 | 244.4 | 243.0 | 242.2 | 245.2 |

The flash, its ladder, the sampler and the comparator did not change after commit c1ee563, so the
flash bench and the trips deck at the crossings stand as run above. The convert and model benches
ran on the same circuits at tt, slow and fast only (README, Convert bench).

## Final circuits

The circuits of commit 3b57e52 cut OTA1's Miller capacitor from 38.7 to 33.5 um, so that C_D's
charge is home at slow. `make crossed CROSSED_BENCHES="loops start offset"` ran the three benches
that see OTA1 at every crossing (ss_hot_high with `CROSSED_JOBS=1`, the other six with
`CROSSED_JOBS=2`, 2026-12-22 from 03:13 UTC) and missed no row:

| Row | Limit | ss_hot_high | ff_cold_low | tt_rc_wcs | tt_rc_bcs | ff_hot_low | ss_rc_bcs | ff_rc_wcs |
|---|---|---|---|---|---|---|---|---|
| gbw_int1 (MHz) | at least 6 | 13.80 | 19.75 | 14.32 | 19.05 | 19.21 | 17.98 | 15.24 |
| pm_int1 (deg) | at least 55 | 67.6 | 60.8 | 67.9 | 60.7 | 59.1 | 61.5 | 67.2 |
| gbw_int2 (MHz) | at least 6 | 13.29 | 19.78 | 14.21 | 18.31 | 17.63 | 17.14 | 15.27 |
| pm_int2 (deg) | at least 55 | 84.2 | 77.1 | 84.7 | 76.9 | 75.5 | 77.5 | 84.0 |
| stable_dm (deg) | at least 45 | 67.6 | 60.8 | 67.9 | 60.7 | 59.1 | 61.5 | 67.2 |
| stable_cm (deg) | at least 45 | 61.6 | 55.6 | 61.7 | 55.5 | 53.2 | 57.4 | 59.4 |
| saturation_margin (mV) | at least 50 | 63.7 | 90.7 | 95.5 | 81.8 | 59.6 | 51.6 | 108.6 |
| bias_start | at least 0.95 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| cm_start (mV) | at most 50 | 12.0 | 6.4 | 9.4 | 10.3 | 36.9 | 7.5 | 11.9 |
| dac_complete | at most 1e-4 | 1.8e-07 | 1.1e-06 | 7.8e-07 | 9.2e-07 | 7.9e-06 | 1.2e-06 | 7.6e-07 |

The timing bench was not rerun at the crossings. At tt, slow and fast its rows moved by at most
0.06 ns with the new capacitor (signoff sim timing at each corner). The flash, its ladder, the
sampler and the comparator are unchanged, so the flash bench and the trips deck stand as run
above.

## OTA1's common-mode lead

The loops bench of commit e11a50a measures each OTA in the macro's analog loop with the real
sampler and flash behind integrator 2, and cuts each common-mode loop between cms and cmg with its
differential loop closed. Commit eb8dc3c adds a 0.38 pF lead across each of OTA1's sense
resistors. `make crossed CROSSED_BENCHES="loops start" CROSSED_JOBS=2` ran both benches on those
circuits at every crossing (2026-12-23 from 02:37 UTC, 19 minutes, of which 14 for the loops bench
at ss_rc_bcs, where every stepping method failed and each operating point came from ngspice's
transient start):

| Row | Limit | ss_hot_high | ff_cold_low | tt_rc_wcs | tt_rc_bcs | ff_hot_low | ss_rc_bcs | ff_rc_wcs |
|---|---|---|---|---|---|---|---|---|
| gbw_int1 (MHz) | at least 6 | 13.10 | 18.60 | 13.59 | 17.98 | 18.15 | 16.98 | 14.45 |
| pm_int1 (deg) | at least 55 | 66.4 | 59.6 | 66.6 | 59.5 | 57.8 | 60.3 | 66.0 |
| gbw_int2 (MHz) | at least 6 | 10.88 | 14.88 | 11.39 | 14.45 | 14.80 | 13.06 | 12.90 |
| pm_int2 (deg) | at least 55 | 85.7 | 80.9 | 86.8 | 78.8 | 77.0 | 79.5 | 85.5 |
| stable_dm (deg) | at least 45 | 66.4 | 59.6 | 66.6 | 59.5 | 57.8 | 60.3 | 66.0 |
| stable_cm (deg) | at least 45 | 59.6 | 54.9 | 60.3 | 54.3 | 55.9 | 54.0 | 60.7 |
| saturation_margin (mV) | at least 50 | 64.0 | 90.7 | 95.8 | 81.9 | 47.3 (missed) | 51.8 | 108.6 |
| bias_start | at least 0.95 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| cm_start (mV) | at most 50 | 12.0 | 6.4 | 9.4 | 10.3 | 36.9 | 7.5 | 11.9 |

The saturation margin at ff_hot_low is missed by OTA2's input cascodes (47.3 mV). The circuits
there are those of the table above, where the earlier bench read 59.6 mV: that bench fed
integrator 2's input resistors from VCM, while in the macro they come from x1, whose common mode
sits 23 mV above VCM at ff, 1.08 V and 85 C, and lifts OTA2's pair and cascodes with it. The row is
judged in CI at tt, slow and fast only, where it reads 89.4, 61.2 and 68.4 mV, and the miss stands
in `signoff/pending`. Before the lead, the same bench read stable_cm 43.3 deg at ff_hot_low and
42.1 deg at ff_cold_low (loops bench alone at each, commit e11a50a).

In all, the crossings found two failures at ff, 1.08 V and 85 C. The OTAs' first stage had no
room, so the integrators did not start (cm_start 444 mV, saturation margin -85 mV); it is mended,
and the case stays in `make crossed` as the corner ff_hot_low. OTA2's cascodes there have 47.3 mV
of the 50 mV saturation margin, which is open.
