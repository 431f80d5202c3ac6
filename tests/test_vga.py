import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vga  # noqa: E402


def one_pole(freq, pole, gain=1.0):
    return gain / np.sqrt(1 + (freq / pole) ** 2)


FREQ = np.logspace(8, 11, 241)


# steps, range, monotonic

def test_steps_and_range_of_a_known_ladder():
    gains = [-1.0, -0.5, 0.1, 0.8, 1.2]
    assert np.allclose(vga.steps(gains), [0.5, 0.6, 0.7, 0.4])
    assert vga.gain_range(gains) == pytest.approx(2.2)
    assert vga.monotonic(gains)


def test_range_keeps_its_sign():
    assert vga.gain_range([3.0, 1.0, -1.0]) == pytest.approx(-4.0)
    assert vga.gain_range([-1.0, 1.0, 3.0]) == pytest.approx(4.0)


def test_step_extremes_in_both_orders():
    rising = vga.steps([0.0, 0.3, 1.0])
    assert rising.min() == pytest.approx(0.3) and rising.max() == pytest.approx(0.7)
    falling_first = vga.steps([0.0, 0.7, 1.0])
    assert falling_first.min() == pytest.approx(0.3) and falling_first.max() == pytest.approx(0.7)


def test_monotonic_catches_a_flat_or_falling_step():
    assert not vga.monotonic([0.0, 0.5, 0.4, 1.0])
    assert not vga.monotonic([0.0, 0.5, 0.5, 1.0])
    assert not vga.monotonic([1.0, 0.5, 0.0])


@pytest.mark.parametrize("bad", [[], [1.0], [0.0, float("nan")], ["a", "b"], [[0.0, 1.0], [2.0, 3.0]], None])
def test_gain_functions_reject_garbled_input(bad):
    for function in (vga.steps, vga.gain_range, vga.monotonic):
        with pytest.raises(ValueError):
            function(bad)


# bandwidth

def test_bandwidth_of_one_pole():
    # 3.0 dB down, not 3.01, lies at 0.9976 of the pole
    assert vga.bandwidth(FREQ, one_pole(FREQ, 6e9)) == pytest.approx(6e9 * 0.99764, rel=2e-3)
    assert vga.bandwidth(FREQ, one_pole(FREQ, 20e9)) == pytest.approx(20e9 * 0.99764, rel=2e-3)


def test_bandwidth_ignores_the_gain_level():
    assert vga.bandwidth(FREQ, one_pole(FREQ, 8e9, gain=2.4)) == pytest.approx(
        vga.bandwidth(FREQ, one_pole(FREQ, 8e9, gain=0.9)), rel=1e-9)


def test_bandwidth_is_the_first_crossing_after_the_reference():
    # flat, 4 dB down from 5 to 8 GHz, back to flat at 12 GHz, then falling
    corners = np.log10([1e8, 4e9, 5e9, 8e9, 12e9, 30e9, 1e11])
    level_db = np.interp(np.log10(FREQ), corners, [0, 0, -4, -4, 0, 0, -20])
    assert vga.bandwidth(FREQ, 10 ** (level_db / 20)) == pytest.approx(10 ** (np.log10(4e9) + 0.75 * np.log10(5 / 4)), rel=1e-3)


def test_bandwidth_uses_the_reference_not_the_first_point():
    # a 30 MHz high-pass corner takes 0.378 dB off at the 100 MHz reference, which moves the -3 dB point
    # of a 10 GHz pole to 10.85 GHz; taken from the 10 MHz first point it would lie far higher
    freq = np.logspace(7, 11, 321)
    shaped = one_pole(freq, 10e9) * (freq / 3e7) / np.sqrt(1 + (freq / 3e7) ** 2)
    reference_db = 10 * np.log10(1 + (3e7 / 1e8) ** 2)
    expected = 10e9 * np.sqrt(10 ** ((3 + reference_db) / 10) - 1)
    assert vga.bandwidth(freq, shaped) == pytest.approx(expected, rel=3e-3)


