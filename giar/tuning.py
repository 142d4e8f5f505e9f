"""Loop coefficients and flash threshold shape judged by the quantization floor of the loop model."""
from dataclasses import dataclass, replace

import numpy as np

from giar import design, fit, inputs, model

# -6 dBFS sine
AMPLITUDE = 0.5 * design.FULL_SCALE
SINE_POINTS = 4000
CALIBRATION_POINTS = 8000

# flash sizing
DENSE_POINTS = model.DENSE_POINTS
SCREEN_POINTS = 8001
TRANSISTOR_GUARD = 1.1
RESOLVED = 1.25
RATIO_LIMIT = 0.72

# differential peak of each integrator: +-0.3 V per side at 1.08 V, less the transistor guard
SWING = 0.6
PEAK_LIMIT = SWING / TRANSISTOR_GUARD

# held residue per volt of x2 (giar_sampler at tt), ladder and flash comparator offset
SAMPLER_GAIN = 0.936
LADDER_UNITS = 134
FLASH_OFFSET = 8e-3
STEP_SIGMAS = 6
# the ladder's differential reference moves in steps of two units, so the finest step is a whole
# number of those at or above its offset margin
LADDER_STEP = 2 * design.VREF / LADDER_UNITS
LEAST_STEP = float(np.ceil(STEP_SIGMAS * FLASH_OFFSET / LADDER_STEP) * LADDER_STEP)


@dataclass(frozen=True)
class Candidate:
    """Loop coefficients at tt and the flash threshold shape in units of the design residue.

    The shape is 0, +-inner, +-middle and +-outer with middle = 2 outer - 1.25, so that the outer
    code's bin is as wide as its neighbour and the resolved half range is 1.25 design residues.
    """
    k1: float = design.K1
    k2: float = design.K2
    a1: float = design.A1
    a2: float = design.A2
    b: float = design.B
    inner: float = float(design.THRESHOLD_SHAPE[4])
    outer: float = float(design.THRESHOLD_SHAPE[6])

    @property
    def middle(self):
        return 2 * self.outer - RESOLVED

    def valid_shape(self):
        return 0 < self.inner < self.middle < self.outer < RESOLVED

    def threshold_shape(self):
        half = np.array([self.inner, self.middle, self.outer])
        return np.concatenate([-half[::-1], [0.0], half])

    def level_shape(self):
        """Centre of each code's bin."""
        edges = np.concatenate([[-RESOLVED], self.threshold_shape(), [RESOLVED]])
        return (edges[:-1] + edges[1:]) / 2

    def loop(self, corner):
        return model.Loop(corner, k1=self.k1, k2=self.k2, b=self.b, a1=self.a1, a2=self.a2)


@dataclass(frozen=True)
class Flash:
    residue: float
    shape: np.ndarray
    level_shape: np.ndarray

    @property
    def thresholds(self):
        return self.residue * self.shape

    @property
    def half_range(self):
        return RESOLVED * self.residue

    def tap_units(self):
        """Ladder units from the mid-tap for the positive thresholds, before rounding."""
        return SAMPLER_GAIN * self.thresholds[4:] / LADDER_STEP

    def taps(self):
        """Whole ladder units at or just inside each positive threshold."""
        return np.floor(self.tap_units() + 1e-6)

    def finest_step(self):
        """Narrowest bin at the flash comparators with the taps as drawn, in volts."""
        return LADDER_STEP * float(np.min(np.diff(np.concatenate([[0.0], self.taps()]))))


def as_built():
    """The design as it is in giar/design.py, with its own design residue."""
    candidate = Candidate()
    return candidate, Flash(design.DESIGN_RESIDUE, design.THRESHOLD_SHAPE, design.LEVEL_SHAPE)


# the first transistor design, from which the search started and at whose k1 and k2 it ran
PREVIOUS = Candidate(k1=0.3, k2=0.4, a1=3.0, a2=2.0, b=1.0, inner=0.17, outer=0.80)
PREVIOUS_RESIDUE = 0.47


def previous():
    return PREVIOUS, flash_for(PREVIOUS, PREVIOUS_RESIDUE)


