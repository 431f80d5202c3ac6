import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ngspice  # noqa: E402
import sampler  # noqa: E402
from slicer import MeasurementError  # noqa: E402

BAND = (1e6, 1e11)
GRID = np.logspace(6, 11, 101)
PS = 1e-12


def edge(time, centre, width, vdd=0.7, rising=True):
    shape = np.tanh((time - centre) / width)
    return vdd / 2 * (1 + (shape if rising else -shape))


# noise over a band

def test_band_noise_of_a_flat_density():
    assert sampler.band_noise(GRID, np.full(101, 1e-8), BAND) == pytest.approx(1e-8 * np.sqrt(1e11 - 1e6), rel=1e-3)
    assert sampler.band_noise(GRID, np.full(101, 2e-8), BAND) == pytest.approx(2e-8 * np.sqrt(1e11 - 1e6), rel=1e-3)


def test_band_noise_of_one_pole():
    pole = 5e8
    density = 1.8e-6 / np.sqrt(1 + (GRID / pole) ** 2)
    power = 1.8e-6 ** 2 * pole * (np.arctan(1e11 / pole) - np.arctan(1e6 / pole))
    assert sampler.band_noise(GRID, density, BAND) == pytest.approx(np.sqrt(power), rel=0.005)


def test_band_noise_refuses_a_short_or_garbled_sweep():
    with pytest.raises(MeasurementError):
        sampler.band_noise(GRID[:81], np.full(81, 1e-8), BAND)
    with pytest.raises(MeasurementError):
        sampler.band_noise(GRID[20:], np.full(81, 1e-8), BAND)
    with pytest.raises(MeasurementError):
        sampler.band_noise(GRID[::-1], np.full(101, 1e-8), BAND)
    with pytest.raises(MeasurementError):
        sampler.band_noise(GRID, np.zeros(101), BAND)
    with pytest.raises(MeasurementError):
        sampler.band_noise(GRID, np.full(101, -1e-8), BAND)
    with pytest.raises(MeasurementError):
        sampler.band_noise(GRID, np.where(GRID > 1e9, np.nan, 1e-8), BAND)
    with pytest.raises(MeasurementError):
        sampler.band_noise(GRID, np.full(100, 1e-8), BAND)


# buffer bias and edge

def test_bias_level_of_a_known_transfer():
    sweep = np.arange(0, 0.70005, 0.0001)
    output = edge(sweep, 0.3317, 0.004)
    assert sampler.bias_level(sweep, output, 0.35) == pytest.approx(0.3317, abs=2e-5)
    gain = sampler.transfer_gain(sweep, output, 0.3317)
    assert gain == pytest.approx(0.35 / 0.004, rel=0.02)


def test_bias_level_refuses_a_falling_or_garbled_transfer():
    sweep = np.arange(0, 0.7005, 0.001)
    with pytest.raises(MeasurementError):
        sampler.bias_level(sweep, edge(sweep, 0.33, 0.004, rising=False), 0.35)
    with pytest.raises(MeasurementError):
        sampler.bias_level(sweep[::-1], edge(sweep, 0.33, 0.004)[::-1], 0.35)
    with pytest.raises(MeasurementError):
        sampler.bias_level(sweep, np.full(sweep.size, 0.1), 0.35)
    with pytest.raises(MeasurementError):
        sampler.bias_level(sweep[:-1], edge(sweep, 0.33, 0.004), 0.35)
    with pytest.raises(MeasurementError):
        sampler.transfer_gain(sweep, edge(sweep, 0.33, 0.004), 0.8)


def test_edge_slope_of_a_known_edge():
    time = np.arange(0, 130.5, 1.0) * PS
    instant, slope = sampler.edge_slope(time, edge(time, 63.3 * PS, 12 * PS), 0.35)
    assert instant == pytest.approx(63.3 * PS, abs=0.01 * PS)
    assert slope == pytest.approx(0.35 / (12 * PS), rel=0.01)


