import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402
import sensitivity  # noqa: E402

SWINGS = sensitivity.grid(40, 240, 5)


class Falling:
    """A Gaussian-tail estimate that meets 1e-12 from edge mVppd up, recording every swing asked for."""

    def __init__(self, edge):
        self.edge = edge
        self.asked = []

    def __call__(self, swing):
        self.asked.append(swing)
        return 1e-12 * 10 ** ((self.edge - swing) / 10)


def table(values, default):
    asked = []

    def estimate(swing):
        asked.append(swing)
        return values.get(swing, default)

    return estimate, asked


# grid

def test_the_grid_runs_from_40_to_240_in_5_mv():
    assert SWINGS[0] == 40 and SWINGS[-1] == 240 and len(SWINGS) == 41 and 120 in SWINGS
    assert sensitivity.grid(*sensitivity.SWINGS_MV) == SWINGS


@pytest.mark.parametrize("low, high, step", [(40, 240, 7), (240, 40, 5), (0, 240, 5), (40, 240, 0), (40.0, 240, 5)])
def test_a_garbled_grid_is_refused(low, high, step):
    with pytest.raises(sensitivity.SearchError):
        sensitivity.grid(low, high, step)


# known answers

@pytest.mark.parametrize("edge", [40, 45, 75, 115, 120, 125, 165, 235, 240])
def test_a_falling_estimate_gives_its_edge(edge):
    estimate = Falling(edge)
    outcome = sensitivity.search(estimate, SWINGS)
    assert outcome["status"] == "found"
    assert outcome["sensitivity"] == edge
    assert estimate.asked[0] == 120
    assert len(estimate.asked) <= sensitivity.RUNS
    assert len(set(estimate.asked)) == len(estimate.asked)


def test_from_below_120_the_search_goes_down_and_from_above_it_goes_up():
    low, high = Falling(85), Falling(185)
    assert sensitivity.search(low, SWINGS)["sensitivity"] == 85
    assert sensitivity.search(high, SWINGS)["sensitivity"] == 185
    assert low.asked[:2] == [120, 40] and all(swing < 120 for swing in low.asked[1:])
    assert high.asked[:2] == [120, 240] and all(swing > 120 for swing in high.asked[1:])
    assert 80 in low.asked and 180 in high.asked


def test_the_edge_is_exact_to_one_step():
    # 1.01e-12 at the swing below must fail, 1e-12 itself meets
    estimate, _ = table({swing: 1e-12 for swing in range(150, 245, 5)} | {145: 1.01e-12}, 1e-3)
    assert sensitivity.search(estimate, SWINGS)["sensitivity"] == 150


def test_runs_are_kept_in_order_with_their_estimates():
    estimate = Falling(100)
    outcome = sensitivity.search(estimate, SWINGS)
    assert list(outcome["runs"]) == estimate.asked
    assert outcome["runs"][120] == pytest.approx(1e-14)
    assert outcome["runs"][95] == pytest.approx(10 ** -11.5)


def test_a_search_that_meets_at_the_lowest_swing_stops_there():
    estimate = Falling(20)
    outcome = sensitivity.search(estimate, SWINGS)
    assert outcome == {"status": "found", "sensitivity": 40, "runs": {120: pytest.approx(1e-22),
                                                                       40: pytest.approx(1e-14)}}


def test_a_start_at_the_lowest_swing_that_meets_needs_one_run():
    estimate = Falling(20)
    outcome = sensitivity.search(estimate, SWINGS, start=40)
    assert outcome["sensitivity"] == 40 and estimate.asked == [40]


def test_an_estimate_above_the_target_up_to_240_is_not_reached():
    estimate = Falling(245)
    outcome = sensitivity.search(estimate, SWINGS)
    assert outcome["status"] == "not reached" and outcome["sensitivity"] is None
    assert estimate.asked == [120, 240]


