import numpy as np
import pytest

from giar import model, params, rnm


def noisy_parameters():
    values = params.design_parameters("tt")
    values.update(noise_in=2e-6, noise_x1=2e-6, dac_ktc=1e-3)
    return values


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_ideal_parameters_reproduce_the_loop_model(corner, tmp_path):
    inputs = np.linspace(-0.4, 0.4, 30)
    records = rnm.convert(params.design_parameters(corner), inputs, folder=tmp_path)
    loop = model.Loop(corner)
    same = 0
    for u, record in zip(inputs, records):
        v, x2, _, _ = loop.convert(u)
        if np.array_equal(v, record["bits"]):
            same += 1
            assert record["residue"] == pytest.approx(x2, abs=0.2e-3)
            assert record["code"] == model.flash_code(x2)
    assert same >= 0.99 * len(inputs)


def test_first_decision_and_code_follow_the_input(tmp_path):
    records = rnm.convert(params.design_parameters("tt"), [-0.3, 0.2], folder=tmp_path)
    assert [r["bits"][0] for r in records] == [-1, 1]
    assert all(0 <= r["code"] <= 7 for r in records)
    assert all(r["peak_x1"] > 0.1 and r["peak_x2"] >= abs(r["residue"]) for r in records)


def test_sine_is_continuous_across_conversions(tmp_path):
    # at 500 Hz the input moves about 3 mV in a conversion, so neighbours decode close together
    records = rnm.convert(params.design_parameters("tt"), rnm.Sine(0.3, 500.0, 0.0, 4), folder=tmp_path)
    means = [np.mean(r["bits"]) for r in records]
    assert means[0] > 0
    assert np.all(np.diff(means) > 0)


def parameter_lines(tmp_path, change):
    lines = [f"{name} {value:.9e}" for name, value in params.design_parameters("tt").items()]
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change", [
    lambda lines: lines[1:],
    lambda lines: lines + ["leak3 0.0"],
    lambda lines: [lines[0].replace("e-07", "e-07x")] + lines[1:],
    lambda lines: [lines[0] + " 1.0"] + lines[1:],
    lambda lines: lines + [lines[3]],
    lambda lines: [lines[0].split()[0] + " nan"] + lines[1:],
])
def test_garbled_parameter_file_is_refused(change, tmp_path):
    path = parameter_lines(tmp_path, change)
    with pytest.raises(rnm.RnmError, match="giar_model"):
        rnm.run(tmp_path, path, [0.1, 0.1], 2)


def test_missing_parameter_file_is_refused(tmp_path):
    with pytest.raises(rnm.RnmError, match="cannot open"):
        rnm.run(tmp_path, tmp_path / "absent.txt", [0.1, 0.1], 2)


def test_noise_follows_its_seed(tmp_path):
    inputs = np.linspace(-0.3, 0.3, 8)
    values = noisy_parameters()
    first = rnm.convert(values, inputs, noise=True, seed=3, folder=tmp_path / "a")
    again = rnm.convert(values, inputs, noise=True, seed=3, folder=tmp_path / "b")
    other = rnm.convert(values, inputs, noise=True, seed=4, folder=tmp_path / "c")
    assert all(np.array_equal(x["bits"], y["bits"]) for x, y in zip(first, again))
    assert any(not np.array_equal(x["bits"], y["bits"]) for x, y in zip(first, other))


def test_noise_is_off_without_the_flag(tmp_path):
    inputs = np.linspace(-0.3, 0.3, 4)
    values = noisy_parameters()
    first = rnm.convert(values, inputs, seed=3, folder=tmp_path / "a")
    other = rnm.convert(values, inputs, seed=4, folder=tmp_path / "b")
    assert all(np.array_equal(x["bits"], y["bits"]) for x, y in zip(first, other))


def test_short_output_is_refused():
    text = "conversion 0 750.000 " + "1" * 64 + " 3 1e-3 0.1 0.1 1\n"
    with pytest.raises(rnm.RnmError, match="did not finish"):
        rnm.parse(text, 1)
    with pytest.raises(rnm.RnmError, match="missing"):
        rnm.parse(text + "done 2\n", 2)
    with pytest.raises(rnm.RnmError, match="line 1"):
        rnm.parse(text.replace("1" * 64, "1" * 63) + "done 1\n", 1)