def test_bandwidth_fails_when_it_never_falls():
    with pytest.raises(ValueError):
        vga.bandwidth(FREQ, np.ones_like(FREQ))
    rising = 1 + FREQ / 1e9
    with pytest.raises(ValueError):
        vga.bandwidth(FREQ, rising)


@pytest.mark.parametrize("freq, magnitude", [
    (FREQ[::-1], one_pole(FREQ, 6e9)),
    (FREQ, one_pole(FREQ, 6e9)[:-1]),
    (FREQ, -one_pole(FREQ, 6e9)),
    (FREQ, np.where(FREQ > 1e9, np.nan, 1.0)),
    (FREQ * 10, one_pole(FREQ, 6e9)),
    ([], []),
    ("garbled", "input"),
])
def test_bandwidth_rejects_garbled_input(freq, magnitude):
    with pytest.raises(ValueError):
        vga.bandwidth(freq, magnitude)


# spread

def test_spread_of_known_values_in_both_orders():
    assert vga.spread_pct([6.0, 6.6]) == pytest.approx(10.0)
    assert vga.spread_pct([6.6, 6.0]) == pytest.approx(10.0)
    assert vga.spread_pct([6.0, 12.0, 9.0]) == pytest.approx(100.0)


@pytest.mark.parametrize("bad", [[], [5.0], [0.0, 1.0], [-1.0, 1.0], [1.0, float("inf")]])
def test_spread_rejects_garbled_input(bad):
    with pytest.raises(ValueError):
        vga.spread_pct(bad)


# peak-to-peak and mean

TIME = np.linspace(0, 10e-9, 1001)


def test_peak_to_peak_of_a_sine_in_its_window():
    wave = 0.2 + 0.003 * np.sin(2 * np.pi * 1e9 * TIME)
    assert vga.peak_to_peak(TIME, wave, 2e-9, 10e-9) == pytest.approx(0.006, rel=1e-3)


def test_peak_to_peak_keeps_to_its_window():
    wave = np.where(TIME < 4e-9, 0.1 * np.sin(2 * np.pi * 1e9 * TIME), 0.001 * np.sin(2 * np.pi * 1e9 * TIME))
    assert vga.peak_to_peak(TIME, wave, 5e-9, 10e-9) == pytest.approx(0.002, rel=1e-3)
    assert vga.peak_to_peak(TIME, wave, 0, 10e-9) == pytest.approx(0.2, rel=1e-3)


def test_peak_to_peak_takes_a_step_in_either_direction():
    rising = np.where(TIME < 5e-9, 0.0, 0.004)
    assert vga.peak_to_peak(TIME, rising, 1e-9, 9e-9) == pytest.approx(0.004)
    assert vga.peak_to_peak(TIME, -rising, 1e-9, 9e-9) == pytest.approx(0.004)


def test_waveform_tolerates_a_repeated_breakpoint():
    time = np.array([0, 1e-9, 1e-9, 2e-9])
    assert vga.peak_to_peak(time, np.array([0.0, 1.0, 1.0, 3.0]), 0, 2e-9) == pytest.approx(3.0)


def test_mean_of_a_current_with_a_known_average():
    current = 250e-6 + 20e-6 * np.sin(2 * np.pi * 1e9 * TIME)
    assert vga.mean_over(TIME, current, 2e-9, 10e-9) == pytest.approx(250e-6, rel=1e-4)
    assert vga.mean_over(TIME, -current, 2e-9, 10e-9) == pytest.approx(-250e-6, rel=1e-4)
    ramp = TIME / 10e-9
    assert vga.mean_over(TIME, ramp, 0, 5e-9) == pytest.approx(0.25, rel=1e-6)


