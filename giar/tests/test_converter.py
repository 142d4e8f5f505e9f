import pytest

from giar import converter, design, inputs, model


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_memory_pair_ends_apart_with_the_widest_margins(corner):
    calibration = inputs.calibration_inputs()
    high, low = converter.memory_pair(corner, calibration)
    loop = model.Loop(corner)
    assert loop.convert(high)[0][-1] == 1.0
    assert loop.convert(low)[0][-1] == -1.0
    margins = [converter.last_summer(loop, u) for u in calibration]
    assert converter.last_summer(loop, high) == max(margins)
    assert converter.last_summer(loop, low) == min(margins)


def test_memory_pair_refuses_inputs_that_all_end_alike():
    loop = model.Loop("tt")
    calibration = inputs.calibration_inputs()
    same = [u for u in calibration if converter.last_summer(loop, u) > 0]
    with pytest.raises(RuntimeError):
        converter.memory_pair("tt", same)


def test_plan_settles_every_chain_and_precedes_the_outer_checks_by_full_scale_of_the_other_sign():
    chains, checks, worst = converter.plan("tt")
    assert sorted(u for chain in chains for u in chain[1:]) == sorted(checks + [worst])
    assert chains[0][:2] == [design.FULL_SCALE, min(checks)]
    assert chains[1][:2] == [-design.FULL_SCALE, max(checks)]
    assert abs(worst) <= design.FULL_SCALE


def test_transistor_plan_converts_every_calibration_input_once():
    chains, checks, worst, calibration = converter.transistor_plan("tt")
    converted = [u for chain in chains for u in chain[1:]]
    assert sorted(set(calibration)) == sorted(u for u in set(converted) if u in calibration)
    assert all(converted.count(u) == 1 for u in calibration)
    assert converted.count(checks[2]) == 3


def test_model_ratio_takes_the_largest_ratio_over_inputs_with_a_residue():
    worst = converter.worst_input("tt")
    loop = model.Loop("tt")
    x2 = loop.convert(worst)[1]
    judged = [{"input": worst, "x2_hold": 1.1 * x2}, {"input": 0.011, "x2_hold": 0.0}]
    scaled, ratio = converter.model_ratio("tt", judged)
    assert ratio == pytest.approx(1.1)
    sweep = model.dense_sweep("tt", model.DENSE_POINTS)
    assert scaled == pytest.approx(1.1 * sweep["residue_ratio"])
    # the same inputs in the other order
    assert converter.model_ratio("tt", judged[::-1])[1] == pytest.approx(1.1)
