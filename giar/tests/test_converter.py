import pytest

from giar import converter, inputs, model


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_memory_pair_ends_apart_with_the_widest_margins(corner):
    calibration = inputs.calibration_inputs(corner)
    high, low = converter.memory_pair(corner, calibration)
    loop = model.Loop(corner)
    assert loop.convert(high)[0][-1] == 1.0
    assert loop.convert(low)[0][-1] == -1.0
    margins = [converter.last_summer(loop, u) for u in calibration]
    assert converter.last_summer(loop, high) == max(margins)
    assert converter.last_summer(loop, low) == min(margins)


def test_memory_pair_refuses_inputs_that_all_end_alike():
    loop = model.Loop("tt")
    calibration = inputs.calibration_inputs("tt")
    same = [u for u in calibration if converter.last_summer(loop, u) > 0]
    with pytest.raises(RuntimeError):
        converter.memory_pair("tt", same)
