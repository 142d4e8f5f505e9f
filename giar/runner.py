"""Chains of back-to-back transistor conversions, each chain one ngspice run, in a pool of workers."""
import concurrent.futures
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from giar import design, waves

ROOT = Path(__file__).resolve().parent.parent
FIRST_CYCLE0 = 1.0e-6
CONVERSION = design.N * design.T
# a flash code may differ from the bin of x2 this close to a threshold (three comparator sigmas)
THERM_MARGIN = 0.02
SAMPLE_DELAY = 100e-9
# a chain that stops is run once more with every time-step grid of the fixture this much later
GRID_SHIFT = 50e-12

# the kit cells that giar_adc places itself; the blocks' own come first with the netlist
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

SAVED = ["v(clk)", "v(bit)", "v(bit_q)", "v(valid)", "v(chan)", "v(code2)", "v(code1)", "v(code0)",
         "v(vcm)", "v(xdut.hold)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)",
         "v(xdut.strobe)", "v(xdut.decision)", "v(xdut.xcmp.yp)", "v(xdut.xcmp.yn)",
         "v(vdda)", "v(vref)", "i(vdda)", "i(vref)", "i(vvcm)"] + [f"v(th{k})" for k in range(7)]


def spiceinit(folder):
    osdi = PDK / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def input_source(name, inputs, sign):
    """PWL input that steps at each conversion's cycle-0 rise, where giar_ctrl strobes chan."""
    points = [(0.0, 0.0), (200e-9, design.VCM + sign * inputs[0] / 2)]
    for k, u in enumerate(inputs[1:], 1):
        start = FIRST_CYCLE0 + k * CONVERSION
        points.append((start, points[-1][1]))
        points.append((start + 10e-9, design.VCM + sign * u / 2))
    pwl = " ".join(f"{t:.10g} {v:.6f}" for t, v in points)
    return f"v{name} {name}_src 0 pwl({pwl})"


class ChainStopped(RuntimeError):
    pass


def deck(inputs, header, netlist, stop=None, shift=0.0):
    if stop is None:
        stop = FIRST_CYCLE0 + len(inputs) * CONVERSION + 1.3 * design.T
    return f"""giar converter chain
.include {header}
.include {netlist}
.include {STDCELLS}
.include giar_ctrl_cosim.spice
.param grid_shift={shift:.6g}
.include {ROOT / "benches/macro_fixture.sp"}

{input_source("inp", inputs, +1)}
{input_source("inn", inputs, -1)}
rinp inp_src inp 1k
rinn inn_src inn 1k

.save {" ".join(SAVED)}
.tran 10n {stop:.10g} 0 10n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt {" ".join(SAVED)}
.endc
.end
"""


