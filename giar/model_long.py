"""Long records of the model at one corner (make model-long): a DC sweep with INL and DNL, and a
long coherent spectrum, both with the production fit made on the model's calibration conversions."""
import os
import sys
from pathlib import Path

import numpy as np

from giar import characterize, design, model_bench, params, rnm

SWEEP_POINTS = 4096
SPECTRUM_RECORD = 16384
SPECTRUM_PERIODS = 211
# INL and DNL in steps of a 12-bit converter over the full-scale range
STEP = 2 * design.FULL_SCALE / 4096


def linearity(inputs_v, outputs_v):
    """INL against the endpoint line and DNL of neighbouring points, in STEP units."""
    inputs_v = np.asarray(inputs_v, dtype=float)
    outputs_v = np.asarray(outputs_v, dtype=float)
    line = outputs_v[0] + (outputs_v[-1] - outputs_v[0]) * (inputs_v - inputs_v[0]) / (inputs_v[-1] - inputs_v[0])
    inl = (outputs_v - line) / STEP
    gain = (outputs_v[-1] - outputs_v[0]) / (inputs_v[-1] - inputs_v[0])
    dnl = np.diff(outputs_v) / (gain * np.diff(inputs_v)) - 1
    return inl, dnl


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", characterize.ROOT / "build/model_long"))
    model_params, _ = characterize.from_environment(folder / "blocks")
    params.write(folder / "model_params.txt", model_params)
    coefficients = model_bench.calibrate(model_params, folder / "calibration")

    # the sweep avoids the two ends, where the loop runs out of decisions
    sweep = np.linspace(-0.99 * design.FULL_SCALE, 0.99 * design.FULL_SCALE, SWEEP_POINTS)
    records = rnm.convert(model_params, sweep, noise=False, folder=folder / "sweep")
    outputs = model_bench.results(records, coefficients)
    inl, dnl = linearity(sweep, outputs)
    print(f"inl_lsb12 = {np.max(np.abs(inl)):.4f}")
    print(f"dnl_lsb12 = {np.max(np.abs(dnl)):.4f}")

    record = model_bench.sine(SPECTRUM_RECORD, SPECTRUM_PERIODS)
    noisy = rnm.convert(model_params, record, noise=True, seed=model_bench.SINE_SEED, folder=folder / "spectrum")
    values = model_bench.results(noisy, coefficients)
    print(f"sndr_long_db = {model_bench.sndr_db(values, SPECTRUM_PERIODS):.3f}")
    np.savez(characterize.ROOT / f"build/model_long_{corner}.npz", sweep=sweep, outputs=outputs,
             residues=np.array([r["residue"] for r in records]) / model_params["sampler_gain"],
             inl=inl, dnl=dnl, spectrum=values, periods=SPECTRUM_PERIODS)
    return 0


if __name__ == "__main__":
    sys.exit(main())
