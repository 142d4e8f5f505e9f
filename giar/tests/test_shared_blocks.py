import threading

from giar import characterize


def write(path, text):
    path.write_text(text)
    return str(path)


def test_key_ignores_comments_and_follows_devices(tmp_path):
    header = write(tmp_path / "header.spice", "* tt\n.temp 27\n")
    one = write(tmp_path / "one.spice", "* The cells of bench model\nr1 a b 1k\n")
    two = write(tmp_path / "two.spice", "* The cells of bench convert\nr1 a b 1k\n")
    other = write(tmp_path / "other.spice", "* The cells of bench convert\nr1 a b 2k\n")
    key = characterize.block_key(header, one, "tt", 27.0)
    assert characterize.block_key(header, two, "tt", 27.0) == key
    assert characterize.block_key(header, other, "tt", 27.0) != key
    assert characterize.block_key(header, one, "slow", -40.0) != key


def test_benches_at_one_corner_share_one_run(tmp_path, monkeypatch):
    calls = []

    def fake(folder, header, netlist, corner, temp):
        calls.append(folder)
        return {"in_gain": 1.0}, {"trip_err_mv": 2.0}

    monkeypatch.setattr(characterize, "SHARED", tmp_path / "shared")
    monkeypatch.setattr(characterize, "characterize", fake)
    header = write(tmp_path / "header.spice", ".temp 27\n")
    netlist = write(tmp_path / "cells.spice", "r1 a b 1k\n")
    results = []

    def bench(name):
        results.append(characterize.shared(tmp_path / name, header, netlist, "tt", 27.0))

    threads = [threading.Thread(target=bench, args=(name,)) for name in ("model", "convert")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    assert results == [({"in_gain": 1.0}, {"trip_err_mv": 2.0})] * 2
    notes = sorted((tmp_path / name / "shared.txt").read_text().split()[2] for name in ("model", "convert"))
    assert notes == ["ran", "read"]
