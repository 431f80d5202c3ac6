import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pam4  # noqa: E402


def test_prbs7_period_balance_and_recurrence():
    bits = pam4.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 254))
    assert any(bits[n] != bits[n - 7] ^ bits[n - 5] for n in range(7, 254))


def test_prbs7_rejects_zero_state():
    with pytest.raises(ValueError):
        pam4.prbs7(10, state=0)


def test_gray_mapping_msb_first():
    assert list(pam4.symbols([0, 0, 0, 1, 1, 1, 1, 0])) == [-3, -1, 1, 3]
    assert list(pam4.symbols([1, 0, 0, 1])) == [3, -1]


def test_symbols_reject_odd_or_garbled_bits():
    with pytest.raises(ValueError):
        pam4.symbols([0, 1, 1])
    with pytest.raises(ValueError):
        pam4.symbols([0, 2])


def test_decide_levels_and_bubbles():
    levels, bubble = pam4.decide([[0, 0, 0], [1, 0, 0], [1, 1, 0], [1, 1, 1], [0, 1, 0]])
    assert list(levels) == [-3, -1, 1, 3, -1]
    assert list(bubble) == [False, False, False, False, True]
    with pytest.raises(ValueError):
        pam4.decide([[0, 1]])


def test_compare_finds_lag_and_counts_errors():
    sent = pam4.symbols(pam4.prbs7(200))
    received = sent[2:50].copy()
    received[[3, 10]] = -received[[3, 10]]
    assert pam4.compare(sent, received) == (2, 2)
    assert pam4.compare(sent, sent[1:40]) == (0, 1)


def test_compare_needs_cover_and_data():
    with pytest.raises(ValueError):
        pam4.compare([1, 3], [])
    with pytest.raises(ValueError):
        pam4.compare([1, 3], [1, 3, 1, 3, 1, 3], lags=[5])


def _linear_eye(sent, levels, shift=0.0, step=1e-12):
    """Straight lines between symbol centres, which sit at shift + n UI."""
    centres = shift + np.arange(sent.size) * pam4.UI
    values = np.array([levels[s] for s in sent])
    time = np.arange(centres[0], centres[-1], step)
    return time, np.interp(time, centres, values)


def test_eye_height_and_width_of_a_known_waveform():
    sent = pam4.symbols(pam4.prbs7(254))
    levels = {-3: -0.15, -1: -0.05, 1: 0.05, 3: 0.15}
    time, signal = _linear_eye(sent, levels)
    heights, widths, best, _ = pam4.eyes(time, signal, sent[2:-2], first=2 * pam4.UI)
    assert np.allclose(heights, 0.1, atol=1e-3)
    assert np.allclose(widths, 0.5, atol=0.02)
    assert np.allclose(best, 0, atol=1.5e-12)


def test_eye_follows_a_late_waveform():
    sent = pam4.symbols(pam4.prbs7(254))
    levels = {-3: -0.15, -1: -0.05, 1: 0.05, 3: 0.15}
    time, signal = _linear_eye(sent, levels, shift=20e-12)
    heights, _, best, _ = pam4.eyes(time, signal, sent[2:-2], first=2 * pam4.UI)
    assert np.allclose(best, 20e-12, atol=1.5e-12)
    assert np.allclose(heights, 0.1, atol=1e-3)


@pytest.mark.parametrize("small", [0, 2])
def test_each_eye_is_its_own(small):
    sent = pam4.symbols(pam4.prbs7(254))
    levels = {-3: -0.15, -1: -0.05, 1: 0.05, 3: 0.15}
    if small == 0:
        levels[-3] = -0.09
    else:
        levels[3] = 0.09
    time, signal = _linear_eye(sent, levels)
    heights, _, _, _ = pam4.eyes(time, signal, sent[2:-2], first=2 * pam4.UI)
    assert heights.argmin() == small
    assert heights[small] == pytest.approx(0.04, abs=1e-3)
    assert heights[1] == pytest.approx(0.1, abs=1e-3)


