import numpy as np
import pytest

from giar import post_convert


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
        setup, hold = post_convert.settle_times(time, order, 0.6, [500e-9])
        assert setup == pytest.approx(50e-9, abs=0.2e-9)
        assert hold == pytest.approx(time[-1] - 500e-9, abs=0.2e-9)


def test_wrong_decisions_counts_only_contradictions_beyond_the_margin():
    time = np.arange(0, 2e-6, 0.1e-9)
    strobe = pulses(time, [100e-9, 600e-9, 1100e-9, 1600e-9], 250e-9)
    summer = np.full_like(time, 0.05)
    summer[time > 500e-9] = -0.05
    summer[time > 1000e-9] = 0.01
    summer[time > 1500e-9] = -0.1
    # right, wrong by 50 mV, wrong by 10 mV (inside the margin), wrong by 100 mV
    decision = pulses(time, [110e-9, 610e-9, 1610e-9], 245e-9)
    count, worst = post_convert.wrong_decisions(time, strobe, summer, decision, 0.6)
    assert count == 2
    assert worst == pytest.approx(0.1)
    # the same record with the sign of the summer flipped has the other two wrong
    count, worst = post_convert.wrong_decisions(time, strobe, -summer, decision, 0.6)
    assert count == 1
    assert worst == pytest.approx(0.05)
    # only the strobes after a given time
    count, _ = post_convert.wrong_decisions(time, strobe, summer, decision, 0.6, after=1000e-9)
    assert count == 1


def test_wrong_decisions_without_a_strobe_fails():
    time = np.arange(0, 1e-6, 0.1e-9)
    flat = np.zeros_like(time)
    with pytest.raises(ValueError):
        post_convert.wrong_decisions(time, flat, flat, flat, 0.6)
