import numpy as np

N = 64
T = 500e-9
VREF = 0.5
VCM = 0.45

# loop at the typical corner, as chosen by make sweep
K1 = 0.3
K2 = 0.464
B = 1.0
A1 = 3.13
A2 = 2.44
U_REF = 0.667
# centroid of the DAC pulse after the CLK fall, in cycles
DAC_DELAY = 0.1

# RC product against typical, and the full-scale input in volts
RC = {"tt": 1.0, "slow": 1.2, "fast": 0.82}
FULL_SCALE = 0.4

# flash, in volts of x2 (differential)
DESIGN_RESIDUE = 0.559
THRESHOLD_SHAPE = np.array([-0.725, -0.20, -0.10, 0.0, 0.10, 0.20, 0.725])
THRESHOLDS = DESIGN_RESIDUE * THRESHOLD_SHAPE
HALF_RANGE = 1.25 * DESIGN_RESIDUE
LEVEL_SHAPE = np.array([-0.9875, -0.4625, -0.15, -0.05, 0.05, 0.15, 0.4625, 0.9875])

# register format of the FIR combiner: the result in steps of full scale over 2^16, the taps and
# levels in eighths of that step, so that their rounding costs under 0.2 dB at the loop's floor
RESULT_BITS = 16
RESULT_LSB = 2 * FULL_SCALE / 2 ** RESULT_BITS
FRACTION_BITS = 3
COEFFICIENT_LSB = RESULT_LSB / 2 ** FRACTION_BITS
TAP_BITS = 16
LEVEL_BITS = 16


def tap_weights(delay=DAC_DELAY):
    """Weight of each decision in x2[N], in units of k1 k2 U_ref."""
    n = np.arange(N)
    return N - n - 0.5 - delay


def input_weight():
    """Weight of the input in x2[N]: the input is integrated from the end of the reset half cycle."""
    return (N - 0.5) ** 2 / 2


def design_coefficients(corner="tt"):
    """Taps (volts per decision) and levels (volts per code) of the ideal loop at a corner."""
    r = RC[corner]
    u_ref = U_REF * r
    k1k2 = K1 * K2 / r
    scale = u_ref / input_weight()
    taps = scale * tap_weights()
    levels = scale * LEVEL_SHAPE * DESIGN_RESIDUE / k1k2
    return taps, levels
