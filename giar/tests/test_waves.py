import numpy as np
import pytest

from giar import waves


def pulses(time, starts, width):
    signal = np.zeros_like(time)
    for start in starts:
        signal[(time >= start) & (time < start + width)] = 1.2
    return signal


def test_crossings_known_answer():
    time = np.linspace(0, 4e-6, 4001)
    clock = 0.6 + 0.6 * np.sin(2 * np.pi * (time - 0.1e-6) / 1e-6)
    rises = waves.crossings(time, clock, 0.6, rising=True)
    falls = waves.crossings(time, clock, 0.6, rising=False)
    assert rises == pytest.approx([0.1e-6, 1.1e-6, 2.1e-6, 3.1e-6], abs=1e-10)
    assert falls == pytest.approx([0.6e-6, 1.6e-6, 2.6e-6, 3.6e-6], abs=1e-10)


def test_stable_window_both_sides():
    time = np.linspace(0, 10, 1001)
    signal = np.where((time > 2) & (time < 7), 1.0, 0.0)
    before, after = waves.stable_window(time, signal, 0.5, 3.0)
    assert before == pytest.approx(1.0, abs=0.02)
    assert after == pytest.approx(4.0, abs=0.02)
    before, after = waves.stable_window(time, signal, 0.5, 6.0)
    assert before == pytest.approx(4.0, abs=0.02)
    assert after == pytest.approx(1.0, abs=0.02)
    before, after = waves.stable_window(time, signal, 0.5, 8.0)
    assert before == pytest.approx(1.0, abs=0.02)
    assert after == pytest.approx(2.0, abs=0.02)


def test_wrdata_read_and_garbage(tmp_path):
    good = tmp_path / "w.txt"
    good.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    data = waves.read_wrdata(good)
    assert data["v(b)"] == pytest.approx([2, 4])
    for text in ("v(a) v(b)\n0 1\n", "time v(a)\n0 1\n1e-9 x\n", "time v(a)\n0 1 2\n1 2 3\n",
                 "time v(a)\n1 1\n0 2\n", ""):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(waves.WaveError):
            waves.read_wrdata(bad)


def test_wrong_decisions_counts_only_contradictions_beyond_the_margin():
    time = np.arange(0, 2e-6, 0.1e-9)
    strobe = pulses(time, [100e-9, 600e-9, 1100e-9, 1600e-9], 250e-9)
    summer = np.full_like(time, 0.05)
    summer[time > 500e-9] = -0.05
    summer[time > 1000e-9] = 0.01
    summer[time > 1500e-9] = -0.1
    # right, wrong by 50 mV, wrong by 10 mV (inside the margin), wrong by 100 mV
    decision = pulses(time, [110e-9, 610e-9, 1610e-9], 245e-9)
    count, worst = waves.wrong_decisions(time, strobe, summer, decision, 0.6)
    assert count == 2
    assert worst == pytest.approx(0.1)
    # the same record with the sign of the summer flipped has the other two wrong
    count, worst = waves.wrong_decisions(time, strobe, -summer, decision, 0.6)
    assert count == 1
    assert worst == pytest.approx(0.05)
    # only the strobes after a given time
    count, _ = waves.wrong_decisions(time, strobe, summer, decision, 0.6, after=1000e-9)
    assert count == 1


def test_wrong_decisions_without_a_strobe_fails():
    time = np.arange(0, 1e-6, 0.1e-9)
    flat = np.zeros_like(time)
    with pytest.raises(ValueError):
        waves.wrong_decisions(time, flat, flat, flat, 0.6)
