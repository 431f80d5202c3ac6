import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import channel  # noqa: E402
import ngspice  # noqa: E402

TAU = 20e-12
STEP = 25e6
TOP = 100e9


def low_pass(frequency, tau=TAU):
    """S21 of a capacitor across the load between 50 ohm ports, tau = 25 ohm * C."""
    return 1 / (1 + 2j * np.pi * frequency * tau)


def ramp_response(time, tau=TAU):
    """A one-pole low-pass driven by a unit-slope ramp that starts at 0."""
    time = np.maximum(time, 0)
    return time - tau * (1 - np.exp(-time / tau))


def trapezoid_through_low_pass(time, start, width, ramp, tau=TAU):
    rise, fall = start, start + width
    return (ramp_response(time - rise, tau) - ramp_response(time - rise - ramp, tau)
            - ramp_response(time - fall, tau) + ramp_response(time - fall - ramp, tau)) / ramp


def grid():
    return np.arange(int(TOP / STEP) + 1) * STEP


# sdd21

def test_matched_through_is_unity_and_keeps_its_sign():
    source = np.array([1.0, 1.0, 2.0])
    assert np.allclose(channel.sdd21(source / 2, source), 1.0)
    assert np.allclose(channel.sdd21(-source / 2, source), -1.0)
    assert np.allclose(channel.sdd21(np.array([0.25, 0.1j]), 1.0), [0.5, 0.2j])


def test_sdd21_rejects_a_zero_source_or_counts_that_differ():
    with pytest.raises(ValueError):
        channel.sdd21(np.array([0.5, 0.5]), np.array([1.0, 0.0]))
    with pytest.raises(ValueError):
        channel.sdd21(np.array([0.5, 0.5]), np.array([1.0, 1.0, 1.0]))
    with pytest.raises(ValueError):
        channel.sdd21(np.array([0.5, np.nan]), 1.0)


# loss

def test_loss_of_a_low_pass_at_4_ghz():
    frequency = grid()
    expected = 10 * np.log10(1 + (2 * np.pi * 4e9 * TAU) ** 2)
    assert channel.loss_db(frequency, low_pass(frequency), 4e9) == pytest.approx(expected, abs=1e-3)
    assert channel.loss_db(frequency, low_pass(frequency), 4.01e9) == pytest.approx(
        10 * np.log10(1 + (2 * np.pi * 4.01e9 * TAU) ** 2), abs=1e-3)


def test_dc_loss_of_a_series_resistance():
    frequency = np.array([0.0, 1e9])
    s21 = np.full(2, 100 / 106.0)
    assert channel.loss_db(frequency, s21, 0.0) == pytest.approx(20 * np.log10(1.06), abs=1e-9)


def test_loss_rejects_a_frequency_outside_the_sweep_or_a_garbled_sweep():
    frequency = grid()
    with pytest.raises(ValueError):
        channel.loss_db(frequency, low_pass(frequency), 2 * TOP)
    with pytest.raises(ValueError):
        channel.loss_db(frequency[::-1], low_pass(frequency), 4e9)
    with pytest.raises(ValueError):
        channel.loss_db(frequency[:-1], low_pass(frequency), 4e9)


# delay

def test_pure_delay_has_equal_phase_and_group_delay():
    frequency = grid()
    phase, group = channel.delays(frequency, np.exp(-2j * np.pi * frequency * 200e-12), 4e9)
    assert phase == pytest.approx(200e-12, rel=1e-6)
    assert group == pytest.approx(200e-12, rel=1e-6)


def test_delays_of_a_single_pole():
    frequency = grid()
    omega = 2 * np.pi * 4e9
    phase, group = channel.delays(frequency, 0.5 * low_pass(frequency), 4e9)
    assert phase == pytest.approx(np.arctan(omega * TAU) / omega, rel=1e-4)
    assert group == pytest.approx(TAU / (1 + (omega * TAU) ** 2), rel=1e-3)
    assert phase > group


def test_delays_reject_a_sweep_without_dc_or_a_frequency_outside():
    frequency = grid()
    with pytest.raises(ValueError):
        channel.delays(frequency[1:], low_pass(frequency[1:]), 4e9)
    with pytest.raises(ValueError):
        channel.delays(frequency, low_pass(frequency), 0.0)
    with pytest.raises(ValueError):
        channel.delays(frequency, low_pass(frequency), 2 * TOP)
    with pytest.raises(ValueError):
        channel.delays(frequency, low_pass(frequency)[:-1], 4e9)


# pulse from s21

def test_trapezoid_spectrum_matches_a_sampled_pulse():
    step = 0.05e-12
    time = np.arange(int(2e-9 / step)) * step
    start, width, ramp = 100e-12, 125e-12, 37.5e-12
    shape = np.clip((time - start) / ramp, 0, 1) - np.clip((time - start - width) / ramp, 0, 1)
    frequency = np.array([0.0, 1e9, 4e9, 10e9, 17e9])
    sampled = np.array([np.sum(shape * np.exp(-2j * np.pi * f * time)) * step for f in frequency])
    assert np.allclose(channel.trapezoid_spectrum(frequency, width, ramp, start), sampled, atol=1e-3 * width)


def test_pulse_through_a_low_pass_matches_the_closed_form():
    frequency = grid()
    time, wave = channel.pulse_from_s21(frequency, low_pass(frequency), 0.48, start=100e-12)
    expected = 0.24 * trapezoid_through_low_pass(time, 100e-12, channel.UI, channel.RAMP)
    inside = time < 3e-9
    assert np.abs(wave[inside] - expected[inside]).max() < 2e-3 * expected.max()


