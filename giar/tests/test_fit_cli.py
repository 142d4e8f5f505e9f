import subprocess
import sys
from pathlib import Path

import numpy as np

from giar import decode, design, fit, model

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases"


def run(*args):
    return subprocess.run([sys.executable, "-m", "giar.fit", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def test_registers_written(tmp_path):
    out = tmp_path / "registers.txt"
    result = run(CASES / "calibration_tt.csv", "-o", out)
    assert result.returncode == 0, result.stderr
    lines = [line.split() for line in out.read_text().splitlines() if not line.startswith("#")]
    assert [name for name, _ in lines] == [f"tap{n}" for n in range(64)] + [f"level{k}" for k in range(8)]
    codes = np.array([int(value) for _, value in lines])
    taps, levels = codes[:64] * design.COEFFICIENT_LSB, codes[64:] * design.COEFFICIENT_LSB
    # the fitted registers decode the ideal loop at tt within a flash step at the input
    loop = model.Loop("tt")
    for u in (-0.3, 0.011, 0.25):
        v, x2, _, _ = loop.convert(u)
        assert abs(decode.decode(v, model.flash_code(x2), taps, levels) - u) < 0.3e-3


def test_garbled_and_ill_posed_sets_are_refused():
    garbled = run(CASES / "garbled.csv")
    assert garbled.returncode == 2 and "garbled.csv:3" in garbled.stderr and "64 decisions" in garbled.stderr
    few = run(CASES / "too_few.csv")
    assert few.returncode == 2 and "a third of the points" in few.stderr
    missing = run(CASES / "no_such_file.csv")
    assert missing.returncode == 2 and "no_such_file" in missing.stderr


def test_result_code_known_answers():
    v = np.ones(design.N)
    taps = np.full(design.N, 3)
    levels = np.arange(8) * 8 - 28
    # 64 * 3 + levels[5] = 192 + 12 = 204; (204 + 4) >> 3 = 26
    assert decode.result_code(v, 5, taps, levels) == 26
    # a negative half rounds up: -192 - 28 = -220 is -27.5 steps, (-220 + 4) >> 3 = -27
    assert decode.result_code(-v, 0, taps, levels) == -27
    # saturation both ways
    big = np.full(design.N, 2 ** 15 - 1)
    assert decode.result_code(v, 7, big, levels) == 2 ** 15 - 1
    assert decode.result_code(-v, 0, big, levels) == -2 ** 15
    # one flipped decision moves the sum by twice its tap
    w = v.copy()
    w[10] = -1
    taps2 = np.arange(design.N) * 16
    assert decode.result_code(v, 4, taps2, levels) - decode.result_code(w, 4, taps2, levels) == 2 * 160 // 8


def test_register_codes_round_and_saturate():
    lsb = design.COEFFICIENT_LSB
    tap_codes, level_codes = decode.register_codes([1.4 * lsb, -2.6 * lsb, 1.0], [0.5e-3, -1.0])
    assert tap_codes[:2].tolist() == [1, -3]
    assert tap_codes[2] == 2 ** 15 - 1 and level_codes[1] == -2 ** 15
    assert level_codes[0] == round(0.5e-3 / lsb)
