import numpy as np
import pytest

from giar import design, model, tuning


def test_sndr_known_answer():
    sine = tuning.sine_inputs(1000)
    # a 1 mV error against a 0.2 V sine: 0.02 V^2 over 1e-6 V^2
    assert tuning.sndr_db(sine, sine + 1e-3) == pytest.approx(43.0103, abs=1e-4)
    alternating = sine + 1e-3 * (-1) ** np.arange(1000)
    assert tuning.sndr_db(sine, alternating) == pytest.approx(43.0103, abs=1e-4)
    assert tuning.sndr_db(sine, sine + 2e-3) == pytest.approx(43.0103 - 6.0206, abs=1e-4)
    with pytest.raises(ValueError):
        tuning.sndr_db(sine, sine[:-1])
    with pytest.raises(ValueError):
        tuning.sndr_db([], [])


def test_sine_inputs_are_a_sine():
    sine = tuning.sine_inputs()
    assert np.mean(sine ** 2) == pytest.approx(tuning.AMPLITUDE ** 2 / 2, rel=1e-9)
    assert np.max(np.abs(sine)) < tuning.AMPLITUDE
    assert len(np.unique(sine)) == len(sine)


@pytest.mark.parametrize("corner", list(design.RC))
def test_convert_many_matches_convert(corner):
    loop = tuning.CHOICE.loop(corner)
    # zero input is left out: there the comparator input is zero to rounding
    inputs = np.array([0.39, -0.4, 0.123, -0.0071, 0.25, -0.33])
    v, x2, peak1, peak2 = loop.convert_many(inputs)
    for index, u in enumerate(inputs):
        v_one, x2_one, peak1_one, peak2_one = loop.convert(u)
        assert np.array_equal(v[index], v_one)
        assert x2[index] == pytest.approx(x2_one, abs=1e-12)
        assert (peak1[index], peak2[index]) == pytest.approx((peak1_one, peak2_one), abs=1e-12)


def test_flash_codes_match_flash_code():
    residues = np.array([-1.0, -0.2, -0.001, 0.001, 0.09, 1.0])
    assert list(model.flash_codes(residues)) == [model.flash_code(x) for x in residues]


def test_as_built_shape_and_coefficients():
    candidate, flash = tuning.as_built()
    assert np.allclose(candidate.threshold_shape(), design.THRESHOLD_SHAPE)
    assert np.allclose(candidate.level_shape(), design.LEVEL_SHAPE)
    for corner in design.RC:
        taps, levels = tuning.design_coefficients(candidate, flash, corner)
        expected_taps, expected_levels = design.design_coefficients(corner)
        assert np.allclose(taps, expected_taps) and np.allclose(levels, expected_levels)


def test_shape_keeps_the_resolved_range():
    shape = tuning.CHOICE.threshold_shape()
    outer_bin = tuning.RESOLVED - shape[-1]
    assert outer_bin == pytest.approx(shape[-1] - shape[-2])
    assert tuning.CHOICE.valid_shape()
    assert not tuning.Candidate(inner=0.3, outer=0.75).valid_shape()


def test_sized_residue():
    # the ratio limit binds over the transistor guard: 0.36 / (1.25 x 0.72) = 0.4
    assert tuning.sized_residue(0.36) == pytest.approx(0.4)
    assert tuning.rounded_residue(0.3601) == pytest.approx(0.401)


def records_from(loop, flash, inputs_v, taps, levels):
    v, x2, _, _ = loop.convert_many(inputs_v)
    codes = model.flash_codes(x2, flash.thresholds)
    return [(float(v[i] @ taps + levels[codes[i]]), v[i], int(codes[i])) for i in range(len(inputs_v))]


def test_fits_recover_known_coefficients():
    candidate, flash = tuning.as_built()
    loop = candidate.loop("slow")
    taps, levels = tuning.design_coefficients(candidate, flash)
    true_taps = taps + np.array([2e-5, -3e-4]) @ np.stack([np.ones(64), (np.arange(64) - 31.5) / 64])
    true_levels = 1.3 * levels + 4e-4
    records = records_from(loop, flash, tuning.sine_inputs(400), true_taps, true_levels)
    fitted_taps, fitted_levels = tuning.reduced_fit(records, taps, levels)
    codes = sorted({r[2] for r in records})
    assert np.allclose(fitted_taps, true_taps, atol=1e-9)
    assert np.allclose(fitted_levels[codes], true_levels[codes], atol=1e-9)
    fitted_taps, fitted_levels = tuning.full_fit(records)
    estimates = [v @ fitted_taps + fitted_levels[code] for _, v, code in records]
    assert np.allclose(estimates, [r[0] for r in records], atol=1e-9)


def test_choice_stays_bounded_and_within_limits():
    flash = tuning.flash_for(tuning.CHOICE, tuning.CHOICE_RESIDUE)
    report = tuning.evaluate(tuning.CHOICE, flash, points=64001, few=False)
    assert tuning.limits(report) == []
    for result in report["corners"].values():
        assert result["residue_ratio"] <= tuning.RATIO_LIMIT
        assert max(result["peak_x1"], result["peak_x2"]) <= tuning.PEAK_LIMIT
    assert list(report["flash"].taps()) == [7, 14, 50]


def test_limits_catch_an_overrun():
    candidate, flash = tuning.as_built()
    small = tuning.Flash(0.25, flash.shape, flash.level_shape)
    report = tuning.evaluate(candidate, small, points=401, few=False)
    misses = tuning.limits(report)
    assert any("ratio" in miss for miss in misses)
    assert any("finest" in miss for miss in misses)


def test_design_carries_the_choice():
    assert tuning.design_carries_choice()
    changed = tuning.replace(tuning.CHOICE, k2=0.4)
    assert changed != tuning.CHOICE
