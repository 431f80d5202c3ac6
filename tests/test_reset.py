import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import reset  # noqa: E402

CASES = ROOT / "tests" / "cases"
GOOD = "unknown bits after release = 0\nunknown bits four clocks later = 0\nreset test done\n"


def test_clean_module_counts_zero(tmp_path):
    assert reset.run([CASES / "reset_clean_logic.sv"], tmp_path) == 0


def test_unknown_outputs_counted_exactly(tmp_path):
    # one toggle without reset on data_o and four undriven bits at address 5, seen in both rounds
    assert reset.run([CASES / "reset_x_logic.sv"], tmp_path) == 10


def test_project_rtl_counts_zero(tmp_path):
    assert reset.run(sorted((ROOT / "rtl").glob("*.sv")), tmp_path) == 0


def test_counts_of_both_rounds_are_summed():
    assert reset.unknowns(GOOD.replace("release = 0", "release = 3").replace("later = 0", "later = 5")) == 8
    assert reset.unknowns(GOOD.replace("later = 0", "later = 7")) == 7


@pytest.mark.parametrize("text", [
    "",
    "garbage\n",
    GOOD.replace("reset test done\n", ""),
    GOOD.replace("unknown bits four clocks later = 0\n", ""),
    GOOD.replace("release = 0", "release = x"),
    GOOD + "unknown bits after release = 0\n",
])
def test_garbled_output_fails(text):
    with pytest.raises(ValueError):
        reset.unknowns(text)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(reset.shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError):
        reset.run([CASES / "reset_clean_logic.sv"], tmp_path)
    monkeypatch.setattr(reset, "ROOT", tmp_path)
    assert reset.main() == 1


def test_missing_or_broken_source_fails(tmp_path):
    with pytest.raises(RuntimeError):
        reset.run([tmp_path / "none.sv"], tmp_path)
    broken = tmp_path / "broken.sv"
    broken.write_text("module rx_logic (input logic clk_i;\nendmodule\n")
    with pytest.raises(RuntimeError):
        reset.run([broken], tmp_path)


def test_main_prints_the_figure(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset.main() == 0
    assert capsys.readouterr().out.splitlines() == ["reset_unknowns = 0"]
