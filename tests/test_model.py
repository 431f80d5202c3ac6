import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import budget  # noqa: E402
import logic  # noqa: E402
import model  # noqa: E402
import model_params  # noqa: E402
import pam4  # noqa: E402

UI = pam4.UI
VINPPD = 0.24


def flat():
    """A one-UI rectangular pulse through unity stages: the slicers see the launched levels."""
    identity = list(np.linspace(-0.6, 0.6, 25))
    fast = 1e14
    return {
        "corner": "flat", "ui_s": UI,
        "channel": {"dt_s": 1e-12, "pulse_v": [1.0] * 125 + [0.0] * 375},
        "term": {"tau_s": 1.0},
        "vga": {"gain": [1.0] * 16, "pole_hz": [fast] * 16, "curve_in_v": identity, "curve_out_v": [identity] * 16,
                "offset_v": 0.0},
        "ctle": {"dc_gain": [1.0] * 8, "zero_hz": [fast] * 8, "pole1_hz": [fast] * 8, "pole2_hz": [fast] * 8,
                 "fit_error_db": [0.0] * 8, "curve_in_v": identity, "curve_out_v": identity, "offset_v": 0.0},
        "postamp": {"gain": [1.0] * 4, "pole_hz": [fast] * 4, "excess_delay_s": [0.0] * 4, "curve_in_v": identity,
                    "curve_out_v": [identity] * 4, "offset_v": 0.0},
        "slicer": {"codes": [-128, 127], "threshold_v": [-0.256, 0.254], "sample_delay_s": 40e-12,
                   "clk_to_q_s": 80e-12},
        "noise": {"slicer_input_rms_v": 1e-3, "source": "test"},
    }


def dacs(lower, middle, upper):
    found = {}
    for k in range(4):
        found |= {f"dac{3 * k}": lower, f"dac{3 * k + 1}": middle, f"dac{3 * k + 2}": upper}
    return found


def eye_run(characterisation, folder, vinppd=VINPPD, **options):
    settings = {"vga_code": 0, "coarse": 0, "boost": 0, "eye_symbols": 256} | dacs(-40, 0, 40) | options
    return model.simulate(characterisation, folder, "eye", vinppd, **settings)


def amplitude(time, wave, frequency):
    phase = 2 * np.pi * frequency * time
    fit, *_ = np.linalg.lstsq(np.stack([np.sin(phase), np.cos(phase)], axis=1), wave, rcond=None)
    return np.hypot(*fit)


# parameters
def test_check_rejects_missing_and_garbled():
    good = flat()
    model_params.check(good)
    for broken in ("drop", "short", "text", "falling", "two states", "no delay", "delay", "long delay"):
        bad = copy.deepcopy(good)
        if broken == "drop":
            del bad["ctle"]["zero_hz"]
        elif broken == "short":
            bad["vga"]["pole_hz"] = bad["vga"]["pole_hz"][:15]
        elif broken == "two states":
            post = bad["postamp"]
            post |= {"pole_hz": post["pole_hz"][:2], "curve_out_v": post["curve_out_v"][:2]}
        elif broken == "no delay":
            del bad["postamp"]["excess_delay_s"]
        elif broken == "delay":
            bad["postamp"]["excess_delay_s"] = [0.0, 0.0, float("nan"), 0.0]
        elif broken == "long delay":
            bad["postamp"]["excess_delay_s"] = [0.0, 0.0, 0.0, UI / 3]
        elif broken == "text":
            bad["term"]["tau_s"] = "2u"
        else:
            bad["postamp"]["curve_out_v"][1] = bad["postamp"]["curve_out_v"][1][::-1]
        with pytest.raises(ValueError):
            model_params.check(bad)


def test_pulse_table_samples_the_pulse_on_the_grid():
    found = model_params.check(flat())
    table, tail = model_params.pulse_table(found, 4)
    assert table.shape[1] == 4
    assert np.array_equal(table[0], np.ones(4)) and not table[1:].any()
    assert tail == 0.0


