import numpy as np

from giar import design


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


def flash_code(x2, thresholds=design.THRESHOLDS):
    """Thermometer count of the thresholds below x2."""
    return int(np.sum(x2 > np.asarray(thresholds)))


def dense_sweep(corner, points=4001):
    """Largest residue and peak states over full scale at one corner."""
    loop = Loop(corner)
    worst = (0.0, 0.0)
    peak1 = peak2 = 0.0
    for u in np.linspace(-design.FULL_SCALE, design.FULL_SCALE, points):
        _, x2, p1, p2 = loop.convert(u)
        if abs(x2) > worst[0]:
            worst = (abs(x2), u)
        peak1, peak2 = max(peak1, p1), max(peak2, p2)
    return {"residue": worst[0], "worst_input": worst[1], "peak_x1": peak1, "peak_x2": peak2,
            "residue_ratio": worst[0] / design.HALF_RANGE}
