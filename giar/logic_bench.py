"""Logic bench: giar_ctrl with the real-number model in Icarus, and the reset test of giar_ctrl."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from giar import decode, design, params, rnm

ROOT = rnm.ROOT
STARTUP_CONVERSIONS = 1
# a run that compares fewer results than this checks too little to pass
LEAST_RESULTS = 100
CONVERSIONS = 170


def start(k):
    """Cycle-0 rise of conversion k in the testbench, in ns."""
    return rnm.FIRST_CYCLE0_NS + k * rnm.CONVERSION_NS


def cycle(k, n):
    return start(k) + n * rnm.PERIOD_NS


def fitted_run():
    """Design coefficients at tt in their registers, DC inputs a little past full scale both ways,
    ideal blocks."""
    taps, levels = decode.register_codes(*design.design_coefficients("tt"))
    generator = np.random.default_rng(17)
    inputs = generator.uniform(-design.FULL_SCALE, design.FULL_SCALE, CONVERSIONS)
    inputs[5::23] = 1.03 * design.FULL_SCALE
    inputs[11::23] = -1.03 * design.FULL_SCALE
    enable = [(0.0, 1),
              (cycle(40, 0) + 300, 0), (cycle(40, 10) + 17, 1),
              (cycle(80, 37) + 113, 0), (cycle(82, 9) + 71, 1),
              (cycle(120, 0) + 200, 0), (cycle(121, 0) + 150, 1),
              (cycle(150, 20) + 250.4, 0), (cycle(150, 21) + 100, 1)]
    return {"name": "fitted", "params": params.design_parameters("tt"), "inputs": list(inputs),
            "coefficients": (taps, levels), "enable": enable, "noise": False, "skew_ns": rnm.SKEW_NS}


def random_run():
    """Full-range register values, so that results saturate and every rounding case occurs; a
    sine through a loop with lags, losses, offset and noise; a larger clock skew."""
    generator = np.random.default_rng(23)
    taps = generator.integers(-2 ** 15, 2 ** 15, design.N)
    levels = generator.integers(-2 ** 15, 2 ** 15, 8)
    taps[:2] = [-2 ** 15, 2 ** 15 - 1]
    values = params.design_parameters("tt")
    values.update(dac_tau=20e-9, lag1=25e-9, lag2=30e-9, leak1=2e3, leak2=2e3, cmp_offset=1.5e-3,
                  sampler_gain=0.93, noise_in=30e-9, noise_x1=50e-9, dac_ktc=7e-5)
    enable = [(0.0, 1),
              (cycle(30, 0) + 450, 0), (cycle(31, 0) + 400, 1),
              (cycle(70, 5) + 10, 0), (cycle(75, 63) + 300, 1),
              (cycle(110, 0) + 260, 0), (cycle(112, 0) + 80, 1)]
    sine = rnm.Sine(0.39, 3 / CONVERSIONS / (design.N * design.T), 0.4, CONVERSIONS)
    return {"name": "random", "params": values, "inputs": sine, "coefficients": (taps, levels),
            "enable": enable, "noise": True, "skew_ns": 2.5}


def high_throughout(enable, begin, end):
    """Whether enable is high over the whole of [begin, end], from its list of changes."""
    level = 0
    for time, value in enable:
        if time <= begin:
            level = value
        elif time <= end and not value:
            return False
    return bool(level)


def check(run, log, conversions):
    """Failures of one run, as lines, and its counts."""
    name = run["name"]
    skew = run["skew_ns"]
    taps, levels = run["coefficients"]
    failures = []
    counts = {"results": 0, "suppressed": 0, "saturated": 0, "ties": 0}

    # chan: one clock from the controller's edge at each cycle-0 rise
    starts = [log.conversions[k]["start_ns"] for k in range(conversions)]
    starts.append(starts[-1] + rnm.CONVERSION_NS)
    rises = [t for t, level in log.chan if level]
    falls = [t for t, level in log.chan if not level]
    expected_rises = [t + skew for t in starts]
    for t in expected_rises:
        if not any(abs(r - t) < 1e-3 for r in rises):
            failures.append(f"{name}: no chan rise at {t:.3f} ns, one skew after the cycle-0 rise")
        if not any(abs(f - t - rnm.PERIOD_NS) < 1e-3 for f in falls):
            failures.append(f"{name}: chan rising at {t:.3f} ns does not fall one clock later")
    for r in rises:
        if not any(abs(r - t) < 1e-3 for t in expected_rises):
            failures.append(f"{name}: chan rises at {r:.3f} ns, away from every cycle-0 rise")
    if len(falls) > len(rises):
        failures.append(f"{name}: {len(falls)} chan falls for {len(rises)} rises")

    # readouts and results of every finished conversion
    for k in range(-1, conversions):
        readout = log.readouts.get(k)
        result = log.results.get(k)
        if readout is None or result is None:
            failures.append(f"{name}: conversion {k} has no readout or no result")
            continue
        expected = k >= STARTUP_CONVERSIONS and high_throughout(
            run["enable"], starts[k - STARTUP_CONVERSIONS], readout["time_ns"])
        if readout["valid"] != expected:
            failures.append(f"{name}: conversion {k} read out with valid {readout['valid']:d}, "
                            f"expected {expected:d}")
        if result["valid"] != readout["valid"]:
            failures.append(f"{name}: conversion {k} result_valid {result['valid']:d} against valid "
                            f"{readout['valid']:d}")
        if abs(result["time_ns"] - readout["time_ns"] - rnm.PERIOD_NS) > 1e-3:
            failures.append(f"{name}: conversion {k} result not one clock after its readout")
        if k >= 0 and log.conversions[k]["whole"] and not expected:
            counts["suppressed"] += 1
        if not readout["valid"]:
            continue

        record = log.conversions[k]
        if not record["whole"]:
            failures.append(f"{name}: conversion {k} is valid but enable fell during it")
        if not np.array_equal(readout["bits"], record["bits"]):
            failures.append(f"{name}: conversion {k} raw readout differs from the model's decisions")
        if readout["code"] != record["code"]:
            failures.append(f"{name}: conversion {k} code {readout['code']}, the model's flash gave "
                            f"{record['code']}")
        wanted = decode.result_code(record["bits"], record["code"], taps, levels)
        if result["value"] != wanted:
            failures.append(f"{name}: conversion {k} result {result['value']}, decode gives {wanted}")
        counts["results"] += 1
        total = int(np.sum(np.where(record["bits"] > 0, taps, -taps))) + int(levels[record["code"]])
        counts["ties"] += total % 2 ** design.FRACTION_BITS == 2 ** (design.FRACTION_BITS - 1)
        counts["saturated"] += abs(wanted) >= 2 ** (design.RESULT_BITS - 1) - 1

    if counts["results"] < LEAST_RESULTS:
        failures.append(f"{name}: only {counts['results']} results compared, at least {LEAST_RESULTS} needed")
    rises_of_enable = sum(1 for t, level in run["enable"] if level and t > 0)
    if rises_of_enable < 2 or counts["suppressed"] < rises_of_enable:
        failures.append(f"{name}: {counts['suppressed']} start-up conversions suppressed after "
                        f"{rises_of_enable} enable rises")
    return failures, counts


def reset_test(folder):
    """giar_ctrl alone: unknown outputs after reset and after each later edge."""
    program = folder / "giar_ctrl_reset_tb.vvp"
    sources = [ROOT / "rtl/giar_ctrl.sv", ROOT / "rtl/tests/giar_ctrl_reset_tb.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "giar_ctrl_reset_tb", "-o", str(program)]
                           + [str(p) for p in sources], capture_output=True, text=True)
    if build.returncode != 0:
        raise rnm.RnmError(f"iverilog failed on the reset test:\n{build.stdout}{build.stderr}")
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    (folder / "reset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise rnm.RnmError(f"the reset test exited {done.returncode}:\n{done.stdout[-2000:]}")
    figures = {}
    for line in done.stdout.splitlines():
        if line.startswith("unknown output at "):
            print(line)
            continue
        name, equals, value = line.partition(" = ")
        if not equals or name not in ("reset_checks", "unknown_outputs") or name in figures:
            raise rnm.RnmError(f"the reset test printed {line!r}")
        figures[name] = int(value)
    if set(figures) != {"reset_checks", "unknown_outputs"} or figures["reset_checks"] < 1:
        raise rnm.RnmError("the reset test did not finish its checks")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    failures = []
    for run in (fitted_run(), random_run()):
        run_folder = folder / run["name"]
        run_folder.mkdir(parents=True, exist_ok=True)
        params.write(run_folder / "params.txt", run["params"])
        log = rnm.run(run_folder, run_folder / "params.txt", run["inputs"], CONVERSIONS,
                      noise=run["noise"], seed=5, coefficients=run["coefficients"],
                      enable=run["enable"], skew_ns=run["skew_ns"])
        found, counts = check(run, log, CONVERSIONS)
        failures += found
        for key, value in counts.items():
            print(f"{run['name']}_{key} = {value}")

    reset = reset_test(folder)
    print(f"reset_checks = {reset['reset_checks']}")
    for line in failures:
        print(f"FAIL {line}")
    print(f"failures = {len(failures)}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
