"""Block parameters of the real-number model from transistor runs of the blocks at one corner.

Each deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the blocks are the ones that signoff
judges at that corner. The loop path is taken from a transient of both integrators, the DAC and
the summer through two short conversions with decisions of the loop model; gain loss and lag from
an AC run of each integrator; noise from .noise; trip points and sampler gain from the trips deck.
"""
import fcntl
import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from giar import design, model, params, runner, waves

ROOT = runner.ROOT
BOLTZMANN = 1.380649e-23
T = design.T

# two conversions of CYCLES cycles after cycle 0; the first cycle 0 starts at FIRST
CYCLES = 12
FIRST = 3e-6
INPUTS = (0.15, -0.12)
# the macro's DAC flop and discharge enable follow the CLK fall by about this much
POL_DELAY = 0.5e-9
DEN_DELAY = 1.5e-9
SAMPLE_BEFORE = 2e-9

# integrator loss and lag come from the phase of the AC response at these frequencies
LOSS_FREQUENCY = 1e3
LAG_FREQUENCY = 1e6
# noise band of one conversion: below its rate the reset removes what the fit cannot
NOISE_BAND = (5e3, 50e3)


class CharacterizeError(RuntimeError):
    pass


FIXTURE = """
vdda vdda 0 pwl(0 0 200n {vdd})
vref vref_src 0 pwl(0 0 200n 0.5)
rref vref_src vref 5
cref vref 0 1n
vvcm vcm_src 0 pwl(0 0 200n 0.45)
rvcm vcm_src vcm 10
cvcm vcm 0 1n
ven en_src 0 pwl(0 0 250n 0 251n {vdd})
ren en_src en 1k
"""


def pwl(points):
    return "pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"


