"""The loops and offset benches carry copies of block devices; the copies must stay the blocks'."""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]


def devices(path, subckt):
    """Instance name -> (model, parameters) of one subcircuit, or of the top level for None,
    continuation lines joined."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found, inside = {}, subckt is None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = subckt is None
        elif inside and words[0][0].lower() == "x":
            plain = [w for w in words[1:] if "=" not in w]
            parameters = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            found[words[0].lower()] = (plain[-1], parameters)
    if not found:
        raise ValueError(f"{path}: no devices in {subckt or 'the top level'}")
    return found


LOOPS = ROOT / "benches/loops.sp"
OFFSET = ROOT / "benches/offset.sp"
BLOCK = {name: ROOT / f"circuits/{name}.sp" for name in
         ("giar_int1", "giar_int2", "giar_cmp")}


@pytest.mark.parametrize("bench_subckt, block", [("int1cut", "giar_int1"), ("int2cut", "giar_int2")])
def test_loops_bench_integrators_copy_every_device(bench_subckt, block):
    """The OTA is held to the block by its own test, since its pins differ."""
    copies = devices(LOOPS, bench_subckt)
    originals = devices(BLOCK[block], block)
    for name, device in originals.items():
        if name != "xota":
            assert copies.get(name) == device, f"{bench_subckt}.{name} differs from {block}.{name}"


def test_offset_bench_summer_copies_match_the_comparator():
    copies = devices(OFFSET, None)
    originals = devices(BLOCK["giar_cmp"], "giar_cmp")
    for name in ["xsumpu", "xsumnu", "xsumpx1", "xsumnx1", "xsumpx2", "xsumnx2"]:
        assert copies[name] == originals[name], f"offset bench {name} differs from giar_cmp.{name}"


@pytest.mark.parametrize("bench_subckt, block", [("int1cut", "giar_int1"), ("int2cut", "giar_int2")])
def test_loops_bench_otas_match_the_integrators(bench_subckt, block):
    assert devices(LOOPS, bench_subckt)["xota"] == devices(BLOCK[block], block)["xota"]


def test_a_changed_copy_is_seen(tmp_path):
    changed = tmp_path / "loops.sp"
    changed.write_text(LOOPS.read_text().replace("xc2p x2p vgp cap_cmim w=51.58u l=51.58u",
                                                 "xc2p x2p vgp cap_cmim w=51.0u l=51.58u"))
    assert devices(changed, "int2cut")["xc2p"] != devices(BLOCK["giar_int2"], "giar_int2")["xc2p"]


def test_a_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        devices(LOOPS, "int3cut")


def test_ota1_copies_carry_the_integrators_sizes():
    """The loops and start benches instantiate OTA1 on its own; its parameters must be giar_int1's."""
    ota1 = devices(BLOCK["giar_int1"], "giar_int1")["xota"][1]
    assert devices(LOOPS, "int1cut")["xota"][1] == ota1
    start = {}
    for line in (ROOT / "benches/start.sp").read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0] == "xo1":
            start = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    assert start == ota1


def test_noise_check_resistor_is_the_input_resistor(tmp_path):
    """The ac deck's rppd stands in for R_in in the noise estimate, so it must keep xrip's size."""
    from giar import characterize

    deck = tmp_path / "ac.sp"
    deck.write_text(characterize.ac_deck("header.spice", "cells.spice"))
    check = devices(deck, None)["xrcheck"]
    assert check == devices(BLOCK["giar_int1"], "giar_int1")["xrip"]
