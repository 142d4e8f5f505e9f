Design review
=============

The plan was read for faults before any circuit was drawn, by working concrete cases through it by
hand on the loop's discrete-time equivalent. A second reading added three cases about the macro's
use in a system (C1 to C3). Each row gives the failing case, its severity, the fix, and the test
or run that covers it. Rows are in the project's terms; a row names a bench of
``signoff/giar.toml`` or a unit test under ``giar/tests``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - v[0] decided at the edge that ends cycle 63, on the previous conversion's state. At fast,
       -0.40 V after a conversion ending with y > 0 drives x2 to about 3.5 times its normal swing
       and the error depends on the previous input.
     - serious
     - No decision at the edge that starts cycle 0. The integrators are reset while CLK is high
       and v[0] = sgn(b u) is decided late in that half cycle, on the reset state. The loop
       model uses the same rule.
     - model test ``test_first_decision_from_reset_follows_the_input``; the convert bench puts
       check inputs right after full scale of the other sign at every corner, row x1_swing
       (0.3 V per side).
   * - 2
     - Ladder centred at 0.25 V against a residue held at VCM: thresholds collapse or scale with
       the corner, unseen by the DC rows.
     - serious
     - The sampler holds the residue at the mid-tap common mode; PMOS-input comparators with a
       residue pair and a reference pair.
     - trips deck, run by the model bench: seven trip points behind the sampler and the held common mode at every
       corner (row trip_error, 20 mV).
   * - 3
     - At slow a short PMOS pair at VCM leaves its tail about 10 mV: GBW, gain and CMFB collapse.
     - serious
     - Long-channel input pairs in weak or moderate inversion, 50 mV saturation margin on every
       OTA and CMFB device at slow.
     - loops bench: least saturation margin (row saturation_margin); gbw_int1 and pm_int1 at slow.
   * - 4
     - Quantization floor taken from a coarse residue sweep; a dense sweep finds the largest
       residue 1.5 times larger and the flash overruns at fast.
     - serious
     - Flash sized on the dense sweep with thresholds finer near zero.
     - ``make sweep`` (recorded in the README); model bench at tt, slow and fast (sndr_model
       71.541, 68.036 and 72.083 dB on commit 3b57e52, signoff sim at each corner).
   * - 5
     - Noise budget of 25 uV alone drops tt below 68 dB and omits the DAC's kT/C.
     - serious
     - Itemized budget of 15 uV; the model adds the DAC kT/C that .noise cannot see.
     - model bench at every corner (noise_uv 15.0 to 15.2 uV in the CI run of commit c1ee563).
   * - 6
     - OTA1 offset reaches the input times 1 + U_ref/VREF, not twice; a DC operating point reads
       2.2 to 2.5 times low.
     - serious
     - OTA1 sized for at most 0.95 mV sigma; the offset bench switches the DAC in both polarities
       in a transient.
     - offset bench, 30 samples (offset_sigma). ``make offset-shift`` runs it on a copy of
       giar_ota with 2 mV in series with one input gate (tt, mismatch off): 4.734 mV, against
       -0.011 mV unshifted, 2.37 times the shift against 2.33 from 1 + U_ref/VREF. The earlier
       reading of 5.78 mV (6.1 mV on the present OTA) came from measuring right after the bench's
       long initial reset, while the class-AB sink gates were still settling; the bench now
       measures after a second, cycle-0 length reset.
   * - 7
     - Flash sized at 1.25 times the largest residue puts loop_bounded at its limit, and the
       largest residue lies at an input no planned conversion used.
     - serious
     - Design residue ratio at most 0.72 from the dense sweep; the converter bench converts the
       model's worst-residue input at each corner.
     - ``make sweep`` (design ratio 0.719 on 256001 inputs a corner; an 8001-point sweep had
       missed the largest residue); the converter bench (loop_bounded, worst-residue input from
       the same dense sweep) is not in CI yet; at tt it read 0.235 (pending).
   * - 8
     - Nine evenly spaced calibration inputs reach three codes; with free first taps the system
       is rank deficient and fits the points exactly.
     - serious
     - At most a third of the points as free parameters, inputs spread over range and codes,
       rank and condition checked.
     - ``giar/tests/test_fit.py``: parameter cap, single code refused, duplicated column refused.
   * - 9
     - BIT captured on the edge at which the comparator decides, so decisions arrive one cycle
       early.
     - serious
     - BIT comes from the DAC flop after the CLK fall; giar_ctrl samples it on the CLK rise.
     - convert bench at tt: BIT stable before and after the sampling edge (rows bit_window and
       bit_hold, 20 ns); the flow bench times BIT and THERM against the CLK fall (flow_setup,
       flow_hold).
   * - 10
     - Fifteen conversions per corner as one transient take 30 CPU minutes per corner.
     - serious
     - Chains of back-to-back conversions in three workers; faults aim at short benches; the
       CPU time of one conversion is recorded.
     - README: CPU per conversion and CI wall time per bench. One conversion takes far more
       than the two CPU minutes budgeted; the convert bench runs in CI with three chains a corner.
   * - 11
     - Hold, reset and flash strobe from one synchronous edge race; RST ending on a flop edge
       overlaps the DAC discharge.
     - moderate
     - giar_ctrl supplies only the level C0; the macro forms hold, RST and strobes from CLK, hold
       first. v[0] is decided at the CLK fall of cycle 0, while x1 and x2 are still held at zero,
       and the DAC flop takes it after the comparator has resolved, so the discharge starts after
       RST is off.
     - timing bench at every corner: hold to RST (row hold_to_reset, 5 ns), comparator resolved
       to DAC flop clock (row dac_clock_after_decision, 1 ns), and polarity to discharge (row
       discharge_after_polarity).
   * - 12
     - Both active-RC stages invert; wiring the comparator sum literally flips a1 and makes the
       loop unstable.
     - moderate
     - Node-level signs y = b u - a1 x1 + a2 x2 and the DAC plate mapping are fixed in the
       subcircuits.
     - convert bench at tt: two DC inputs of both signs decoded with the design coefficients
       (function_tt).
   * - 13
     - Input feedforward through weighted input pairs saturates the comparator.
     - moderate
     - Passive rppd summer into the comparator.
     - summer bench (row summer_linearity, 1%).
   * - 14
     - With 6 MHz GBW the virtual ground is about 11 kOhm during the DAC pulse, leaving 2% of the
       charge at the half-cycle end.
     - moderate
     - (R_D + 2/(w_u C1)) C_D at most T/20 at slow; OTA1's output stage sized for the pulse.
     - offset bench prints the charge left on C_D at the cycle end (dac_left). The first cut
       left 1.9e-4 at slow against the 1e-4 budget; with the discharge now enabled about 1 ns
       after the CLK fall instead of 20 ns, it leaves 4.5e-5 at slow and 5.1e-6 at tt
       (``signoff sim signoff/giar.toml offset --samples 0`` at commit 93a37fb).
   * - 15
     - In cycle 0 the discharge ran with the previous conversion's polarity for 2 to 4 ns.
     - serious
     - Every discharge starts from the DAC flop's own delayed clock; back-to-back conversions.
     - timing bench: polarity to discharge (row discharge_after_polarity); the converter
       bench's memory check (0.1 mV) is not in CI yet, and at tt it did not run because both
       predecessors ended in the same decision (pending).
   * - 16
     - An offset register beside eight fitted levels is the sum of the level columns; codes that
       never occur make every set rank deficient.
     - serious
     - No offset register; levels as design shape times a scale plus an offset, per-code
       corrections only with enough points.
     - ``giar/tests/test_fit.py``: outer codes absent accepted, known coefficients recovered.
   * - 17
     - Outer thresholds at 0.40 of the ladder half span resolve only part of the residue while
       residue_ratio, taken against the ladder, passes.
     - serious
     - Outer bin as wide as its neighbour, resolved half range 1.25 D; residue_ratio against it.
     - trips deck in the model bench: outer trip points (row trip_error); loop_bounded in the
       convert bench at every corner.
   * - 18
     - Moving the far plates to the mid-tap divides the step by the gate load and lifts the
       comparator common mode by 35 to 80 mV.
     - moderate
     - The comparator-side plates are held at the mid-tap while x2 is tracked, and the x2 side
       goes to VCM at hold.
     - trips deck in the model bench: held common mode against the mid-tap at every corner (printed in its log, not a row).
   * - 19
     - R_in and C_D budgeted apart although U_ref ties them.
     - moderate
     - Tied pair R_in = 111 kOhm, C_D = 3 pF.
     - model bench at every corner (noise_uv 15.0 to 15.2 uV in the CI run of commit c1ee563).
   * - 20
     - THERM read on the edge that ends the flash strobe, so the precharge code can be taken.
     - moderate
     - SR latches hold THERM until the next strobe; giar_ctrl samples it at the rise of cycle 1.
     - timing bench: THERM stable before the sampling edge (row therm_window); convert bench:
       THERM stable after it (row therm_hold).
   * - C1
     - A flash code paired with the wrong conversion still passes every DC row, because the
       residue is worth under 1 mV at the input.
     - serious
     - The converter bench compares each conversion's THERM with the bin of its own x2 at the
       hold instant.
     - the converter bench compares THERM with the bin of the held x2 and counts misses; it is
       not in CI yet (pending).
   * - C2
     - No strobe tells the user when to switch the channel; switching on valid mixes the old
       channel into the next result by 1.6% or more.
     - serious
     - giar_ctrl gives a one-clock chan strobe from the CLK rise that starts cycle 0; the input
       must settle before the CLK fall of cycle 0.
     - RTL testbench; the convert bench switches its input at the chan strobe of the third
       conversion, and the converter runner refuses an input step without one.
   * - C3
     - The first results after enable come from a missing or a starting conversion and can be
       strobed valid.
     - serious
     - giar_ctrl suppresses valid after enable until a start-up conversion and one complete
       conversion have passed.
     - RTL testbench (start-up counts 0 to 3); the converter runner refuses a chain whose
       settling conversion is strobed valid.

