import csv
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sweep  # noqa: E402
import ngspice  # noqa: E402


def row(figure, **bounds):
    return {"name": figure.replace(".", "_"), "figure": figure} | bounds


# figures

def test_figures_are_read_and_notes_and_seed_lines_are_not():
    text = ("range_db = 8.35\nseed 1201: untrimmed 3.1 mV, code 2, trimmed 0.4 mV\nnote: mismatch runs skipped\n"
            "Step_Min_dB = -0.46\nbw_min_ghz = 2e1\n")
    assert sweep.figures(text) == {"range_db": 8.35, "step_min_db": -0.46, "bw_min_ghz": 20.0}


@pytest.mark.parametrize("line", ["range_db = 8.3x5", "range_db = ", "range_db = 8.35 dB"])
def test_a_garbled_figure_line_is_refused(line):
    with pytest.raises(ValueError, match="garbled"):
        sweep.figures(f"step_min_db = 0.46\n{line}\n")


# verdict

@pytest.mark.parametrize("value, low, high, expected", [
    (8.35, 7.5, None, "pass"), (7.4, 7.5, None, "fail"), (7.5, 7.5, None, "pass"),
    (0.65, None, 0.7, "pass"), (0.71, None, 0.7, "fail"), (0.7, None, 0.7, "pass"),
    (7.0, 6.9, 7.1, "pass"), (6.8, 6.9, 7.1, "fail"), (7.2, 6.9, 7.1, "fail"), (6.9, 6.9, 7.1, "pass"),
    (-8.35, 7.5, None, "fail"), (-0.65, None, 0.7, "pass"), (1.4, None, 0.7, "fail")])
def test_verdict_against_min_and_max(value, low, high, expected):
    assert sweep.verdict(value, low, high) == expected


def test_a_missing_or_unreal_figure_fails_and_a_figure_without_a_row_is_printed_only():
    assert sweep.verdict(None, 45, None) == "missing"
    assert "missing" in sweep.FAILING
    assert sweep.verdict(math.nan, 45, None) == "fail"
    assert sweep.verdict(math.inf, None, 10) == "fail"
    assert sweep.verdict(3.0, None, None) == "no row"


# limits

def test_the_tighter_of_two_rows_holds_in_either_order():
    first = row("vga.range_db", min=7.5, max=12)
    second = row("vga.range_db", min=8.0, max=11)
    for rows in ([first, second], [second, first]):
        assert sweep.limits(rows, "vga", "ss_hot", {}) == {"range_db": (8.0, 11.0)}
    low_only, high_only = row("vga.range_db", min=7.5), row("vga.range_db", max=11)
    for rows in ([low_only, high_only], [high_only, low_only]):
        assert sweep.limits(rows, "vga", "ss_hot", {}) == {"range_db": (7.5, 11.0)}


def test_rows_of_other_benches_corners_and_inputs_do_not_judge():
    rows = [row("vga.range_db", min=7.5), row("vga_ctle.spacing_ratio", min=0.92),
            row("vga.bw_min_ghz", min=6, corners=["tt"]), row("vga.idd_ua", max=300, corners=["ss_hot", "tt"]),
            row("vga.step_min_db", min=0.3, at={"vinppd": [0.12, 0.24]}),
            row("vga.step_max_db", max=0.7, at={"vdd": 0.735})]
    assert sweep.limits(rows, "vga", "ss_hot", {"vdd": 0.735}) == {
        "range_db": (7.5, None), "idd_ua": (None, 300.0), "step_max_db": (None, 0.7)}
    assert sweep.limits(rows, "vga", "ff_hot", {"rscale": 1.2}) == {"range_db": (7.5, None)}


@pytest.mark.parametrize("bad", [{"figure": "range_db", "min": 7.5}, {"figure": "vga.range_db"},
                                 {"figure": "vga.range_db", "min": "7.5"}, {"figure": "vga.range_db", "max": math.nan},
                                 {"min": 7.5}])
def test_a_garbled_row_is_refused(bad):
    with pytest.raises(sweep.RuleError):
        sweep.limits([bad], "vga", "ss_hot", {})


def test_both_files_give_rows_and_the_rows_of_the_block_benches_are_known():
    rows = sweep.rows()
    assert sweep.limits(rows, "vga", "ss_hot", {"vdd": 0.735})["range_db"] == (7.5, None)
    assert sweep.limits(rows, "ldo", "ff_cold", {"vdd": 0.665}) == {"phase_margin_deg": (45.0, None)}
    # a project row
    assert sweep.limits(rows, "ctle", "ff_hot", {"rscale": 1.2, "cscale": 1.2}) == {"boost_4ghz_db": (9.0, None)}
    assert sweep.limits(rows, "slicer", "ss_cold", {})["offset_trimmed_mv"] == (None, 10.0)


def test_a_missing_rules_file_is_refused(tmp_path):
    with pytest.raises(OSError):
        sweep.rows([tmp_path / "nothing.toml"])
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "models"\n')
    with pytest.raises(sweep.RuleError):
        sweep.rows([empty])