def test_closed_eye_has_no_width():
    sent = pam4.symbols(pam4.prbs7(254))
    levels = {-3: -0.15, -1: 0.06, 1: 0.05, 3: 0.15}
    time, signal = _linear_eye(sent, levels)
    heights, widths, _, _ = pam4.eyes(time, signal, sent[2:-2], first=2 * pam4.UI)
    assert heights[1] < 0
    assert widths[1] == 0


def test_eyes_reject_short_or_garbled_waveforms():
    sent = pam4.symbols(pam4.prbs7(254))
    with pytest.raises(ValueError):
        pam4.eyes([0, 1e-9], [0.0], sent, first=0)
    with pytest.raises(ValueError):
        pam4.eyes(np.arange(10) * 1e-12, np.zeros(10), sent, first=0)
    with pytest.raises(ValueError):
        pam4.eyes(np.arange(10) * 1e-12, np.zeros(10), np.ones(20, int), first=0)


def test_levels_at_the_instant_of_a_known_waveform():
    sent = pam4.symbols(pam4.prbs7(254))
    levels = {-3: -0.135, -1: -0.05, 1: 0.05, 3: 0.135}
    time, signal = _linear_eye(sent, levels)
    found = pam4.levels_at(time, signal, sent[2:-2], first=2 * pam4.UI)
    assert np.allclose(found, [-0.135, -0.05, 0.05, 0.135], atol=1e-6)


def test_levels_at_follow_the_instant():
    sent = pam4.symbols(pam4.prbs7(254))
    levels = {-3: -0.15, -1: -0.05, 1: 0.05, 3: 0.15}
    time, signal = _linear_eye(sent, levels, shift=20e-12)
    on_time = pam4.levels_at(time, signal, sent[2:-2], first=2 * pam4.UI + 20e-12)
    early = pam4.levels_at(time, signal, sent[2:-2], first=2 * pam4.UI)
    assert np.allclose(on_time, [-0.15, -0.05, 0.05, 0.15], atol=1e-6)
    assert early[3] - early[0] < 0.29


def test_levels_at_average_each_level():
    sent = pam4.symbols(pam4.prbs7(254))[2:-2]
    first = 2 * pam4.UI
    time = first + np.arange(sent.size) * pam4.UI
    signal = sent * 0.05
    signal = np.where(sent == 3, np.where(np.arange(sent.size) % 2 == 0, 0.14, 0.16), signal)
    found = pam4.levels_at(np.concatenate(([time[0] - pam4.UI], time, [time[-1] + pam4.UI])),
                           np.concatenate(([0.0], signal, [0.0])), sent, first)
    outer = sent == 3
    assert found[3] == pytest.approx(signal[outer].mean())
    assert found[0] == pytest.approx(-0.15)


def test_levels_at_reject_a_missing_level_or_a_short_waveform():
    sent = pam4.symbols(pam4.prbs7(254))
    time, signal = _linear_eye(sent, {-3: -0.15, -1: -0.05, 1: 0.05, 3: 0.15})
    with pytest.raises(ValueError):
        pam4.levels_at(time, signal, np.where(sent[2:-2] == 3, 1, sent[2:-2]), first=2 * pam4.UI)
    with pytest.raises(ValueError):
        pam4.levels_at(time[:50], signal[:50], sent[2:-2], first=2 * pam4.UI)
    with pytest.raises(ValueError):
        pam4.levels_at(time, signal[:-1], sent[2:-2], first=2 * pam4.UI)


