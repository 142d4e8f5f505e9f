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
       and v[0] = sgn(b u) is decided after RST falls. The loop model uses the same rule.
     - model test ``test_first_decision_from_reset_follows_the_input``; the converter bench
       (check inputs after full scale of the other sign, peaks of x1 and x2 per side within
       0.3 V) is written but not in CI yet (pending).
   * - 2
     - Ladder centred at 0.25 V against a residue held at VCM: thresholds collapse or scale with
       the corner, unseen by the DC rows.
     - serious
     - The sampler holds the residue at the mid-tap common mode; PMOS-input comparators with a
       residue pair and a reference pair.
     - trips bench: seven trip points behind the sampler and the held common mode at every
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
     - Flash sized on the dense sweep with thresholds finer near zero; sndr_model stands unmet
       where it is missed, after three recorded attempts.
     - ``make sweep`` (recorded in the README); the model bench is not built yet (pending).
   * - 5
     - Noise budget of 25 uV alone drops tt below 68 dB and omits the DAC's kT/C.
     - serious
     - Itemized budget of 15 uV; the model adds the DAC kT/C that .noise cannot see.
     - model bench, not built yet (pending).
   * - 6
     - OTA1 offset reaches the input times 1 + U_ref/VREF, not twice; a DC operating point reads
       2.2 to 2.5 times low.
     - serious
     - OTA1 sized for at most 0.95 mV sigma; the offset bench switches the DAC in both polarities
       in a transient.
     - offset bench, 30 samples (offset_sigma). A run on a scratch copy of giar_ota with a 2 mV
       source in series with one input gate (tt, mismatch off, not committed) read 5.78 mV
       against about 4.7 mV expected; the excess is not explained yet.
   * - 7
     - Flash sized at 1.25 times the largest residue puts loop_bounded at its limit, and the
       largest residue lies at an input no planned conversion used.
     - serious
     - Design residue ratio at most 0.72 from the dense sweep; the converter bench converts the
       model's worst-residue input at each corner.
     - ``make sweep`` (design ratio 0.619); the converter bench (loop_bounded, worst-residue
       input) is not in CI yet (pending).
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
       bit_hold, 20 ns); the flow's timing is not built yet (pending).
   * - 10
     - Fifteen conversions per corner as one transient take 30 CPU minutes per corner.
     - serious
     - Chains of back-to-back conversions in three workers; faults aim at short benches; the
       CPU time of one conversion is recorded.
     - README: CPU per conversion and CI wall time per bench. One conversion takes far more
       than the two CPU minutes budgeted, so the converter bench is not in CI yet.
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
     - giar_cmp's summer in every convert run; a DC summer bench is not built yet (pending).
   * - 14
     - With 6 MHz GBW the virtual ground is about 11 kOhm during the DAC pulse, leaving 2% of the
       charge at the half-cycle end.
     - moderate
     - (R_D + 2/(w_u C1)) C_D at most T/20 at slow; OTA1's output stage sized for the pulse.
     - offset bench prints the charge left on C_D at the cycle end; the slow corner left
       1.9e-4 against the 1e-4 budget in the first cut (open).
   * - 15
     - In cycle 0 the discharge ran with the previous conversion's polarity for 2 to 4 ns.
     - serious
     - Every discharge starts from the DAC flop's own delayed clock; back-to-back conversions.
     - timing bench: polarity to discharge (row discharge_after_polarity); the converter
       bench's memory check (0.1 mV) is not in CI yet (pending).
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
     - trips bench: outer trip points (row trip_error); loop_bounded waits for the converter
       bench (pending).
   * - 18
     - Moving the far plates to the mid-tap divides the step by the gate load and lifts the
       comparator common mode by 35 to 80 mV.
     - moderate
     - The comparator-side plates are held at the mid-tap while x2 is tracked, and the x2 side
       goes to VCM at hold.
     - trips bench: held common mode against the mid-tap at every corner.
   * - 19
     - R_in and C_D budgeted apart although U_ref ties them.
     - moderate
     - Tied pair R_in = 111 kOhm, C_D = 3 pF.
     - model bench, not built yet (pending).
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