def test_pulse_table_delays_the_pulse_by_the_mean_postamp_delay():
    lane = flat()
    lane["channel"]["pulse_v"] = list(np.arange(500) * 1e-3)
    lane["postamp"]["excess_delay_s"] = [4e-12, 8e-12, 12e-12, 16e-12]
    table, _ = model_params.pulse_table(model_params.check(lane), 4)
    grid = np.arange(table.size) * UI / 4
    inside = (grid > 10e-12) & (grid < 500e-12)
    assert table.ravel()[inside] == pytest.approx((grid[inside] - 10e-12) * 1e-3 / 1e-12)
    assert table.ravel()[0] == 0.0 and not table.ravel()[grid > 510e-12].any()


def test_pole_is_exact_for_a_ramp_and_unity_at_dc():
    dt = UI / 4
    decay, weights = model_params.pole_coefficients(5e9, dt)
    assert decay + sum(weights) == pytest.approx(1.0)
    # a ramp through one pole lags by 1 / wp once settled, and the model's pole adds one step
    ramp = np.arange(400) * dt
    out = model_params.run_pole(ramp, 5e9, dt)
    assert ramp[-2] - out[-1] == pytest.approx(1 / (2 * np.pi * 5e9), rel=1e-6)


def test_pole_follows_a_sine_at_4_ghz():
    dt = UI / 4
    time = np.arange(4000) * dt
    out = model_params.run_pole(np.sin(2 * np.pi * 4e9 * time), 6e9, dt)
    assert amplitude(time[2000:], out[2000:], 4e9) == pytest.approx(1 / abs(1 + 4j / 6), rel=0.01)


def test_ctle_follows_its_zero_and_pole():
    found = model_params.check(flat())
    found["ctle_dc_gain"][:] = 0.5
    found["ctle_zero_hz"][:] = 1e9
    found["ctle_pole1_hz"][:] = 4e9
    dt = UI / 4
    time = np.arange(8000) * dt
    out = model_params.run_ctle(np.sin(2 * np.pi * 2e9 * time), found, 0, dt)
    assert amplitude(time[4000:], out[4000:], 2e9) == pytest.approx(0.5 * abs(1 + 2j) / abs(1 + 0.5j), rel=0.005)
    assert model_params.run_ctle(np.ones(4000), found, 0, dt)[-1] == pytest.approx(0.5, rel=1e-6)


def test_upsample_passes_samples_and_follows_a_line():
    wave = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    fine = model_params.upsample(wave, 4)
    assert np.allclose(fine[::4], wave)
    assert np.allclose(fine[4:17], np.arange(4, 17) / 4)


def test_params_file_names_its_generator(tmp_path):
    path = tmp_path / "lane.params"
    model_params.write(flat(), path, "the flat test")
    first = path.read_text().splitlines()[0]
    assert first.startswith("# generated by benches/model_params.py") and "do not edit" in first


# output of the harness
GOOD = "state = 3\nmission_clean = 1\nflags = none\ntrain_us = 2.5\n" + "".join(
    f"{name} = 1\n" for name in model.TRAINING if name not in ("state", "mission_clean", "flags")) + "".join(
    f"{name} = 0\n" for name in model.COUNT) + "done = 1\n"


def test_parse_reads_numbers_and_words():
    found = model.parse("vga_code = 4\ntrain_us = 2.50\nflags = cal_fail unsettled\nnoise\n")
    assert found == {"vga_code": 4, "train_us": 2.5, "flags": "cal_fail unsettled"}


def test_check_accepts_a_whole_run():
    model.check(model.parse(GOOD), "train", GOOD, "log")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("done = 1\n", ""),
    lambda text: text.replace("vga_code = 1\n", ""),
    lambda text: text.replace("train_us = 2.5\n", ""),
    lambda text: text.replace("flags = none", "flags = unsettled"),
    lambda text: text + "ERROR: model/vga.sv:40: vga: input 0.7 V outside the characterised curve\n",
    lambda text: text.replace("errors = 0\n", ""),
])
def test_check_rejects_garbled_or_missing_output(change):
    text = change(GOOD)
    with pytest.raises(model.ModelError):
        model.check(model.parse(text), "train", text, "log")


def sweep(states, best=2):
    """A boost program's run with these boost_trained states, margins 4 b + 1 at the boosts that ran."""
    text = GOOD + f"best_boost = {best}\n"
    for boost, state in enumerate(states):
        text += f"boost_trained_{boost} = {state}\n"
        if state != -1:
            text += f"boost_margin_{boost} = {4 * boost + 1}\nboost_width_{boost} = {8 * boost}\n"
    return text


