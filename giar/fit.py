import argparse
import sys

import numpy as np

from giar import decode, design


class FitError(ValueError):
    pass


# a code gets its own level correction only with this many points in it
POINTS_PER_CODE = 4
CONDITION_LIMIT = 1e4


def read_records(path):
    """Calibration records, one per line: input in volts, 64 decisions as 0/1, flash code."""
    records = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            fields = line.split(",")
            if len(fields) != 3:
                raise FitError(f"{path}:{number}: expected 'input,bits,code', got {line!r}")
            try:
                u = float(fields[0])
                code = int(fields[2])
            except ValueError as error:
                raise FitError(f"{path}:{number}: {error}") from None
            bits = fields[1].strip()
            if len(bits) != design.N or set(bits) - {"0", "1"}:
                raise FitError(f"{path}:{number}: need {design.N} decisions of 0 or 1")
            if not 0 <= code <= 7:
                raise FitError(f"{path}:{number}: flash code {code} out of range")
            records.append((u, np.array([1.0 if c == "1" else -1.0 for c in bits]), code))
    if not records:
        raise FitError(f"{path}: no records")
    return records


def write_records(path, records):
    with open(path, "w") as handle:
        for u, v, code in records:
            bits = "".join("1" if x > 0 else "0" for x in v)
            handle.write(f"{u:.9f},{bits},{code}\n")


def tap_basis():
    """Columns added to the design taps: a cubic in the tap index.

    Without the curvature the transistor loop at tt left 0.68 mV rms on its calibration inputs and
    1 mV on the check inputs; the cubic term gains 0.1 to 0.3 dB on the ideal loop at slow.
    """
    n = np.arange(design.N)
    x = (n - (design.N - 1) / 2) / design.N
    return np.stack([x ** k for k in range(4)], axis=1)


# tap columns, the level scale and the offset
FREE = tap_basis().shape[1] + 2


def columns(records, base_levels, corrected_codes):
    v = np.array([r[1] for r in records])
    codes = np.array([r[2] for r in records])
    parts = [v @ tap_basis(), base_levels[codes][:, None], np.ones((len(records), 1))]
    for code in corrected_codes:
        parts.append((codes == code).astype(float)[:, None])
    return np.hstack(parts)


def check_system(matrix, points):
    free = matrix.shape[1]
    if 3 * free > points:
        raise FitError(f"{free} free parameters for {points} points: at most a third of the points")
    norms = np.linalg.norm(matrix, axis=0)
    if np.any(norms == 0):
        raise FitError("a parameter has no column: rank deficient")
    scaled = matrix / norms
    rank = np.linalg.matrix_rank(scaled)
    if rank < free:
        raise FitError(f"rank {rank} of {free}: the inputs do not fix every parameter")
    condition = np.linalg.cond(scaled)
    if condition > CONDITION_LIMIT:
        raise FitError(f"condition number {condition:.3g} over {CONDITION_LIMIT:g}")
    return condition


def corrected_coefficients(solution, taps, levels, corrected_codes):
    """Taps and levels after a solution of columns(), before rounding to the register widths."""
    shape = tap_basis().shape[1]
    new_taps = taps + tap_basis() @ solution[:shape]
    new_levels = solution[shape] * levels + solution[shape + 1]
    for index, code in enumerate(corrected_codes):
        new_levels[code] += solution[FREE + index]
    return new_taps, new_levels


def fit(records, taps=None, levels=None, corrections=True):
    """The production fit: least squares over the reduced parameter set, from the design taps and
    levels at tt; returns 64 taps and 8 levels rounded to their registers, and their codes.

    The taps are the design taps plus tap_basis(), the levels the design levels times a scale plus
    an offset, and a code with POINTS_PER_CODE points or more gets a correction of its own, except
    two, which the scale and offset fix. A code that never occurs keeps the design shape."""
    design_taps, design_levels = design.design_coefficients()
    taps = design_taps if taps is None else np.asarray(taps, dtype=float)
    levels = design_levels if levels is None else np.asarray(levels, dtype=float)
    points = len(records)
    codes = np.array([r[2] for r in records])
    target = np.array([r[0] - np.dot(taps, r[1]) for r in records])

    corrected = []
    if corrections:
        counts = np.bincount(codes, minlength=8)
        for code in np.argsort(-counts, kind="stable"):
            if counts[code] < POINTS_PER_CODE or 3 * (FREE + 1 + len(corrected)) > points:
                break
            trial = corrected + [int(code)]
            if len(trial) >= len(set(codes.tolist())) - 1:
                break
            try:
                check_system(columns(records, levels, trial), points)
            except FitError:
                break
            corrected = trial

    matrix = columns(records, levels, corrected)
    condition = check_system(matrix, points)
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)

    exact_taps, exact_levels = corrected_coefficients(solution, taps, levels, corrected)
    tap_codes, level_codes = decode.register_codes(exact_taps, exact_levels)
    new_taps, new_levels = decode.quantize(exact_taps, exact_levels)
    return {"taps": new_taps, "levels": new_levels, "tap_codes": tap_codes, "level_codes": level_codes,
            "exact_taps": exact_taps, "exact_levels": exact_levels, "condition": condition,
            "parameters": matrix.shape[1], "corrected_codes": corrected}


def write_registers(handle, result):
    handle.write(f"# taps and levels in steps of {design.COEFFICIENT_LSB:.6e} V, signed\n")
    for n, code in enumerate(result["tap_codes"]):
        handle.write(f"tap{n} {int(code)}\n")
    for k, code in enumerate(result["level_codes"]):
        handle.write(f"level{k} {int(code)}\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m giar.fit",
                                     description="Fit the combiner's taps and levels to calibration records.")
    parser.add_argument("records", help="one record a line: input in volts, 64 decisions as 0/1, flash code")
    parser.add_argument("-o", "--output", default="-", help="register file to write (default: standard output)")
    args = parser.parse_args(argv)
    try:
        result = fit(read_records(args.records))
    except (FitError, OSError) as error:
        print(f"giar.fit: {error}", file=sys.stderr)
        return 2
    if args.output == "-":
        write_registers(sys.stdout, result)
    else:
        with open(args.output, "w") as handle:
            write_registers(handle, result)
    print(f"giar.fit: {len(result['tap_codes'])} taps and {len(result['level_codes'])} levels from "
          f"{result['parameters']} parameters, condition {result['condition']:.3g}, codes corrected "
          f"{sorted(int(c) for c in result['corrected_codes'])}", file=sys.stderr)
    return 0


def endpoint_error(inputs, estimates):
    """Errors after the line through the first and last points, in volts."""
    inputs = np.asarray(inputs, dtype=float)
    error = np.asarray(estimates, dtype=float) - inputs
    order = np.argsort(inputs)
    first, last = order[0], order[-1]
    if inputs[last] == inputs[first]:
        raise ValueError("endpoint line needs two distinct inputs")
    slope = (error[last] - error[first]) / (inputs[last] - inputs[first])
    return error - (error[first] + slope * (inputs - inputs[first]))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
