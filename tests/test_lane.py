import itertools
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402
import pam4  # noqa: E402


def model_result(**changes):
    result = {"vga_code": 4, "coarse": 0, "boost": 2} | {f"dac{s}": (-50, 0, 50)[s % 3] for s in range(12)}
    return result | changes


def test_setting_follows_the_model_run():
    setting = lane.setting_from_model(model_result(dac7=-3))
    assert setting["code"] == 4 and setting["coarse"] == 0 and setting["boost"] == 2
    assert setting["dac"][:3] == [-50, 0, 50] and setting["dac"][7] == -3


@pytest.mark.parametrize("changes", [{"vga_code": 16}, {"coarse": 4}, {"coarse": -1}, {"boost": -1}, {"dac4": 128},
                                     {"dac0": -129}, {"vga_code": "x"}, {"coarse": None}])
def test_setting_refuses_controls_out_of_range(changes):
    with pytest.raises(ValueError):
        lane.setting_from_model(model_result(**changes))


@pytest.mark.parametrize("state", [0, 1, 2, 3])
def test_setting_takes_every_postamp_state(state):
    assert lane.setting_from_model(model_result(coarse=state))["coarse"] == state


def test_setting_needs_every_dac_code():
    result = model_result()
    del result["dac11"]
    with pytest.raises(ValueError):
        lane.setting_from_model(result)


def test_eye_error_against_the_transistor_eye():
    assert lane.eye_error_pct(0.045, 0.050) == pytest.approx(10.0)
    assert lane.eye_error_pct(0.055, 0.050) == pytest.approx(10.0)
    assert lane.eye_error_pct(0.050, 0.045) == pytest.approx(100 * 0.005 / 0.045)
    with pytest.raises(ValueError):
        lane.eye_error_pct(0.05, 0.0)
    with pytest.raises(ValueError):
        lane.eye_error_pct(np.nan, 0.05)


def test_controls_are_thermometer_and_twos_complement():
    setting = {"code": 3, "coarse": 1, "boost": 5, "dac": [-50, 0, 50] * 4}
    levels = lane.controls(setting)
    assert [levels[f"code{i}"] for i in range(15)] == [1, 1, 1] + [0] * 12
    assert [levels[f"boost{i}"] for i in range(3)] == [1, 0, 1]
    assert [levels[f"dac0_{bit}"] for bit in range(8)] == [0, 1, 1, 1, 0, 0, 1, 1]
    assert [levels[f"dac2_{bit}"] for bit in range(8)] == [0, 1, 0, 0, 1, 1, 0, 0]
    assert levels["coarse0"] == 1 and levels["coarse1"] == 0 and levels["mute"] == 0
    assert "coarse" not in levels


@pytest.mark.parametrize("state, bits", [(0, (0, 0)), (1, (1, 0)), (2, (0, 1)), (3, (1, 1))])
def test_postamp_state_drives_coarse0_and_coarse1(state, bits):
    levels = lane.controls({"code": 0, "coarse": state, "boost": 0, "dac": [0] * 12})
    assert (levels["coarse0"], levels["coarse1"]) == bits


def test_lane_ports_follow_the_netlist():
    text = (Path(__file__).resolve().parent.parent / "analog" / "rx_lane.sp").read_text()
    header = text[text.lower().index(".subckt rx_lane"):].split("\n")
    lines = [header[0]] + [line[1:] for line in itertools.takewhile(lambda line: line.startswith("+"), header[1:])]
    ports = " ".join(lines).split()[2:]
    assert lane.lane_ports() == [{"vdd": "supply", "vss": "0"}.get(port, port) for port in ports]


def test_crossings_find_rising_and_falling_edges():
    time = np.arange(0, 1000) * 1e-12
    wave = np.where((time > 200e-12) & (time < 600e-12), 0.7, 0.0)
    assert lane.crossings(time, wave, 0.35)[0] == pytest.approx(200.5e-12, abs=1e-12)
    assert lane.crossings(time, wave, 0.35, rising=False)[0] == pytest.approx(599.5e-12, abs=1e-12)