@pytest.mark.parametrize("states", [[1] * 8, [0, 1, 1, 1, 1, 0, -1, -1], [1, 1, 1, -1, -1, -1, -1, -1]])
def test_check_accepts_a_boost_sweep_with_a_skipped_tail(states):
    text = sweep(states)
    model.check(model.parse(text), "boost", text, "log")


@pytest.mark.parametrize("text", [
    sweep([1, 1, -1, -1, -1, -1, -1, -1], best=1),
    sweep([1, 1, 1, -1, 1, -1, -1, -1]),
    sweep([1, 1, 1, 1, 2, -1, -1, -1]),
    sweep([1, 1, 1, 1, 1, -1, -1, -1], best=5),
    sweep([1, 0, 0, 1, -1, -1, -1, -1], best=1),
    sweep([1] * 8).replace("boost_trained_6 = 1\n", ""),
    sweep([1] * 8).replace("boost_width_3 = 24\n", ""),
    sweep([1, 1, 1, 1, -1, -1, -1, -1]) + "boost_margin_6 = 0\n",
])
def test_check_rejects_a_garbled_boost_sweep(text):
    with pytest.raises(model.ModelError):
        model.check(model.parse(text), "boost", text, "log")


def test_read_eye_rejects_garbled_dump(tmp_path):
    path = tmp_path / "eye.txt"
    path.write_text("".join(f"{31.25 * i:.3f} 0.01\n" for i in range(40)).replace("0.01\n", "x\n", 1))
    with pytest.raises(model.ModelError):
        model.read_eye(path)
    with pytest.raises(model.ModelError):
        model.read_eye(tmp_path / "absent.txt")


# runs in Icarus
def test_flat_lane_gives_the_launched_levels(tmp_path):
    result = eye_run(flat(), tmp_path)
    time, signal = model.read_eye(tmp_path / "eye.txt")
    start = result["data_start_ps"] * 1e-12
    index = np.floor((time - start) / UI + 1e-6).astype(int)
    sent = pam4.symbols(pam4.prbs7(2 * (index.max() + 1)))
    assert np.allclose(signal, sent[index] / 3 * VINPPD / 2, atol=1e-4)
    heights, _, _ = model.eye(result, tmp_path / "eye.txt")
    assert np.allclose(heights, VINPPD / 3, atol=1e-4)
    assert result["decision_errors"] == 0 and result["decisions"] > 200
    assert result["checker_lock"] == 1 and result["errors"] == 0


@pytest.mark.parametrize("state", [0, 1, 3])
def test_coarse_state_picks_its_own_curve(tmp_path, state):
    lane = flat()
    gains = [0.5, 0.7, 1.0, 1.4]
    lane["postamp"]["curve_out_v"] = [[gain * v for v in lane["postamp"]["curve_in_v"]] for gain in gains]
    eye_run(lane, tmp_path, coarse=state)
    _, signal = model.read_eye(tmp_path / "eye.txt")
    assert np.abs(signal).max() == pytest.approx(gains[state] * VINPPD / 2, rel=1e-3)


def test_mute_keeps_the_offsets(tmp_path):
    eye_run(flat(), tmp_path, mute=1, vga_offset_mv=10, postamp_offset_mv=-3)
    _, signal = model.read_eye(tmp_path / "eye.txt")
    assert np.allclose(signal, 0.007, atol=1e-5)


@pytest.mark.parametrize("tau, mean", [(1.0, 3 / 127 / 3 * VINPPD / 2), (10e-9, 0.0)])
def test_high_pass_takes_out_the_pattern_mean(tmp_path, tau, mean):
    lane = flat()
    lane["term"]["tau_s"] = tau
    eye_run(lane, tmp_path, eye_symbols=600)
    time, signal = model.read_eye(tmp_path / "eye.txt")
    whole = 4 * 127 * 4
    assert abs(signal[-whole:].mean() - mean) < 2e-5


def test_higher_code_raises_the_threshold(tmp_path):
    # every threshold above the top level: every decision is -3, so three symbols in four are wrong
    result = eye_run(flat(), tmp_path, **dacs(100, 100, 100))
    assert result["decision_errors"] == pytest.approx(0.75 * result["decisions"], rel=0.05)


