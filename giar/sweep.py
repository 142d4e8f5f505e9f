"""Dense sweep of the loop model at every corner, and the loop coefficients chosen on it (make sweep).

Without --recorded the search runs first (about eight minutes on one core); with it, the
recorded choice in giar/tuning.py is judged alone.
"""
import sys
import time

import numpy as np

from giar import design, tuning


def table(rows):
    print("| Corner | Loop | Largest residue (V) | At input (V) | residue_ratio | Peak x1 (V) | Peak x2 (V) "
          "| SNDR, reduced fit (dB) | SNDR, full fit (dB) | SNDR, production fit, registers (dB) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner in design.RC:
        for label, report in rows:
            r = report["corners"][corner]
            figures = [f"{r[key]:.2f}" if r[key] is not None else "refused" for key in ("reduced", "full", "few")]
            print(f"| {corner} | {label} | {r['residue']:.4f} | {r['worst_input']:+.4f} | {r['residue_ratio']:.3f} "
                  f"| {r['peak_x1']:.3f} | {r['peak_x2']:.3f} | " + " | ".join(figures) + " |")


def worst_line(label, report):
    figures = [tuning.worst(report["corners"], key) for key in ("reduced", "full")]
    text = ", ".join("refused" if f is None else f"{f:.2f} dB" for f in figures)
    print(f"{label}: worst corner {text} (reduced, full fit)")


def describe(candidate, report):
    flash = report["flash"]
    shape = ", ".join(f"{x:+.3f}" for x in candidate.threshold_shape())
    levels = ", ".join(f"{x:+.4f}" for x in candidate.level_shape())
    print(f"K1 = {candidate.k1}")
    print(f"K2 = {candidate.k2}")
    print(f"B = {candidate.b}")
    print(f"A1 = {candidate.a1}")
    print(f"A2 = {candidate.a2}")
    print(f"DESIGN_RESIDUE = {flash.residue:.3f}")
    print(f"THRESHOLD_SHAPE = [{shape}]")
    print(f"LEVEL_SHAPE = [{levels}]")
    taps = ", ".join(f"{int(t)}" for t in flash.taps())
    units = ", ".join(f"{u:.2f}" for u in flash.tap_units())
    print(f"ladder taps {taps} units from the mid-tap of {tuning.LADDER_UNITS} (exact {units}), "
          f"finest step {1e3 * flash.finest_step():.1f} mV at the comparators")


def main(argv):
    start = time.process_time()
    built, built_flash = tuning.previous()
    rows = [("previous", tuning.evaluate(built, built_flash)),
            ("previous, resized", tuning.evaluate(built))]

    if "--recorded" in argv:
        choice = tuning.CHOICE
    else:
        entry, shape, _ = tuning.search(progress=lambda text: print(f"search: {text}", flush=True))
        choice = tuning.scaled(entry, shape)
        if choice != tuning.CHOICE:
            print(f"search gives {choice}, not the recorded choice {tuning.CHOICE}")
    chosen = tuning.evaluate(choice)
    rows.append(("choice", chosen))

    print(f"{tuning.DENSE_POINTS} inputs over full scale for the dense sweep, SNDR at -6 dBFS on "
          f"{tuning.SINE_POINTS} sine values, fits on {tuning.CALIBRATION_POINTS} calibration inputs")
    print(f"design residue {built_flash.residue:.3f} V previous, {rows[1][1]['flash'].residue:.3f} V resized, "
          f"{chosen['flash'].residue:.3f} V chosen")
    print()
    table(rows)
    print()
    for label, report in rows:
        worst_line(label, report)
    for label, candidate in (("previous", built), ("choice", choice)):
        print(f"{label}: largest residue {tuning.late_growth(candidate):.3f} times as large with the DAC "
              f"charge {tuning.LATE_CHARGE} cycle later")
    print()
    print("choice:")
    describe(choice, chosen)

    print()
    print("production fit on the ideal loop (256 calibration inputs):")
    for corner in design.RC:
        exact, rounded, check = tuning.production_figures(corner)
        print(f"{corner}: SNDR {exact:.2f} dB exact, {rounded:.2f} dB in the registers "
              f"(rounding {exact - rounded:.2f} dB); checks within {1e3 * check:.3f} mV after the endpoint line")

    misses = tuning.limits(chosen)
    ratio = max(r["residue_ratio"] for r in chosen["corners"].values())
    print(f"design residue ratio = {ratio:.3f} (at most {tuning.RATIO_LIMIT})")
    print(f"CPU {time.process_time() - start:.0f} s")
    if misses:
        print("choice misses: " + "; ".join(misses))
        return 1
    return 0


if __name__ == "__main__":
    np.seterr(all="raise")
    sys.exit(main(sys.argv[1:]))