def clocked_lane(sent, edge, point):
    """Waveforms of twelve ideal slicers: phase k samples symbol n = k mod 4 at edge + n UI, and its clock rises
    there; q holds the decision until the phase's next rising edge."""
    time = np.arange(0, edge + (len(sent) + 8) * pam4.UI, 1e-12)
    wave = {}
    for k in range(4):
        wave[f"v(ck{k})"] = np.where(((time - edge - k * pam4.UI) % (4 * pam4.UI)) < 2 * pam4.UI, point["vdd"], 0.0)
        for j, threshold in enumerate((-2, 0, 2)):
            q = np.zeros(time.size)
            for n in range(k, len(sent), 4):
                start = edge + n * pam4.UI + 20e-12
                q[time >= start] = point["vdd"] * (sent[n] > threshold)
            wave[f"v(d{3 * k + j})"] = q
    return time, wave


def test_decisions_read_each_symbol_from_its_phase():
    point = {"vdd": 0.7}
    sent = pam4.symbols(pam4.prbs7(80))
    time, wave = clocked_lane(sent, 300e-12, point)
    received, bubbles = lane.decisions(time, wave, point, 300e-12, 32)
    assert list(received) == list(sent[:32])
    assert bubbles == 0


def test_decisions_flag_swapped_slicers_as_bubbles():
    point = {"vdd": 0.7}
    sent = pam4.symbols(pam4.prbs7(80))
    time, wave = clocked_lane(sent, 300e-12, point)
    wave["v(d0)"], wave["v(d2)"] = wave["v(d2)"], wave["v(d0)"]
    _, bubbles = lane.decisions(time, wave, point, 300e-12, 32)
    assert bubbles > 0


def test_decisions_see_an_inverted_slicer():
    point = {"vdd": 0.7}
    sent = pam4.symbols(pam4.prbs7(80))
    time, wave = clocked_lane(sent, 300e-12, point)
    wave["v(d4)"] = point["vdd"] - wave["v(d4)"]
    received, _ = lane.decisions(time, wave, point, 300e-12, 32)
    errors, _ = pam4.compare(sent, received, lags=[0])
    assert errors == np.count_nonzero(np.arange(32) % 4 == 1)


def test_decisions_need_a_capture_edge():
    point = {"vdd": 0.7}
    sent = pam4.symbols(pam4.prbs7(80))
    time, wave = clocked_lane(sent, 300e-12, point)
    wave["v(ck2)"] = np.zeros(time.size)
    with pytest.raises(Exception):
        lane.decisions(time, wave, point, 300e-12, 32)


def test_repeated_times_keep_their_second_sample():
    time = np.array([0.0, 1.0, 1.0, 2.0])
    columns = np.array([[0.0], [5.0], [1.0], [2.0]])
    kept_time, kept = lane.once_a_time(time, columns)
    assert list(kept_time) == [0.0, 1.0, 2.0]
    assert list(kept[:, 0]) == [0.0, 1.0, 2.0]
    with pytest.raises(Exception):
        lane.once_a_time(np.array([0.0, 2.0, 1.0]), columns[:3])


def fake_runs(monkeypatch, failures):
    decks = []

    def run(deck, folder, name, tran_end=None):
        decks.append(deck)
        (folder / f"{name}.log").write_text("log")
        if len(decks) <= failures:
            raise lane.ngspice.SimulationError("lane: ngspice said 'timestep too small'")
        columns = 2 * (7 + 12 + 4 + 3)
        rows = np.column_stack([np.linspace(0, tran_end, 5)] * columns)
        np.savetxt(folder / "wave.txt", rows)
        return ""

    monkeypatch.setattr(lane.ngspice, "run", run)
    return decks


def lane_args(tmp_path):
    point = lane.ngspice.corner("tt")
    setting = {"code": 4, "coarse": 0, "boost": 0, "dac": [0] * 12}
    return point, tmp_path, setting, pam4.symbols(pam4.prbs7(64)), 0.5e-9, 2e-9


def test_transient_runs_at_the_coarse_ceiling(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, 0)
    time, wave, step = lane.transient(*lane_args(tmp_path))
    assert step == 3e-12 and len(decks) == 1 and "tran 3e-12 " in decks[0]
    assert time[-1] == pytest.approx(2e-9) and "v(d11)" in wave


