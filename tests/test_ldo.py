import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ldo  # noqa: E402

GAIN = 1000.0
DOMINANT = 2 * math.pi * 10e3


def two_pole(freq, second):
    s = 2j * np.pi * freq
    return GAIN / ((1 + s / DOMINANT) * (1 + s / second))


def two_pole_answer(second):
    """Unity-gain frequency and phase margin of two_pole in closed form."""
    a = 1 / (DOMINANT * second) ** 2
    b = 1 / DOMINANT**2 + 1 / second**2
    c = 1 - GAIN**2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(omega / DOMINANT) + math.atan(omega / second))
    return omega / (2 * math.pi), margin


def sweep():
    return np.logspace(3, 10, 7 * ldo.AC_POINTS + 1)


# loop crossing

SECOND_POLES = [1e6, 10e6, 100e6]


@pytest.mark.parametrize("second_hz", SECOND_POLES)
def test_two_pole_loop_matches_closed_form(second_hz):
    freq = sweep()
    crossing, margin = ldo.loop_crossing(freq, two_pole(freq, 2 * math.pi * second_hz))
    expected_crossing, expected_margin = two_pole_answer(2 * math.pi * second_hz)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_known_margins_lie_on_both_sides_of_the_limit():
    margins = [two_pole_answer(2 * math.pi * second)[1] for second in SECOND_POLES]
    assert min(margins) < 30 and max(margins) > 70


def test_crossing_scales_with_gain():
    freq = sweep()
    second = 2 * math.pi * 1e9
    single, _ = ldo.loop_crossing(freq, two_pole(freq, second))
    double, _ = ldo.loop_crossing(freq, 2 * two_pole(freq, second))
    assert double / single == pytest.approx(2, rel=0.02)


def test_first_downward_crossing_is_taken():
    freq = sweep()
    loop = two_pole(freq, 2 * math.pi * 1e9)
    bump = np.where((freq > 1e9) & (freq < 2e9), 1e4, 1.0)
    crossing, _ = ldo.loop_crossing(freq, loop * bump)
    assert crossing == pytest.approx(two_pole_answer(2 * math.pi * 1e9)[0], rel=0.01)


def test_positive_feedback_fails():
    freq = sweep()
    with pytest.raises(ldo.MeasurementError, match="negative feedback"):
        ldo.loop_crossing(freq, -two_pole(freq, 2 * math.pi * 30e6))


def test_gain_below_unity_fails():
    freq = sweep()
    with pytest.raises(ldo.MeasurementError, match="never above unity"):
        ldo.loop_crossing(freq, two_pole(freq, 2 * math.pi * 30e6) / 2e3)


def test_no_crossing_fails():
    freq = np.logspace(3, 5, 41)
    with pytest.raises(ldo.MeasurementError, match="no unity-gain crossing"):
        ldo.loop_crossing(freq, two_pole(freq, 2 * math.pi * 30e6))


@pytest.mark.parametrize("garble", ["nan", "short", "empty", "falling", "negative"])
def test_garbled_loop_data_fails(garble):
    freq = sweep()
    loop = two_pole(freq, 2 * math.pi * 30e6)
    if garble == "nan":
        loop[50] = np.nan
    elif garble == "short":
        loop = loop[:-1]
    elif garble == "empty":
        freq, loop = freq[:0], loop[:0]
    elif garble == "falling":
        freq = freq[::-1]
    elif garble == "negative":
        freq = freq - 2e3
    with pytest.raises(ldo.MeasurementError):
        ldo.loop_crossing(freq, loop)


# the worse of two loads

def test_worse_margin_is_the_smaller_in_either_order():
    assert ldo.worse({"light": 62.0, "heavy": 48.0}) == ("heavy", 48.0)
    assert ldo.worse({"light": 48.0, "heavy": 62.0}) == ("light", 48.0)


def test_worst_ripple_is_the_larger_in_either_order():
    assert ldo.worst({"light": 3.5e-3, "heavy": 0.7e-3}) == ("light", 3.5e-3)
    assert ldo.worst({"light": 0.7e-3, "heavy": 3.5e-3}) == ("heavy", 3.5e-3)


@pytest.mark.parametrize("figures", [{}, {"light": float("nan"), "heavy": 50.0}, {"light": 50.0, "heavy": None}])
def test_missing_figure_fails(figures):
    with pytest.raises(ldo.MeasurementError):
        ldo.worse(figures)
    with pytest.raises(ldo.MeasurementError):
        ldo.worst(figures)


# peak-to-peak

def ringing():
    time = np.linspace(0, 100e-9, 10001)
    wave = 0.48 + np.where(time > 20e-9, 2e-3 * np.sin(2 * np.pi * 100e6 * time), 0.0)
    wave[time < 5e-9] = 0.30
    return time, wave


