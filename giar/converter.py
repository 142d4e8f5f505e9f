"""Converter bench: chains of back-to-back transistor conversions at one corner, then the fit."""
import os
import sys

import numpy as np

from giar import decode, design, fit, inputs, model, runner

FULL = design.FULL_SCALE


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


def plan(corner):
    """Eight chains, one worker each; every chain starts with a settling conversion, which the
    first two make at full scale. Chains 2 and 3 hold the memory pair: the same check input after
    predecessors that end in opposite decisions."""
    calibration = inputs.calibration_inputs(corner)
    checks = list(inputs.CHECK_INPUTS)
    worst = float(round(model.dense_sweep(corner, model.DENSE_POINTS)["worst_input"], 6))
    ends_high, ends_low = memory_pair(corner, calibration)
    rest = [u for u in calibration if u not in (ends_high, ends_low)] + [checks[1], checks[3], worst]
    chains = [[FULL, checks[0]], [-FULL, checks[4]], [0.0, ends_high, checks[2]],
              [0.0, ends_low, checks[2]], [0.0], [0.0], [0.0], [0.0]]
    for u in rest:
        min(chains, key=len).append(u)
    return chains, calibration, checks, worst


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    chains, calibration, checks, worst = plan(corner)
    results = runner.run_chains(chains, workers=len(chains))

    # the first conversion of each chain only settles
    converted = [c for chain in results for c in chain[1:]]
    by_input = {}
    for c in converted:
        by_input.setdefault(c["input"], []).append(c)

    def first(u):
        return by_input[u][0]

    records = [(u, first(u)["bits"], first(u)["code"]) for u in calibration]
    coefficients = fit.fit(records)
    taps, levels = coefficients["taps"], coefficients["levels"]
    estimates = [decode.decode(first(u)["bits"], first(u)["code"], taps, levels) for u in checks]
    errors = fit.endpoint_error(checks, estimates)
    for u, estimate in zip(checks, estimates):
        print(f"check {u:+.4f} V: code {first(u)['code']}, x2 {first(u)['x2_hold']:+.4f} V, "
              f"estimate {estimate:+.6f} V, error {1e3 * (estimate - u):+.4f} mV")
    print(f"fit_condition = {coefficients['condition']:.4g}")
    print(f"dc_error_mv = {1e3 * np.max(np.abs(errors)):.4f}")

    judged = [first(u) for u in calibration + checks + [worst]]
    ratio = max(abs(c["x2_hold"]) for c in judged) / design.HALF_RANGE
    print(f"residue_ratio = {ratio:.4f}")

    # peaks of a fresh conversion after full scale of the other sign
    peaks = {}
    for u in (checks[0], checks[4]):
        for node, value in first(u)["peaks"].items():
            peaks[node] = max(peaks.get(node, 0.0), value)
    for node, value in sorted(peaks.items()):
        print(f"peak_{node}_v = {value:.4f}")
    for u in (checks[0], checks[4]):
        for node, when in sorted(first(u)["peak_times"].items()):
            print(f"check {u:+.4f} V: peak of {node} {first(u)['peaks'][node]:.4f} V at "
                  f"{1e9 * when:.1f} ns after cycle 0 starts")
    print(f"peak_v = {max(peaks.values()):.4f}")

    # the same input after predecessors that end in opposite decisions
    lasts = (results[2][1]["bits"][-1], results[3][1]["bits"][-1])
    if lasts[0] == lasts[1]:
        print(f"memory: both predecessors ended in {lasts[0]:+.0f}; the test did not run", file=sys.stderr)
        return 1
    pair = [decode.decode(results[i][2]["bits"], results[i][2]["code"], taps, levels) for i in (2, 3)]
    print(f"memory_mv = {1e3 * abs(pair[0] - pair[1]):.4f}")

    # flash code against the bin of the residue held at the same instant
    mismatches = 0
    margin = runner.THERM_MARGIN
    for c in converted:
        expected = model.flash_code(c["x2_hold"])
        distance = np.min(np.abs(c["x2_hold"] - design.THRESHOLDS))
        if c["code"] != expected and distance > margin:
            mismatches += 1
            print(f"THERM of input {c['input']:+.4f} V gives code {c['code']}, x2 {c['x2_hold']:+.4f} V "
                  f"lies in bin {expected}", file=sys.stderr)
    print(f"therm_mismatches = {mismatches}")

    # loop decisions against the summer input, settling conversions included
    print(f"wrong_decisions = {sum(c['wrong'] for chain in results for c in chain)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