@pytest.mark.parametrize("state, coarse0, coarse1", [(2, "0", "supply"), (1, "supply", "0")])
def test_the_lane_deck_drives_the_postamp_state(monkeypatch, tmp_path, state, coarse0, coarse1):
    decks = fake_runs(monkeypatch, 0)
    point, folder, setting, sent, edge, end = lane_args(tmp_path)
    lane.transient(point, folder, setting | {"coarse": state}, sent, edge, end)
    instance = next(line for line in decks[0].split("\n") if line.startswith("xlane "))
    nodes = dict(zip(lane.lane_ports(), instance.split()[1:-1]))
    assert len(instance.split()) == len(lane.lane_ports()) + 2
    assert nodes["coarse0"] == coarse0 and nodes["coarse1"] == coarse1 and nodes["mute"] == "0"
    assert " coarse " not in instance


def test_a_stalled_transient_runs_again_at_2_ps(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, 1)
    _, _, step = lane.transient(*lane_args(tmp_path))
    assert step == 2e-12 and len(decks) == 2 and "tran 2e-12 " in decks[1]
    assert (tmp_path / "lane_first.log").exists()


def test_a_transient_that_stalls_twice_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, 2)
    with pytest.raises(lane.ngspice.SimulationError):
        lane.transient(*lane_args(tmp_path))


def pwl_points(line):
    """(times, values) of a behavioural source's pwl(time, ...)."""
    numbers = [float(word) for word in line.split("pwl(time, ")[1].rstrip(")").split(", ")]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


@pytest.mark.parametrize("k", [0, 1, 2, 3])
def test_each_phase_rises_at_its_edge_and_keeps_half_a_period(k):
    edge, end = 0.3e-9, 3e-9
    line = lane.phase_lines(edge, end)[2 * k]
    assert line.startswith(f"bph{k} pho{k} 0 v=vdd*pwl(time, ")
    times, values = pwl_points(line)
    assert np.all(np.diff(times) > 0) and set(values) == {0.0, 1.0}
    rising = lane.crossings(times, values, 0.5, rising=True)
    falling = lane.crossings(times, values, 0.5, rising=False)
    first = (edge + k * lane.UI) % lane.PERIOD
    assert rising[0] == pytest.approx(first, abs=1e-15)
    assert np.diff(rising) == pytest.approx(lane.PERIOD, abs=1e-15)
    assert falling[0] - rising[0] == pytest.approx(lane.PERIOD / 2, abs=1e-15)
    assert times[-1] > end


def test_the_pattern_swings_the_launched_amplitude_with_opposite_halves():
    point = lane.ngspice.corner("tt", vinppd=0.12)
    sent = np.array([3, -3, 1, -1, 3])
    positive, negative = lane.source_lines(point, sent)
    assert positive.startswith("bsp srcpo 0 v=pwl(time, ") and negative.startswith("bsn srcno 0 v=-pwl(time, ")
    assert negative.split("v=-")[1] == positive.split("v=")[1]
    times, values = pwl_points(positive)
    held = [values[np.searchsorted(times, lane.LEAD + (n + 0.5) * lane.UI) - 1] for n in range(len(sent))]
    assert held == pytest.approx(list(sent * 0.12 / 6), abs=1e-9)
    assert values.max() - values.min() == pytest.approx(0.12, abs=1e-9)


CURVE = {"codes": [-128, 0, 127], "threshold_v": [-0.256, 0.0, 0.254]}


def scan_result(boost_spans):
    result = {f"boost_trained_{boost}": 1 if boost < len(boost_spans) else -1 for boost in range(8)}
    for boost, spans in enumerate(boost_spans):
        for slicer, span in enumerate(spans):
            tag = f"scan_b{boost}_s{slicer}"
            if span is None:
                result |= {f"{tag}_valid": 0, f"{tag}_low": 0, f"{tag}_high": 0}
            else:
                result |= {f"{tag}_valid": 1, f"{tag}_low": span[0] + 3, f"{tag}_high": span[1] - 5,
                           f"{tag}_edge_low": span[0], f"{tag}_edge_high": span[1]}
    return result


def test_openings_take_the_smallest_slicer_through_the_dac_curve():
    spans = [[(-8, 16), (-40, 40), (-16, 8)]] + [[(-24, 24)] * 3] * 7
    openings = lane.boost_openings_mv(scan_result(spans), CURVE)
    assert openings[0] == pytest.approx(48.0)
    assert openings[1] == pytest.approx(96.0)
    swapped = [[(-16, 8), (-40, 40), (-8, 16)]] + spans[1:]
    assert lane.boost_openings_mv(scan_result(swapped), CURVE)[0] == pytest.approx(48.0)