def test_peak_to_peak_of_a_sine():
    time, wave = ringing()
    assert ldo.peak_to_peak(time, wave, 10e-9, 100e-9) == pytest.approx(4e-3, rel=1e-3)


def test_peak_to_peak_ignores_what_lies_before_the_window():
    time, wave = ringing()
    assert ldo.peak_to_peak(time, wave, 10e-9, 100e-9) < 5e-3
    assert ldo.peak_to_peak(time, wave, 0, 100e-9) > 0.15


def test_peak_to_peak_of_a_step_down():
    time = np.linspace(0, 10e-9, 101)
    wave = np.where(time < 5e-9, 0.481, 0.478)
    assert ldo.peak_to_peak(time, wave, 0, 10e-9) == pytest.approx(3e-3, rel=1e-6)


@pytest.mark.parametrize("garble", ["nan", "short", "outside", "empty window", "reversed"])
def test_garbled_wave_fails(garble):
    time, wave = ringing()
    start, stop = 10e-9, 100e-9
    if garble == "nan":
        wave[5000] = np.nan
    elif garble == "short":
        wave = wave[:-1]
    elif garble == "outside":
        stop = 200e-9
    elif garble == "empty window":
        start, stop = 50.0001e-9, 50.0002e-9
    elif garble == "reversed":
        start, stop = stop, start
    with pytest.raises(ldo.MeasurementError):
        ldo.peak_to_peak(time, wave, start, stop)


# start-up

def test_settled_mean_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 3e-6, 3001)
    wave = 4e-6 + 1e-6 * time / 3e-6
    assert ldo.settled_mean(time, wave, 2e-6, 3e-6) == pytest.approx(4.833333e-6, rel=1e-5)


def test_settled_mean_weighs_uneven_samples_by_time():
    time = np.array([0.0, 1e-9, 1e-9, 10e-9])
    wave = np.array([1.0, 1.0, 3.0, 3.0])
    assert ldo.settled_mean(time, wave, 0, 10e-9) == pytest.approx(2.8, rel=1e-6)


@pytest.mark.parametrize("garble", ["nan", "short", "empty window", "reversed"])
def test_garbled_settled_mean_fails(garble):
    time = np.linspace(0, 3e-6, 301)
    wave = np.full_like(time, 4.3e-6)
    start, stop = 2.8e-6, 3e-6
    if garble == "nan":
        wave[-1] = np.nan
    elif garble == "short":
        wave = wave[:-1]
    elif garble == "empty window":
        start, stop = 2.8001e-6, 2.8002e-6
    elif garble == "reversed":
        start, stop = stop, start
    with pytest.raises(ldo.MeasurementError):
        ldo.settled_mean(time, wave, start, stop)


# dropout

def test_dropout_at_ss_cold():
    assert ldo.dropout(0.665, 0.551, 0.081) == pytest.approx(0.033, abs=1e-9)


def test_dropout_takes_the_magnitude_of_vdsat():
    assert ldo.dropout(0.665, 0.551, -0.081) == pytest.approx(0.033, abs=1e-9)


def test_dropout_goes_negative_in_triode():
    assert ldo.dropout(0.665, 0.600, 0.081) == pytest.approx(-0.016, abs=1e-9)


@pytest.mark.parametrize("args", [(0.665, 0.70, 0.08), (0.665, 0.0, 0.08), (0.665, 0.55, float("nan")),
                                  (0.665, None, 0.08)])
def test_garbled_dropout_fails(args):
    with pytest.raises(ldo.MeasurementError):
        ldo.dropout(*args)


# loop break

CELL = """.subckt vga_ldo vdd vss ibias vddr
Nsense first vddr tail vss nmos_slvt l=20n nfin=8
Npass vddr gate vdd vdd pmos_rvt l=20n nfin=6000
.ends vga_ldo
"""


def test_open_loop_cell_moves_only_the_sense_gate():
    text = ldo.open_loop_cell(CELL)
    lines = text.splitlines()
    assert lines[0].split() == [".subckt", "vga_ldo_open", "vdd", "vss", "ibias", "vddr", "sense"]
    assert lines[1].split()[:4] == ["Nsense", "first", "sense", "tail"]
    assert lines[2] == "Npass vddr gate vdd vdd pmos_rvt l=20n nfin=6000"
    assert lines[-1] == ".ends vga_ldo_open"


def test_open_loop_cell_of_the_real_block():
    text = ldo.open_loop_cell((ldo.ngspice.ANALOG / "vga_ldo.sp").read_text())
    assert text.count(" sense ") == 1


@pytest.mark.parametrize("cell", [CELL.replace("Nsense", "Nfeedback"), CELL.replace("vddr tail", "vref tail"),
                                  CELL.replace("vga_ldo vdd", "vga_lda vdd"), ""])
def test_open_loop_cell_without_its_sense_gate_fails(cell):
    with pytest.raises(ldo.MeasurementError):
        ldo.open_loop_cell(cell)