def test_a_swing_that_does_not_train_does_not_meet():
    estimate, asked = table({240: None, 120: None}, 1e-20)
    assert sensitivity.search(estimate, SWINGS)["status"] == "not reached"
    assert asked == [120, 240]
    estimate, _ = table({swing: None for swing in range(40, 100, 5)}, 1e-20)
    assert sensitivity.search(estimate, SWINGS)["sensitivity"] == 100


# monotonic assumption

def test_the_neighbour_check_refuses_a_neighbour_that_meets():
    runs = {120: 1e-14, 40: 1e-3, 80: 1e-13, 75: 1e-13}
    with pytest.raises(sensitivity.SearchError, match="75 mVppd, below the sensitivity of 80"):
        sensitivity.confirm(runs, 80, SWINGS)
    sensitivity.confirm(runs | {75: 2e-12}, 80, SWINGS)


def test_the_neighbour_check_refuses_a_neighbour_that_was_not_run():
    with pytest.raises(sensitivity.SearchError, match="not run"):
        sensitivity.confirm({120: 1e-14, 80: 1e-13, 40: 1e-3}, 80, SWINGS)


def test_the_neighbour_check_refuses_a_run_above_that_fails():
    runs = {120: 1e-10, 40: 1e-3, 80: 1e-13, 75: 1e-11}
    with pytest.raises(sensitivity.SearchError, match="at 120 mVppd"):
        sensitivity.confirm(runs, 80, SWINGS)


def test_a_pocket_between_runs_is_not_seen_and_the_edge_below_it_is_given():
    # meets from 60 mVppd up except a failing pocket at 105 and 110, which no run of the halving meets
    values = {swing: (1e-13 if swing >= 60 and swing not in (105, 110) else 1e-9) for swing in SWINGS}
    estimate, asked = table(values, None)
    outcome = sensitivity.search(estimate, SWINGS)
    assert outcome["sensitivity"] == 60
    assert 105 not in asked and 110 not in asked and 55 in asked


def test_a_pocket_that_a_run_meets_moves_the_edge_above_it():
    values = {swing: (1e-13 if swing >= 60 and swing != 80 else 1e-9) for swing in SWINGS}
    estimate, asked = table(values, None)
    outcome = sensitivity.search(estimate, SWINGS)
    assert 80 in asked
    assert outcome["sensitivity"] == 85


# garbled estimates

@pytest.mark.parametrize("bad", [math.nan, -1e-15, math.inf, "1e-13", True, np.array([1e-13, 1e-13])])
def test_a_garbled_estimate_fails(bad):
    estimate, _ = table({80: bad, 40: 1e-3}, 1e-14)
    with pytest.raises(sensitivity.SearchError, match="80 mVppd"):
        sensitivity.search(estimate, SWINGS)


def test_a_numpy_float_is_a_rate():
    estimate, _ = table({}, np.float64(1e-14))
    assert sensitivity.search(estimate, SWINGS)["sensitivity"] == 40


# run bound

def test_the_default_grid_closes_within_the_bound_from_every_edge():
    for edge in range(35, 250, 5):
        estimate = Falling(edge)
        sensitivity.search(estimate, SWINGS)
        assert len(estimate.asked) <= sensitivity.RUNS


def test_the_bound_stops_the_search_and_leaves_it_unresolved():
    estimate = Falling(185)
    outcome = sensitivity.search(estimate, SWINGS, runs=3)
    assert estimate.asked == [120, 240, 180]
    assert outcome["status"] == "unresolved" and outcome["sensitivity"] is None
    with pytest.raises(sensitivity.SearchError, match="above 180 and at most 240"):
        sensitivity.report(outcome, SWINGS)


@pytest.mark.parametrize("runs", [0, -1, 2.5, True])
def test_a_bound_below_one_run_is_refused(runs):
    with pytest.raises(sensitivity.SearchError):
        sensitivity.search(Falling(100), SWINGS, runs=runs)