def test_openings_follow_an_unequal_dac_step():
    spans = [[(0, 127)] * 3, [(-128, 0)] * 3] + [[(-8, 8)] * 3] * 6
    openings = lane.boost_openings_mv(scan_result(spans), CURVE)
    assert openings[0] == pytest.approx(254.0) and openings[1] == pytest.approx(256.0)


def test_a_closed_scan_counts_as_no_opening():
    spans = [[(-8, 8), None, (-8, 8)]] + [[(-8, 8)] * 3] * 7
    assert lane.boost_openings_mv(scan_result(spans), CURVE)[0] == 0.0


def test_a_boost_that_did_not_train_counts_as_closed():
    result = {name: value for name, value in scan_result([[(-8, 8)] * 3] * 8).items() if not name.startswith("scan_b6_")}
    result["boost_trained_6"] = 0
    openings = lane.boost_openings_mv(result, CURVE)
    assert openings[6] == 0.0 and openings[5] == pytest.approx(32.0)


def test_skipped_boosts_have_no_opening():
    spans = [[(-8, 8)] * 3, [(-16, 16)] * 3, [(-24, 24)] * 3, [(-16, 16)] * 3, [(-8, 8)] * 3]
    openings = lane.boost_openings_mv(scan_result(spans), CURVE)
    assert openings[:5] == pytest.approx([32.0, 64.0, 96.0, 64.0, 32.0])
    assert openings[5:] == [None, None, None]


def test_skipped_boosts_print_as_skipped(capsys):
    spans = [[(-8, 8)] * 3, [(-24, 24)] * 3, [(-16, 16)] * 3, [(-8, 8)] * 3]
    result = scan_result(spans) | {"best_boost": 1}
    result |= {f"boost_{figure}_{boost}": 4 * boost + 1 for boost in range(4) for figure in ("margin", "width")}
    lane.report_training(result)
    lane.report_openings(result, CURVE)
    lines = capsys.readouterr().out.splitlines()
    assert "boost_eye_mv_1 = 96.0" in lines and "boost_gain_mv = 64.0" in lines
    assert "boost_trained_3 = 1" in lines and "boost_margin_3 = 13" in lines
    for boost in range(4, 8):
        assert f"boost_trained_{boost} = -1" in lines
        assert not any(line.startswith((f"boost_eye_mv_{boost} ", f"boost_margin_{boost} ")) for line in lines)
    assert any(line.startswith("note: ") and "skipped boosts 4, 5, 6, 7," in line for line in lines)


@pytest.mark.parametrize("damage", ["missing_boost", "missing_field", "reversed", "flat_curve", "no_state",
                                    "garbled_state", "skipped_early", "run_after_skip"])
def test_openings_refuse_a_broken_scan(damage):
    result = scan_result([[(-8, 8)] * 3] * 8)
    curve = CURVE
    if damage == "missing_boost":
        result = {name: value for name, value in result.items() if not name.startswith("scan_b5_")}
    elif damage == "no_state":
        del result["boost_trained_4"]
    elif damage == "garbled_state":
        result["boost_trained_4"] = 2
    elif damage == "skipped_early":
        result = scan_result([[(-8, 8)] * 3] * 2)
    elif damage == "run_after_skip":
        result["boost_trained_5"] = -1
    elif damage == "missing_field":
        del result["scan_b2_s1_edge_high"]
    elif damage == "reversed":
        result["scan_b3_s0_edge_low"], result["scan_b3_s0_edge_high"] = 8, -8
    else:
        curve = {"codes": [-128, 0, 127], "threshold_v": [0.0, 0.0, 0.1]}
    with pytest.raises(ValueError):
        lane.boost_openings_mv(result, curve)


def test_eye_options_follow_the_setting():
    options = lane.eye_options(lane.setting_from_model(model_result(dac7=-3)), 64)
    assert options["vga_code"] == 4 and options["coarse"] == 0 and options["boost"] == 2
    assert options["eye_symbols"] == 64 and options["dac7"] == -3 and options["dac2"] == 50
    assert sorted(name for name in options if name.startswith("dac")) == sorted(f"dac{s}" for s in range(12))