def sized_residue(largest):
    """Design residue for the largest residue of the dense sweep: the transistor guard, raised where
    the residue ratio would pass its limit."""
    return largest * max(TRANSISTOR_GUARD, 1 / (RESOLVED * RATIO_LIMIT))


def flash_for(candidate, residue):
    return Flash(residue, candidate.threshold_shape(), candidate.level_shape())


def design_coefficients(candidate, flash, corner="tt"):
    """Taps and levels of the ideal loop, as design.design_coefficients() for a candidate."""
    r = design.RC[corner]
    scale = design.U_REF * r / design.input_weight()
    taps = scale * design.tap_weights()
    levels = scale * flash.level_shape * flash.residue / (candidate.k1 * candidate.k2 / r)
    return taps, levels


def sine_inputs(points=SINE_POINTS, amplitude=AMPLITUDE):
    """Distinct values of a sampled sine over a half period, each equally likely."""
    return -amplitude * np.cos(np.pi * (np.arange(points) + 0.5) / points)


def sndr_db(inputs_v, estimates, amplitude=AMPLITUDE):
    """Sine power over the mean squared error of the estimates."""
    error = np.asarray(estimates, dtype=float) - np.asarray(inputs_v, dtype=float)
    if error.size == 0 or error.shape != np.shape(inputs_v):
        raise ValueError("need one estimate for every input")
    return float(10 * np.log10(amplitude ** 2 / 2 / np.mean(error ** 2)))


class Conversions:
    """Decisions and residues of one loop at one corner for the sine, its calibration set and the
    transistor benches' twelve inputs; the codes follow from the flash."""

    def __init__(self, candidate, corner):
        self.candidate = candidate
        self.loop = candidate.loop(corner)
        self.sine = sine_inputs()
        self.calibration = sine_inputs(CALIBRATION_POINTS)
        self.sine_v, self.sine_x2 = self.loop.convert_many(self.sine)[:2]
        self.calibration_v, self.calibration_x2 = self.loop.convert_many(self.calibration)[:2]

    def records(self, flash, inputs_v=None):
        if inputs_v is None:
            inputs_v, v, x2 = self.calibration, self.calibration_v, self.calibration_x2
        else:
            v, x2 = self.loop.convert_many(inputs_v)[:2]
        codes = model.flash_codes(x2, flash.thresholds)
        return [(float(u), v[i], int(codes[i])) for i, u in enumerate(inputs_v)]

    def sndr(self, flash, taps, levels):
        codes = model.flash_codes(self.sine_x2, flash.thresholds)
        return sndr_db(self.sine, self.sine_v @ taps + np.asarray(levels)[codes])

    def quick_full_fit(self, flash):
        """full_fit() on the calibration set through its normal equations, for screening."""
        if not hasattr(self, "gram"):
            self.gram = self.calibration_v.T @ self.calibration_v
            self.moment = self.calibration_v.T @ self.calibration
        codes = model.flash_codes(self.calibration_x2, flash.thresholds)
        hits = np.eye(8)[codes]
        cross = self.calibration_v.T @ hits
        gram = np.block([[self.gram, cross], [cross.T, np.diag(hits.sum(axis=0))]])
        moment = np.concatenate([self.moment, hits.T @ self.calibration])
        solution = np.linalg.lstsq(gram, moment, rcond=1e-12)[0]
        return self.sndr(flash, solution[:design.N], solution[design.N:])


def reduced_fit(records, taps, levels):
    """fit.fit() without the rounding to register widths.

    fit.fit() picks the corrected codes and checks the system; the same columns are then solved
    again, because the rounding of 64 taps alone costs 0.7 to 1.7 dB at this floor.
    """
    result = fit.fit(records, taps, levels)
    matrix = fit.columns(records, levels, result["corrected_codes"])
    target = np.array([u - np.dot(taps, v) for u, v, _ in records])
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return fit.corrected_coefficients(solution, taps, levels, result["corrected_codes"])


def full_fit(records):
    """Every tap and every level free, plain least squares; a code that never occurs gets level 0."""
    v = np.array([r[1] for r in records])
    codes = np.array([r[2] for r in records])
    target = np.array([r[0] for r in records])
    matrix = np.hstack([v, np.eye(8)[codes]])
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return solution[:design.N], solution[design.N:]