@pytest.mark.parametrize("first_rising", [True, False])
def test_edge_slope_takes_the_edge_asked_for(first_rising):
    time = np.arange(0, 400.5, 1.0) * PS
    up, down = (60 * PS, 260 * PS) if first_rising else (260 * PS, 60 * PS)
    wave = edge(time, up, 12 * PS) + edge(time, down, 8 * PS, rising=False) - (0.7 if first_rising else 0.0)
    instant, slope = sampler.edge_slope(time, wave, 0.35, True)
    assert instant == pytest.approx(up, abs=0.01 * PS) and slope == pytest.approx(0.35 / (12 * PS), rel=0.01)
    instant, slope = sampler.edge_slope(time, wave, 0.35, False)
    assert instant == pytest.approx(down, abs=0.01 * PS) and slope == pytest.approx(-0.35 / (8 * PS), rel=0.01)


def test_edge_slope_ignores_repeated_breakpoints():
    time = np.arange(0, 130.5, 1.0) * PS
    time = np.sort(np.append(time, [62 * PS, 63 * PS, 64 * PS]))
    instant, slope = sampler.edge_slope(time, edge(time, 63.3 * PS, 12 * PS), 0.35)
    assert instant == pytest.approx(63.3 * PS, abs=0.01 * PS)
    assert slope == pytest.approx(0.35 / (12 * PS), rel=0.01)


def test_edge_slope_refuses_a_missing_edge_or_garbled_wave():
    time = np.arange(0, 130.5, 1.0) * PS
    with pytest.raises(MeasurementError):
        sampler.edge_slope(time, edge(time, 63 * PS, 12 * PS, rising=False), 0.35, True)
    with pytest.raises(MeasurementError):
        sampler.edge_slope(time, np.where(time > 70 * PS, np.nan, edge(time, 63 * PS, 12 * PS)), 0.35)
    with pytest.raises(MeasurementError):
        sampler.edge_slope(time[::-1], edge(time, 63 * PS, 12 * PS), 0.35)
    with pytest.raises(MeasurementError):
        sampler.edge_slope(time, edge(time, 63 * PS, 12 * PS)[:-1], 0.35)


def test_jitter_is_noise_over_slope():
    assert sampler.jitter(2e-3, 2e10) == pytest.approx(1e-13)
    assert sampler.jitter(2e-3, -1e10) == pytest.approx(2e-13)
    for noise, slope in ((0.0, 1e10), (-1e-3, 1e10), (1e-3, 0.0), (np.nan, 1e10), (1e-3, np.inf)):
        with pytest.raises(MeasurementError):
            sampler.jitter(noise, slope)


def test_bias_output_must_be_printed_near_half_the_supply():
    assert sampler.bias_output("bias_output = 0.342189\n", 0.7) == pytest.approx(0.342189)
    with pytest.raises(ngspice.SimulationError):
        sampler.bias_output("bias_output = garbled\n", 0.7)
    with pytest.raises(ngspice.SimulationError):
        sampler.bias_output("", 0.7)
    with pytest.raises(MeasurementError):
        sampler.bias_output("bias_output = 0.41\n", 0.7)
    with pytest.raises(MeasurementError):
        sampler.bias_output("bias_output = 0.29\n", 0.7)


# slicer gain, latch instant and capacitance

TIME = np.arange(0, 130.5, 1.0) * PS


def hump(centre, width, height):
    return height * np.exp(-((TIME - centre) / width) ** 2)


def flipping(*humps):
    """A gain curve of the given humps that the latch then drives negative."""
    return sum(hump(*h) for h in humps) - 40 * np.clip((TIME - 100 * PS) / (10 * PS), 0, None)


def test_gain_curve_of_known_runs():
    shape = np.clip((TIME - 65 * PS) / (20 * PS), 0, 1)
    plus, minus = -1.7 * 0.005 * shape, 1.7 * 0.005 * shape
    gain = sampler.gain_curve(plus, minus, 0.010)
    assert gain[-1] == pytest.approx(1.7) and gain[0] == 0
    assert sampler.gain_curve(minus, plus, 0.010)[-1] == pytest.approx(-1.7)
    with pytest.raises(MeasurementError):
        sampler.gain_curve(plus, minus[:-1], 0.010)
    with pytest.raises(MeasurementError):
        sampler.gain_curve(plus, minus, -0.010)
    with pytest.raises(MeasurementError):
        sampler.gain_curve(plus, np.where(TIME > 80 * PS, np.nan, minus), 0.010)