def transient(index, inputs, folder, stop=None, shift=0.0):
    """Runs one chain's deck, and refuses a stopped transient or a controller that did not load."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    # ngspice does not expand $ROOT in an included file, so the controller goes in as a copy
    controller = (ROOT / "rtl/giar_ctrl_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "giar_ctrl_cosim.spice").write_text(controller)
    (folder / "chain.sp").write_text(deck(inputs, header, netlist, stop, shift))
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    # ngspice exits 0 after a transient that stopped late and 1 after one that stopped before its
    # first saved point, and d_cosim runs on without ports when it cannot load the controller
    log_text = (folder / "ngspice.log").read_text()
    if "Timestep too small" in log_text:
        raise ChainStopped(f"chain {index}: the transient stopped, see {folder}/ngspice.log")
    if result.returncode != 0:
        raise RuntimeError(f"chain {index}: ngspice exited with {result.returncode}, see {folder}/ngspice.log")
    if "co-simulator" in log_text:
        raise RuntimeError(f"chain {index}: d_cosim did not load giar_ctrl, see {folder}/ngspice.log")
    return waves.read_wrdata(folder / "waves.txt")


def simulate(index, inputs, folder, shift=0.0):
    """Runs one chain; returns its conversions and its power and timing figures."""
    data = transient(index, inputs, folder, shift=shift)
    return conversions(data, inputs), chain_figures(data)


def chain_figures(data):
    """Power over the conversions after the settling one, and the least time that BIT and THERM
    hold their levels around the CLK rises at which giar_ctrl samples them."""
    time = data["time"]
    half = float(np.median(data["v(vdda)"])) / 2
    holds = waves.crossings(time, data["v(xdut.hold)"], half, True)
    span = (time >= holds[1]) & (time <= holds[-1])
    power = -(data["v(vdda)"] * data["i(vdda)"] + data["v(vref)"] * data["i(vref)"]
              + design.VCM * data["i(vvcm)"])
    average = np.trapezoid(power[span], time[span]) / (time[span][-1] - time[span][0])
    rises = waves.crossings(time, data["v(clk)"], half, True)
    rises = rises[rises > holds[0] + 10e-9]
    bit_setup, bit_hold = waves.settle_times(time, [data["v(bit)"]], half, rises)
    cycle1 = np.array([rises[np.searchsorted(rises, h + 10e-9)] for h in holds[1:]])
    therm_setup, therm_hold = waves.settle_times(time, [data[f"v(th{k})"] for k in range(7)], half, cycle1)
    return {"power": float(average), "bit_setup": bit_setup, "bit_hold": bit_hold,
            "therm_setup": therm_setup, "therm_hold": therm_hold}


def conversions(data, inputs):
    """Decisions, flash code, held residue and peaks of each conversion in a chain."""
    time = data["time"]
    vdd = np.max(data["v(clk)"])
    half = vdd / 2
    rises = waves.crossings(time, data["v(clk)"], half, rising=True)
    holds = waves.crossings(time, data["v(xdut.hold)"], half, rising=True)
    chans = waves.crossings(time, data["v(chan)"], half, rising=True)
    if len(holds) < len(inputs) + 1:
        raise RuntimeError(f"{len(holds)} cycle-0 starts for {len(inputs)} conversions")
    summer = data["v(xdut.xcmp.yp)"] - data["v(xdut.xcmp.yn)"]
    results = []
    for k, u in enumerate(inputs):
        start = holds[k]
        first = np.searchsorted(rises, start - 20e-9)
        edges = rises[first + 1:first + design.N + 2]
        if len(edges) < design.N + 1:
            raise RuntimeError(f"conversion {k}: the run ends before its flash code is taken")
        if k > 0 and not np.any(np.abs(chans - rises[first]) < 20e-9):
            raise RuntimeError(f"conversion {k}: the input step at {start:.3e} s has no chan strobe")
        bits = waves.at(time, data["v(bit_q)"], edges[:design.N] + SAMPLE_DELAY) > half
        read = edges[design.N] + SAMPLE_DELAY
        code = sum(int(waves.at(time, data[f"v(code{i})"], read) > half) << i for i in range(3))
        valid = bool(waves.at(time, data["v(valid)"], read) > half)
        end = holds[k + 1]
        x2 = waves.at(time, data["v(xdut.x2p)"] - data["v(xdut.x2n)"], end - 0.5e-9)
        span = (time >= start) & (time <= end)
        vcm = data["v(vcm)"][span]
        peaks, peak_times = {}, {}
        for node in ("x1p", "x1n", "x2p", "x2n"):
            excursion = np.abs(data[f"v(xdut.{node})"][span] - vcm)
            peaks[node] = float(np.max(excursion))
            peak_times[node] = float(time[span][np.argmax(excursion)] - start)
        wrong, _ = waves.wrong_decisions(time, data["v(xdut.strobe)"], summer,
                                         data["v(xdut.decision)"], half, after=start, before=end)
        results.append({"input": u, "bits": np.where(bits, 1.0, -1.0), "code": code,
                        "valid": valid, "x2_hold": float(x2), "peaks": peaks, "peak_times": peak_times,
                        "wrong": wrong})
    return results


def run_chains(chains, workers=3, base=None):
    """Every chain in a pool of workers, one ngspice thread each; a chain that stops is run once
    more with its time-step grid shifted by GRID_SHIFT. Returns the conversions of each chain,
    their figures and the number of reruns."""
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/chains")) if base is None else Path(base)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    def attempt(index, inputs):
        try:
            return simulate(index, inputs, base / f"chain{index}") + (0,)
        except ChainStopped as stop:
            print(f"chain {index} stopped ({stop}); rerun with the grid {1e12 * GRID_SHIFT:.0f} ps later",
                  file=sys.stderr)
            return simulate(index, inputs, base / f"chain{index}_rerun", shift=GRID_SHIFT) + (1,)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(attempt, i, inputs) for i, inputs in enumerate(chains)]
        done = [job.result() for job in jobs]
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    count = sum(map(len, chains))
    print(f"ngspice CPU: {cpu:.0f} s for {count} conversions, {cpu / count:.0f} s each")
    results = [d[0] for d in done]
    for i, chain in enumerate(results):
        if chain[0]["valid"]:
            raise RuntimeError(f"chain {i}: the settling conversion after enable was strobed valid")
        late = [c["input"] for c in chain[1:] if not c["valid"]]
        if late:
            raise RuntimeError(f"chain {i}: results of {late} were not strobed valid")
    return results, [d[1] for d in done], sum(d[2] for d in done)
