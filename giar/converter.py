"""Convert bench: the whole macro on transistors at one corner, calibrated on the model.

The transistor chains start at once. Meanwhile the blocks are characterized at the same corner,
the production fit is made on the model's conversions of the calibration inputs, and the model
converts the bench's inputs. With --transistor-fit (make converter) the fit is made on transistor
conversions of the calibration inputs instead, and the memory pair is added.
"""
import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

import numpy as np

from giar import characterize, decode, design, fit, inputs, model, model_bench, rnm, runner

FULL = design.FULL_SCALE
# the loop model's residue at an input counts for its transistor-to-model ratio from this share
# of the dense sweep's largest residue
RATIO_FLOOR = 0.25
CALIBRATION_CHAINS = 8


def worst_input(corner):
    """The input of the loop model's largest residue at the corner, over a dense sweep."""
    return float(round(model.dense_sweep(corner, model.DENSE_POINTS)["worst_input"], 6))


def plan(corner):
    """Three chains, each opening with a settling conversion, which the first two make at full
    scale so that a check input of the other sign follows it."""
    checks = list(inputs.CHECK_INPUTS)
    worst = worst_input(corner)
    chains = [[FULL, checks[0], checks[2]], [-FULL, checks[4], checks[1]], [0.0, checks[3], worst]]
    return chains, checks, worst


def last_summer(loop, u):
    """The model's summer input at the last decision of a conversion of u."""
    v, _, _, _ = loop.convert(u)
    x1, x2 = loop.states(u, v, design.N - 1)
    return loop.b * u / loop.u_ref + loop.a1 * x1 + loop.a2 * x2


def memory_pair(corner, calibration):
    """Two calibration inputs whose last decisions differ in the model, each with the largest
    summer input of its sign there, so that the transistor loop ends them apart too."""
    loop = model.Loop(corner)
    summer = {u: last_summer(loop, u) for u in calibration}
    high = max(calibration, key=lambda u: summer[u])
    low = min(calibration, key=lambda u: summer[u])
    if not summer[high] > 0 > summer[low]:
        raise RuntimeError(f"no two calibration inputs end in opposite decisions at {corner}")
    return high, low


def transistor_plan(corner):
    """make converter: the bench's chains, two chains for the memory pair (the same check input
    after predecessors that end in opposite decisions) and the calibration inputs spread over
    CALIBRATION_CHAINS more chains."""
    chains, checks, worst = plan(corner)
    calibration = inputs.calibration_inputs()
    ends_high, ends_low = memory_pair(corner, calibration)
    chains += [[0.0, ends_high, checks[2]], [0.0, ends_low, checks[2]]]
    rest = [u for u in calibration if u not in (ends_high, ends_low)]
    extra = [[0.0] for _ in range(CALIBRATION_CHAINS)]
    for u in rest:
        min(extra, key=len).append(u)
    return chains + extra, checks, worst, calibration


def settled(results):
    """Every conversion after the settling one of its chain, by input, in chain order."""
    by_input = {}
    for chain in results:
        for c in chain[1:]:
            by_input.setdefault(c["input"], []).append(c)
    return by_input


def register_volts(record, coefficients):
    taps, levels = coefficients["tap_codes"], coefficients["level_codes"]
    return decode.result_code(record["bits"], record["code"], taps, levels) * design.RESULT_LSB