def test_latch_instant_of_one_peak():
    instant, gain = sampler.latch_instant(TIME, flipping((83.3 * PS, 10 * PS, 1.66)))
    assert instant == pytest.approx(83.3 * PS, abs=0.1 * PS)
    assert gain == pytest.approx(1.66, rel=0.005)


@pytest.mark.parametrize("first, second", [(1.2, 1.7), (1.7, 1.2)])
def test_latch_instant_takes_the_first_peak(first, second):
    instant, gain = sampler.latch_instant(TIME, flipping((70 * PS, 4 * PS, first), (90 * PS, 4 * PS, second)))
    assert instant == pytest.approx(70 * PS, abs=0.1 * PS)
    assert gain == pytest.approx(first, rel=0.01)


def test_latch_instant_passes_over_a_ripple_below_half():
    instant, gain = sampler.latch_instant(TIME, flipping((50 * PS, 2 * PS, 0.3), (83 * PS, 8 * PS, 1.6)))
    assert instant == pytest.approx(83 * PS, abs=0.1 * PS)
    assert gain == pytest.approx(1.6, rel=0.005)


def test_latch_instant_refuses_swapped_runs_and_a_latch_that_never_flips():
    with pytest.raises(MeasurementError):
        sampler.latch_instant(TIME, -flipping((83 * PS, 10 * PS, 1.66)))
    with pytest.raises(MeasurementError):
        sampler.latch_instant(TIME, hump(83 * PS, 10 * PS, 1.66) + 0.01)
    with pytest.raises(MeasurementError):
        sampler.latch_instant(TIME, np.where(TIME > 90 * PS, np.nan, flipping((83 * PS, 10 * PS, 1.66))))
    with pytest.raises(MeasurementError):
        sampler.latch_instant(TIME[:-1], flipping((83 * PS, 10 * PS, 1.66)))


def ramp(capacitance, peak=230e-6):
    current = peak * np.clip((TIME - 60 * PS) / (12 * PS), 0, 1)
    charge = np.concatenate([[0], np.cumsum(np.diff(TIME) * (current[1:] + current[:-1]) / 2)])
    return current, charge / 2 / capacitance


@pytest.mark.parametrize("capacitance", [5.9e-15, 11.8e-15])
def test_integration_capacitance_of_a_ramp(capacitance):
    current, common = ramp(capacitance)
    assert sampler.integration_capacitance(TIME, current, common, 83.4 * PS) == pytest.approx(capacitance, rel=0.002)


def test_integration_capacitance_starts_where_the_current_has_settled():
    current, common = ramp(5.9e-15)
    # a common mode that jumps before the current settles must not enter
    common = common + np.where(TIME < 65 * PS, -0.05, 0.0)
    assert sampler.integration_capacitance(TIME, current, common, 83.4 * PS) == pytest.approx(5.9e-15, rel=0.002)


def test_integration_capacitance_refuses_a_wrong_sign_or_window():
    current, common = ramp(5.9e-15)
    with pytest.raises(MeasurementError):
        sampler.integration_capacitance(TIME, -current, common, 83.4 * PS)
    with pytest.raises(MeasurementError):
        sampler.integration_capacitance(TIME, current, -common, 83.4 * PS)
    with pytest.raises(MeasurementError):
        sampler.integration_capacitance(TIME, current, common, 40 * PS)
    with pytest.raises(MeasurementError):
        sampler.integration_capacitance(TIME, current, common[:-1], 83.4 * PS)
    with pytest.raises(MeasurementError):
        sampler.integration_capacitance(TIME, np.where(TIME > 70 * PS, np.nan, current), common, 83.4 * PS)