def test_a_start_off_the_grid_is_refused():
    with pytest.raises(sensitivity.SearchError):
        sensitivity.search(Falling(100), SWINGS, start=122)


# printed figures

def figures_of(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_a_found_sensitivity_is_printed_with_its_runs(capsys):
    sensitivity.report(sensitivity.search(Falling(85), SWINGS), SWINGS)
    found = figures_of(capsys.readouterr().out)
    assert found["sensitivity_reached"] == "1" and found["sensitivity_mvppd"] == "85"


def test_a_sensitivity_not_reached_prints_no_number(capsys):
    sensitivity.report(sensitivity.search(Falling(300), SWINGS), SWINGS)
    text = capsys.readouterr().out
    assert figures_of(text)["sensitivity_reached"] == "0"
    assert "sensitivity_mvppd" not in text and "no sensitivity" in text


# one swing

@pytest.fixture
def swing_parts(monkeypatch, tmp_path):
    calls = {"noise": 0}
    codes = {120: (9, 2, 2), 140: (9, 2, 2), 160: (7, 1, 2)}

    def boosted_setting(found, folder, vinppd, spent):
        swing = round(vinppd * 1000)
        if swing not in codes:
            raise lane.Untrained("the boost program on the model ended in state 2")
        code, coarse, boost = codes[swing]
        setting = {"code": code, "coarse": coarse, "boost": boost, "dac": [0] * 12}
        return {"flags": "none" if swing != 140 else "unsettled"}, setting

    def report_noise(point, folder, setting, spent):
        calls["noise"] += 1
        print("noise_mv = 6.000")
        return {"rms_v": 6e-3 if setting["code"] == 9 else 5e-3, "source": "a fake .noise"}

    def model_eye(found, folder, point, setting, spent):
        return {"vinppd": point["vinppd"]}, folder / "eye.txt", np.array([0.05, 0.04, 0.06])

    def report(run, dump, noise_rms, noise_source, **terms):
        print("ser_estimate = 3.000e-13")
        assert terms == {"slicer_noise_rms": 1e-3, "slicer_noise_source": "a fake slicer"}
        return np.array([1e-13, 2e-13, noise_rms * 1e-10])

    monkeypatch.setattr(lane, "boosted_setting", boosted_setting)
    monkeypatch.setattr(lane, "report_noise", report_noise)
    monkeypatch.setattr(lane, "model_eye", model_eye)
    monkeypatch.setattr(sensitivity.budget, "report", report)
    terms = {"slicer_noise_rms": 1e-3, "slicer_noise_source": "a fake slicer"}
    return calls, terms, tmp_path


def test_a_swing_sums_the_three_eyes_at_its_own_setting(swing_parts):
    calls, terms, folder = swing_parts
    noises = {}
    value, figures, state = sensitivity.at_swing({}, {"name": "tt", "vinppd": 0.24}, folder, 160, terms, noises)
    assert value == pytest.approx(3e-13 + 5e-13)
    assert figures["vga_code"] == 7 and figures["coarse"] == 1 and figures["boost"] == 2
    assert figures["noise_mv"] == pytest.approx(5.0) and figures["model_eye_height_mv"] == pytest.approx(40.0)
    assert state == "ended in mission with flags: none" and figures["clean"] == 1
    assert "ser_estimate = 3.000e-13" in (folder / "swing_160" / "report.txt").read_text()


def test_the_noise_is_run_once_a_setting(swing_parts):
    calls, terms, folder = swing_parts
    noises = {}
    for swing in (120, 140, 160, 140):
        value, figures, _ = sensitivity.at_swing({}, {"name": "tt", "vinppd": 0.24}, folder, swing, terms, noises)
        assert figures["clean"] == (swing != 140)
        assert figures["estimate"] == pytest.approx(3e-13 + (6e-3 if swing < 160 else 5e-3) * 1e-10)
        assert value == (None if swing == 140 else figures["estimate"])
    assert calls["noise"] == 2 and set(noises) == {(9, 2, 2), (7, 1, 2)}


def test_a_swing_that_does_not_train_has_no_estimate(swing_parts, capsys):
    calls, terms, folder = swing_parts
    value, figures, state = sensitivity.at_swing({}, {"name": "tt", "vinppd": 0.24}, folder, 60, terms, {})
    assert value is None and figures["trained"] == 0 and calls["noise"] == 0
    sensitivity.print_swing(60, figures, state)
    text = capsys.readouterr().out
    assert "trained_at_60 = 0" in text and "estimate_at_60" not in text
    assert "state 2" in (folder / "swing_60" / "report.txt").read_text()


# results file

GOOD = "note: fine\nestimate_at_120 = 2.000e-13\nsensitivity_reached = 1\nsensitivity_mvppd = 85\n"
NOT_REACHED = "estimate_at_120 = 2.000e-09\nestimate_at_240 = 2.000e-11\nsensitivity_reached = 0\n"


def test_the_results_file_holds_every_corner_in_order(tmp_path):
    results = {"ss_hot": (0, NOT_REACHED, ""), "tt": (0, GOOD, "")}
    path = tmp_path / "sensitivity.txt"
    assert sensitivity.write(results, ["tt", "ss_hot"], path) == 0
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by `make sensitivity` (benches/sensitivity.py")
    assert lines[1] == "tt" and "  sensitivity_mvppd = 85" in lines
    assert lines.index("ss_hot") > lines.index("  sensitivity_mvppd = 85")


@pytest.mark.parametrize("result, reason", [
    ((1, "estimate_at_120 = 2e-13\n", "trace\nsensitivity failed: vvp exit code 1\n"), "vvp exit code 1"),
    ((-1, "", ""), "exit status -1"),
    ((0, "estimate_at_120 = 2.0e-1x3\nsensitivity_reached = 0\n", ""), "garbled"),
    ((0, "estimate_at_120 = 2e-13\n", ""), "no sensitivity_reached"),
    ((0, "sensitivity_reached = 1\n", ""), "no sensitivity_mvppd"),
    ((0, "sensitivity_reached = 0\nsensitivity_mvppd = 40\n", ""), "not reached, but"),
    ((0, "sensitivity_reached = 2\n", ""), "no sensitivity_reached")])
def test_a_failed_corner_is_one_line_with_its_error_and_fails(tmp_path, result, reason):
    path = tmp_path / "sensitivity.txt"
    assert sensitivity.write({"tt": (0, GOOD, ""), "ff_hot": result}, ["tt", "ff_hot"], path) == 1
    failed = [line for line in path.read_text().splitlines() if line.startswith("ff_hot")]
    assert len(failed) == 1 and failed[0].startswith("ff_hot failed: ") and reason in failed[0]


def test_every_corner_runs_each_into_its_own_folder(monkeypatch, tmp_path):
    started = []

    def simulate(bench, case, corner, changes, run_root, timeout):
        started.append((bench, case, corner, changes, run_root))
        return 0, GOOD, ""

    monkeypatch.setattr(sensitivity.sweep, "simulate", simulate)
    out = tmp_path / "sensitivity.txt"
    status = sensitivity.main(["--corners", "tt,ff_hot", "--workers", "2", "--run", str(tmp_path), "--out", str(out)])
    assert status == 0
    assert sorted(started) == [("sensitivity", corner, corner, {}, str(tmp_path)) for corner in ("ff_hot", "tt")]
    assert out.read_text().count("sensitivity_mvppd = 85") == 2


@pytest.mark.parametrize("argv", [["--corners", "tt,tt"], ["--corners", ","], ["--corners", "tt", "--workers", "9"]])
def test_a_garbled_corner_list_is_refused(tmp_path, argv):
    with pytest.raises(sensitivity.SearchError):
        sensitivity.main(argv + ["--out", str(tmp_path / "out.txt")])