def test_code_outside_the_characterised_codes_fails(tmp_path):
    narrow = flat()
    narrow["slicer"] |= {"codes": [-100, 100], "threshold_v": [-0.2, 0.2]}
    with pytest.raises(model.ModelError, match="ERROR|outside"):
        eye_run(narrow, tmp_path, dac4=110)


def test_swing_beyond_the_curve_fails(tmp_path):
    with pytest.raises(model.ModelError):
        eye_run(flat(), tmp_path, vinppd=1.5)


# budget
def test_budget_of_a_clean_eye_is_the_q_function():
    sent = np.tile(np.array(pam4.symbols(pam4.prbs7(254))), 2)
    opening, sigma = 0.06, 0.01
    values = sent / 2 * opening
    rates, thresholds, openings = budget.estimate(values, np.zeros(sent.size), sent, sigma, 0.0)
    share = [np.count_nonzero((sent == a) | (sent == b)) / sent.size for a, b in ((-3, -1), (-1, 1), (1, 3))]
    assert np.allclose(rates, np.array(share) * budget.q(3.0), rtol=1e-9)
    assert budget.q(3.0) == pytest.approx(1.3499e-3, rel=1e-4)
    assert np.allclose(openings, opening) and np.allclose(thresholds, [-opening, 0, opening])


def test_budget_adds_jitter_times_slope():
    sent = np.tile(np.array(pam4.symbols(pam4.prbs7(254))), 2)
    values = sent / 2 * 0.06
    slopes = np.full(sent.size, 1e10)
    rates, _, _ = budget.estimate(values, slopes, sent, 0.008, 1e-12)
    quiet, _, _ = budget.estimate(values, np.zeros(sent.size), sent, 0.008, 1e-12)
    assert rates[1] / quiet[1] == pytest.approx(budget.q(0.03 / np.hypot(0.008, 0.01)) / budget.q(0.03 / 0.008))


def test_budget_rejects_a_missing_level():
    sent = np.array([-3, -1, 1] * 10)
    with pytest.raises(ValueError):
        budget.estimate(sent * 0.01, np.zeros(sent.size), sent, 0.001)



def mixed_slope_eye():
    """Levels at +-30 and +-90 mV about thresholds 60 mV apart, half the samples on a 5 V/ns slope and half flat."""
    sent = np.tile(np.array(pam4.symbols(pam4.prbs7(254))), 2)
    slopes = np.where(np.arange(sent.size) % 2 == 0, 5e9, 0.0)
    return sent / 2 * 0.06, slopes, sent


def closed_rates(sent, slopes, sigma_of):
    sigma = sigma_of(slopes)
    rates = []
    for low, high in ((-3, -1), (-1, 1), (1, 3)):
        inside = (sent == low) | (sent == high)
        rates.append(sum(budget.q(0.03 / sigma[i]) for i in np.nonzero(inside)[0]) / sent.size)
    return np.array(rates)


@pytest.mark.parametrize("slicer, buffer", [(5e-3, 0.0), (10e-3, 0.0), (0.0, 1e-12), (0.0, 2e-12), (4e-3, 1.5e-12)])
def test_budget_adds_the_slicers_noise_and_the_buffers_jitter(slicer, buffer):
    values, slopes, sent = mixed_slope_eye()
    rates, _, _ = budget.estimate(values, slopes, sent, 5e-3, 1e-12, slicer_noise_rms=slicer, buffer_jitter_rms=buffer)
    expected = closed_rates(sent, slopes,
                            lambda slope: np.sqrt(25e-6 + slicer ** 2 + slope ** 2 * (1e-24 + buffer ** 2)))
    assert np.allclose(rates, expected, rtol=1e-9)


