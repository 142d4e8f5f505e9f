import numpy as np
import pytest

from giar import design, runner

VDD = 1.2
STEP = 1e-9


def square(time, starts, width):
    signal = np.zeros_like(time)
    for start in starts:
        signal[(time >= start) & (time < start + width)] = VDD
    return signal


def held(time, changes, values):
    """A level that takes values[i] from changes[i] on."""
    signal = np.full_like(time, values[0])
    for when, value in zip(changes, values):
        signal[time >= when] = value
    return signal


def chain(decisions, codes, residues, valid_from=1, wrong_at=()):
    """Waveforms of a chain as giar_ctrl and the macro would give them, with known contents."""
    count = len(decisions)
    period = design.T
    stop = runner.FIRST_CYCLE0 + count * runner.CONVERSION + 1.3 * period
    time = np.arange(0, stop, STEP)
    rises = np.arange(runner.FIRST_CYCLE0 - period, stop, period)
    cycle0 = runner.FIRST_CYCLE0 + runner.CONVERSION * np.arange(count + 1)
    data = {"time": time,
            "v(clk)": square(time, rises, period / 2),
            "v(xdut.hold)": square(time, cycle0 + 2e-9, period),
            "v(chan)": square(time, cycle0 + 1e-9, period),
            "v(vcm)": np.full_like(time, design.VCM)}

    # bit_q after the rise that starts cycle n + 1 holds v[n]
    changes, values = [0.0], [0.0]
    for k in range(count):
        for n in range(design.N):
            changes.append(cycle0[k] + (n + 1) * period + 1e-9)
            values.append(VDD if decisions[k][n] > 0 else 0.0)
    data["v(bit_q)"] = held(time, changes, values)

    # code and valid after the rise that starts cycle 1 of the next conversion
    reads = cycle0[1:] + period + 1e-9
    for bit in range(3):
        data[f"v(code{bit})"] = held(time, [0.0] + list(reads),
                                     [0.0] + [VDD * ((c >> bit) & 1) for c in codes])
    data["v(valid)"] = square(time, reads[valid_from:], period)

    # x2 ramps from the reset, 10 ns after each hold, and meets its residue at the next hold
    x2 = np.zeros_like(time)
    for k in range(count):
        start = cycle0[k] + 10e-9
        inside = (time >= start) & (time < cycle0[k + 1] + 10e-9)
        x2[inside] = residues[k] * (time[inside] - start) / (runner.CONVERSION - 8e-9)
    data["v(xdut.x2p)"] = design.VCM + x2 / 2
    data["v(xdut.x2n)"] = design.VCM - x2 / 2
    # a loop strobe at every rise; the summer agrees with the decision except at the strobes listed
    strobes = rises[rises > cycle0[0] - 1e-9]
    data["v(xdut.strobe)"] = square(time, strobes, period / 2)
    levels = np.where(np.arange(strobes.size) % 3 == 0, VDD, 0.0)
    data["v(xdut.decision)"] = held(time, [0.0] + list(strobes + 0.5e-9), [0.0] + list(levels))
    summer = np.where(levels > 0, 0.05, -0.05)
    for index in wrong_at:
        summer[index] = -summer[index]
    data["v(xdut.xcmp.yp)"] = held(time, [0.0] + list(strobes - 5e-9), [0.5] + list(0.5 + summer / 2))
    data["v(xdut.xcmp.yn)"] = held(time, [0.0] + list(strobes - 5e-9), [0.5] + list(0.5 - summer / 2))
    data["v(xdut.x1p)"] = design.VCM + 0.1 * np.sin(time / 1e-6)
    data["v(xdut.x1n)"] = design.VCM - 0.05 * np.sin(time / 1e-6)
    return data


def test_conversions_known_contents():
    rng = np.random.default_rng(3)
    decisions = [np.where(rng.random(design.N) > 0.5, 1.0, -1.0) for _ in range(2)]
    decisions[1][0], decisions[1][-1] = 1.0, -1.0
    # the second strobe of the second conversion goes against its summer input
    data = chain(decisions, codes=[5, 2], residues=[0.123, -0.2], wrong_at=[design.N + 1])
    results = runner.conversions(data, [0.1, -0.3])
    assert [r["wrong"] for r in results] == [0, 1]
    for k in range(2):
        assert np.array_equal(results[k]["bits"], decisions[k])
    assert [r["code"] for r in results] == [5, 2]
    assert [r["valid"] for r in results] == [False, True]
    assert results[0]["x2_hold"] == pytest.approx(0.123, abs=1e-3)
    assert results[1]["x2_hold"] == pytest.approx(-0.2, abs=1e-3)
    assert results[0]["peaks"]["x1p"] == pytest.approx(0.1, abs=1e-3)
    assert results[0]["peaks"]["x1n"] == pytest.approx(0.05, abs=1e-3)


def test_conversions_refuse_a_short_record():
    decisions = [np.ones(design.N)] * 2
    data = chain(decisions, codes=[3, 4], residues=[0.0, 0.0])
    cut = data["time"] < runner.FIRST_CYCLE0 + 2 * runner.CONVERSION + 0.2 * design.T
    short = {name: values[cut] for name, values in data.items()}
    with pytest.raises(RuntimeError):
        runner.conversions(short, [0.1, 0.2])


def test_conversions_refuse_an_input_step_without_chan():
    decisions = [np.ones(design.N)] * 2
    data = chain(decisions, codes=[3, 4], residues=[0.0, 0.0])
    data["v(chan)"] = np.zeros_like(data["time"])
    with pytest.raises(RuntimeError, match="chan"):
        runner.conversions(data, [0.1, 0.2])


def fake_ngspice(monkeypatch, tmp_path, text, code):
    """transient() with ngspice replaced by a run that prints text and exits with code."""
    def run(command, cwd, stdout, stderr):
        stdout.write(text)
        return type("Done", (), {"returncode": code})()
    monkeypatch.setattr(runner.subprocess, "run", run)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(runner, "ROOT", tmp_path)
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl/giar_ctrl_cosim.spice").write_text("* controller\n")


def test_a_stop_before_the_first_point_is_a_stop(monkeypatch, tmp_path):
    # ngspice exits 1 when the transient stops before anything was saved
    fake_ngspice(monkeypatch, tmp_path, "doAnalyses: TRAN:  Timestep too small; time = 9.25e-08\n", 1)
    with pytest.raises(runner.ChainStopped):
        runner.transient(1, [0.0], tmp_path / "chain1")


def test_a_crash_is_not_a_stop(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, "Error: no such file\n", 1)
    with pytest.raises(RuntimeError) as failure:
        runner.transient(1, [0.0], tmp_path / "chain1")
    assert not isinstance(failure.value, runner.ChainStopped)