def test_pulse_catches_a_moved_edge_and_a_short_ramp():
    frequency = grid()
    time, wave = channel.pulse_from_s21(frequency, low_pass(frequency), 0.48)
    for moved in ({"start": channel.PULSE_START + 2e-12}, {"ramp": 30e-12}, {"width": 120e-12}):
        other_time, other = channel.pulse_from_s21(frequency, low_pass(frequency), 0.48, **moved)
        error, _ = channel.largest_difference_pct(other_time, other, time, wave, 0.0, 3e-9)
        assert error > channel.PULSE_TOLERANCE_PCT


def test_pulse_rejects_a_grid_that_misses_dc_or_has_unequal_steps():
    frequency = grid()
    with pytest.raises(ValueError):
        channel.pulse_from_s21(frequency[1:], low_pass(frequency[1:]), 1.0)
    uneven = frequency.copy()
    uneven[5] += STEP / 3
    with pytest.raises(ValueError):
        channel.pulse_from_s21(uneven, low_pass(uneven), 1.0)
    with pytest.raises(ValueError):
        channel.pulse_from_s21(frequency, low_pass(frequency)[:-1], 1.0)
    with pytest.raises(ValueError):
        channel.pulse_from_s21(frequency[:50], low_pass(frequency[:50]), 1.0)


# comparison

def bumped(first, second):
    time = np.arange(0, 1e-9, 1e-12)
    reference = np.interp(time, [0, 0.5e-9, 1e-9], [0, 0.2, 0])
    wave = reference.copy()
    wave[200] += first
    wave[700] -= second
    return time, wave, reference


def test_largest_difference_picks_the_worst_in_either_order():
    time, wave, reference = bumped(0.01, 0.004)
    error, at = channel.largest_difference_pct(time, wave, time, reference, 0, 1e-9)
    assert error == pytest.approx(5.0)
    assert at == pytest.approx(200e-12)
    time, wave, reference = bumped(0.004, 0.01)
    error, at = channel.largest_difference_pct(time, wave, time, reference, 0, 1e-9)
    assert error == pytest.approx(5.0)
    assert at == pytest.approx(700e-12)


def test_largest_difference_keeps_to_its_window():
    time, wave, reference = bumped(0.01, 0.004)
    error, at = channel.largest_difference_pct(time, wave, time, reference, 0.6e-9, 1e-9)
    assert error == pytest.approx(0.004 / reference[time >= 0.6e-9].max() * 100)
    assert at == pytest.approx(700e-12)


def test_largest_difference_rejects_a_window_outside_or_unequal_counts():
    time, wave, reference = bumped(0.01, 0.004)
    with pytest.raises(ValueError):
        channel.largest_difference_pct(time, wave, time, reference, 0, 2e-9)
    with pytest.raises(ValueError):
        channel.largest_difference_pct(time, wave[:-1], time, reference, 0, 1e-9)
    with pytest.raises(ValueError):
        channel.largest_difference_pct(time, wave, time, np.zeros(time.size), 0, 1e-9)


# tables

def test_missing_tables_fail(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        channel.read_response(tmp_path / "response.txt", 11, top=1e9)
    with pytest.raises(ngspice.SimulationError):
        channel.read_wave(tmp_path / "pulse.txt", 1e-9)


def test_truncated_or_garbled_tables_fail(tmp_path):
    frequency = np.linspace(0, 1e9, 11)
    rows = np.column_stack([frequency, np.ones(11), frequency, np.zeros(11)])
    np.savetxt(tmp_path / "whole.txt", rows)
    found, response = channel.read_response(tmp_path / "whole.txt", 11, top=1e9)
    assert np.allclose(response, 1.0)
    np.savetxt(tmp_path / "short.txt", rows[:7])
    with pytest.raises(ngspice.SimulationError):
        channel.read_response(tmp_path / "short.txt", 11, top=1e9)
    np.savetxt(tmp_path / "narrow.txt", rows[:, :3])
    with pytest.raises(ngspice.SimulationError):
        channel.read_response(tmp_path / "narrow.txt", 11, top=1e9)
    (tmp_path / "garbled.txt").write_text("0 1 0 0\n1e8 one 1e8 0\n")
    with pytest.raises(ValueError):
        channel.read_response(tmp_path / "garbled.txt", 2, top=1e8)
    np.savetxt(tmp_path / "early.txt", np.column_stack([[0, 1e-10, 2e-10], [0, 1, 0]]))
    with pytest.raises(ngspice.SimulationError):
        channel.read_wave(tmp_path / "early.txt", 1e-9)


# the package in ngspice

@pytest.mark.parametrize("lossdb", [7.0, 9.0])
def test_package_meets_its_loss_at_4_ghz(tmp_path, lossdb):
    frequency, level = channel.curve(lossdb, tmp_path)
    assert -np.interp(4e9, frequency, level) == pytest.approx(lossdb, abs=channel.LOSS_TOLERANCE_DB)
    assert np.all(np.diff(level[frequency <= 16e9]) < 0.05)


def test_package_dc_loss_is_its_series_resistance(tmp_path):
    frequency, level = channel.curve(7.0, tmp_path)
    resistance = 0.2 * 29.096 + 2 * 0.1
    assert -level[0] == pytest.approx(20 * np.log10(1 + resistance / 100), abs=2e-3)


def test_package_pulse_matches_its_ac(tmp_path):
    point = ngspice.corner("tt")
    figures = channel.measure(point, tmp_path)
    assert figures["loss_db"] == pytest.approx(7.0, abs=channel.LOSS_TOLERANCE_DB)
    assert figures["pulse_error_pct"] < channel.PULSE_TOLERANCE_PCT
    assert 100 < figures["pulse_peak_mv"] < 240
    assert 150 < figures["group_delay_ps"] < figures["phase_delay_ps"] < 300
