import numpy as np
import pytest

from giar import post_convert, waves


def pulses(time, starts, width):
    signal = np.zeros_like(time)
    for start in starts:
        signal[(time >= start) & (time < start + width)] = 1.2
    return signal


def test_edge_gaps_known_answer_and_direction():
    time = np.arange(0, 2e-6, 0.1e-9)
    hold = pulses(time, [100e-9, 1100e-9], 300e-9)
    rst = pulses(time, [108e-9, 1105e-9], 100e-9)
    gaps = post_convert.edge_gaps(time, hold, rst, 0.6)
    assert np.sort(gaps) == pytest.approx([5e-9, 8e-9], abs=0.2e-9)
    assert np.min(gaps) == pytest.approx(5e-9, abs=0.2e-9)
    # falling edge of rst after the hold rise, not its rising edge
    falls = post_convert.edge_gaps(time, hold, rst, 0.6, second_rising=False, within=200e-9)
    assert np.sort(falls) == pytest.approx([105e-9, 108e-9], abs=0.2e-9)
    # nothing within the window
    assert post_convert.edge_gaps(time, rst, hold, 0.6).size == 0
    # only the edges after a given time
    later = post_convert.edge_gaps(time, hold, rst, 0.6, after=500e-9)
    assert later == pytest.approx([5e-9], abs=0.2e-9)


def test_settle_times_takes_the_worst_signal_in_either_order():
    time = np.arange(0, 1e-6, 0.1e-9)
    early = pulses(time, [200e-9], 1.0)
    late = pulses(time, [450e-9], 1.0)
    for order in ([early, late], [late, early]):
        setup, hold = waves.settle_times(time, order, 0.6, [500e-9])
        assert setup == pytest.approx(50e-9, abs=0.2e-9)
        assert hold == pytest.approx(time[-1] - 500e-9, abs=0.2e-9)

