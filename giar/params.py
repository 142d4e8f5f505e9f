"""Block parameters of the real-number model, as one 'name value' line each in SI units.

Signs follow the loop model: x1 and x2 rise with a positive input and a decision of +1 lowers
them, and the comparator decides on y = b u + a1 x1 + a2 x2 + offset.
"""
import numpy as np

from giar import design

# name, unit, meaning
FIELDS = [
    ("period", "s", "clock period"),
    ("in_gain", "1/s", "rate of x1 per volt of differential input"),
    ("dac_step", "V", "step of x1 for one whole DAC charge"),
    ("dac_delay", "s", "start of the DAC discharge after the CLK fall"),
    ("dac_tau", "s", "time constant of the DAC discharge; the charge left at the next CLK rise is lost"),
    ("leak1", "1/s", "loss rate of x1 from the first OTA's finite gain"),
    ("lag1", "s", "first-order lag of the first integrator's output, from its OTA's bandwidth"),
    ("int2_gain", "1/s", "rate of x2 per volt of x1"),
    ("leak2", "1/s", "loss rate of x2 from the second OTA's finite gain"),
    ("lag2", "s", "first-order lag of the second integrator's output"),
    ("b", "V/V", "summer weight of the input"),
    ("a1", "V/V", "summer weight of x1"),
    ("a2", "V/V", "summer weight of x2"),
    ("cmp_offset", "V", "loop comparator offset at the summer output"),
    ("sampler_gain", "V/V", "held residue at the flash comparators per volt of x2"),
] + [(f"trip{k}", "V", f"trip point of flash comparator {k} at the held residue") for k in range(7)] + [
    ("noise_in", "V/sqrt(Hz)", "input-referred white noise density of the input resistors, OTA1 and summer"),
    ("noise_x1", "V/sqrt(Hz)", "white noise density at x1 referred to integrator 2's input (R2 and OTA2)"),
    ("dac_ktc", "V/V", "rms error of each DAC charge relative to its whole charge (kT/C of C_D)"),
]
NAMES = [name for name, _, _ in FIELDS]


def design_parameters(corner="tt"):
    """The ideal loop of giar/model.py at a corner: no loss, no lag, no offset, no noise, and each
    DAC charge landing at once a tenth of a cycle after the CLK fall."""
    r = design.RC[corner]
    u_ref = design.U_REF * r
    k2 = design.K2 / r
    trips = design.THRESHOLDS
    params = {
        "period": design.T,
        "in_gain": design.K1 / (u_ref * design.T),
        "dac_step": design.K1,
        "dac_delay": design.DAC_DELAY * design.T,
        "dac_tau": 1e-12,
        "leak1": 0.0,
        "lag1": 1e-12,
        "int2_gain": k2 / design.T,
        "leak2": 0.0,
        "lag2": 1e-12,
        "b": design.B * r / u_ref,
        "a1": design.A1,
        "a2": design.A2,
        "cmp_offset": 0.0,
        "sampler_gain": 1.0,
        "noise_in": 0.0,
        "noise_x1": 0.0,
        "dac_ktc": 0.0,
    }
    params.update({f"trip{k}": float(trips[k]) for k in range(7)})
    return params


def write(path, params):
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ValueError(f"model parameters missing: {', '.join(missing)}")
    with open(path, "w") as handle:
        for name in NAMES:
            handle.write(f"{name} {float(params[name]):.9e}\n")


def read(path):
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 2 or fields[0] not in NAMES:
                raise ValueError(f"{path}:{number}: expected 'name value' with a known name, got {line!r}")
            value = float(fields[1])
            if not np.isfinite(value):
                raise ValueError(f"{path}:{number}: {fields[0]} is not finite")
            params[fields[0]] = value
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ValueError(f"{path}: model parameters missing: {', '.join(missing)}")
    return params
