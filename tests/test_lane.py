import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402
import pam4  # noqa: E402


def levels_of(table):
    calls = []

    def outer(coarse, code):
        calls.append((coarse, code))
        return table[coarse][code]

    return outer, calls


def steps(first, step_db):
    return [first * 10 ** (step_db * code / 20) for code in range(16)]


def test_gain_starts_with_coarse_set():
    outer, _ = levels_of({0: steps(0.06, 0.57), 1: steps(0.085, 0.57)})
    coarse, code, level = lane.pick_gain(outer)
    assert coarse == 1
    assert abs(level - lane.TARGET) == min(abs(value - lane.TARGET) for value in steps(0.085, 0.57))
    assert code == 9


def test_gain_clears_coarse_only_above_target_at_code_zero():
    outer, _ = levels_of({0: steps(0.13, 0.57), 1: steps(0.18, 0.57)})
    coarse, code, _ = lane.pick_gain(outer)
    assert (coarse, code) == (0, 2)


@pytest.mark.parametrize("first, expected", [(0.02, 15), (0.16, 0)])
def test_gain_pins_at_either_end(first, expected):
    outer, _ = levels_of({0: steps(first, 0.57), 1: steps(first * 1.41, 0.57)})
    _, code, _ = lane.pick_gain(outer)
    assert code == expected


def test_gain_search_is_short():
    outer, calls = levels_of({0: steps(0.06, 0.57), 1: steps(0.085, 0.57)})
    lane.pick_gain(outer)
    assert len(set(calls)) <= 7


def test_pulse_of_a_flat_response_is_the_launched_pulse():
    frequency = np.arange(1, 401) * 100e6
    time, pulse = lane.pulse_response(frequency, np.ones(frequency.size, complex))
    assert pulse.max() == pytest.approx(1.0, abs=0.03)
    area = np.trapezoid(pulse, time)
    assert area == pytest.approx(pam4.UI, rel=0.01)
    half = time[pulse > 0.5]
    assert half[-1] - half[0] == pytest.approx(pam4.UI, abs=13e-12)


def test_pulse_follows_gain_and_delay():
    frequency = np.arange(1, 401) * 100e6
    delay = 50e-12
    h = 0.5 * np.exp(-2j * np.pi * frequency * delay)
    time, pulse = lane.pulse_response(frequency, h)
    _, reference = lane.pulse_response(frequency, np.ones(frequency.size, complex))
    assert pulse.max() == pytest.approx(0.5 * reference.max(), rel=0.01)
    assert time[pulse.argmax()] - time[reference.argmax()] == pytest.approx(delay, abs=13e-12)


def dac(threshold):
    """A decide() of three ideal slicers whose threshold at a code is threshold(code)."""
    calls = []

    def decide(inputs, codes, instances):
        calls.append(list(codes))
        return [int(level > threshold(code)) for level, code in zip(inputs, codes)]

    return decide, calls


def test_threshold_codes_of_a_linear_dac():
    decide, calls = dac(lambda code: 0.002 * code)
    assert lane.threshold_codes(decide, 0.100) == [-50, 0, 50]
    assert len(calls) <= 8
    decide, _ = dac(lambda code: 0.001 * code)
    assert lane.threshold_codes(decide, 0.100) == [-100, 0, 100]


def test_threshold_codes_follow_an_offset_and_a_bend():
    decide, _ = dac(lambda code: 0.003 + 0.002 * code)
    assert lane.threshold_codes(decide, 0.100) == [-51, -1, 49]
    decide, _ = dac(lambda code: 0.0015 * code + 0.00002 * code * abs(code))
    lower, middle, upper = lane.threshold_codes(decide, 0.100)
    assert (lower, middle, upper) == (-42, 0, 43)
    decide, _ = dac(lambda code: 0.0015 * code + (0.00002 * code * code if code > 0 else 0))
    lower, _, upper = lane.threshold_codes(decide, 0.100)
    assert lower == -66 and upper == 43


def test_threshold_codes_fail_off_the_end_of_the_dac():
    decide, _ = dac(lambda code: 0.0005 * code)
    with pytest.raises(Exception):
        lane.threshold_codes(decide, 0.100)
    decide, _ = dac(lambda code: 0.0)
    with pytest.raises(Exception):
        lane.threshold_codes(decide, 0.100)


def test_controls_are_thermometer_and_twos_complement():
    setting = {"code": 3, "coarse": 1, "boost": 5, "dac": [-50, 0, 50] * 4}
    levels = lane.controls(setting)
    assert [levels[f"code{i}"] for i in range(15)] == [1, 1, 1] + [0] * 12
    assert [levels[f"boost{i}"] for i in range(3)] == [1, 0, 1]
    assert [levels[f"dac0_{bit}"] for bit in range(8)] == [0, 1, 1, 1, 0, 0, 1, 1]
    assert [levels[f"dac2_{bit}"] for bit in range(8)] == [0, 1, 0, 0, 1, 1, 0, 0]
    assert levels["coarse"] == 1 and levels["mute"] == 0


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


def test_baseline_of_a_drifting_capacitor():
    time = np.arange(0, 20e-9, 1e-12)
    wave = {"v(padp)": np.zeros(time.size), "v(padn)": np.zeros(time.size),
            "v(xlane.vinp)": -0.5e6 * time, "v(xlane.vinn)": np.zeros(time.size)}
    drift = lane.baseline(time, wave, 2e-9, 18e-9)
    assert drift == pytest.approx(0.5e6 * (16e-9 - 8 * pam4.UI), rel=0.01)
    wave["v(xlane.vinn)"] = wave["v(xlane.vinp)"]
    assert lane.baseline(time, wave, 2e-9, 18e-9) == pytest.approx(0, abs=1e-9)


def test_repeated_times_keep_their_second_sample():
    time = np.array([0.0, 1.0, 1.0, 2.0])
    columns = np.array([[0.0], [5.0], [1.0], [2.0]])
    kept_time, kept = lane.once_a_time(time, columns)
    assert list(kept_time) == [0.0, 1.0, 2.0]
    assert list(kept[:, 0]) == [0.0, 1.0, 2.0]
    with pytest.raises(Exception):
        lane.once_a_time(np.array([0.0, 2.0, 1.0]), columns[:3])