def judge(conversions, flash, few=False):
    """SNDR at -6 dBFS with the reduced and the full fit (None where fit.fit refuses the set).

    With few, the production fit is also made: its calibration inputs, and taps and levels
    rounded to the registers.
    """
    design_taps, design_levels = design_coefficients(conversions.candidate, flash)
    records = conversions.records(flash)
    result = {}
    try:
        result["reduced"] = conversions.sndr(flash, *reduced_fit(records, design_taps, design_levels))
    except fit.FitError:
        result["reduced"] = None
    result["full"] = conversions.sndr(flash, *full_fit(records))
    if few:
        chosen = np.array(inputs.calibration_inputs())
        try:
            fitted = fit.fit(conversions.records(flash, chosen), design_taps, design_levels)
            result["few"] = conversions.sndr(flash, fitted["taps"], fitted["levels"])
        except fit.FitError:
            result["few"] = None
    return result


def worst(results, key):
    figures = [r[key] for r in results.values()]
    return None if any(f is None for f in figures) else min(figures)


def sweep(candidate, points=DENSE_POINTS):
    """Dense sweep over full scale at every corner."""
    return {corner: model.dense_sweep(corner, points, loop=candidate.loop(corner), half_range=1.0)
            for corner in design.RC}


def evaluate(candidate, flash=None, points=DENSE_POINTS, few=True):
    """Dense sweep, design residue, peaks and SNDR at every corner.

    Without a flash the design residue is sized on the dense sweep and rounded up to a millivolt.
    """
    corners = sweep(candidate, points)
    largest = max(r["residue"] for r in corners.values())
    flash = flash_for(candidate, rounded_residue(largest)) if flash is None else flash
    for corner, result in corners.items():
        result["residue_ratio"] = result["residue"] / flash.half_range
        result.update(judge(Conversions(candidate, corner), flash, few))
    return {"candidate": candidate, "flash": flash, "largest": largest, "corners": corners}


def limits(report):
    """Every sizing limit that the evaluated candidate misses, as text."""
    flash = report["flash"]
    corners = report["corners"].values()
    misses = []
    if not report["candidate"].valid_shape():
        misses.append("thresholds out of order")
    if max(r["residue_ratio"] for r in corners) > RATIO_LIMIT + 1e-9:
        misses.append("residue ratio over 0.72")
    if max(max(r["peak_x1"], r["peak_x2"]) for r in corners) > PEAK_LIMIT:
        misses.append(f"integrator peak over {PEAK_LIMIT:.3f} V")
    if flash.finest_step() < STEP_SIGMAS * FLASH_OFFSET - 1e-12:
        misses.append(f"finest flash step under {STEP_SIGMAS} offset sigmas")
    if flash.taps()[-1] > LADDER_UNITS / 2:
        misses.append("outer threshold beyond the ladder")
    return misses


# loop gains searched: c1 = a1 k1 and c2 = a2 k1 k2 (b = 1)
FIRST_GAINS = np.round(np.arange(0.50, 1.3001, 0.05), 3)
SECOND_GAINS = np.round(np.arange(0.16, 0.5801, 0.03), 3)
SHAPE_STEP = 0.01
# loops within this much of the best screened figure are swept densely, at most FINALIST_LOOPS
NEAR_BEST = 1.0
FINALIST_LOOPS = 12
# extra DAC delay, in cycles, that the transistor guard must cover
LATE_CHARGE = 0.1


def at_design_scale(first, second, inner=None, outer=None):
    """Candidate at the previous design's k1 and k2 with the summer set for the loop gains."""
    shape = {} if inner is None else {"inner": inner, "outer": outer}
    return replace(PREVIOUS, a1=first / PREVIOUS.k1, a2=second / (PREVIOUS.k1 * PREVIOUS.k2), **shape)


def ceil_step(value):
    return float(np.ceil(round(value / SHAPE_STEP, 6)) * SHAPE_STEP)


