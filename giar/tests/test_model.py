import numpy as np
import pytest

from giar import design, model


def test_first_decision_from_reset_follows_the_input():
    loop = model.Loop("tt")
    assert loop.convert(0.2)[0][0] == 1
    assert loop.convert(-0.2)[0][0] == -1


def test_states_known_answer():
    loop = model.Loop("tt", delay=0.0)
    v = np.ones(design.N)
    x1, x2 = loop.states(loop.u_ref, v, 3)
    # full-scale DAC against an equal input: only the reset half cycle remains
    assert x1 == pytest.approx(-0.5 * design.K1)
    assert x2 == pytest.approx(design.K1 * design.K2 * (2.5 ** 2 / 2 - (2.5 + 1.5 + 0.5)))


def test_decisions_average_to_the_input():
    loop = model.Loop("tt")
    for u in (-0.3, 0.1, 0.25):
        v, _, _, _ = loop.convert(u)
        assert np.mean(v) == pytest.approx(u / loop.u_ref, abs=0.05)


def test_corners_scale_the_residue():
    fast = model.dense_sweep("fast", 201)
    slow = model.dense_sweep("slow", 201)
    assert fast["residue"] > slow["residue"]
    assert fast["residue_ratio"] <= 0.72


def test_flash_code_edges():
    assert model.flash_code(-1.0) == 0
    assert model.flash_code(1.0) == 7
    assert model.flash_code(0.001) == 4
    assert model.flash_code(-0.001) == 3
