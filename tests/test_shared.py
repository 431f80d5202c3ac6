import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import shared  # noqa: E402

POINT = {"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25.0, "rscale": 1.0, "vinppd": 0.24, "signoff": True}
HEADER = "* tt\n.include models.pm\n.temp 25\n.param vdd=0.7\n.param rscale=1.0\n.param vinppd=0.24\n"


@pytest.fixture
def project(tmp_path, monkeypatch):
    root = tmp_path / "project"
    for folder, name in (("analog", "vga.sp"), ("benches", "lane.py"), ("rtl", "rx_seq.sv"), ("tb", "rx_bus.svh")):
        (root / folder).mkdir(parents=True)
        (root / folder / name).write_text(f"{name} text\n")
    (root / "channel").mkdir()
    (root / "channel" / "package.sp").write_text("package\n")
    monkeypatch.setattr(shared, "ROOT", root)
    monkeypatch.setattr(shared, "FOLDER", root / "build" / "shared")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(HEADER)
    netlist.write_text("* The cells of bench lane\n.subckt vga a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return root, header, netlist


def test_the_key_ignores_the_unused_parameter_and_comments(project):
    _, header, netlist = project
    first = shared.key("characterisation", POINT, ("vinppd",))
    header.write_text(HEADER.replace("vinppd=0.24", "vinppd=0.12"))
    netlist.write_text(netlist.read_text().replace("bench lane", "bench model"))
    assert shared.key("characterisation", POINT | {"vinppd": 0.12}, ("vinppd",)) == first
    assert shared.key("characterisation", POINT | {"vinppd": 0.12}) != first


@pytest.mark.parametrize("change", ["point", "header", "netlist", "analog", "rtl", "tb", "channel", "kind"])
def test_the_key_follows_everything_that_the_result_reads(project, change):
    root, header, netlist = project
    first = shared.key("characterisation", POINT, ("vinppd",))
    point, kind = POINT, "characterisation"
    if change == "point":
        point = POINT | {"rscale": 1.2}
    elif change == "header":
        header.write_text(HEADER.replace(".temp 25", ".temp 105"))
    elif change == "netlist":
        netlist.write_text(netlist.read_text().replace("a b", "a c"))
    elif change == "kind":
        kind = "boost"
    else:
        path = next((root / change).iterdir())
        path.write_text(path.read_text() + "x\n")
    assert shared.key(kind, point, ("vinppd",)) != first


def test_a_result_is_made_once_and_read_back_by_every_run(project):
    calls = []

    def make():
        calls.append(1)
        return {"gain": [1.5, 2.0], 3: "three"}

    first, made_first = shared.once("characterisation", POINT, make, ("vinppd",))
    second, made_second = shared.once("characterisation", POINT | {"vinppd": 0.12}, make, ("vinppd",))
    assert calls == [1] and made_first and not made_second
    assert first == second == {"gain": [1.5, 2.0], "3": "three"}


def test_a_failed_make_leaves_nothing_behind(project):
    def broken():
        raise RuntimeError("the ac run failed")

    with pytest.raises(RuntimeError):
        shared.once("characterisation", POINT, broken)
    result, made = shared.once("characterisation", POINT, lambda: {"ok": 1})
    assert made and result == {"ok": 1}


def test_a_garbled_result_fails(project):
    root, _, _ = project
    shared.once("characterisation", POINT, lambda: {"ok": 1})
    path = next((root / "build" / "shared").glob("*.json"))
    path.write_text('{"ok": ')
    with pytest.raises(shared.SharedError, match="not JSON"):
        shared.once("characterisation", POINT, lambda: {"ok": 2})


def test_a_missing_header_fails(project, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "gone.spice"))
    with pytest.raises(shared.SharedError, match="SIGNOFF_HEADER"):
        shared.key("characterisation", POINT)


def test_several_makes_first_the_part_that_no_other_run_holds(project):
    import fcntl

    order = []
    name = f"front_end-{shared.key('front_end', POINT)}"
    (shared.FOLDER).mkdir(parents=True, exist_ok=True)
    held = open(shared.FOLDER / f"{name}.lock", "w")
    fcntl.flock(held, fcntl.LOCK_EX)

    def slicer():
        order.append("slicer")
        held.close()
        return {"zero_v": 0.001}

    def front():
        order.append("front_end")
        return {"pulse_v": [0.1, 0.4]}

    results, made = shared.several(POINT, {"front_end": (front, ()), "slicer": (slicer, ("lossdb",))})
    assert order == ["slicer", "front_end"]
    assert results == {"front_end": {"pulse_v": [0.1, 0.4]}, "slicer": {"zero_v": 0.001}}
    assert made == {"front_end": True, "slicer": True}


def test_several_reads_back_what_another_run_made(project):
    parts = {"front_end": (lambda: {"pulse_v": [0.2]}, ("vinppd",)), "slicer": (lambda: {"zero_v": 0.0}, ("vinppd",))}
    shared.several(POINT, parts)
    results, made = shared.several(POINT | {"vinppd": 0.12}, {kind: (lambda: {"other": 1}, unused)
                                                            for kind, (_, unused) in parts.items()})
    assert made == {"front_end": False, "slicer": False} and results["front_end"] == {"pulse_v": [0.2]}