class Screen:
    """One pair of loop gains: dense sweep, conversions at every corner and the shapes allowed.

    The narrowest bin allowed, in units of the design residue, is the one that gives the finest
    flash step its offset margin once x2 is scaled up to its peak limit.
    """

    def __init__(self, first, second, points=SCREEN_POINTS):
        self.gains = (float(first), float(second))
        self.candidate = at_design_scale(first, second)
        corners = sweep(self.candidate, points)
        self.largest = max(r["residue"] for r in corners.values())
        self.peak_x2 = max(r["peak_x2"] for r in corners.values())
        self.residue = sized_residue(self.largest)
        widest = self.residue * PEAK_LIMIT / self.peak_x2
        self.narrowest = LEAST_STEP / (SAMPLER_GAIN * widest)
        self.conversions = {corner: Conversions(self.candidate, corner) for corner in design.RC}

    def shapes(self, few=False):
        """(inner, outer) pairs with every bin at least the narrowest; with few, only the finest inner."""
        inner_values = np.arange(ceil_step(self.narrowest), 0.3 + 1e-9, SHAPE_STEP)
        for inner in inner_values[:1] if few else inner_values:
            middles = np.arange(ceil_step(inner + self.narrowest), 0.6 + 1e-9, 3 * SHAPE_STEP if few else SHAPE_STEP)
            for middle in middles:
                yield round(float(inner), 4), round(float((middle + RESOLVED) / 2), 4)

    def candidate_for(self, inner, outer):
        return replace(self.candidate, inner=inner, outer=outer)

    def score(self, inner, outer):
        """Worst-corner SNDR of the full fit, by its normal equations."""
        flash = flash_for(self.candidate_for(inner, outer), self.residue)
        return min(c.quick_full_fit(flash) for c in self.conversions.values())

    def best(self, few=False):
        shapes = list(self.shapes(few))
        if not shapes:
            return None, None
        scores = [self.score(*shape) for shape in shapes]
        index = int(np.argmax(scores))
        return scores[index], shapes[index]

    def reduced(self, inner, outer):
        """Worst-corner SNDR with fit.fit()'s reduced set, and the full fit's, for a finalist."""
        flash = flash_for(self.candidate_for(inner, outer), self.residue)
        results = [judge(c, flash) for c in self.conversions.values()]
        return worst({i: r for i, r in enumerate(results)}, "reduced"), min(r["full"] for r in results)


def late_growth(candidate, points=DENSE_POINTS):
    """Largest residue with the DAC charge landing LATE_CHARGE later, against the nominal one."""
    late = []
    for corner in design.RC:
        loop = candidate.loop(corner)
        loop.delay += LATE_CHARGE
        late.append(model.dense_sweep(corner, points, loop=loop, half_range=1.0)["residue"])
    nominal = max(r["residue"] for r in sweep(candidate, points).values())
    return max(late) / nominal


def search(first_gains=FIRST_GAINS, second_gains=SECOND_GAINS, progress=None):
    """Loop gains on a coarse grid with the finest inner thresholds, then a finer grid around the best
    few, then every allowed shape for the best loops, and fit.fit()'s reduced set on the finalists."""
    scores = {}

    def screen(first, second):
        key = (round(float(first), 3), round(float(second), 3))
        if key not in scores:
            scores[key] = Screen(*key).best(few=True)[0]
        return scores[key]

    def ranked(keys):
        return sorted((k for k in keys if scores[k] is not None), key=lambda k: -scores[k])

    for first in first_gains:
        for second in second_gains:
            screen(first, second)
    coarse = ranked(list(scores))
    if progress:
        progress(f"coarse grid: {len(coarse)} loops, best {scores[coarse[0]]:.2f} dB at {coarse[0]}")

    for first, second in coarse[:4]:
        for d1 in (-0.02, -0.01, 0.0, 0.01, 0.02):
            for d2 in (-0.01, 0.0, 0.01):
                screen(first + d1, second + d2)
    fine = ranked(list(scores))
    if progress:
        progress(f"fine grid: best {scores[fine[0]]:.2f} dB at {fine[0]}")

    # dense sweep of the best loops; the transistor guard must also cover a late DAC charge
    dense = {}
    for key in [k for k in fine if scores[k] >= scores[fine[0]] - NEAR_BEST][:FINALIST_LOOPS]:
        if late_growth(at_design_scale(*key)) <= TRANSISTOR_GUARD:
            dense[key] = Screen(*key, points=DENSE_POINTS).best(few=True)[0]
    robust = sorted((k for k in dense if dense[k] is not None), key=lambda k: -dense[k])
    if progress:
        progress(f"{len(robust)} loops near the best keep the guard with a late charge, "
                 f"best {dense[robust[0]]:.2f} dB at {robust[0]} on the dense sweep")

    judged = []
    for gains in robust[:3]:
        entry = Screen(*gains, points=DENSE_POINTS)
        shapes = list(entry.shapes())
        shape_scores = [entry.score(*shape) for shape in shapes]
        for index in np.argsort(shape_scores)[::-1][:4]:
            reduced, full = entry.reduced(*shapes[index])
            if reduced is not None:
                judged.append((reduced, full, gains, shapes[index]))
    judged.sort(reverse=True)
    reduced, full, gains, shape = judged[0]
    if progress:
        progress(f"finalists: best reduced {reduced:.2f} dB, full {full:.2f} dB at {gains}, shape {shape}")
    return Screen(*gains, points=DENSE_POINTS), shape, scores


