"""Model bench: block parameters at the corner, the production fit on the model's calibration
conversions, and the SNDR of a coherent -6 dBFS sine with the fitted registers."""
import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

import numpy as np

from giar import characterize, decode, design, fit, inputs, params, rnm

# coherent sine: a prime number of periods in the record
RECORD = 1024
PERIODS = 13
AMPLITUDE = 0.5 * design.FULL_SCALE
PHASE = 0.3
RATE = 1 / (design.N * design.T)
CALIBRATION_SEED = 1
SINE_SEED = 2


def sndr_db(values, periods):
    """Power of the signal bin over every other bin but dc, for a coherent record."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 16 or not 0 < periods < values.size // 2:
        raise ValueError("need a record of at least 16 values and a signal bin below half its length")
    power = np.abs(np.fft.rfft(values - np.mean(values))) ** 2
    signal = power[periods]
    rest = np.sum(power[1:]) - signal
    if rest <= 0:
        raise ValueError("no noise or distortion in the record")
    return float(10 * np.log10(signal / rest))


def calibrate(model_params, folder, noise=True):
    """The production fit on the model's conversions of the calibration inputs."""
    chosen = inputs.calibration_inputs()
    records = rnm.convert(model_params, chosen, noise=noise, seed=CALIBRATION_SEED, folder=folder)
    return fit.fit([(u, r["bits"], r["code"]) for u, r in zip(chosen, records)])


def results(records, coefficients):
    """The combiner's results in volts, from the register codes."""
    taps, levels = coefficients["tap_codes"], coefficients["level_codes"]
    return np.array([decode.result_code(r["bits"], r["code"], taps, levels) for r in records]) * design.RESULT_LSB


def exact_results(records, coefficients):
    taps, levels = coefficients["exact_taps"], coefficients["exact_levels"]
    return np.array([decode.decode(r["bits"], r["code"], taps, levels) for r in records])


def sine(count=RECORD, periods=PERIODS):
    return rnm.Sine(AMPLITUDE, periods * RATE / count, PHASE, count)


def noise_per_conversion(model_params):
    """Input-referred rms of one conversion from the input noise density and from the DAC's kT/C:
    the triangular weighting passes about 4/(3N) of each cycle's noise, whose bandwidth is 1/(2T)."""
    weight = np.sqrt(4 / (3 * design.N))
    inputs_part = model_params["noise_in"] * np.sqrt(1 / (2 * design.T)) * weight
    u_ref = model_params["dac_step"] / (model_params["in_gain"] * design.T)
    dac_part = model_params["dac_ktc"] * u_ref * weight
    return inputs_part, dac_part


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m giar.model_bench")
    parser.add_argument("--record", type=int, default=RECORD, help="conversions of the sine")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", characterize.ROOT / "build/model_bench"))

    model_params, figures = characterize.from_environment(folder / "blocks")
    params.write(folder / "model_params.txt", model_params)
    for name in params.NAMES:
        print(f"param_{name} = {model_params[name]:.6g}")
    for name, value in figures.items():
        print(f"block_{name} = {value:.6g}")
    inputs_part, dac_part = noise_per_conversion(model_params)
    print(f"noise_inputs_uv = {1e6 * inputs_part:.3f}")
    print(f"noise_dac_uv = {1e6 * dac_part:.3f}")
    print(f"noise_uv = {1e6 * np.hypot(inputs_part, dac_part):.3f}")
    if not np.isfinite(figures["trip_err_mv"]):
        raise characterize.CharacterizeError("the trips deck printed no trip_err_mv")
    print(f"trip_err_mv = {figures['trip_err_mv']:.4f}")

    periods = PERIODS if args.record == RECORD else next(p for p in range(args.record // 80, 1, -1)
                                                          if all(p % q for q in range(2, p)))
    record = sine(args.record, periods)
    # four independent model runs, side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        calibration = pool.submit(calibrate, model_params, folder / "calibration")
        noisy = pool.submit(rnm.convert, model_params, record, noise=True, seed=SINE_SEED,
                            folder=folder / "sine")
        quiet_calibration = pool.submit(calibrate, model_params, folder / "calibration_quiet", noise=False)
        quiet = pool.submit(rnm.convert, model_params, record, noise=False, folder=folder / "sine_quiet")
        coefficients, noisy = calibration.result(), noisy.result()
        quiet_coefficients, quiet = quiet_calibration.result(), quiet.result()

    print(f"fit_condition = {coefficients['condition']:.4g}")
    print(f"fit_parameters = {coefficients['parameters']}")
    print(f"sndr_db = {sndr_db(results(noisy, coefficients), periods):.3f}")
    print(f"sndr_exact_db = {sndr_db(exact_results(noisy, coefficients), periods):.3f}")
    print(f"sndr_quiet_db = {sndr_db(results(quiet, quiet_coefficients), periods):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
