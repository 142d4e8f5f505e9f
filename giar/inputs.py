import numpy as np

from giar import design, model

CHECK_INPUTS = (-0.36, -0.18, 0.011, 0.19, 0.37)
# With the fit's five parameters, 15 calibration inputs (the least it accepts) left the ideal loop
# 2.4 mV off at a slow-corner check input; 20 and more stay within 0.25 mV at every corner.
CALIBRATION_COUNT = 24


def candidate_grid(candidates=1601):
    """Inputs over 95% of full scale, kept 5 mV away from every check input."""
    span = 0.95 * design.FULL_SCALE
    grid = np.linspace(-span, span, candidates)
    return grid[np.min(np.abs(grid[:, None] - np.array(CHECK_INPUTS)), axis=1) > 0.005]


def spread(grid, codes, count):
    """From each of count equal segments of the range, the input whose code has occurred least so
    far, nearest the segment's centre among those."""
    span = 0.95 * design.FULL_SCALE
    edges = np.linspace(-span, span, count + 1)
    counts = np.zeros(8, dtype=int)
    chosen = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = np.flatnonzero((grid >= low) & (grid < high))
        centre = (low + high) / 2
        best = min(inside, key=lambda i: (counts[codes[i]], abs(grid[i] - centre)))
        counts[codes[best]] += 1
        chosen.append(float(round(grid[best], 6)))
    return chosen


def calibration_inputs(corner, count=CALIBRATION_COUNT, candidates=1601):
    """Inputs spread over the range and over the flash codes that the model gives at a corner."""
    loop = model.Loop(corner)
    grid = candidate_grid(candidates)
    codes = np.array([model.flash_code(loop.convert(u)[1]) for u in grid])
    return spread(grid, codes, count)