def test_budget_terms_double_visibly_and_keep_their_roles():
    values, slopes, sent = mixed_slope_eye()

    def middle(**terms):
        return budget.estimate(values, slopes, sent, 5e-3, 1e-12, **terms)[0][1]

    bare = middle()
    assert middle(slicer_noise_rms=0.0, buffer_jitter_rms=0.0) == bare
    assert middle(slicer_noise_rms=10e-3) > 10 * middle(slicer_noise_rms=5e-3) > 10 * bare
    assert middle(buffer_jitter_rms=2e-12) > 10 * middle(buffer_jitter_rms=1e-12) > 10 * bare
    # without the assumed jitter, 1 ps on 5 V/ns is 5 mV on the sloped half of the samples only
    alone = budget.estimate(values, slopes, sent, 5e-3, 0.0, buffer_jitter_rms=1e-12)[0][1]
    assert alone == pytest.approx(budget.estimate(values, slopes, sent, 5e-3, 1e-12)[0][1], rel=1e-12)
    assert alone < 0.6 * budget.estimate(values, slopes, sent, 5e-3, 0.0, slicer_noise_rms=5e-3)[0][1]
    with pytest.raises(ValueError):
        middle(slicer_noise_rms=-1e-3)
    with pytest.raises(ValueError):
        middle(buffer_jitter_rms=-1e-12)


def test_budget_report_names_each_assumption(tmp_path, capsys):
    full = np.array(pam4.symbols(pam4.prbs7(2 * 160)))
    time, wave = cosine_wave(full, 0.06, 1e-12)
    np.savetxt(tmp_path / "eye.txt", np.column_stack([time * 1e12, wave]))
    result = {"data_start_ps": 0.0, "instant_ps": 0.0}
    rates = budget.report(result, tmp_path / "eye.txt", 0.01, ".noise at VGA code 9, state 2, boost 2")
    text = capsys.readouterr().out
    assert "over 157 PRBS7 symbols" in text and "centre" in text
    assert "10.000 mV rms" in text and ".noise at VGA code 9, state 2, boost 2" in text
    assert "1.0 ps rms" in text and "no simulation" in text
    assert "input-referred noise is not a separate term" in text and "jitter is not a separate term" in text
    figures = model.parse(text)
    assert figures["ser_estimate"] == pytest.approx(rates.sum(), rel=1e-3)
    added = budget.report(result, tmp_path / "eye.txt", 0.01, "test", slicer_noise_rms=2e-3,
                          slicer_noise_source="slicer bench", buffer_jitter_rms=0.5e-12,
                          buffer_jitter_source="clkbuf bench")
    text = capsys.readouterr().out
    assert "2.000 mV rms (slicer bench)" in text and "0.500 ps rms (clkbuf bench)" in text
    assert "not a separate term" not in text and np.all(added > rates)
    with pytest.raises(ValueError):
        budget.report(result, tmp_path / "eye.txt", 0.01, "test", slicer_noise_rms=2e-3)
    with pytest.raises(ValueError):
        budget.report(result, tmp_path / "eye.txt", 0.01, "")


def cosine_wave(full, height, step):
    """Symbol n as its level times height / 2 times cos(pi (t - n UI) / UI), zero at the symbol edges."""
    time = np.arange(int(round((full.size - 1) * UI / step)) + 1) * step
    index = np.clip(np.round(time / UI).astype(int), 0, full.size - 1)
    return time, full[index] * height / 2 * np.cos(np.pi * (time - index * UI) / UI)


def cosine_rates(sent, height, noise, offset, jitter=0.0):
    """Closed form of the three eyes' rates with the thresholds held at -height, 0 and height."""
    c, s = np.cos(np.pi * offset / UI), np.sin(np.pi * offset / UI)
    count = {level: np.count_nonzero(sent == level) for level in (-3, -1, 1, 3)}

    def tail(level, margin):
        return budget.q(margin * height / np.hypot(noise, level * height / 2 * np.pi / UI * s * jitter))

    outer, inner = tail(3, 1.5 * c - 1), tail(1, 1 - c / 2)
    lower = count[-3] * outer + count[-1] * inner
    middle = (count[-1] + count[1]) * tail(1, c / 2)
    upper = count[3] * outer + count[1] * inner
    return np.array([lower, middle, upper]) / sent.size


def test_bathtub_of_a_cosine_eye_holds_its_thresholds():
    full = np.array(pam4.symbols(pam4.prbs7(2 * 256)))
    time, wave = cosine_wave(full, 0.06, 0.1e-12)
    sent = full[2:250]
    offsets = np.array([-40e-12, -20e-12, 0.0, 20e-12, 40e-12])
    rates = budget.bathtub(time, wave, sent, 2 * UI, 0.01, offsets, jitter_rms=0.0)
    for column, offset in enumerate(offsets):
        assert np.allclose(rates[:, column], cosine_rates(sent, 0.06, 0.01, offset), rtol=1e-3)
    assert np.allclose(rates[:, 0], rates[:, 4]) and np.all(rates[:, 1] > rates[:, 2])
    # outer eyes lose their inner level first, because the thresholds stay put while the levels shrink
    assert rates[0, 4] > 0.1 * np.count_nonzero(sent == -3) / sent.size


