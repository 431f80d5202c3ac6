import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ngspice  # noqa: E402

CORNER_SCRIPTS = ["lane.py", "characterise.py", "channel.py", "slicer.py", "vga.py", "ctle.py", "vga_ctle.py",
                  "ldo.py"]


def run(script, *args, env=None):
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script), *args], capture_output=True, text=True,
                          env=clean | (env or {}), cwd=ROOT, timeout=60)
    return done.returncode, done.stderr.strip().splitlines(), done.stdout


def refused(script, *args, word, env=None, tmp=None):
    code, errors, output = run(script, *args, "--dir", str(tmp), env=env)
    assert code != 0
    assert len(errors) == 1 and word in errors[0]
    assert not tmp.exists() or not any(tmp.rglob("*.sp"))
    assert "=" not in output


@pytest.mark.parametrize("script", CORNER_SCRIPTS)
def test_an_unknown_corner_is_refused(script, tmp_path):
    refused(script, "--corner", "nokit", word="nokit", tmp=tmp_path / "run")


@pytest.mark.parametrize("swing", ["0", "-0.12"])
def test_a_swing_of_zero_or_below_is_refused(swing, tmp_path):
    refused("lane.py", "--vinppd", swing, word="vinppd", tmp=tmp_path / "run")
    refused("lane.py", "--bench", "model", "--vinppd", swing, word="vinppd", tmp=tmp_path / "run")


@pytest.mark.parametrize("script", ["lane.py", "channel.py"])
@pytest.mark.parametrize("loss", ["30", "1", "-2"])
def test_a_loss_far_outside_the_fitted_lengths_is_refused(script, loss, tmp_path):
    refused(script, "--lossdb", loss, word="lossdb", tmp=tmp_path / "run")


@pytest.mark.parametrize("scale", ["0", "-1"])
def test_a_wire_scale_of_zero_or_below_is_refused(scale, tmp_path):
    refused("lane.py", "--wscale", scale, word="wscale", tmp=tmp_path / "run")


def test_a_bad_swing_from_signoff_is_refused(tmp_path):
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25",
           "SIGNOFF_RSCALE": "1", "SIGNOFF_CSCALE": "1", "SIGNOFF_WSCALE": "1", "SIGNOFF_LOSSDB": "7",
           "SIGNOFF_VINPPD": "0"}
    refused("lane.py", word="vinppd", env=env, tmp=tmp_path / "run")
    env |= {"SIGNOFF_VINPPD": "0.24", "SIGNOFF_WSCALE": "0"}
    refused("lane.py", word="wscale", env=env, tmp=tmp_path / "run")
    del env["SIGNOFF_LOSSDB"]
    refused("lane.py", word="garbled", env=env, tmp=tmp_path / "run")


def test_the_corners_of_the_limits_pass_and_the_loss_range_holds_both_stretch_losses():
    for name in ngspice.corners():
        assert ngspice.corner(name)["name"] == name
    low, high = ngspice.LOSS_RANGE_DB
    assert low <= 7.0 and 9.0 <= high
    assert ngspice.corner("tt", lossdb=9.0, wscale=2.0, vinppd=0.12)["lossdb"] == 9.0
    with pytest.raises(ngspice.InputError):
        ngspice.corner("tt", lossdb=high + 0.5)


AT_SCRIPTS = ["vga.py", "ldo.py", "ctle.py", "vga_ctle.py", "slicer.py", "lane.py"]


@pytest.mark.parametrize("script", AT_SCRIPTS)
@pytest.mark.parametrize("at, word", [("vdd", "key=value"), ("rscale=0.8,cscale", "key=value"),
                                      ("vddr=0.7", "vddr"), ("vdd=low", "low"), ("temp=nan", "nan"),
                                      ("rscale=0", "rscale")])
def test_a_bad_change_of_the_corner_is_refused(script, at, word, tmp_path):
    refused(script, "--corner", "ss_hot", "--at", at, word=word, tmp=tmp_path / "run")


def test_changes_of_the_corner_are_read_and_applied():
    assert ngspice.changes(None) == {}
    assert ngspice.changes("rscale=0.8, cscale=0.8") == {"rscale": 0.8, "cscale": 0.8}
    point = ngspice.corner("ss_hot", **ngspice.changes("vdd=0.735,temp=-40"))
    assert (point["process"], point["vdd"], point["temp"], point["rscale"]) == ("ss", 0.735, -40.0, 1.2)
    for bad in ("", "vdd=0.7,", "vdd=0.7,vdd=0.8", "wscale=inf", "vdd:0.7"):
        with pytest.raises(ngspice.InputError):
            ngspice.changes(bad)


def test_a_crossing_is_not_a_locked_corner():
    for name in ngspice.corners():
        assert ngspice.locked(ngspice.corner(name))
    assert not ngspice.locked(ngspice.corner("ff_hot", vdd=0.665))
    assert not ngspice.locked(ngspice.corner("ss_cold", rscale=0.8, cscale=0.8))
    assert not ngspice.locked(ngspice.corner("tt", lossdb=9.0))
    assert not ngspice.locked(ngspice.corner("tt") | {"name": "nokit"})


def test_the_ldo_reference_is_read_from_its_probe():
    assert ngspice.ldo_reference_ua("ldo_reference_ua = 4.25e+00\nvref = 0.48\n") == pytest.approx(4.25)
    for text in ("vref = 0.48\n", "ldo_reference_ua = \n"):
        with pytest.raises(ngspice.SimulationError):
            ngspice.ldo_reference_ua(text)


def test_a_failed_run_runs_again_in_its_fallback_form(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name, tran_end=None):
        decks.append(deck)
        (folder / f"{name}.log").write_text(deck)
        if deck == "first" or deck == "broken":
            raise ngspice.SimulationError("timestep too small")
        return "done"

    monkeypatch.setattr(ngspice, "run", run)
    assert ngspice.run_again("good", "second", tmp_path, "deck") == ("done", False) and decks == ["good"]
    assert ngspice.run_again("first", "second", tmp_path, "deck") == ("done", True)
    assert (tmp_path / "deck_first.log").read_text() == "first" and (tmp_path / "deck.log").read_text() == "second"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_again("first", "broken", tmp_path, "deck")
