"""Conversions of the real-number model of the macro, clocked with giar_ctrl in Icarus."""
import os
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from giar import design, model, params as model_params

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/giar_model.sv", ROOT / "model/giar_model_tb.sv", ROOT / "rtl/giar_ctrl.sv"]
TOP = "giar_model_tb"

# testbench timing in ns: reset is released at 100 ns, so the first cycle 0 starts at the second
# rise after it
FIRST_CYCLE0_NS = 750.0
PERIOD_NS = 1e9 * design.T
CONVERSION_NS = design.N * PERIOD_NS
SKEW_NS = 0.8


class RnmError(RuntimeError):
    pass


class Sine(NamedTuple):
    """A sine for count conversions, with its phase at the cycle-0 CLK fall of the first."""
    amplitude: float
    frequency: float
    phase: float
    count: int


class Log(NamedTuple):
    conversions: dict
    readouts: dict
    results: dict
    chan: list
    enable: list


def build(folder):
    """Compiles the testbench into folder, unless it is newer than every source."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{TOP}.vvp"
    if program.exists() and program.stat().st_mtime > max(p.stat().st_mtime for p in SOURCES):
        return program
    command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(program)] + [str(p) for p in SOURCES]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise RnmError("iverilog is not installed") from None
    if done.returncode != 0 or not program.exists():
        program.unlink(missing_ok=True)
        raise RnmError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return program


def write_inputs(path, inputs):
    with open(path, "w") as handle:
        if isinstance(inputs, Sine):
            handle.write(f"sine {inputs.amplitude:.12e} {inputs.frequency:.12e} {inputs.phase:.12e}\n")
        else:
            handle.write("dc\n")
            for u in inputs:
                handle.write(f"{float(u):.12e}\n")


def bits(text):
    if len(text) != design.N or set(text) - {"0", "1"}:
        raise ValueError(f"expected {design.N} bits, got {text!r}")
    return np.array([1 if c == "1" else -1 for c in text])


def parse(text, conversions):
    """The testbench's lines, each checked for its kind and field count."""
    log = Log({}, {}, {}, [], [])
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        kind = fields[0] if fields else ""
        try:
            if finished:
                raise ValueError("output after the end of the run")
            if kind == "conversion" and len(fields) == 9:
                log.conversions[int(fields[1])] = {
                    "start_ns": float(fields[2]), "bits": bits(fields[3]), "code": int(fields[4]),
                    "residue": float(fields[5]), "peak_x1": float(fields[6]),
                    "peak_x2": float(fields[7]), "whole": fields[8] == "1"}
            elif kind == "readout" and len(fields) == 6:
                log.readouts[int(fields[1])] = {
                    "time_ns": float(fields[2]), "bits": bits(fields[3]), "code": int(fields[4]),
                    "valid": fields[5] == "1"}
            elif kind == "result" and len(fields) == 5:
                log.results[int(fields[1])] = {
                    "time_ns": float(fields[2]), "value": int(fields[3]), "valid": fields[4] == "1"}
            elif kind in ("chan", "enable") and len(fields) == 3:
                getattr(log, kind).append((float(fields[1]), int(fields[2])))
            elif kind == "done" and len(fields) == 2 and int(fields[1]) == conversions:
                finished = True
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise RnmError(f"testbench output line {number}: {error}: {line!r}") from None
    if not finished:
        raise RnmError("the testbench did not finish")
    missing = [k for k in range(conversions) if k not in log.conversions]
    if missing:
        raise RnmError(f"conversions missing from the testbench output: {missing[:10]}")
    return log


def run(folder, parameter_file, inputs, conversions, noise=False, seed=1, coefficients=None,
        enable=None, skew_ns=SKEW_NS):
    """One simulation of conversions cycle-0 starts. inputs is a Sine or one DC value per
    conversion; coefficients are 64 tap and 8 level register codes; enable is a list of
    (time_ns, level) changes, high from the start without it."""
    folder = Path(folder)
    program = build(folder).resolve()
    write_inputs(folder / "inputs.txt", inputs)
    arguments = [f"+params={Path(parameter_file).resolve()}", f"+inputs={folder.resolve() / 'inputs.txt'}",
                 f"+conversions={conversions}", f"+noise={1 if noise else 0}", f"+seed={int(seed)}",
                 f"+skew_ps={round(1e3 * skew_ns)}"]
    if coefficients is not None:
        taps, levels = coefficients
        codes = [int(c) for c in taps] + [int(c) for c in levels]
        if len(codes) != design.N + 8:
            raise RnmError(f"need {design.N} taps and 8 levels, got {len(codes)} codes")
        (folder / "coefficients.txt").write_text("".join(f"{c}\n" for c in codes))
        arguments.append(f"+coefficients={folder.resolve() / 'coefficients.txt'}")
    if enable is not None:
        (folder / "enable.txt").write_text("".join(f"{t:.3f} {int(level)}\n" for t, level in enable))
        arguments.append(f"+enable={folder.resolve() / 'enable.txt'}")
    try:
        done = subprocess.run(["vvp", "-n", str(program)] + arguments, capture_output=True, text=True,
                              cwd=folder)
    except FileNotFoundError:
        raise RnmError("vvp is not installed") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RnmError(f"vvp exited {done.returncode}:\n{(done.stdout + done.stderr)[-2000:]}")
    return parse(done.stdout, conversions)


def convert(params, inputs, noise=False, seed=1, folder="build/rnm"):
    """Decisions (v[0] first), flash code, held residue and peaks of |x1o| and |x2o| of each
    conversion of inputs, a list of DC values or a Sine. A settling conversion goes first and is
    dropped, as giar_ctrl marks the first conversion after enable invalid."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    model_params.write(folder / "params.txt", params)
    if isinstance(inputs, Sine):
        count = int(inputs.count)
        schedule = inputs
    else:
        values = [float(u) for u in inputs]
        count = len(values)
        schedule = values[:1] + values
    if count < 1:
        raise RnmError("no conversions asked for")
    log = run(folder, folder / "params.txt", schedule, count + 1, noise=noise, seed=seed)
    if abs(log.conversions[0]["start_ns"] - FIRST_CYCLE0_NS) > 1e-3:
        raise RnmError(f"first cycle 0 at {log.conversions[0]['start_ns']} ns, expected {FIRST_CYCLE0_NS}")
    records = [log.conversions[k] for k in range(1, count + 1)]
    if not all(r["whole"] for r in records):
        raise RnmError("a conversion was not whole")
    return [{key: r[key] for key in ("bits", "code", "residue", "peak_x1", "peak_x2")} for r in records]


def main():
    """The model with ideal parameters against the loop model, 200 DC inputs at each corner."""
    inputs = np.linspace(-design.FULL_SCALE, design.FULL_SCALE, 200)
    for corner in design.RC:
        before = os.times()
        records = convert(model_params.design_parameters(corner), inputs, folder=ROOT / f"build/rnm/{corner}")
        after = os.times()
        loop = model.Loop(corner)
        same, worst = 0, 0.0
        for u, record in zip(inputs, records):
            v, x2, _, _ = loop.convert(u)
            if np.array_equal(v, record["bits"]):
                same += 1
                worst = max(worst, abs(record["residue"] - x2))
        print(f"{corner}_same_decisions = {same}")
        print(f"{corner}_residue_error_mv = {1e3 * worst:.4f}")
        print(f"{corner}_cpu_s = {after.children_user + after.children_system - before.children_user - before.children_system:.1f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