def test_bathtub_adds_jitter_times_the_cosine_slope():
    full = np.array(pam4.symbols(pam4.prbs7(2 * 256)))
    time, wave = cosine_wave(full, 0.06, 0.1e-12)
    sent = full[2:250]
    rates = budget.bathtub(time, wave, sent, 2 * UI, 0.004, [20e-12], jitter_rms=10e-12)
    assert np.allclose(rates[:, 0], cosine_rates(sent, 0.06, 0.004, 20e-12, 10e-12), rtol=1e-3)
    quiet = budget.bathtub(time, wave, sent, 2 * UI, 0.004, [20e-12], jitter_rms=0.0)
    assert rates[1, 0] > 100 * quiet[1, 0]


def test_bathtub_from_a_dump_matches_the_estimate(tmp_path):
    full = np.array(pam4.symbols(pam4.prbs7(2 * 160)))
    time, wave = cosine_wave(full, 0.06, 1e-12)
    np.savetxt(tmp_path / "eye.txt", np.column_stack([time * 1e12, wave]))
    result = {"data_start_ps": 0.0, "instant_ps": 0.0}
    rates, thresholds, _, count = budget.from_eye_run(result, tmp_path / "eye.txt", 0.01, 0.0)
    time, signal, sent, first = budget.eye_samples(result, tmp_path / "eye.txt")
    assert count == sent.size == 157 and first == pytest.approx(UI)
    assert np.allclose(thresholds, [-0.06, 0.0, 0.06])
    assert np.allclose(rates, cosine_rates(sent, 0.06, 0.01, 0.0), rtol=1e-9)
    scan = budget.bathtub(time, signal, sent, first, 0.01, [0.0, 30e-12], jitter_rms=0.0)
    assert np.allclose(scan[:, 0], rates)
    assert np.allclose(scan[:, 1], cosine_rates(sent, 0.06, 0.01, 30e-12), rtol=1e-6)


def test_bathtub_fails_on_a_missing_dump_or_run_figure(tmp_path):
    with pytest.raises(model.ModelError):
        budget.eye_samples({"data_start_ps": 0.0, "instant_ps": 0.0}, tmp_path / "eye.txt")
    full = np.array(pam4.symbols(pam4.prbs7(2 * 160)))
    time, wave = cosine_wave(full, 0.06, 1e-12)
    np.savetxt(tmp_path / "eye.txt", np.column_stack([time * 1e12, wave]))
    with pytest.raises(KeyError):
        budget.eye_samples({"data_start_ps": 0.0}, tmp_path / "eye.txt")
    time, signal, sent, first = budget.eye_samples({"data_start_ps": 0.0, "instant_ps": 0.0}, tmp_path / "eye.txt")
    with pytest.raises(ValueError):
        budget.bathtub(time, signal, sent, first, 0.01, [0.0, 3 * UI])
    with pytest.raises(ValueError):
        budget.bathtub(time, signal, sent, first, 0.01, [np.nan])


def test_span_below_keeps_to_the_run_around_the_lowest_rate():
    offsets = np.arange(-5, 6) * 1e-12
    rates = np.array([0.5, 1e-3, 1e-9, 1e-13, 1e-20, 1e-14, 1e-11, 1e-13, 1e-5, 1e-13, 0.5])
    assert budget.span_below(offsets, rates, 1e-12) == pytest.approx((-2e-12, 0.0))
    assert budget.span_below(offsets, rates[::-1], 1e-12) == pytest.approx((0.0, 2e-12))
    assert budget.span_below(offsets, rates, 1e-10) == pytest.approx((-2e-12, 2e-12))
    assert budget.span_below(offsets, rates, 1.0) == pytest.approx((-5e-12, 5e-12))