@pytest.mark.parametrize("function", [vga.peak_to_peak, vga.mean_over])
def test_waveform_functions_reject_garbled_input(function):
    wave = np.sin(TIME * 1e9)
    with pytest.raises(ValueError):
        function(TIME, wave, 5e-9, 12e-9)
    with pytest.raises(ValueError):
        function(TIME, wave, 6e-9, 5e-9)
    with pytest.raises(ValueError):
        function(TIME[::-1], wave, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        function(TIME, wave[:-1], 1e-9, 5e-9)
    with pytest.raises(ValueError):
        function(TIME, np.full_like(TIME, np.nan), 1e-9, 5e-9)


# operating point

DEVICES = [("n.a", "out", "sa"), ("n.b", "sb", "out")]


def test_vds_margin_picks_the_worst_in_both_orders():
    volts = {"out": 0.24, "sa": 0.01, "sb": 0.47}
    vdsat = {"n.a": 0.09, "n.b": 0.12}
    assert vga.vds_margin(volts, vdsat, DEVICES) == pytest.approx(0.11)
    assert vga.vds_margin(volts, vdsat, DEVICES[::-1]) == pytest.approx(0.11)
    vdsat = {"n.a": 0.20, "n.b": 0.12}
    assert vga.vds_margin(volts, vdsat, DEVICES) == pytest.approx(0.03)
    assert vga.vds_margin(volts, vdsat, DEVICES[::-1]) == pytest.approx(0.03)


def test_vds_margin_goes_negative_in_triode():
    volts = {"out": 0.05, "sa": 0.01, "sb": 0.47}
    assert vga.vds_margin(volts, {"n.a": 0.09, "n.b": 0.12}, DEVICES) == pytest.approx(-0.05)


def test_vds_margin_fails_on_a_missing_value():
    with pytest.raises(ValueError):
        vga.vds_margin({"out": 0.24, "sa": 0.01}, {"n.a": 0.09, "n.b": 0.12}, DEVICES)
    with pytest.raises(ValueError):
        vga.vds_margin({"out": 0.24, "sa": 0.01, "sb": 0.47}, {"n.a": 0.09}, DEVICES)
    with pytest.raises(ValueError):
        vga.vds_margin({}, {}, [])


def test_printed_reads_voltages_and_device_values():
    text = "No. of Data Rows : 1\nv(vddr) = 4.8e-01\n@n.xvga.xonp.nmn[vdssat] = 8.8e-02\nv(xvga.gp) = 2.3e-01\n"
    found = vga.printed(text)
    assert found == {"v(vddr)": 0.48, "@n.xvga.xonp.nmn[vdssat]": 0.088, "v(xvga.gp)": 0.23}


def test_printed_fails_on_a_garbled_value():
    with pytest.raises(ValueError):
        vga.printed("v(vddr) = 4.8e-0x1\n")


def test_code_levels_are_a_thermometer():
    assert vga.code_levels(0, 0.7) == [0.0] * 15
    assert vga.code_levels(4, 0.7) == [0.7] * 4 + [0.0] * 11
    assert vga.code_levels(15, 0.7) == [0.7] * 15
    with pytest.raises(ValueError):
        vga.code_levels(16, 0.7)
    with pytest.raises(ValueError):
        vga.code_levels(-1, 0.7)


# pam4 levels

def pam4_wave(sent, levels, ui=125e-12, first=1e-9, step=1e-12):
    """Each symbol holds its level over the middle of its UI and ramps across the edges."""
    time = np.arange(0, first + (len(sent) + 1) * ui, step)
    index = np.clip(((time - first) // ui).astype(int), 0, len(sent) - 1)
    value = np.array([levels[(symbol + 3) // 2] for symbol in sent])
    held = value[index]
    previous = value[np.clip(index - 1, 0, len(sent) - 1)]
    phase = ((time - first) % ui) / ui
    return time, np.where(phase < 0.3, previous + (held - previous) * phase / 0.3, held)


SENT = np.array([-3, -1, 1, 3, 3, -3, 1, -1, -1, 1, 3, -3, -1, 3, 1, -3] * 3)


def test_level_means_find_known_levels():
    time, wave = pam4_wave(SENT, [-0.15, -0.045, 0.05, 0.15])
    assert np.allclose(vga.level_means(time, wave, SENT, 1e-9), [-0.15, -0.045, 0.05, 0.15], atol=1e-6)


def test_level_means_follow_the_symbols_not_the_order():
    time, wave = pam4_wave(SENT, [0.15, 0.05, -0.05, -0.15])
    assert np.allclose(vga.level_means(time, wave, SENT, 1e-9), [0.15, 0.05, -0.05, -0.15], atol=1e-6)


def test_level_means_reject_garbled_input():
    time, wave = pam4_wave(SENT, [-0.15, -0.05, 0.05, 0.15])
    with pytest.raises(ValueError):
        vga.level_means(time, wave, np.where(SENT == 3, 2, SENT), 1e-9)
    with pytest.raises(ValueError):
        vga.level_means(time, wave, np.where(SENT == 3, 1, SENT), 1e-9)
    with pytest.raises(ValueError):
        vga.level_means(time, wave, SENT, 2e-9)
    with pytest.raises(ValueError):
        vga.level_means(time[::-1], wave, SENT, 1e-9)


def test_spacing_ratio_in_both_orders():
    assert vga.spacing_ratio([-0.15, -0.045, 0.05, 0.15]) == pytest.approx(0.095 / 0.105)
    assert vga.spacing_ratio([-0.15, -0.055, 0.05, 0.15]) == pytest.approx(0.095 / 0.105)
    assert vga.spacing_ratio([-3, -1, 1, 3]) == pytest.approx(1.0)


def test_spacing_ratio_rejects_inverted_or_missing_levels():
    with pytest.raises(ValueError):
        vga.spacing_ratio([0.15, 0.05, -0.05, -0.15])
    with pytest.raises(ValueError):
        vga.spacing_ratio([-0.15, -0.05, 0.05])
    with pytest.raises(ValueError):
        vga.spacing_ratio([-0.15, -0.05, -0.05, 0.15])


def test_mean_survives_breakpoint_repeats_and_ringing():
    # a breakpoint at 5 ns repeated with wild values, then the trapezoidal integrator's ringing about 250 uA,
    # in which each pair of neighbours averages to the true current, on doubling steps
    time = [0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 5e-9, 5e-9, 5e-9]
    current = [250e-6] * 6 + [10.8, -0.25, -8e-3]
    step, now = 1e-13, 5e-9
    while now < 10e-9:
        now = min(now + step, 10e-9)
        time.append(now)
        current.append(2 * 250e-6 - current[-1])
        step *= 2
    time, current = np.array(time), np.array(current)
    assert vga.mean_over(time, current, 0, 5e-9) == pytest.approx(250e-6, rel=1e-6)
    assert vga.mean_over(time, current, 0.5e-9, 4.5e-9) == pytest.approx(250e-6, rel=1e-6)
    assert vga.mean_over(time, current, 1e-9, 10e-9) == pytest.approx(250e-6, rel=1e-6)
    assert vga.mean_over(time, current, 5e-9, 10e-9) == pytest.approx(250e-6, rel=1e-6)


def test_window_ends_interpolate_within_a_segment():
    time = np.array([0.0, 1.0, 2.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 2.0, 100.0, 0.0])
    times, found = vga.window(time, values, 0.5, 2.5)
    assert list(times) == [0.5, 1.0, 2.0, 2.0, 2.5]
    assert list(found) == [0.5, 1.0, 2.0, 100.0, 50.0]


# netlist

def test_has_cell_reads_signoff_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".SUBCKT ctle inp inn outp outn\n.ends\n.subckt postamp_old a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert vga.has_cell("ctle")
    assert not vga.has_cell("postamp")
    with pytest.raises(vga.ngspice.SimulationError):
        vga.require("ctle", "postamp")


def test_load_instances_the_postamp_on_its_own_ports():
    text = (Path(__file__).resolve().parent.parent / "analog" / "postamp.sp").read_text()
    ports = next(line for line in text.split("\n") if line.lower().startswith(".subckt postamp ")).split()[2:]
    instance = next(line for line in vga.load().split("\n") if line.startswith("xpost "))
    nodes = dict(zip(ports, instance.split()[1:-1]))
    assert len(instance.split()) == len(ports) + 2
    assert (nodes["coarse0"], nodes["coarse1"]) == ("0", "0") and nodes["inp"] == "ctlep"
    assert "vbias" not in instance
