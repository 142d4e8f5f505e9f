import numpy as np
import pytest

from giar import decode, design, fit, inputs, model


def records_from(corner, us, taps, levels):
    """Conversions of the ideal loop, labelled with the input that the given coefficients decode."""
    loop = model.Loop(corner)
    records = []
    for u in us:
        v, x2, _, _ = loop.convert(u)
        code = model.flash_code(x2)
        records.append((float(np.dot(taps, v) + levels[code]), v, code))
    return records


def shifted(c0, c1, scale, offset, c2=0.0, c3=0.0):
    taps, levels = design.design_coefficients()
    return taps + fit.tap_basis() @ np.array([c0, c1, c2, c3]), scale * levels + offset


def test_known_coefficients_recovered():
    true_taps, true_levels = shifted(2e-5, -3e-4, 1.3, 4e-4, 5e-4, -2e-4)
    records = records_from("tt", inputs.calibration_inputs(3 * fit.FREE), true_taps,
                           true_levels)
    result = fit.fit(records)
    lsb = design.COEFFICIENT_LSB
    assert np.max(np.abs(result["taps"] - true_taps)) <= lsb
    codes = sorted({r[2] for r in records})
    assert np.max(np.abs(result["levels"][codes] - true_levels[codes])) <= lsb
    assert result["parameters"] == fit.FREE == 6


def test_outer_codes_never_occurring_is_accepted():
    records = records_from("tt", inputs.calibration_inputs(), *shifted(0, 0, 1, 0))
    codes = {r[2] for r in records}
    assert 0 not in codes and 7 not in codes
    result = fit.fit(records)
    taps, levels = design.design_coefficients()
    # codes that never occur keep the design shape
    assert result["levels"][7] - result["levels"][0] == pytest.approx(levels[7] - levels[0], abs=1e-4)


def test_single_code_is_refused():
    records = records_from("tt", inputs.calibration_inputs(), *shifted(0, 0, 1, 0))
    same = [(u, v, 3) for u, v, _ in records]
    with pytest.raises(fit.FitError, match="rank"):
        fit.fit(same)


def test_duplicated_column_is_refused():
    records = records_from("tt", inputs.calibration_inputs(), *shifted(0, 0, 1, 0))
    matrix = fit.columns(records, design.design_coefficients()[1], [])
    doubled = np.hstack([matrix, matrix[:, :1]])
    with pytest.raises(fit.FitError, match="rank"):
        fit.check_system(np.vstack([doubled, doubled]), 2 * len(records))


def test_parameter_cap():
    records = records_from("tt", inputs.calibration_inputs(17), *shifted(0, 0, 1, 0))
    with pytest.raises(fit.FitError, match="a third"):
        fit.fit(records)
    more = records_from("tt", inputs.calibration_inputs(18), *shifted(0, 0, 1, 0))
    assert fit.fit(more)["parameters"] * 3 <= 18


def test_corrections_stay_within_the_cap():
    records = records_from("tt", inputs.calibration_inputs(40), *shifted(0, 0, 1, 0))
    result = fit.fit(records)
    assert 3 * result["parameters"] <= 40
    assert result["corrected_codes"]


def test_garbled_file_fails(tmp_path):
    good = tmp_path / "good.csv"
    records = records_from("tt", inputs.calibration_inputs(), *shifted(0, 0, 1, 0))
    fit.write_records(good, records)
    assert len(fit.read_records(good)) == len(records)
    lines = good.read_text().splitlines()
    for bad in (lines[0].replace(",", ";"), lines[0][:-1] + "9", lines[0].replace("1", "x", 1),
                lines[0].split(",")[0] + "," + "01" * 10 + ",3", "abc,0,1"):
        path = tmp_path / "bad.csv"
        path.write_text(bad + "\n")
        with pytest.raises(fit.FitError):
            fit.read_records(path)
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(fit.FitError):
        fit.read_records(empty)
    with pytest.raises(FileNotFoundError):
        fit.read_records(tmp_path / "missing.csv")


def test_endpoint_error_known_answer_both_orders():
    inputs_v = np.array([-0.4, -0.2, 0.0, 0.2, 0.4])
    bow = np.array([0.0, 1e-3, 2e-3, 1e-3, 0.0])
    estimates = inputs_v * 1.01 + 3e-3 + bow
    error = fit.endpoint_error(inputs_v, estimates)
    assert error == pytest.approx(bow, abs=1e-12)
    reverse = fit.endpoint_error(inputs_v[::-1], estimates[::-1])
    assert reverse == pytest.approx(bow[::-1], abs=1e-12)
    with pytest.raises(ValueError):
        fit.endpoint_error([0.1, 0.1], [0.1, 0.2])


def test_decode_design_coefficients_ideal_loop():
    taps, levels = design.design_coefficients()
    loop = model.Loop("tt")
    for u in (-0.35, -0.1, 0.0, 0.123, 0.33):
        v, x2, _, _ = loop.convert(u)
        estimate = decode.decode(v, model.flash_code(x2), taps, levels)
        # half the widest flash bin, referred to the input
        edges = np.concatenate([[-1.25], design.THRESHOLD_SHAPE, [1.25]])
        half_widest = np.max(np.diff(edges)) / 2
        assert abs(estimate - u) < half_widest * levels[4] / design.LEVEL_SHAPE[4]


def test_decode_rejects_garbage():
    taps, levels = design.design_coefficients()
    with pytest.raises(ValueError):
        decode.decode(np.ones(63), 3, taps, levels)
    with pytest.raises(ValueError):
        decode.decode(np.zeros(64), 3, taps, levels)
    with pytest.raises(ValueError):
        decode.decode(np.ones(64), 8, taps, levels)
    with pytest.raises(ValueError):
        decode.thermometer_code([1, 1, 0, 0, 0, 0])
    assert decode.thermometer_code([1, 1, 1, 0, 0, 0, 0]) == 3
