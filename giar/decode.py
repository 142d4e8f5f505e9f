import numpy as np

from giar import design


def thermometer_code(therm):
    """Flash code from the seven latch outputs; a bubble is counted, not rejected."""
    bits = np.asarray(therm, dtype=int)
    if bits.shape != (7,) or np.any((bits != 0) & (bits != 1)):
        raise ValueError(f"thermometer code must be seven 0/1 values, got {therm!r}")
    return int(bits.sum())


def decode(decisions, code, taps, levels):
    """Input estimate sum h[n] v[n] + L[code], in volts."""
    v = np.asarray(decisions, dtype=float)
    if v.shape != (design.N,) or np.any(np.abs(v) != 1):
        raise ValueError(f"need {design.N} decisions of +1 or -1")
    if not 0 <= code < len(levels):
        raise ValueError(f"flash code {code} out of range")
    return float(np.dot(taps, v) + levels[code])


def quantize(taps, levels):
    """Round taps and levels to the register widths, in steps of one full-scale LSB."""
    lsb = 2 * design.FULL_SCALE / 2 ** 16
    tap_limit = 2 ** (design.TAP_BITS - 1) - 1
    level_limit = 2 ** (design.LEVEL_BITS - 1) - 1
    tap_codes = np.clip(np.round(np.asarray(taps) / lsb), -tap_limit - 1, tap_limit)
    level_codes = np.clip(np.round(np.asarray(levels) / lsb), -level_limit - 1, level_limit)
    return tap_codes * lsb, level_codes * lsb