def test_input_noise_of_known_nodes():
    expected = np.sqrt(2 * 1.380649e-23 * 300.15 / 6e-15) / 2
    assert sampler.input_noise(6e-15, 2.0, 27.0) == pytest.approx(expected, rel=1e-6)
    assert sampler.input_noise(6e-15, 1.0, 27.0) == pytest.approx(2 * expected, rel=1e-6)
    assert sampler.input_noise(3e-15, 2.0, 27.0) == pytest.approx(np.sqrt(2) * expected, rel=1e-6)
    assert sampler.input_noise(6e-15, 2.0, -40.0) < sampler.input_noise(6e-15, 2.0, 125.0)
    for capacitance, gain, celsius in ((0.0, 2.0, 27.0), (6e-15, -2.0, 27.0), (6e-15, np.nan, 27.0),
                                       (6e-15, 2.0, -300.0)):
        with pytest.raises(MeasurementError):
            sampler.input_noise(capacitance, gain, celsius)


def test_latch_instant_ignores_the_sign_of_near_zeros_before_the_clock():
    gain = flipping((83 * PS, 8 * PS, 1.6)) + np.where(TIME < 50 * PS, 1e-9 * np.sin(TIME / PS), 0.0)
    instant, found = sampler.latch_instant(TIME, gain)
    assert instant == pytest.approx(83 * PS, abs=0.1 * PS)
    assert found == pytest.approx(1.6, rel=0.005)


# aperture

def test_step_bench_feeds_only_its_stiff_slicers_through_ten_ohm():
    bench = sampler.StepBench({"vdd": 0.7, "name": "tt"}, pathlib.Path("."))
    bench.common = 0.23
    bench.stiff = frozenset({1})
    soft, stiff = bench.instance(0, 0.005, 0), bench.instance(1, 0.005, 0)
    assert "rsp0 sp0 inp0 {1k*rscale}" in soft and "rsn0 sn0 inn0 {1k*rscale}" in soft
    assert "rsp1 sp1 inp1 10" in stiff and "rsn1 sn1 inn1 10" in stiff
    assert len(soft) == len(stiff)


def test_step_fractions_are_shares_of_the_references():
    shares = sampler.step_fractions([-8.3e-3, 0.0, 8.3e-3, 4.15e-3], -8.3e-3, 8.3e-3)
    assert shares == pytest.approx([1.0, 0.5, 0.0, 0.25])
    assert sampler.step_fractions([8.3e-3], 8.3e-3, -8.3e-3) == pytest.approx([1.0])
    with pytest.raises(MeasurementError):
        sampler.step_fractions([1e-3], 2e-3, 2e-3)
    with pytest.raises(MeasurementError):
        sampler.step_fractions([np.nan], 8.3e-3, -8.3e-3)
    with pytest.raises(MeasurementError):
        sampler.step_fractions([1e-3], np.nan, -8.3e-3)


def cumulative(instants, start, stop):
    """Share kept by a step at each instant for a flat sampling function from start to stop."""
    return np.clip((stop - instants) / (stop - start), 0, 1)


@pytest.mark.parametrize("width", [10e-12, 20e-12])
def test_aperture_of_a_flat_sampling_function(width):
    instants = np.arange(0, 60.5, 0.5) * PS
    found = sampler.aperture(instants, cumulative(instants, 30 * PS, 30 * PS + width))
    assert found == pytest.approx(0.8 * width, rel=1e-6)


def test_aperture_from_seven_coarse_steps():
    instants = 83 * PS + np.array(sampler.APERTURE_OFFSETS)
    found = sampler.aperture(instants, cumulative(instants, 68 * PS, 82 * PS))
    assert found == pytest.approx(0.8 * 14 * PS, abs=1 * PS)


def test_aperture_refuses_a_rising_share_or_a_short_window():
    instants = np.arange(0, 60.5, 0.5) * PS
    shares = cumulative(instants, 30 * PS, 40 * PS)
    with pytest.raises(MeasurementError):
        sampler.aperture(instants, 1 - shares)
    with pytest.raises(MeasurementError):
        sampler.aperture(instants[:70], shares[:70])
    with pytest.raises(MeasurementError):
        sampler.aperture(instants[64:], shares[64:])
    with pytest.raises(MeasurementError):
        sampler.aperture(instants[::-1], shares)
    with pytest.raises(MeasurementError):
        sampler.aperture(instants, np.where(instants > 35 * PS, np.nan, shares))
