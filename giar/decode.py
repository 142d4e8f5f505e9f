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


def register_codes(taps, levels):
    """Taps and levels in volts rounded to their registers, as signed integers."""
    def codes(values, bits):
        limit = 2 ** (bits - 1)
        return np.clip(np.round(np.asarray(values, dtype=float) / design.COEFFICIENT_LSB), -limit, limit - 1).astype(int)
    return codes(taps, design.TAP_BITS), codes(levels, design.LEVEL_BITS)


def quantize(taps, levels):
    """Taps and levels in volts after rounding to their registers."""
    tap_codes, level_codes = register_codes(taps, levels)
    return tap_codes * design.COEFFICIENT_LSB, level_codes * design.COEFFICIENT_LSB


def result_code(decisions, code, tap_codes, level_codes):
    """The combiner's 16-bit result: the sum of the signed taps and the level, rounded half up to
    the result step and saturated."""
    v = np.asarray(decisions)
    if v.shape != (design.N,) or np.any(np.abs(v) != 1):
        raise ValueError(f"need {design.N} decisions of +1 or -1")
    if not 0 <= code < len(level_codes):
        raise ValueError(f"flash code {code} out of range")
    total = sum(int(t) if x > 0 else -int(t) for t, x in zip(tap_codes, v)) + int(level_codes[code])
    limit = 2 ** (design.RESULT_BITS - 1)
    return max(-limit, min(limit - 1, (total + 2 ** (design.FRACTION_BITS - 1)) >> design.FRACTION_BITS))