Review of the first whole macro
-------------------------------

The first transistor design of the whole macro was read again once it ran, with the same method.
Its findings and their cover:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The convert transient stopped with a time step too small before its first result, so
       function_tt and power_tt were never measured.
     - serious
     - The cause was found: the kit's OSDI transistor models have no voltage limiting, and a
       flop or latch switching inside a large time step drove the Newton iteration to NaN, from
       which every retry started. No rc delay drives a flop or latch, every cycle has two short
       groups of edges after the CLK edges, a time-step grid covers them, and the loop strobe is
       armed by the first cycle 0 after enable (``doc/failures.md``, Simulation time and
       sequencing).
     - convert bench at tt (function_tt, power_tt) and at every corner (loop_decisions); it ran
       whole at tt, slow and fast.
   * - M2
     - The trapezoidal rule steps across the strobe and the regeneration and takes loop
       decisions against summer inputs of up to 200 mV.
     - serious
     - Gear integration in every macro deck; each strobe is checked against the summer's
       differential input.
     - row loop_decisions: decisions against the summer input by more than 20 mV, at most 0 at
       every corner (convert bench); the converter bench prints the same count.
   * - M3
     - 8 to 10 CPU minutes a conversion against 2 planned keep the converter bench out of CI.
     - serious
     - Fewer separately timed edges (the DAC flop on the CLK fall, no delay chains for the DAC
       and strobe clocks), a grid of 22 points a cycle, the ladder as one resistor per segment.
     - README, Simulation time: time points and CPU of the convert bench. The three-minute
       target is not reached, and the converter bench stays outside CI (pending).
   * - M4
     - Left open by the first cut: the DAC left 1.9e-4 of its charge at slow; integrator 2
       recovered slowly from a common-mode upset; the flash trip points sat 2 to 3% wide.
     - moderate
     - Discharge enabled about 1 ns after the CLK fall; ladder taps placed for the trip gain of
       the whole flash behind the sampler.
     - offset bench (dac_left 4.5e-5 at slow); trips deck in the model bench (row trip_error); the common mode of
       x1 and x2 in the convert runs at tt, slow and fast stayed within 51 and 33 mV of VCM
       after the first 2 us, with no separate bench for a mid-conversion upset.
   * - M5
     - The loops bench carried its own copies of the integrator passives and a Thevenin summer,
       so a change to giar_int1, giar_int2 or giar_cmp went unseen there (the sampler load was
       0.5 pF against the block's 1.23 pF).
     - moderate
     - The loops bench wires the DAC, comparator, sampler and flash themselves, as giar_adc does,
       and copies only the integrators, device for device, to bring out the OTA pins.
     - ``giar/tests/test_bench_copies.py`` holds each copy to its block's instance.
   * - M6
     - Each integrator left the cycle-0 reset holding about 1.7% of the previous conversion's
       final output (make converter at tt on commit 0b3014c), a memory of 1.2 mV between two
       conversions of the same input.
     - serious
     - The reset equalizes each OTA's class-AB sink gates and first-stage outputs as well as
       its input and output pairs.
     - converter bench at tt on commit e1759ef: residue after reset within 0.02% of the
       previous output, memory figure 0.000 mV. Slow and fast not yet run.
   * - M7
     - x1 peaks at 0.35 V per side against the 0.3 V of the plan, in every DAC discharge, where
       the virtual grounds jump by 0.15 to 0.2 V before the OTA responds.
     - moderate
     - R_D of 2 kOhm, 3 pF across the virtual grounds and OTA1's output stage doubled, with its
       zero resistor at 13.3 um and the input resistors trimmed to keep R_in C_D at the design
       value (``doc/failures.md``).
     - convert bench, row x1_swing: 0.256, 0.254 and 0.273 V at tt, slow and fast on commit
       a90d029 (README, Convert bench); row dac_complete from the offset bench, met at every
       corner once OTA1's Miller capacitor was cut to 33.5 um (6.1e-5 at slow, commit 3b57e52).
   * - M8
     - A converter bench beside the convert deck at every corner does not fit a CI bound near an
       hour, and a command bench's own ngspice runs take one of signoff's jobs each, so 23
       processes could share 8 cores.
     - serious
     - One command bench, convert, carries every converter row: three chains a corner of three
       conversions each, started with the block runs of the model beside them; the Makefile
       gives the macro's signoff run seven jobs.
     - README, Simulation time: each bench's wall time and the run's CPU time (65.2 minutes
       for commit f9acbe1; 92.3 minutes for commit e7ad479 with the model-moving fault and the
       block decks four at a time, both undone in commit f58b79b; 30.8 minutes for commit
       eb8dc3c).
   * - M9
     - A fit of every tap is rank deficient at tt and slow, where codes 0 and 7 never occur, and a
       CI fit unlike the production fit would judge a procedure the product never uses.
     - serious
     - One production fit in ``giar.fit`` (256 jittered inputs, design taps plus a cubic, a level
       scale and offset, per-code corrections) serves the product, the model bench, the convert
       bench and ``make converter``; a code that never occurs keeps its design level. dc_error
       then includes the model's gap to the transistors.
     - ``giar/tests/test_fit.py`` and ``test_fit_cli.py``; convert bench at tt, slow and fast.
   * - M10
     - Six transistor inputs cannot land on a residue peak under 0.1 mV wide, so loop_bounded
       alone reads low (0.211 on transistors at tt against the model's 0.350).
     - serious
     - The convert bench also prints the loop model's dense-sweep largest residue scaled by the
       largest transistor-to-model ratio of the held residue (row model_residue, 0.8).
     - convert bench at tt, slow and fast; ``giar/tests/test_converter.py``.
   * - M11
     - One stop in about 90 conversions fails about one CI landing in four.
     - serious
     - The slow chain that stopped at 63.5023 us is a regression deck (``make stopped-chain``);
       the cause, the loop comparator regenerating past the grid's fine points at slow, is
       covered by a finer grid up to 4 ns after each rise. A chain that still stops is rerun
       once with its grid 50 ps later, counted by the row convert_reruns (at most one).
     - ``make stopped-chain``; convert bench.
   * - M12
     - Three rows that bind at every corner (dc_error, loop_bounded, model_agreement) were not
       judged in CI.
     - serious
     - The convert bench judges them at tt, slow and fast.
     - convert bench.
   * - M13
     - The model row at slow had under 1 dB over the ideal loop before noise and rounding.
     - serious
     - The model bench prints the SNDR with noise on and off and with unrounded coefficients;
       the calibration count was raised to 256, and the tap and level registers got three bits
       below the result step. Three attempts on the loop's side left the row missed at slow
       (67.91 dB); OTA1's smaller Miller capacitor, which brings the DAC charge in sooner, met
       it (68.04 dB, 0.45 dB of it from noise).
     - model bench at tt, slow and fast.
   * - M14
     - OTA1's common-mode loop, cut at cms with its differential loop closed, had 41.5 deg at
       fast; the earlier bench grounded the OTA gates and read 51.5.
     - moderate
     - 0.38 pF lead across OTA1's sense resistors.
     - loops bench, row stable_cm.
   * - M15
     - The datasheet let the multiplexer switch anywhere in chan's clock, even after the cycle-0
       decision about 85 ns in.
     - serious
     - chan row: switch at its rise, settled by that decision.
     - None; a document change.