def test_span_below_rejects_a_rate_above_target_or_garbled_input():
    offsets = np.arange(3) * 1e-12
    with pytest.raises(ValueError):
        budget.span_below(offsets, [0.1, 0.2, 0.3], 1e-12)
    with pytest.raises(ValueError):
        budget.span_below(offsets[::-1], [0.1, 1e-15, 0.3], 1e-12)
    with pytest.raises(ValueError):
        budget.span_below(offsets, [0.1, -1e-15, 0.3], 1e-12)
    with pytest.raises(ValueError):
        budget.span_below(offsets, [0.1, 1e-15], 1e-12)


# logic bench judgement
def test_scan_shape_accepts_a_bounded_run_in_both_orders():
    codes = np.arange(-40, 41, 4)
    errors = np.where(np.abs(codes) <= 12, 0, np.minimum(np.abs(codes) - 12, 20) * 5)
    assert logic.scan_shape(codes, errors, 0, -12, 12, 1) == []
    assert logic.scan_shape(codes, errors[::-1], 0, -12, 12, 1) == []


def test_scan_shape_rejects_an_open_side_or_a_mission_outside():
    codes = np.arange(-40, 41, 4)
    errors = np.where(codes <= 12, 0, 50)
    assert logic.scan_shape(codes, errors, 0, -40, 12, 1)
    errors = np.where(np.abs(codes) <= 12, 0, 50)
    assert logic.scan_shape(codes, errors, 20, -12, 12, 1)
    shrinking = np.where(np.abs(codes) <= 12, 0, 60 - np.abs(codes))
    assert logic.scan_shape(codes, shrinking, 0, -12, 12, 1)


def test_synthetic_case_is_the_generator_output():
    # the curves go through tanh, whose last bit differs between numpy builds
    committed = json.loads((ROOT / "tests" / "cases" / "characterisation_synthetic.json").read_text())
    assert close(json.loads(json.dumps(model_params.synthetic())), committed)


def close(made, committed):
    if isinstance(made, dict):
        return isinstance(committed, dict) and made.keys() == committed.keys() and all(
            close(made[key], committed[key]) for key in made)
    if isinstance(made, list):
        return isinstance(committed, list) and len(made) == len(committed) and all(
            close(one, other) for one, other in zip(made, committed))
    if isinstance(made, float) and isinstance(committed, (int, float)):
        return made == pytest.approx(committed, rel=1e-12, abs=1e-15)
    return made == committed


def test_closeness_catches_a_changed_value():
    committed = {"gain": [1.0, 2.0], "name": "tt"}
    assert close({"gain": [1.0, 2.0 * (1 + 1e-15)], "name": "tt"}, committed)
    assert not close({"gain": [1.0, 2.0 * (1 + 1e-9)], "name": "tt"}, committed)
    assert not close({"gain": [1.0], "name": "tt"}, committed)
    assert not close({"gain": [1.0, 2.0], "name": "ss"}, committed)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.shutil, "which", lambda name: None)
    with pytest.raises(model.ModelError, match="not on PATH"):
        model.simulate(flat(), tmp_path, "train", VINPPD)


def test_mission_judgement_needs_every_count():
    clean = {"state": 3, "flags": "none", "mission_clean": 1, "train_us": 2.5, "checker_lock": 1, "checked_words": 256,
             "errors": 0, "decision_errors": 0, "vga_code": 4, "coarse": 0}
    assert logic.mission(clean, 0.24)[0] == []
    for change in ({"errors": 3}, {"decision_errors": 1}, {"checker_lock": 0}, {"train_us": 51.0},
                   {"flags": "unsettled"}, {"checked_words": 0}):
        assert logic.mission(clean | change, 0.24)[0]
    assert logic.mission({key: value for key, value in clean.items() if key != "errors"}, 0.24)[0]


def test_flag_judgement_wants_the_flag_and_the_state():
    result = {"flag_cal_fail": 1, "state": 4, "flags": "cal_fail"}
    assert logic.flagged(result, "cal_fail", 4)[0] == []
    assert logic.flagged(result | {"state": 3}, "cal_fail", 4)[0]
    assert logic.flagged(result | {"flag_cal_fail": 0}, "cal_fail", 4)[0]
    assert logic.flagged(result | {"train_us": 2.0}, "cal_fail", 4)[0]


def test_offsets_are_seeded():
    assert logic.offsets(3) == logic.offsets(3) != logic.offsets(4)
    draws = [value for name, value in logic.offsets(3).items() if name.startswith("slicer")]
    assert len(draws) == 12 and 3 < np.std(draws) < 30