def run_deck(folder, name, text):
    """Runs one deck in its own folder and returns the 'name = value' figures it prints."""
    folder.mkdir(parents=True, exist_ok=True)
    runner.spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    log_text = (folder / f"{name}.log").read_text()
    if result.returncode != 0:
        raise CharacterizeError(f"{name}: ngspice exited with {result.returncode}, see {folder}/{name}.log")
    for sign in ("Timestep too small", "simulation(s) aborted", "Error"):
        if sign in log_text:
            raise CharacterizeError(f"{name}: '{sign}' in {folder}/{name}.log")
    figures = {}
    for match in re.finditer(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$", log_text, re.M):
        figures[match.group(1)] = float(match.group(2))
    return figures


def loop_decisions(corner):
    """Decisions of the loop model for the two conversions, v[0] first; a corner that the loop
    model does not know takes the typical loop, whose decisions keep the states as bounded."""
    loop = model.Loop(corner if corner in design.RC else "tt")
    return [loop.convert(u)[0][:CYCLES + 1] for u in INPUTS]


def transient_deck(header, netlist, decisions):
    """Both integrators, the DAC and the summer through two conversions, the DAC's decisions and
    discharge enable given by sources as the DAC flop would give them."""
    clk, rst, den, pol, inp, inn = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [], []
    edge = 0.1e-9
    for k, (u, v) in enumerate(zip(INPUTS, decisions)):
        start = FIRST + k * (CYCLES + 1) * T
        level = (design.VCM + u / 2, design.VCM - u / 2)
        if k == 0:
            inp += [(0.0, 0.0), (200e-9, level[0])]
            inn += [(0.0, 0.0), (200e-9, level[1])]
        else:
            inp += [(start, inp[-1][1]), (start + 10e-9, level[0])]
            inn += [(start, inn[-1][1]), (start + 10e-9, level[1])]
        rst += [(start + 8e-9, 0.0), (start + 8e-9 + edge, 1.0), (start + T / 2, 1.0), (start + T / 2 + edge, 0.0)]
        for n in range(CYCLES + 1):
            rise = start + n * T
            fall = rise + T / 2
            clk += [(rise, 0.0), (rise + 1e-9, 1.0), (fall, 1.0), (fall + 1e-9, 0.0)]
            den += [(rise + 0.3e-9, den[-1][1]), (rise + 0.3e-9 + edge, 0.0),
                    (fall + DEN_DELAY, 0.0), (fall + DEN_DELAY + edge, 1.0)]
            level_pol = 1.0 if v[n] > 0 else 0.0
            pol += [(fall + POL_DELAY, pol[-1][1]), (fall + POL_DELAY + edge, level_pol)]
    stop = FIRST + len(INPUTS) * (CYCLES + 1) * T + 10e-9

    return f"""giar characterization: loop path through two conversions
.include {header}
.include {netlist}
{FIXTURE}
vclk clk_src 0 {pwl(clk)}
vrst rst_src 0 {pwl(rst)}
vden den_src 0 {pwl(den)}
vpol pol_src 0 {pwl(pol)}
eclk clkv 0 clk_src 0 {{vdd}}
erst rstv 0 rst_src 0 {{vdd}}
eden denv 0 den_src 0 {{vdd}}
epol polv 0 pol_src 0 {{vdd}}
rclk clkv clk 200
rrst rstv rst 200
rden denv den 200
rpol polv pol 200
vinp inp_src 0 {pwl(inp)}
vinn inn_src 0 {pwl(inn)}
rinp inp_src inp 1k
rinn inn_src inn 1k

xint1 vdda 0 en vcm rst inp inn vgp vgn x1p x1n giar_int1
xint2 vdda 0 en vcm rst x1p x1n x2p x2n giar_int2
xdac vdda 0 vref clk den pol vgpd vgnd giar_dac
vsensep vgpd vgp 0
vsensen vgnd vgn 0
xcmp vdda 0 0 inp inn x1p x1n x2p x2n decision giar_cmp
xsmp vdda 0 0 vcm vmid x2p x2n rp rn giar_sampler
vmid vmid_src 0 0.25
rmid vmid_src vmid 1k
crp rp 0 100f
crn rn 0 100f

.options method=gear reltol=1e-4
.save v(clk) v(x1p) v(x1n) v(x2p) v(x2n) v(xdac.ca) v(xdac.cb) v(vgp) v(vgn) i(vsensep)
.tran 1n {stop:.10g} 0 5n uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_waves.txt v(clk) v(x1p) v(x1n) v(x2p) v(x2n) v(xdac.ca) v(xdac.cb) v(vgp) v(vgn) i(vsensep)
.endc
.end
"""


def loop_path(data, decisions, vdd):
    """in_gain, the whole-charge step of x1, the DAC's time constant and the charge centroid, and
    int2_gain, by least squares over every cycle of both conversions."""
    time = data["time"]
    x1 = -(data["v(x1p)"] - data["v(x1n)"])
    x2 = data["v(x2p)"] - data["v(x2n)"]
    cd = data["v(xdac.ca)"] - data["v(xdac.cb)"]
    rows1, rows2, targets1, targets2, left = [], [], [], [], []
    charges = []
    for k, (u, v) in enumerate(zip(INPUTS, decisions)):
        start = FIRST + k * (CYCLES + 1) * T
        rises = start + np.arange(1, CYCLES + 1) * T
        sample = rises - SAMPLE_BEFORE
        s1 = waves.at(time, x1, sample)
        s2 = waves.at(time, x2, sample)
        for n in range(1, CYCLES):
            # cycle n: from the rise of n to the rise of n + 1, discharge of v[n] in its low half;
            # the summer feeds x1 and x2 back into the input node through the source resistance
            window = (time >= rises[n - 1]) & (time <= rises[n])
            rows1.append([u * T, -v[n], 1.0, np.trapezoid(x1[window], time[window]),
                          np.trapezoid(x2[window], time[window])])
            targets1.append(s1[n] - s1[n - 1])
        for n in range(1, CYCLES):
            # a whole discharge leaves C_D at the virtual grounds' difference, vgn - vgp when
            # pol is high (plate b on vgp) and vgp - vgn when it is low
            fall = rises[n - 1] + T / 2
            end = rises[n] - 0.2e-9
            before = waves.at(time, cd, fall)
            grounds = waves.at(time, data["v(vgn)"] - data["v(vgp)"], end)
            after = waves.at(time, cd, end) - (grounds if v[n] > 0 else -grounds)
            left.append(abs(after / before))
            window = (time >= fall) & (time <= rises[n])
            charges.append(abs(np.trapezoid(data["i(vsensep)"][window], time[window])) / abs(before))
        for n in range(1, CYCLES):
            rows2.append([s1[n - 1] * T, -v[n], 1.0])
            targets2.append(s2[n] - s2[n - 1])
    solution1, *_ = np.linalg.lstsq(np.array(rows1), np.array(targets1), rcond=None)
    in_gain, step_delivered, offset1, feedback1, feedback2 = solution1
    residual1 = np.array(targets1) - np.array(rows1) @ solution1

    # x2 over a cycle integrates x1: its sample at the start, the input's ramp, and the DAC step
    # from its centroid to the cycle's end
    rows2 = np.array(rows2)
    targets2 = np.array(targets2)
    ramp = np.array([u * T * T / 2 * in_gain for u in INPUTS for _ in range(1, CYCLES)])
    rows2[:, 0] += ramp
    rows2[:, 1] *= step_delivered
    solution2, *_ = np.linalg.lstsq(rows2, targets2, rcond=None)
    int2_gain, weighted, offset2 = solution2
    centroid = T / 2 - weighted / int2_gain

    fraction_left = float(np.median(left))
    window = T / 2 - DEN_DELAY
    tau = window / np.log(1 / fraction_left) if 0 < fraction_left < 1 else float("nan")
    return {"in_gain": float(in_gain), "dac_step": float(step_delivered / (1 - fraction_left)),
            "dac_tau": float(tau), "centroid": float(centroid), "int2_gain": float(int2_gain),
            "fraction_left": fraction_left, "c_dac": float(np.median(charges)),
            "x1_fit_rms": float(np.sqrt(np.mean(residual1 ** 2))), "offset1": float(offset1),
            "feedback1": float(feedback1), "feedback2": float(feedback2),
            "offset2": float(offset2)}


def ac_deck(header, netlist):
    """Each integrator in the macro's loading, its virtual grounds held at VCM at dc by chokes:
    the response and the noise of integrator 1 from the input, of integrator 2 from x1.

    A choke from the output to the virtual ground would tie the input common mode to the output's,
    where OTA1 finds an operating point with both outputs at 1.1 V. The summer's x2 inputs sit at
    VCM, because an unloaded integrator 2 behind x1 swings thousands of volts in a linear AC run
    and its summer branch would drive the input node."""
    return f"""giar characterization: integrator response and noise
.include {header}
.include {netlist}
vdda vdda 0 {{vdd}}
vref vref 0 0.5
vvcm vcm 0 0.45
ven en 0 {{vdd}}
vrst rst 0 0

* inputs through their source resistors, driven differentially by one source
vd vd 0 dc 0 ac 1
einp inp_src vcm vd 0 0.5
einn inn_src vcm vd 0 -0.5
rinp inp_src inp 1k
rinn inn_src inn 1k
xint1 vdda 0 en vcm rst inp inn vgp vgn x1p x1n giar_int1
lc1p vgp vcm 1e12
lc1n vgn vcm 1e12
xdac vdda 0 vref 0 0 0 vgp vgn giar_dac
xint2l vdda 0 en vcm rst x1p x1n x2lp x2ln giar_int2
lc2lp vcm xint2l.vgp 1e12
lc2ln vcm xint2l.vgn 1e12
xcmp vdda 0 0 inp inn x1p x1n vcm vcm decision giar_cmp

* integrator 2 on its own, from x1 sources of an OTA's output impedance
vd2 vd2 0 dc 0 ac 1
ex1p x1dp vcm vd2 0 0.5
ex1n x1dn vcm vd2 0 -0.5
rx1p x1dp x1q 100
rx1n x1dn x1r 100
xint2 vdda 0 en vcm rst x1q x1r x2p x2n giar_int2
lc2p vcm xint2.vgp 1e12
lc2n vcm xint2.vgn 1e12
xcmp2 vdda 0 0 vcm vcm x1q x1r x2p x2n decision2 giar_cmp
xsmp vdda 0 0 vcm vmid x2p x2n rp rn giar_sampler
vmid vmid 0 0.25

* one rppd of the input resistor's size, for the check that the kit's poly resistors make noise
irsense 0 rtop dc 1u ac 1
xrcheck rtop 0 0 rppd w=1u l=419.6u

* one gmin step takes more than the default 50 iterations at slow, as in the loops bench
.options gmin=1e-15 itl1=500 itl2=500
.control
op
let r_check = v(rtop) / 1u
print r_check
ac lin 1 {LOSS_FREQUENCY} {LOSS_FREQUENCY}
let h1_loss = (v(x1p) - v(x1n)) / (v(inp) - v(inn))
let h2_loss = (v(x2p) - v(x2n)) / (v(x1q) - v(x1r))
print real(h1_loss) imag(h1_loss) real(h2_loss) imag(h2_loss)
ac lin 1 {LAG_FREQUENCY} {LAG_FREQUENCY}
let h1_lag = (v(x1p) - v(x1n)) / (v(inp) - v(inn))
let h2_lag = (v(x2p) - v(x2n)) / (v(x1q) - v(x1r))
print real(h1_lag) imag(h1_lag) real(h2_lag) imag(h2_lag)
noise v(x1p, x1n) vd lin 10 {NOISE_BAND[0]} {NOISE_BAND[1]}
setplot previous
let in1 = mean(inoise_spectrum ^ 2)
print in1
noise v(x2p, x2n) vd2 lin 10 {NOISE_BAND[0]} {NOISE_BAND[1]}
setplot previous
let in2 = mean(inoise_spectrum ^ 2)
print in2
noise v(rtop) irsense lin 3 {NOISE_BAND[0]} {NOISE_BAND[1]}
setplot previous
let check_noise = mean(onoise_spectrum ^ 2)
print check_noise
.endc
.end
"""


def parse_prints(log_text):
    """Values of ngspice 'print' lines (name = value), complex parts included."""
    values = {}
    for match in re.finditer(r"^([a-z0-9_()]+) = ([-+0-9.eE]+)(?:,\s*([-+0-9.eE]+))?\s*$", log_text, re.M):
        values[match.group(1)] = float(match.group(2))
    return values


def integrator_figures(h_loss, h_lag):
    """Gain, loss rate and output lag of an integrator from its response at two frequencies,
    H = gain / (j w + loss) / (1 + j w lag), in the model's sign."""
    w_loss = 2 * np.pi * LOSS_FREQUENCY
    inverse = 1 / h_loss
    gain = w_loss / inverse.imag
    loss = inverse.real * gain
    w_lag = 2 * np.pi * LAG_FREQUENCY
    ideal = gain / (1j * w_lag + loss)
    extra = ideal / h_lag - 1
    lag = extra.imag / w_lag
    return float(gain), float(loss), float(lag)


def trips_deck(header, netlist):
    text = (ROOT / "benches/trips.sp").read_text()
    title, body = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n.include {runner.STDCELLS}\n{body}"


def characterize(folder, header, netlist, corner, temp):
    """Runs the block decks in folder and returns (params, figures)."""
    folder = Path(folder)
    decisions = loop_decisions(corner)

    run_deck(folder / "loop", "loop", transient_deck(header, netlist, decisions))
    data = waves.read_wrdata(folder / "loop/loop_waves.txt")
    vdd = float(np.max(data["v(clk)"]))
    path = loop_path(data, decisions, vdd)

    run_deck(folder / "ac", "ac", ac_deck(header, netlist))
    log = parse_prints((folder / "ac/ac.log").read_text())
    try:
        h1_loss = -complex(log["real(h1_loss)"], log["imag(h1_loss)"])
        h2_loss = -complex(log["real(h2_loss)"], log["imag(h2_loss)"])
        h1_lag = -complex(log["real(h1_lag)"], log["imag(h1_lag)"])
        h2_lag = -complex(log["real(h2_lag)"], log["imag(h2_lag)"])
        noise1, noise2 = log["in1"], log["in2"]
        r_check, check_noise = log["r_check"], log["check_noise"]
    except KeyError as missing:
        raise CharacterizeError(f"ac: no {missing} in {folder}/ac/ac.log") from None
    ac_gain1, loss1, lag1 = integrator_figures(h1_loss, h1_lag)
    ac_gain2, loss2, lag2 = integrator_figures(h2_loss, h2_lag)

    kelvin = temp + 273.15
    resistor_ratio = check_noise / (4 * BOLTZMANN * kelvin * r_check)
    if not 0.8 < resistor_ratio < 1.25:
        raise CharacterizeError(f"an rppd of {r_check:.4g} ohm made {resistor_ratio:.3f} of its thermal noise")

    trips = run_deck(folder / "trips", "trips", trips_deck(header, netlist))
    try:
        gain = trips["sampler_gain"]
        trip_x2 = [trips[f"trip{k}_mv"] * 1e-3 for k in range(7)]
    except KeyError as missing:
        raise CharacterizeError(f"trips: no {missing} in {folder}/trips/trips.log") from None

    # noise: the first OTA's share of integrator 1's noise comes back at the input (1 + u_ref/vref)
    # times, because C_D returns the virtual ground's noise every cycle; .noise sees it once
    u_ref = path["dac_step"] / (path["in_gain"] * T)
    resistor_share = 4 * BOLTZMANN * kelvin * 2 * r_check * 1.0
    amplifier_share = max(noise1 - resistor_share, 0.0)
    noise_in = np.sqrt(resistor_share + amplifier_share * (1 + u_ref / design.VREF) ** 2)
    dac_ktc = np.sqrt(2 * BOLTZMANN * kelvin / path["c_dac"]) / design.VREF

    result = {
        "period": T,
        "in_gain": path["in_gain"],
        "dac_step": path["dac_step"],
        "dac_tau": path["dac_tau"],
        "dac_delay": max(path["centroid"] - path["dac_tau"] - lag1, 0.0),
        # the summer's feedback of x1 to the input node acts against the OTA's loss
        "leak1": loss1 - path["feedback1"],
        "lag1": max(lag1, 1e-12),
        "int2_gain": path["int2_gain"],
        "leak2": loss2,
        "lag2": max(lag2, 1e-12),
        "cmp_offset": 0.0,
        "sampler_gain": gain,
        "noise_in": float(noise_in),
        "noise_x1": float(np.sqrt(noise2)),
        "dac_ktc": float(dac_ktc),
    }
    result.update(summer_weights(folder, header, netlist))
    result.update({f"trip{k}": gain * trip_x2[k] for k in range(7)})
    figures = dict(path, ac_gain1=ac_gain1, ac_gain2=ac_gain2, noise_in1=float(np.sqrt(noise1)),
                   resistor_noise_ratio=float(resistor_ratio), r_check=r_check, u_ref=float(u_ref),
                   trip_err_mv=trips["trip_err_mv"] if "trip_err_mv" in trips else float("nan"))
    return result, figures


def summer_weights(folder, header, netlist):
    """Differential gains from the input, x1 and x2 to the comparator's summer nodes, at dc."""
    deck = f"""giar characterization: summer weights
.include {header}
.include {netlist}
vdda vdda 0 {{vdd}}
vvcm vcm 0 0.45
vstep step 0 0.46
xcmp0 vdda 0 0 vcm vcm vcm vcm vcm vcm out0 giar_cmp
xcmpb vdda 0 0 step vcm vcm vcm vcm vcm outb giar_cmp
xcmpa1 vdda 0 0 vcm vcm vcm step vcm vcm outa1 giar_cmp
xcmpa2 vdda 0 0 vcm vcm vcm vcm step vcm outa2 giar_cmp
.control
op
let y0 = v(xcmp0.yp) - v(xcmp0.yn)
let weight_b = (v(xcmpb.yp) - v(xcmpb.yn) - y0) / 0.01
let weight_a1 = (v(xcmpa1.yp) - v(xcmpa1.yn) - y0) / 0.01
let weight_a2 = (v(xcmpa2.yp) - v(xcmpa2.yn) - y0) / 0.01
echo "weight_b = $&weight_b"
echo "weight_a1 = $&weight_a1"
echo "weight_a2 = $&weight_a2"
.endc
.end
"""
    figures = run_deck(Path(folder) / "summer", "summer", deck)
    try:
        # a step on x1n is a step of the model's x1, the negative of the node difference
        return {"b": figures["weight_b"], "a1": figures["weight_a1"], "a2": figures["weight_a2"]}
    except KeyError as missing:
        raise CharacterizeError(f"summer: no {missing} printed") from None


# block runs at one corner, shared by the benches that need them (model, convert, model_long)
SHARED = ROOT / "build/blocks"
SOURCES = ["circuits/*.sp", "benches/*.sp", "rtl/*.sv", "giar/*.py"]


def block_key(header, netlist, corner, temp):
    """Digest of everything the block runs depend on: the corner, the header and netlist that
    signoff wrote (comment lines left out, since they name the bench), and the project's sources."""
    digest = hashlib.sha256(f"{corner} {temp}\n".encode())
    for path in (header, netlist):
        for line in Path(path).read_text().splitlines():
            if not line.startswith("*"):
                digest.update(line.encode() + b"\n")
    for pattern in SOURCES:
        for path in sorted(ROOT.glob(pattern)):
            digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:24]