def test_energy_of_a_known_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full(time.size, 1e-3)
    assert pam4.energy_pj_per_bit(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(0.04375, rel=1e-6)
    current[time > 5e-9] = 3e-3
    assert pam4.energy_pj_per_bit(time, current, 0.7, 5.5e-9, 9e-9) == pytest.approx(0.13125, rel=1e-6)


def test_energy_ignores_a_repeated_breakpoint():
    time = np.linspace(0, 10e-9, 101)
    time = np.insert(time, 50, time[50])
    current = np.full(time.size, 1e-3)
    current[50] = 10.0
    assert pam4.energy_pj_per_bit(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(0.04375, rel=1e-6)


def test_energy_rejects_wrong_sign_and_window():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        pam4.energy_pj_per_bit(time, -np.ones(101) * 1e-3, 0.7, 1e-9, 9e-9)
    with pytest.raises(ValueError):
        pam4.energy_pj_per_bit(time, np.ones(101) * 1e-3, 0.7, 1e-9, 20e-9)
    with pytest.raises(ValueError):
        pam4.energy_pj_per_bit(time[::-1], np.ones(101) * 1e-3, 0.7, 1e-9, 9e-9)


def test_pwl_holds_zero_then_steps():
    times, values = pam4.pwl([3, 3, -1], edge=24e-12, start=1e-9, hold=0.5e-9)
    assert values[0] == 0 and values[-1] == -1
    assert np.all(np.diff(times) > 0)
    assert np.interp(1.5e-9 + 15e-12, times, values) == pytest.approx(1.5, rel=1e-3)
    assert np.interp(1.5e-9 + 2 * pam4.UI + 30e-12, times, values) == pytest.approx(-1)


def test_pwl_rejects_an_edge_longer_than_a_ui():
    with pytest.raises(ValueError):
        pam4.pwl([3, -3, 3], edge=200e-12)


def test_eye_centres_of_a_known_waveform():
    sent = pam4.symbols(pam4.prbs7(254))
    time, signal = _linear_eye(sent, {-3: -0.15, -1: -0.06, 1: 0.04, 3: 0.16})
    found = pam4.eye_centres(time, signal, sent[2:-2], first=2 * pam4.UI)
    assert np.allclose(found, [-0.105, -0.01, 0.10], atol=2e-4)


def test_eye_centres_follow_the_worst_samples():
    sent = pam4.symbols(pam4.prbs7(254))
    values = np.array([{-3: -0.15, -1: -0.05, 1: 0.05, 3: 0.15}[s] for s in sent])
    values[np.nonzero(sent == 3)[0][5]] = 0.11
    values[np.nonzero(sent == -1)[0][7]] = -0.02
    centres = np.arange(sent.size) * pam4.UI
    time = np.arange(centres[0], centres[-1], 1e-12)
    found = pam4.eye_centres(time, np.interp(time, centres, values), sent[2:-2], first=2 * pam4.UI)
    assert np.allclose(found, [-0.10, 0.015, 0.08], atol=2e-4)


def test_eye_centres_reject_garbled_input():
    sent = pam4.symbols(pam4.prbs7(254))
    time, signal = _linear_eye(sent, {-3: -0.15, -1: -0.05, 1: 0.05, 3: 0.15})
    with pytest.raises(ValueError):
        pam4.eye_centres(time[:10], signal[:10], sent[2:-2], first=2 * pam4.UI)
    with pytest.raises(ValueError):
        pam4.eye_centres(time, signal, np.ones(40, int), first=2 * pam4.UI)


def test_openings_at_the_instant_of_a_known_waveform():
    sent = pam4.symbols(pam4.prbs7(254))
    values = np.array([{-3: -0.15, -1: -0.05, 1: 0.05, 3: 0.15}[s] for s in sent])
    values[np.nonzero(sent == 3)[0][5]] = 0.11
    values[np.nonzero(sent == -1)[0][7]] = -0.02
    centres = np.arange(sent.size) * pam4.UI
    time = np.arange(centres[0], centres[-1], 1e-12)
    found = pam4.openings_at(time, np.interp(time, centres, values), sent[2:-2], first=2 * pam4.UI)
    assert np.allclose(found, [0.10, 0.07, 0.06], atol=2e-4)


def test_openings_at_go_negative_when_closed_and_follow_the_instant():
    sent = pam4.symbols(pam4.prbs7(254))
    values = np.array([{-3: -0.15, -1: -0.05, 1: 0.05, 3: 0.15}[s] for s in sent])
    values[np.nonzero(sent == 1)[0][3]] = -0.06
    centres = np.arange(sent.size) * pam4.UI
    time = np.arange(centres[0], centres[-1], 1e-12)
    signal = np.interp(time, centres, values)
    assert pam4.openings_at(time, signal, sent[2:-2], first=2 * pam4.UI)[1] == pytest.approx(-0.01, abs=2e-4)
    # half a UI late, every sample lies midway between two symbols
    late = pam4.openings_at(time, signal, sent[2:-2], first=2.5 * pam4.UI)
    assert np.all(late < 0.09)


def test_openings_at_reject_garbled_input():
    sent = pam4.symbols(pam4.prbs7(254))
    time, signal = _linear_eye(sent, {-3: -0.15, -1: -0.05, 1: 0.05, 3: 0.15})
    with pytest.raises(ValueError):
        pam4.openings_at(time[:10], signal[:10], sent[2:-2], first=2 * pam4.UI)
    with pytest.raises(ValueError):
        pam4.openings_at(time, signal, np.full(40, 3), first=2 * pam4.UI)


@pytest.mark.parametrize("order", [1, -1])
def test_threshold_errors_take_the_worst_phase(order):
    thresholds = np.array([[0.001, -0.004, 0.002], [-0.003, 0.001, 0.0], [0.0, 0.0, -0.005], [0.002, 0.002, 0.001]])
    found = pam4.threshold_errors(thresholds[::order], np.zeros(3))
    assert np.allclose(found, [0.003, 0.004, 0.005])
    assert np.allclose(pam4.threshold_errors(thresholds + [0.1, 0.0, -0.1], np.array([0.1, 0.0, -0.1])),
                       [0.003, 0.004, 0.005])


def test_threshold_errors_reject_garbled_input():
    with pytest.raises(ValueError):
        pam4.threshold_errors(np.zeros((4, 3)), np.zeros(2))
    with pytest.raises(ValueError):
        pam4.threshold_errors(np.full((4, 3), np.nan), np.zeros(3))


def stepped_baseline(shift, sent, ui=pam4.UI):
    """Ideal levels sampled at first + n ui, stepping by shift from symbol 64 on."""
    time = np.arange(-ui, (sent.size + 1) * ui, ui / 8)
    index = np.clip(np.round(time / ui).astype(int), 0, sent.size - 1)
    return time, 0.05 * sent[index] + np.where(index >= 64, shift, 0.0)


def test_baseline_wander_of_a_known_step():
    sent = np.tile(np.array(pam4.LEVELS), 32)
    time, signal = stepped_baseline(0.010, sent)
    assert pam4.baseline_wander(time, signal, sent, 0.0) == pytest.approx(0.005, abs=1e-9)
    assert pam4.baseline_wander(time, signal, sent, 0.0, window=128) == pytest.approx(0.0, abs=1e-9)
    time, signal = stepped_baseline(-0.010, sent)
    assert pam4.baseline_wander(time, signal, sent, 0.0) == pytest.approx(0.005, abs=1e-9)


def test_baseline_wander_ignores_level_spacing():
    sent = np.tile(np.array(pam4.LEVELS), 32)
    time, signal = stepped_baseline(0.0, sent)
    assert pam4.baseline_wander(time, 3 * signal, sent, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_baseline_wander_rejects_a_long_window_or_garbled_input():
    sent = np.tile(np.array(pam4.LEVELS), 32)
    time, signal = stepped_baseline(0.010, sent)
    with pytest.raises(ValueError):
        pam4.baseline_wander(time, signal, sent, 0.0, window=129)
    with pytest.raises(ValueError):
        pam4.baseline_wander(time, signal[:-1], sent, 0.0)
    with pytest.raises(ValueError):
        pam4.baseline_wander(time, signal, np.full(sent.size, 2), 0.0)
