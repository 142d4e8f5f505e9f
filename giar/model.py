import numpy as np

from giar import design

# The residue peaks in input ranges narrower than 0.1 mV, so an 8001-point sweep can miss the
# largest residue by more than the transistor guard. 256001 points come within 1% of 512001.
DENSE_POINTS = 256001


class Loop:
    """Second-order CIFF loop with ideal blocks, sampled at the comparator's decisions.

    States are in volts (differential) at the integrator outputs, with the signs of the ideal
    loop; the input u is in volts. The integrators start from reset at the CLK fall of cycle 0,
    and v[0] = sgn(b u) is decided there.
    """

    def __init__(self, corner="tt", k1=design.K1, k2=design.K2, b=design.B, a1=design.A1,
                 a2=design.A2, delay=design.DAC_DELAY):
        r = design.RC[corner]
        self.u_ref = design.U_REF * r
        self.k1 = k1
        self.k2 = k2 / r
        self.b = b * r
        self.a1 = a1
        self.a2 = a2
        self.delay = delay

    def states(self, u, v, n):
        """x1 and x2 at the CLK rise that starts cycle n, after decisions v[0..n-1]."""
        m = np.arange(n)
        x1 = self.k1 * (u / self.u_ref * (n - 0.5) - np.sum(v[:n]))
        x2 = self.k1 * self.k2 * (u / self.u_ref * (n - 0.5) ** 2 / 2
                                  - np.sum(v[:n] * (n - m - 0.5 - self.delay)))
        return x1, x2

    def convert(self, u, offset=0.0):
        """Decisions, final residue x2[N] and peak states for one conversion of input u."""
        v = np.zeros(design.N)
        v[0] = 1.0 if self.b * u + offset >= 0 else -1.0
        peak1 = peak2 = 0.0
        for n in range(1, design.N):
            x1, x2 = self.states(u, v, n)
            peak1, peak2 = max(peak1, abs(x1)), max(peak2, abs(x2))
            y = self.b * u / self.u_ref + self.a1 * x1 + self.a2 * x2 + offset
            v[n] = 1.0 if y >= 0 else -1.0
        x1, x2 = self.states(u, v, design.N)
        return v, x2, max(peak1, abs(x1)), max(peak2, abs(x2))

    def convert_many(self, inputs, offset=0.0):
        """convert() for an array of inputs at once: decisions (inputs x N), residues and peaks.

        The sums are kept as running sums, so where the comparator input is zero to rounding (zero
        input) a decision can differ from convert().
        """
        u = np.asarray(inputs, dtype=float)
        drive = u / self.u_ref
        v = np.empty(u.shape + (design.N,))
        v[..., 0] = np.where(self.b * u + offset >= 0, 1.0, -1.0)
        # running sums of the decisions, plain and weighted as in states()
        total = v[..., 0].copy()
        weighted = v[..., 0] * (0.5 - self.delay)
        peak1 = np.zeros(u.shape)
        peak2 = np.zeros(u.shape)
        for n in range(1, design.N + 1):
            x1 = self.k1 * (drive * (n - 0.5) - total)
            x2 = self.k1 * self.k2 * (drive * (n - 0.5) ** 2 / 2 - weighted)
            peak1 = np.maximum(peak1, np.abs(x1))
            peak2 = np.maximum(peak2, np.abs(x2))
            if n == design.N:
                break
            y = self.b * u / self.u_ref + self.a1 * x1 + self.a2 * x2 + offset
            v[..., n] = np.where(y >= 0, 1.0, -1.0)
            weighted = weighted + total + v[..., n] * (0.5 - self.delay)
            total = total + v[..., n]
        return v, x2, peak1, peak2


def flash_code(x2, thresholds=design.THRESHOLDS):
    """Thermometer count of the thresholds below x2."""
    return int(np.sum(x2 > np.asarray(thresholds)))


def flash_codes(x2, thresholds=design.THRESHOLDS):
    """flash_code() for an array of residues."""
    return np.sum(np.asarray(x2)[..., None] > np.asarray(thresholds), axis=-1)


def dense_sweep(corner, points=4001, loop=None, half_range=design.HALF_RANGE):
    """Largest residue and peak states over full scale at one corner."""
    loop = Loop(corner) if loop is None else loop
    inputs = np.linspace(-design.FULL_SCALE, design.FULL_SCALE, points)
    _, x2, peak1, peak2 = loop.convert_many(inputs)
    worst = int(np.argmax(np.abs(x2)))
    return {"residue": float(abs(x2[worst])), "worst_input": float(inputs[worst]),
            "peak_x1": float(np.max(peak1)), "peak_x2": float(np.max(peak2)),
            "residue_ratio": float(abs(x2[worst]) / half_range)}