def shared(folder, header, netlist, corner, temp):
    """characterize() once for every bench at the same corner and sources: the first bench runs
    the decks under SHARED while the others wait on its lock, then read its result."""
    runs = SHARED / block_key(header, netlist, corner, temp)
    SHARED.mkdir(parents=True, exist_ok=True)
    saved = runs / "blocks.json"
    with open(runs.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if saved.exists():
            data = json.loads(saved.read_text())
            how = "read"
        else:
            result, figures = characterize(runs, header, netlist, corner, temp)
            runs.mkdir(parents=True, exist_ok=True)
            data = {"params": {k: float(v) for k, v in result.items()},
                    "figures": {k: float(v) for k, v in figures.items()}}
            saved.write_text(json.dumps(data, indent=1))
            how = "ran"
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "shared.txt").write_text(f"block runs {how} in {runs}\n")
    print(f"block runs {how} in {runs}")
    return data["params"], data["figures"]


def from_environment(folder):
    """The block runs at signoff's corner, shared between benches."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise CharacterizeError(f"{missing} is not set: run under signoff") from None
    return shared(folder, header, netlist, corner, temp)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/characterize"))
    result, figures = from_environment(folder / "blocks")
    params.write(folder / "model_params.txt", result)
    for name in params.NAMES:
        print(f"{name} = {result[name]:.6g}")
    for name, value in figures.items():
        print(f"block_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