def stepped_lane(sent, levels, first, step=1e-12):
    """Each symbol held flat for its UI, centred on first + n UI."""
    time = first - pam4.UI / 2 + np.arange(int(round(sent.size * pam4.UI / step))) * step
    index = np.minimum(((time - first + pam4.UI / 2) / pam4.UI + 1e-6).astype(int), sent.size - 1)
    return time, np.array([levels[s] for s in sent])[index]


@pytest.mark.parametrize("outer, inner, spacing", [(0.135, 0.05, 0.085 / 0.1), (0.15, 0.04, 0.08 / 0.11)])
def test_level_figures_of_compressed_levels(outer, inner, spacing):
    sent = pam4.symbols(pam4.prbs7(256))
    time, signal = stepped_lane(sent, {-3: -outer, -1: -inner, 1: inner, 3: outer}, 1e-9)
    found_outer, found_spacing = lane.level_figures(time, signal, sent[1:-1], 1e-9 + pam4.UI)
    assert found_outer == pytest.approx(outer)
    assert found_spacing == pytest.approx(spacing)


def test_level_figures_refuse_an_inverted_lane():
    sent = pam4.symbols(pam4.prbs7(256))
    time, signal = stepped_lane(sent, {-3: 0.15, -1: 0.05, 1: -0.05, 3: -0.15}, 1e-9)
    with pytest.raises(ValueError):
        lane.level_figures(time, signal, sent[1:-1], 1e-9 + pam4.UI)


def test_the_boost_program_gives_a_setting_only_in_mission(monkeypatch, tmp_path):
    ended = {"state": 3, "flags": "agc_saturated"} | model_result(vga_code=15)
    monkeypatch.setattr(lane.model, "simulate", lambda found, folder, program, vinppd: ended | {"program": program})
    spent = {}
    boosted, setting = lane.boosted_setting({}, tmp_path, 0.12, spent)
    assert boosted["program"] == "boost" and setting["code"] == 15 and "boost" in spent
    for state in (2, 4, None):
        ended["state"] = state
        with pytest.raises(lane.Untrained, match=f"state {state}"):
            lane.boosted_setting({}, tmp_path, 0.12, spent)


def test_mission_thresholds_read_each_slicer_through_the_curve():
    slicer = {"codes": [-128, 0, 127], "threshold_v": [-0.2, 0.01, 0.3]}
    dac = [-64, 0, 64, -128, 0, 127, 0, 0, 0, 0, 0, 10]
    found = lane.mission_thresholds({"dac": dac}, slicer)
    assert found.shape == (4, 3)
    assert found[0] == pytest.approx([-0.095, 0.01, 0.01 + 0.29 * 64 / 127])
    assert found[1] == pytest.approx([-0.2, 0.01, 0.3])
    assert found[3, 2] == pytest.approx(0.01 + 0.29 * 10 / 127)


def test_mission_thresholds_need_twelve_codes_inside_a_rising_curve():
    slicer = {"codes": [-50, 0, 50], "threshold_v": [-0.1, 0.0, 0.1]}
    with pytest.raises(ValueError):
        lane.mission_thresholds({"dac": [0] * 11}, slicer)
    with pytest.raises(ValueError):
        lane.mission_thresholds({"dac": [60] + [0] * 11}, slicer)
    with pytest.raises(ValueError):
        lane.mission_thresholds({"dac": [0] * 12}, {"codes": [-50, 0, 50], "threshold_v": [0.1, 0.0, -0.1]})


# monitor

def test_monitor_setting_reads_its_trim_and_the_vo_code():
    assert lane.monitor_setting({"mon_trim": "-3", "target": "83"}) == (-3, 83)


@pytest.mark.parametrize("result", [{"target": 83}, {"mon_trim": 0}, {"mon_trim": "x", "target": 83},
                                    {"mon_trim": None, "target": 83}, {"mon_trim": 128, "target": 83},
                                    {"mon_trim": 0, "target": 0}])
def test_monitor_setting_refuses_a_missing_or_garbled_value(result):
    with pytest.raises(ValueError):
        lane.monitor_setting(result)


