import numpy as np

from giar import runner, stopped_chain


def test_deck_takes_the_given_stop_time():
    text = runner.deck([0.0, 0.1], "header.spice", "cells.spice", stop=64e-6)
    assert ".tran 10n 6.4e-05 0 10n uic" in text
    whole = runner.deck([0.0, 0.1], "header.spice", "cells.spice")
    assert ".tran 10n 6.565e-05 0 10n uic" in whole


def run_with(monkeypatch, tmp_path, result):
    def transient(index, inputs, folder, stop=None):
        assert inputs == stopped_chain.INPUTS and stop == stopped_chain.STOP
        if isinstance(result, Exception):
            raise result
        return {"time": result}
    monkeypatch.setattr(runner, "transient", transient)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return stopped_chain.main()


def test_a_run_to_the_stop_time_passes(monkeypatch, tmp_path, capsys):
    assert run_with(monkeypatch, tmp_path, np.linspace(0, 64e-6, 5)) == 0
    assert "end_us = 64.0000" in capsys.readouterr().out


def test_a_stopped_transient_fails(monkeypatch, tmp_path):
    assert run_with(monkeypatch, tmp_path, RuntimeError("chain stopped: the transient stopped")) == 1


def test_a_short_record_fails(monkeypatch, tmp_path):
    assert run_with(monkeypatch, tmp_path, np.linspace(0, 63.5023e-6, 5)) == 1