def scaled(entry, shape, digits=3):
    """The chosen loop at circuit scale: k1 kept where x1 allows, k1 k2 set by the finest flash step.

    x2 is made just large enough that the narrowest bin is LEAST_STEP at the comparators. k2 is
    rounded up, a1 and a2 to two decimals.
    """
    first, second = entry.gains
    normal = entry.candidate_for(*shape)
    peak_x1 = max(r["peak_x1"] for r in sweep(normal).values())
    k1 = round(PREVIOUS.k1 * min(1.0, PEAK_LIMIT / peak_x1), digits)
    narrowest = float(np.min(np.diff(normal.threshold_shape())))
    k1k2 = PREVIOUS.k1 * PREVIOUS.k2 * LEAST_STEP / (SAMPLER_GAIN * entry.residue * narrowest)
    k2 = float(np.ceil(k1k2 / k1 * 10 ** digits - 1e-6) / 10 ** digits)
    return replace(normal, k1=k1, k2=k2, a1=round(first / k1, 2), a2=round(second / (k1 * k2), 2))


def rounded_residue(largest, step=1e-3):
    return float(np.ceil(sized_residue(largest) / step - 1e-9) * step)


# what search() and scaled() give, for the circuits to carry in
CHOICE = Candidate(k1=0.3, k2=0.464, a1=3.13, a2=2.44, b=1.0, inner=0.1, outer=0.725)

CHOICE_RESIDUE = 0.559


def design_carries_choice():
    """Whether giar/design.py holds the recorded choice."""
    built, flash = as_built()
    chosen = flash_for(CHOICE, CHOICE_RESIDUE)
    return (built == CHOICE and flash.residue == chosen.residue
            and np.allclose(flash.shape, chosen.shape) and np.allclose(flash.level_shape, chosen.level_shape))


def production_figures(corner):
    """The production fit on the ideal loop at a corner: SNDR with exact and with rounded
    coefficients, and the largest check error after the endpoint line."""
    loop = model.Loop(corner)
    chosen = inputs.calibration_inputs()
    v, x2 = loop.convert_many(chosen)[:2]
    codes = model.flash_codes(x2)
    result = fit.fit([(u, v[i], int(codes[i])) for i, u in enumerate(chosen)])
    sine = sine_inputs()
    sine_v, sine_x2 = loop.convert_many(sine)[:2]
    sine_codes = model.flash_codes(sine_x2)
    exact = sndr_db(sine, sine_v @ result["exact_taps"] + result["exact_levels"][sine_codes])
    rounded = sndr_db(sine, sine_v @ result["taps"] + result["levels"][sine_codes])
    checks = np.array(inputs.CHECK_INPUTS)
    check_v, check_x2 = loop.convert_many(checks)[:2]
    estimates = check_v @ result["taps"] + result["levels"][model.flash_codes(check_x2)]
    return exact, rounded, float(np.max(np.abs(fit.endpoint_error(checks, estimates))))