def model_ratio(corner, judged):
    """The loop model's dense-sweep largest residue over the flash half range, times the largest
    transistor-to-model ratio of the held residue over the bench's inputs."""
    sweep = model.dense_sweep(corner, model.DENSE_POINTS)
    loop = model.Loop(corner)
    ratios = []
    for c in judged:
        predicted = abs(loop.convert(c["input"])[1])
        if predicted >= RATIO_FLOOR * sweep["residue"]:
            ratios.append(abs(c["x2_hold"]) / predicted)
    if not ratios:
        raise RuntimeError("no input of the bench has a model residue to compare with")
    return sweep["residue_ratio"] * max(ratios), max(ratios)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m giar.converter")
    parser.add_argument("--transistor-fit", action="store_true",
                        help="fit on transistor conversions of the calibration inputs (make converter)")
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if corner not in design.RC:
        raise SystemExit(f"giar.converter: no loop model for corner {corner}")
    folder = Path(os.environ.get("SIGNOFF_DIR", runner.ROOT / "build/converter"))

    if args.transistor_fit:
        chains, checks, worst, calibration = transistor_plan(corner)
        workers = min(len(chains), int(os.environ.get("CONVERTER_JOBS", "8")))
    else:
        chains, checks, worst = plan(corner)
        workers = len(chains)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        transistors = pool.submit(runner.run_chains, chains, workers, folder)

        # model at the same corner, while the chains run
        model_params, _ = characterize.from_environment(folder / "blocks")
        model_checks = rnm.convert(model_params, checks + [worst], folder=folder / "model_checks")
        if not args.transistor_fit:
            coefficients = model_bench.calibrate(model_params, folder / "calibration")
        results, figures, reruns = transistors.result()

    by_input = settled(results)

    def first(u):
        return by_input[u][0]

    if args.transistor_fit:
        coefficients = fit.fit([(u, first(u)["bits"], first(u)["code"]) for u in calibration])
        print("fit on transistor conversions of the calibration inputs")
    else:
        print("fit on the model's conversions of the calibration inputs, noise on")
    print(f"fit_condition = {coefficients['condition']:.4g}")

    # checks with the fitted registers, on transistors and on the model
    estimates = [register_volts(first(u), coefficients) for u in checks]
    modelled = [register_volts(r, coefficients) for r in model_checks[:len(checks)]]
    errors = fit.endpoint_error(checks, estimates)
    for u, estimate, other in zip(checks, estimates, modelled):
        print(f"check {u:+.4f} V: code {first(u)['code']}, x2 {first(u)['x2_hold']:+.4f} V, "
              f"transistors {estimate:+.6f} V, model {other:+.6f} V")
    print(f"dc_error_mv = {1e3 * np.max(np.abs(errors)):.4f}")
    print(f"model_gap_mv = {1e3 * np.max(np.abs(np.array(estimates) - np.array(modelled))):.4f}")

    # the design coefficients on the two full-scale checks
    taps, levels = design.design_coefficients()
    design_errors = [decode.decode(first(u)["bits"], first(u)["code"], taps, levels) - u
                     for u in (checks[0], checks[4])]
    print(f"error_mv = {1e3 * np.max(np.abs(design_errors)):.4f}")

    # held residues and peaks, every conversion of every chain
    every = [c for chain in results for c in chain]
    print(f"residue_ratio = {max(abs(c['x2_hold']) for c in every) / design.HALF_RANGE:.4f}")
    scaled, ratio = model_ratio(corner, [c for c in every if c["input"] in by_input])
    print(f"transistor_to_model_residue = {ratio:.4f}")
    print(f"model_residue_ratio = {scaled:.4f}")
    worst_model = model_checks[-1]["residue"] / model_params["sampler_gain"]
    print(f"worst input {worst:+.6f} V: x2 {first(worst)['x2_hold']:+.4f} V on transistors, "
          f"{worst_model:+.4f} V in the model")
    print(f"x1_peak_v = {max(max(c['peaks']['x1p'], c['peaks']['x1n']) for c in every):.4f}")
    print(f"x2_peak_v = {max(max(c['peaks']['x2p'], c['peaks']['x2n']) for c in every):.4f}")

    # flash code against the bin of the residue held at the same instant
    mismatches = 0
    for c in every:
        expected = model.flash_code(c["x2_hold"])
        distance = np.min(np.abs(c["x2_hold"] - design.THRESHOLDS))
        if c["code"] != expected and distance > runner.THERM_MARGIN:
            mismatches += 1
            print(f"THERM of input {c['input']:+.4f} V gives code {c['code']}, x2 {c['x2_hold']:+.4f} V "
                  f"lies in bin {expected}", file=sys.stderr)
    print(f"therm_mismatches = {mismatches}")
    print(f"wrong_decisions = {sum(c['wrong'] for c in every)}")
    print(f"reruns = {reruns}")

    # power and the BIT and THERM windows, over every chain
    print(f"power_uw = {1e6 * np.mean([f['power'] for f in figures]):.3f}")
    for name in ("bit_setup", "bit_hold", "therm_setup", "therm_hold"):
        print(f"{name}_ns = {1e9 * min(f[name] for f in figures):.3f}")

    if args.transistor_fit:
        pair = [register_volts(results[i][2], coefficients) for i in (3, 4)]
        lasts = (results[3][1]["bits"][-1], results[4][1]["bits"][-1])
        if lasts[0] == lasts[1]:
            print(f"memory: both predecessors ended in {lasts[0]:+.0f}; the test did not run", file=sys.stderr)
            return 1
        print(f"memory_mv = {1e3 * abs(pair[0] - pair[1]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