def test_monitor_staircase_crosses_all_three_eyes_past_the_outer_centres():
    codes = lane.monitor_codes(-1, 83, 9)
    assert codes == [-67, -51, -34, -17, -1, 15, 32, 49, 65]
    assert codes[0] < -1 - 55 and codes[-1] > -1 + 55
    with pytest.raises(ValueError):
        lane.monitor_codes(100, 83, 9)
    with pytest.raises(ValueError):
        lane.monitor_codes(0, 83, 2)


def bits_at(lines, at):
    """The two's complement code that the monitor's bit sources drive at one time."""
    word = 0
    for bit in range(lane.MONITOR_BITS):
        source = next(line for line in lines if line.startswith(f"bmon{bit} "))
        times, values = pwl_points(source)
        word |= int(np.interp(at, times, values) > 0.5) << bit
    return word - 256 * (word >> 7)


def test_monitor_code_changes_400_ps_after_the_word_edge():
    edge = 0.3e-9
    codes = [-67, -51, -34, -17, -1, 15, 32, 49, 65]
    times, driven = lane.monitor_schedule(edge, codes)
    first = lane.SETTLE - lane.WORD
    assert times[1] == pytest.approx(edge + (first + lane.WORD) * lane.UI + 400e-12)
    assert np.diff(times[1:]) == pytest.approx(lane.WORD * lane.UI)
    end = times[-1] + 1e-9
    lines = lane.monitor_lines(times, driven, end)
    assert f"rmon7 mono7 mon7 {lane.MONITOR_DRIVE}" in lines
    for line in lines[::2]:
        points, values = pwl_points(line)
        assert np.all(np.diff(points) > 0) and points[-1] > end and values[-1] == values[-2]
    assert bits_at(lines, 0.0) == codes[0]
    for w in range(1, len(codes)):
        assert bits_at(lines, times[w] - 11e-12) == codes[w - 1]
        assert bits_at(lines, times[w] + 11e-12) == codes[w]


def test_monitor_lines_refuse_a_broken_schedule():
    with pytest.raises(ValueError):
        lane.monitor_lines([0.0, 1e-9], [0], 2e-9)
    with pytest.raises(ValueError):
        lane.monitor_lines([0.0, 1e-9], [0, 128], 2e-9)
    with pytest.raises(ValueError):
        lane.monitor_lines([0.0, 1e-9, 1.01e-9], [0, 1, 2], 2e-9)
    with pytest.raises(ValueError):
        lane.monitor_lines([0.0, 1e-9], [0, 1], 1e-9)


def test_the_lane_deck_wires_and_loads_the_monitor(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, 0)
    point, folder, setting, sent, edge, end = lane_args(tmp_path)
    lane.transient(point, folder, setting, sent, edge, end, ([0.0, 1e-9], [-5, 5]))
    lines = decks[0].split("\n")
    instance = next(line for line in lines if line.startswith("xlane "))
    nodes = dict(zip(lane.lane_ports(), instance.split()[1:-1]))
    assert nodes["m"] == "m" and nodes["ckm"] == "ckm" and nodes["mon7"] == "mon7"
    assert f"cm m 0 {lane.CAPTURE_LOAD}" in lines and f"cckm ckm 0 {lane.CAPTURE_LOAD}" in lines
    assert sum(line.startswith("bmon") for line in lines) == lane.MONITOR_BITS
    assert "v(m)" in lines[[n for n, line in enumerate(lines) if line.startswith(".save")][0]]


def monitor_clock(decided, late=100e-12, clear=None):
    """A 2 GHz clock that rises at 1 ns + n period, and an output that takes decision n late after that rise and
    holds it; with clear it falls to 0 that long after the clock's fall."""
    time = np.arange(0, 1e-9 + (len(decided) + 1) * lane.PERIOD, 1e-12)
    phase = (time - 1e-9) % lane.PERIOD
    clock = np.where((time >= 1e-9) & (phase < lane.PERIOD / 2), 0.7, 0.0)
    output = np.zeros(time.size)
    for n, bit in enumerate(decided):
        output[time >= 1e-9 + n * lane.PERIOD + late] = 0.7 * bit
        if clear is not None:
            output[time >= 1e-9 + n * lane.PERIOD + lane.PERIOD / 2 + clear] = 0.0
    return time, clock, output