# judge

BOUNDS = {"range_db": (7.5, None), "step_max_db": (None, 0.7), "bw_min_ghz": (6.0, None)}


def test_a_run_is_judged_figure_by_figure_and_a_missing_figure_fails():
    lines = sweep.judge("ss_hot_vdd0.735", "vga", 0, "range_db = 7.4\nstep_max_db = 0.7\nidd_ua = 250\n", "",
                          BOUNDS)
    verdicts = {line["figure"]: line["verdict"] for line in lines}
    assert verdicts == {"range_db": "fail", "step_max_db": "pass", "idd_ua": "no row", "bw_min_ghz": "missing"}
    missing = next(line for line in lines if line["figure"] == "bw_min_ghz")
    assert missing["value"] == "" and missing["min"] == "6" and missing["max"] == ""
    assert all(line["case"] == "ss_hot_vdd0.735" and line["bench"] == "vga" for line in lines)


def test_a_failed_or_garbled_run_is_one_line_with_its_last_error():
    lines = sweep.judge("c", "ldo", 1, "range_db = 8\n", "warning\nldo bench failed: vddr left 0.3 to 0.65 V\n\n",
                          BOUNDS)
    assert lines == [{"case": "c", "bench": "ldo", "figure": "", "value": "ldo bench failed: vddr left 0.3 to 0.65 V",
                      "min": "", "max": "", "verdict": "run failed"}]
    assert sweep.judge("c", "ldo", -9, "", "", BOUNDS)[0]["value"] == "exit status -9"
    garbled = sweep.judge("c", "vga", 0, "range_db = 8.x\n", "", BOUNDS)
    assert len(garbled) == 1 and garbled[0]["verdict"] == "run failed" and "garbled" in garbled[0]["value"]
    assert "run failed" in sweep.FAILING


def test_the_results_file_opens_with_its_origin(tmp_path):
    path = tmp_path / "runs" / "crossed.csv"
    sweep.write(sweep.judge("c", "vga", 0, "range_db = 8\n", "", BOUNDS), path, "crossed")
    text = path.read_text().splitlines()
    assert text[0].startswith("#") and "benches/sweep.py crossed" in text[0] and "make crossed" in text[0]
    table = list(csv.DictReader(text[1:]))
    assert tuple(table[0]) == sweep.COLUMNS
    assert [(line["figure"], line["verdict"]) for line in table] == [
        ("range_db", "pass"), ("step_max_db", "missing"), ("bw_min_ghz", "missing")]


# crossings

def test_the_eight_crossings_move_a_locked_corner_to_the_other_end():
    assert len(sweep.CROSSINGS) == 8 and len({case for case, _, _ in sweep.CROSSINGS}) == 8
    for case, corner, changes in sweep.CROSSINGS:
        point = ngspice.corner(corner, **ngspice.changes(sweep.at_text(changes)))
        base = ngspice.corner(corner)
        assert point["process"] == base["process"] and point["temp"] == base["temp"]
        for key, value in changes.items():
            assert point[key] == value and point[key] != base[key]
            other = ngspice.corner(corner.replace(base["process"], {"ss": "ff", "ff": "ss"}[base["process"]]))
            assert value == other[key], case
    assert sweep.WORKERS <= 3 and sweep.TIMEOUT_S >= 600
    assert "channel" not in sweep.SWEEPS["crossed"]["benches"]


def test_the_wire_sweep_doubles_the_wires_of_every_locked_corner_and_runs_the_lane():
    wires = sweep.SWEEPS["wires"]
    assert [corner for _, corner, _ in wires["cases"]] == list(ngspice.corners())
    assert all(changes == {"wscale": 2.0} for _, _, changes in wires["cases"])
    assert "lane" in wires["benches"] and set(sweep.BLOCKS) <= set(wires["benches"])
    rows = sweep.rows()
    assert sweep.limits(rows, "lane", "ss_hot", {"wscale": 2.0})["eye_height_mv"] == (40.0, None)
    assert "eye_height_mv" in sweep.limits(rows, "lane", "ss_hot", {})


def test_the_stretch_sweep_runs_both_stretch_lanes_at_every_locked_corner():
    stretch = sweep.SWEEPS["stretch"]
    assert stretch["benches"] == ("lane",)
    cases = {(corner, tuple(changes.items())) for _, corner, changes in stretch["cases"]}
    assert cases == {(corner, (change,)) for corner in ngspice.corners() for change in (("lossdb", 9.0), ("wscale", 2.0))}
    rows = sweep.rows()
    for corner in ngspice.corners():
        assert sweep.limits(rows, "lane", corner, {"lossdb": 9.0})["errors"] == (None, 0.0)
        assert sweep.limits(rows, "lane", corner, {"wscale": 2.0})["eye_height_mv"] == (40.0, None)


def test_a_bad_sweep_or_worker_count_is_refused(capsys):
    with pytest.raises(SystemExit):
        sweep.main(["nothing"])
    with pytest.raises(SystemExit):
        sweep.main(["wires", "--workers", "0"])
