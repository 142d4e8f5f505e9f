import numpy as np

from giar import design

CHECK_INPUTS = (-0.36, -0.18, 0.011, 0.19, 0.37)

# Production calibration: 256 inputs evenly over 95% of full scale, each moved by up to 1 mV by a
# golden-ratio sequence. On an even grid alone the residue, which repeats every 0.3 to 0.5 mV of
# input, was sampled at nearly one phase, and the fitted levels of the wide outer bins missed their
# centroids (54 dB at slow for 64 inputs on the ideal loop). On the real-number model with the slow
# corner's block parameters and noise, 128 inputs gave 67.0 dB and 256, 512 and 1024 gave 67.9,
# 67.7 and 67.9 dB; at fast 72.3 to 72.5 dB from 256 on.
CALIBRATION_COUNT = 256
CALIBRATION_SPAN = 0.95 * design.FULL_SCALE
JITTER = 1e-3
GOLDEN = (np.sqrt(5) - 1) / 2


def calibration_inputs(count=CALIBRATION_COUNT):
    """The calibration inputs in volts, the same at every corner."""
    k = np.arange(count)
    jitter = ((k * GOLDEN + 0.1) % 1 - 0.5) * 2 * JITTER
    chosen = np.round(np.linspace(-CALIBRATION_SPAN, CALIBRATION_SPAN, count) + jitter, 6)
    if np.min(np.abs(chosen[:, None] - np.array(CHECK_INPUTS))) == 0:
        raise ValueError("a calibration input equals a check input")
    return [float(u) for u in chosen]