def test_monitor_reads_each_decision_at_the_falling_edge():
    decided = [1, 0, 0, 1, 1, 0, 1, 0]
    stop = 1e-9 + (len(decided) - 0.5) * lane.PERIOD
    time, clock, output = monitor_clock(decided, clear=50e-12)
    rises, found = lane.monitor_reads(time, clock, output, 0.35, 0.9e-9, stop)
    assert list(found) == decided
    assert rises[0] == pytest.approx(1e-9, abs=1e-12) and np.diff(rises) == pytest.approx(lane.PERIOD, abs=1e-12)
    early = lane.crossings(time, clock, 0.35)[:len(decided)]
    assert list((np.interp(early, time, output) > 0.35).astype(int)) != decided


def test_monitor_reads_need_clock_edges():
    time, clock, output = monitor_clock([1, 0, 1])
    with pytest.raises(ValueError):
        lane.monitor_reads(time, clock, output, 0.35, 10e-9, 11e-9)
    cut = time < 1e-9 + 2 * lane.PERIOD + 100e-12
    with pytest.raises(ValueError):
        lane.monitor_reads(time[cut], clock[cut], output[cut], 0.35, 0.9e-9, 5e-9)


def test_edge_delay_is_signed_and_needs_a_near_edge():
    reference = 1e-9 + lane.PERIOD * np.arange(6)
    assert lane.edge_delay(reference + 30e-12, reference) == pytest.approx(30e-12)
    assert lane.edge_delay(reference - 30e-12, reference) == pytest.approx(-30e-12)
    assert lane.edge_delay(reference[:3] + [10e-12, 20e-12, 60e-12], reference) == pytest.approx(30e-12)
    with pytest.raises(ValueError):
        lane.edge_delay(reference + lane.PERIOD / 2, reference[::2])
    with pytest.raises(ValueError):
        lane.edge_delay([], reference)


def test_code_at_follows_the_schedule():
    times, codes = [0.0, 1e-9, 3e-9], [-20, 5, 30]
    assert list(lane.code_at([0.5e-9, 1.5e-9, 2.9e-9, 3.2e-9], times, codes)) == [-20, 5, 5, 30]
    with pytest.raises(ValueError):
        lane.code_at([-1e-12], times, codes)
    with pytest.raises(ValueError):
        lane.code_at([1.005e-9], times, codes)


def test_monitor_errors_judge_outside_the_guard_band():
    samples = np.array([10, -10, 2, 20, -40]) * 1e-3
    thresholds = np.array([0, 0, 0, 25, -30]) * 1e-3
    assert lane.monitor_errors(samples, thresholds, [1, 0, 1, 1, 0], 3e-3) == (4, 1)
    assert lane.monitor_errors(samples, thresholds, [1, 0, 0, 0, 0], 3e-3) == (4, 0)
    assert lane.monitor_errors(samples, thresholds, [0, 1, 0, 1, 1], 3e-3) == (4, 4)
    assert lane.monitor_errors(thresholds, samples, [0, 1, 0, 1, 1], 3e-3) == (4, 0)
    assert lane.monitor_errors(samples, thresholds, [1, 0, 0, 0, 0], 1e-3) == (5, 1)


@pytest.mark.parametrize("damage", ["short", "nan", "garbled", "guard", "empty"])
def test_monitor_errors_refuse_a_missing_or_garbled_input(damage):
    samples, thresholds, decided, guard = [0.01, -0.01], [0.0, 0.0], [1, 0], 3e-3
    if damage == "short":
        decided = [1]
    elif damage == "nan":
        samples = [0.01, np.nan]
    elif damage == "garbled":
        decided = [1, 2]
    elif damage == "guard":
        guard = -1e-3
    else:
        samples, thresholds, decided = [], [], []
    with pytest.raises(ValueError):
        lane.monitor_errors(samples, thresholds, decided, guard)


def test_training_is_clean_only_in_mission_with_no_flag(capsys):
    reached = {"state": 3, "flags": "none", "mission_clean": 1, "train_us": 4.25}
    assert lane.report_training(reached) is True
    assert "train_us = 4.250" in capsys.readouterr().out.splitlines()
    for spoiled in ({"flags": "cal_fail"}, {"mission_clean": 0}, {"flags": None}):
        assert lane.report_training(reached | spoiled) is False
        lines = capsys.readouterr().out.splitlines()
        assert "mission_clean = 0" in lines and not any(line.startswith("train_us") for line in lines)
