"""Post-processing of the convert bench: results with the design coefficients, power and timing."""
import os
import sys
from pathlib import Path

import numpy as np

from giar import decode, design, runner, waves

INPUTS = (0.25, 0.25, -0.3)


def edge_gaps(time, first, second, half, first_rising=True, second_rising=True, within=100e-9,
              after=-np.inf):
    """For each edge of the first signal after a given time, the delay to the next edge of the
    second one."""
    starts = waves.crossings(time, first, half, first_rising)
    starts = starts[starts > after]
    ends = waves.crossings(time, second, half, second_rising)
    gaps = []
    for start in starts:
        later = ends[(ends > start) & (ends < start + within)]
        if later.size:
            gaps.append(later[0] - start)
    return np.array(gaps)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = waves.read_wrdata(folder / "waves.txt")
    time = data["time"]
    vdd = float(np.median(data["v(vdda)"]))
    half = vdd / 2
    results = runner.conversions(data, INPUTS)

    # results with the design coefficients
    taps, levels = design.design_coefficients()
    worst = 0.0
    for k, c in enumerate(results[1:], 1):
        estimate = decode.decode(c["bits"], c["code"], taps, levels)
        error = estimate - c["input"]
        worst = max(worst, abs(error))
        print(f"conversion {k}: input {c['input']:+.4f} V, code {c['code']}, "
              f"estimate {estimate:+.6f} V, error {1e3 * error:+.3f} mV")
    print(f"error_mv = {1e3 * worst:.4f}")

    # power over the two converted results
    holds = waves.crossings(time, data["v(xdut.hold)"], half, True)
    span = (time >= holds[1]) & (time <= holds[3])
    power = -(data["v(vdda)"] * data["i(vdda)"] + data["v(vref)"] * data["i(vref)"]
              + design.VCM * data["i(vvcm)"])
    average = np.trapezoid(power[span], time[span]) / (time[span][-1] - time[span][0])
    print(f"power_uw = {1e6 * average:.3f}")

    # cycle-0 sequence, and the DAC timing from the first conversion on (the supply ramp before
    # it moves the cells' outputs together)
    hold_to_rst = edge_gaps(time, data["v(xdut.hold)"], data["v(xdut.rst)"], half)
    print(f"hold_to_rst_ns = {1e9 * np.min(hold_to_rst):.3f}")
    clock_to_den = edge_gaps(time, data["v(xdut.dclk)"], data["v(xdut.den)"], half, after=holds[0])
    pol_edges = np.sort(np.concatenate([waves.crossings(time, data["v(xdut.pol)"], half, True),
                                        waves.crossings(time, data["v(xdut.pol)"], half, False)]))
    dens = waves.crossings(time, data["v(xdut.den)"], half, True)
    dens = dens[dens > holds[0]]
    margins = []
    for den in dens:
        # pol is valid from its own edge in this half cycle, else from the DAC flop clock
        recent = pol_edges[(pol_edges < den) & (pol_edges > den - 200e-9)]
        margins.append(den - recent[-1] if recent.size else np.inf)
    margins = np.array(margins)
    print(f"pol_to_den_ns = {1e9 * min(np.min(margins), np.min(clock_to_den)):.3f}")

    # loop decisions against the summer input, every strobe from the first conversion on
    summer = data["v(xdut.xcmp.yp)"] - data["v(xdut.xcmp.yn)"]
    count, worst = waves.wrong_decisions(time, data["v(xdut.strobe)"], summer,
                                         data["v(xdut.decision)"], half, after=holds[0])
    print(f"largest_wrong_summer_mv = {1e3 * worst:.3f}")
    print(f"wrong_decisions = {count}")

    # BIT around every sampling edge, THERM around the edge of cycle 1
    rises = waves.crossings(time, data["v(clk)"], half, True)
    rises = rises[rises > holds[0] + 10e-9]
    bit_setup, bit_hold = waves.settle_times(time, [data["v(bit)"]], half, rises)
    print(f"bit_setup_ns = {1e9 * bit_setup:.3f}")
    print(f"bit_hold_ns = {1e9 * bit_hold:.3f}")
    cycle1 = np.array([rises[np.searchsorted(rises, h + 10e-9)] for h in holds[1:]])
    therm = [data[f"v(th{i})"] for i in range(7)]
    therm_setup, therm_hold = waves.settle_times(time, therm, half, cycle1)
    print(f"therm_setup_ns = {1e9 * therm_setup:.3f}")
    print(f"therm_hold_ns = {1e9 * therm_hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
