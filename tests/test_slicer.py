import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import slicer
from slicer import MeasurementError


def staircase_decide(thresholds):
    thresholds = np.asarray(thresholds)
    return lambda points: (np.asarray(points) > thresholds).astype(int)


# two's complement bits

def test_code_bits():
    assert slicer.code_bits(0) == [0] * 8
    assert slicer.code_bits(-1) == [1] * 8
    assert slicer.code_bits(-128) == [0] * 7 + [1]
    assert slicer.code_bits(127) == [1] * 7 + [0]
    assert slicer.code_bits(5) == [1, 0, 1, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("code", [128, -129, 1.5])
def test_code_bits_out_of_range(code):
    with pytest.raises(MeasurementError):
        slicer.code_bits(code)


# offset by bisection

def test_bisection_finds_each_threshold():
    found = slicer.bisection(staircase_decide([0.0123, -0.031]), [-0.064, -0.064], [0.064, 0.064], 12)
    assert found == pytest.approx([0.0123, -0.031], abs=0.128 / 4096)
    found = slicer.bisection(staircase_decide([-0.031, 0.0123]), [-0.064, -0.064], [0.064, 0.064], 12)
    assert found == pytest.approx([-0.031, 0.0123], abs=0.128 / 4096)


def test_bisection_own_windows():
    found = slicer.bisection(staircase_decide([0.251, -0.249]), [0.1, -0.6], [0.6, -0.1], 10)
    assert found == pytest.approx([0.251, -0.249], abs=0.5 / 1024)


def test_bisection_threshold_outside_window_fails():
    with pytest.raises(MeasurementError):
        slicer.bisection(staircase_decide([0.2]), [-0.064], [0.064], 8)
    with pytest.raises(MeasurementError):
        slicer.bisection(staircase_decide([-0.2]), [-0.064], [0.064], 8)


def test_bisection_garbled_decisions_fail():
    with pytest.raises(MeasurementError):
        slicer.bisection(lambda points: np.array([1, 0, 1]), [-1.0], [1.0], 4)
    with pytest.raises(MeasurementError):
        slicer.bisection(lambda points: np.array([2]), [-1.0], [1.0], 4)
    with pytest.raises(MeasurementError):
        slicer.bisection(staircase_decide([0.0]), [1.0], [-1.0], 4)


def test_bisection_not_strict_leaves_a_miss_as_nan():
    found = slicer.bisection(staircase_decide([0.2, 0.01]), [-0.064, -0.064], [0.064, 0.064], 8, strict=False)
    assert np.isnan(found[0]) and found[1] == pytest.approx(0.01, abs=0.128 / 256)


# narrowed windows on the bisection grid

def test_grid_window_sits_on_the_grid_about_its_centre():
    low, high = slicer.grid_window([-0.02], [0.02], 6, [-0.00085], 3)
    assert low[0] == pytest.approx(-0.003125) and high[0] == pytest.approx(0.001875)
    low, high = slicer.grid_window([0.0, 0.0], [64.0, 64.0], [6, 6], [10.2, 55.0], 4)
    assert list(low) == [2.0, 47.0] and list(high) == [18.0, 63.0]


def test_grid_window_stays_inside_the_whole_window():
    low, high = slicer.grid_window([0.0, 0.0], [64.0, 64.0], 6, [-30.0, 90.0], 3)
    assert list(low) == [0.0, 56.0] and list(high) == [8.0, 64.0]


def test_grid_window_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        slicer.grid_window([0.0], [64.0], 6, [np.nan], 3)
    with pytest.raises(MeasurementError):
        slicer.grid_window([0.0], [64.0], 3, [10.0], 4)
    with pytest.raises(MeasurementError):
        slicer.grid_window([64.0], [0.0], 6, [10.0], 3)
    with pytest.raises(MeasurementError):
        slicer.grid_window([0.0, 0.0], [64.0], 6, [10.0], 3)


def chosen_staircase(thresholds, calls):
    thresholds = np.asarray(thresholds)

    def decide(chosen, points):
        calls.append(len(chosen))
        return (np.asarray(points) > thresholds[chosen]).astype(int)

    return decide


@pytest.mark.parametrize("thresholds", [[-0.00123, -0.00071], [-0.00071, -0.00123]])
def test_narrowed_bisection_gives_the_whole_search_answer(thresholds):
    whole = slicer.bisection(staircase_decide(thresholds), [-0.02] * 2, [0.02] * 2, 6)
    calls = []
    found = slicer.narrowed_bisection(chosen_staircase(thresholds, calls), [-0.02] * 2, [0.02] * 2, 6,
                                      [-0.0009] * 2, 3)
    assert found == pytest.approx(whole, abs=1e-12)
    assert found == pytest.approx(thresholds, abs=0.04 / 128)
    assert calls == [2, 2, 2]


def test_narrowed_bisection_searches_a_miss_again_over_the_whole_window():
    thresholds = [-0.0006, 0.0121]
    whole = slicer.bisection(staircase_decide(thresholds), [-0.02] * 2, [0.02] * 2, 6)
    calls = []
    found = slicer.narrowed_bisection(chosen_staircase(thresholds, calls), [-0.02] * 2, [0.02] * 2, 6,
                                      [-0.0009] * 2, 3)
    assert found == pytest.approx(whole, abs=1e-12)
    assert calls == [2, 2, 2] + [1] * 6


def test_narrowed_bisection_outside_the_whole_window_fails():
    with pytest.raises(MeasurementError):
        slicer.narrowed_bisection(chosen_staircase([0.03], []), [-0.02], [0.02], 6, [0.015], 3)


# trim search


def chosen_trim(offsets_mv, calls, lsb_mv=2.0):
    """Slicer answers at zero input: 1 while its threshold (offset plus code times LSB) is below zero."""
    offsets_mv = np.asarray(offsets_mv, dtype=float)

    def decide(chosen, codes):
        calls.append(len(chosen))
        return (offsets_mv[chosen] + np.asarray(codes) * lsb_mv < 0).astype(int)

    return decide


def test_trim_search_lands_on_the_last_code_below_zero():
    calls = []
    assert list(slicer.trim_search(chosen_trim([13.0, -37.5], calls), [0.0, 0.0])) == [-7, 18]
    assert list(slicer.trim_search(chosen_trim([-37.5, 13.0], calls), [0.0, 0.0])) == [18, -7]


def test_trim_search_from_a_close_estimate_takes_few_runs():
    calls = []
    found = slicer.trim_search(chosen_trim([13.0, -37.5], calls), [-6.8, 18.4])
    assert list(found) == [-7, 18] and len(calls) <= 3
    calls = []
    found = slicer.trim_search(chosen_trim([-37.5, 13.0], calls), [18.4, -6.8])
    assert list(found) == [18, -7] and len(calls) <= 3


def test_trim_search_rails():
    for estimate in (0.0, -128.0, 127.0):
        found = slicer.trim_search(chosen_trim([300.0, -300.0], []), [estimate, estimate])
        assert list(found) == [-128, 127]


def test_trim_search_residual_below_one_lsb_from_any_estimate():
    offsets = np.linspace(-250, 250, 201)
    for error in (0.0, 2.6, -3.4, 40.0, -200.0):
        codes = slicer.trim_search(chosen_trim(offsets, []), -offsets / 2.0 + error)
        residual = offsets + codes * 2.0
        assert np.all(residual < 0) and np.all(residual >= -2.0)


def test_trim_search_garbled_input_fails():
    with pytest.raises(MeasurementError):
        slicer.trim_search(lambda chosen, codes: [1, 0, 1], [0.0, 0.0])
    with pytest.raises(MeasurementError):
        slicer.trim_search(lambda chosen, codes: np.full(len(chosen), 3), [0.0])
    with pytest.raises(MeasurementError):
        slicer.trim_search(chosen_trim([1.0], []), [np.nan])


# crossings and delay

def test_crossing_rising_and_falling():
    time = np.linspace(0, 100e-12, 101)
    wave = np.where(time < 50e-12, time / 50e-12, 2 - time / 50e-12) * 0.7
    assert slicer.crossing(time, wave, 0.35, True) == pytest.approx(25e-12)
    assert slicer.crossing(time, wave, 0.35, False) == pytest.approx(75e-12)
    with pytest.raises(MeasurementError):
        slicer.crossing(time, wave, 0.35, True, after=30e-12)


def test_crossing_after_and_missing():
    time = np.linspace(0, 1e-9, 1001)
    wave = 0.35 + 0.35 * np.sin(2 * np.pi * time / 500e-12)
    first = slicer.crossing(time, wave, 0.35, True, after=10e-12)
    assert first == pytest.approx(500e-12, abs=1e-13)
    with pytest.raises(MeasurementError):
        slicer.crossing(time, wave, 0.9, True)
    with pytest.raises(MeasurementError):
        slicer.crossing(time[:-1], wave, 0.35, True)
    with pytest.raises(MeasurementError):
        slicer.crossing(time, np.full(time.size, np.nan), 0.35, True)


def test_sampling_delay_from_a_step_swept_against_the_edge():
    aperture = 46.5e-12

    def late(offsets):
        return (np.asarray(offsets) > aperture).astype(int)

    found = slicer.bisection(late, [-40e-12], [120e-12], 9)
    assert found[0] == pytest.approx(aperture, abs=160e-12 / 512)
    assert found[0] > 0


# dac span, lsb and spread

def test_span_and_lsb():
    span, lsb = slicer.span_and_lsb(246.0, -256.74)
    assert span == pytest.approx(502.74)
    assert lsb == pytest.approx(502.74 / 255)


def test_span_swapped_fails():
    with pytest.raises(MeasurementError):
        slicer.span_and_lsb(-256.74, 246.0)
    with pytest.raises(MeasurementError):
        slicer.span_and_lsb(float("nan"), 246.0)


def test_step_asymmetry():
    above, below, asymmetry = slicer.step_asymmetry(86.2, 0.5, -75.9)
    assert above == pytest.approx(1.714)
    assert below == pytest.approx(1.528)
    assert asymmetry == pytest.approx(100 * 0.186 / 1.621, rel=1e-3)


def test_step_asymmetry_in_both_orders():
    above, below, asymmetry = slicer.step_asymmetry(76.9, 0.5, -85.2)
    assert (above, below) == pytest.approx((1.528, 1.714))
    assert asymmetry == pytest.approx(100 * 0.186 / 1.621, rel=1e-3)
    assert slicer.step_asymmetry(80.0, 0.0, -80.0)[2] == pytest.approx(0.0)


def test_step_asymmetry_swapped_or_garbled_fails():
    with pytest.raises(MeasurementError):
        slicer.step_asymmetry(-75.9, 0.5, 86.2)
    with pytest.raises(MeasurementError):
        slicer.step_asymmetry(86.2, 90.0, -75.9)
    with pytest.raises(MeasurementError):
        slicer.step_asymmetry(86.2, float("nan"), -75.9)
    with pytest.raises(MeasurementError):
        slicer.step_asymmetry(86.2, None, -75.9)
    with pytest.raises(MeasurementError):
        slicer.step_asymmetry(86.2, "0.5 mV", -75.9)


def test_lsb_spread():
    assert slicer.lsb_spread_pct(2.2) == pytest.approx(10.0)
    assert slicer.lsb_spread_pct(1.8) == pytest.approx(10.0)
    assert slicer.lsb_spread_pct(2.0) == pytest.approx(0.0)
    assert slicer.lsb_spread_pct(1.0) == pytest.approx(50.0)
    with pytest.raises(MeasurementError):
        slicer.lsb_spread_pct(-2.0)
    with pytest.raises(MeasurementError):
        slicer.lsb_spread_pct(float("nan"))


def test_offset_figures():
    sigma, trimmed = slicer.offset_figures([-0.002, 0.002], [0.0019, -0.0006])
    assert sigma == pytest.approx(0.004 / np.sqrt(2))
    assert trimmed == pytest.approx(0.0019)
    sigma, trimmed = slicer.offset_figures([0.002, -0.002], [-0.0006, -0.0019])
    assert trimmed == pytest.approx(0.0019)


def test_offset_figures_garbled_fails():
    with pytest.raises(MeasurementError):
        slicer.offset_figures([0.001], [0.0])
    with pytest.raises(MeasurementError):
        slicer.offset_figures([0.001, float("nan")], [0.0])
    with pytest.raises(MeasurementError):
        slicer.offset_figures([0.001, 0.002], [])


def test_worst_in_both_orders():
    assert slicer.worst(100e-12, 110e-12) == pytest.approx(110e-12)
    assert slicer.worst(110e-12, 100e-12) == pytest.approx(110e-12)
    with pytest.raises(MeasurementError):
        slicer.worst()
    with pytest.raises(MeasurementError):
        slicer.worst(100e-12, float("nan"))


# decisions read from q

def test_decisions_at():
    time = np.linspace(0, 2e-9, 2001)
    q = np.where((time > 0.4e-9) & (time < 0.9e-9), 0.7, 0.0)
    decided = slicer.decisions_at(time, q, [0.3e-9, 0.8e-9], 0.7)
    assert list(decided) == [1, 0]


def test_decisions_at_undecided_fails():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasurementError):
        slicer.decisions_at(time, np.full(time.size, 0.35), [0.3e-9], 0.7)
    with pytest.raises(MeasurementError):
        slicer.decisions_at(time, np.zeros(time.size), [0.9e-9], 0.7)


def test_decisions_at_an_earlier_read():
    time = np.linspace(0, 1e-9, 1001)
    q = np.clip((time - 0.2e-9) / 20e-12, 0, 1) * 0.7
    assert list(slicer.decisions_at(time, q, [0.03e-9], 0.7, read=150e-12)) == [0]
    assert list(slicer.decisions_at(time, q, [0.03e-9], 0.7)) == [1]


def latch_outputs(time, settle, decision, edge=slicer.LEAD):
    """q and qb of the nand latch: both high from 50 ps after the edge until the strongarm decides at settle, then
    the loser falls."""
    both = np.clip((time - edge - 50e-12) / 20e-12 + 0.5, 0, 1)
    loser = both * (1 - np.clip((time - edge - settle) / 10e-12 + 0.5, 0, 1))
    high, low = 0.35 + 0.35 * both, 0.35 * (1 - both) + 0.7 * loser
    return (high, low) if decision else (low, high)


def test_settled_decisions_of_both_outputs():
    time = np.arange(0, 300e-12, 1e-12)
    for decision in (1, 0):
        q, qb = latch_outputs(time, 100e-12, decision)
        assert list(slicer.settled_decisions(time, q, qb, [slicer.LEAD], 0.7, slicer.EARLY_READ)) == [decision]


def test_settled_decisions_refuse_a_latch_that_has_not_decided():
    time = np.arange(0, 300e-12, 1e-12)
    q, qb = latch_outputs(time, 200e-12, 0)
    assert list(slicer.decisions_at(time, q, [slicer.LEAD], 0.7, slicer.EARLY_READ)) == [1]
    with pytest.raises(MeasurementError):
        slicer.settled_decisions(time, q, qb, [slicer.LEAD], 0.7, slicer.EARLY_READ)
    with pytest.raises(MeasurementError):
        slicer.settled_decisions(time, q, np.full(time.size, 0.35), [slicer.LEAD], 0.7, slicer.EARLY_READ)


class ScriptedBench(slicer.Bench):
    """A Bench whose runs return latch outputs that decide at given times after the edge."""

    def __init__(self, settle, decisions):
        super().__init__({"vdd": 0.7, "name": "tt"}, pathlib.Path("."))
        self.settle, self.decisions, self.ends = settle, decisions, []

    def simulate(self, rows, cycles, saved, extra="", tmax=slicer.TMAX, pad=True, end=None):
        end = slicer.LEAD + slicer.READ + 10e-12 if end is None else end
        self.runs += 1
        self.ends.append(end)
        time = np.arange(0, end + 0.5e-12, 1e-12)
        edges = slicer.LEAD + slicer.PERIOD * np.arange(cycles)
        wave = {}
        for k, (settle, decision) in enumerate(zip(self.settle, self.decisions)):
            wave[f"v(q{k})"], wave[f"v(qb{k})"] = latch_outputs(time, settle, decision)
        return edges, time, wave


def test_evaluate_reads_early_when_every_latch_has_decided():
    rows = [(0.0, 0, "slicer", "thdac", "vdd")] * 2
    for decisions in ([1, 0], [0, 1]):
        bench = ScriptedBench([90e-12, 120e-12], decisions)
        assert list(bench.evaluate(rows)[3]) == decisions
        assert bench.ends == [slicer.LEAD + slicer.EARLY_READ + 10e-12] and bench.late == 0


def test_evaluate_runs_again_to_the_late_read_for_a_slow_latch():
    bench = ScriptedBench([90e-12, 200e-12], [1, 0])
    decided = bench.evaluate([(0.0, 0, "slicer", "thdac", "vdd")] * 2)[3]
    assert list(decided) == [1, 0] and bench.late == 1 and len(bench.ends) == 2
    assert bench.ends[1] == pytest.approx(slicer.LEAD + slicer.READ + 10e-12)


def test_evaluate_fails_for_a_latch_that_never_decides():
    bench = ScriptedBench([90e-12, slicer.READ], [1, 0])
    with pytest.raises(MeasurementError):
        bench.evaluate([(0.0, 0, "slicer", "thdac", "vdd")] * 2)


# power

def test_average_power():
    time = np.linspace(0, 1e-9, 1001)
    current = np.where(time < 0.5e-9, -1e-4, -3e-4)
    assert slicer.average_power(time, current, 0.7, 0.0, 1e-9) == pytest.approx(0.7 * 2e-4, rel=1e-3)
    assert slicer.average_power(time, current, 0.7, 0.6e-9, 1e-9) == pytest.approx(0.7 * 3e-4, rel=1e-3)
    with pytest.raises(MeasurementError):
        slicer.average_power(time, current, 0.7, 2e-9, 3e-9)


# mismatch draw

NETLIST = """.subckt slicer inp inn ck q qb vdd vss dacp dacn
Ninp dacp inp tail vdd pmos_slvt l=20n nfin=4
Nlnp op on vss vss nmos_slvt
+ l=20n nfin=1
Cint dacp vss {4f*cscale}
.ends slicer
"""


def test_mismatch_deck_draws_per_device():
    deck = slicer.mismatch_deck(NETLIST, "slicer", 7)
    lines = deck.splitlines()
    assert lines[0].startswith(".subckt slicer_7 ")
    assert lines[-1] == ".ends slicer_7"
    generator = np.random.default_rng(7)
    wide = generator.normal(0.0, 0.025 / 2)
    narrow = generator.normal(0.0, 0.025)
    assert f"delvtrand={wide:.6e}" in lines[1]
    assert f"delvtrand={narrow:.6e}" in lines[2]
    assert "delvtrand" not in lines[3]
    assert deck == slicer.mismatch_deck(NETLIST, "slicer", 7)
    assert deck != slicer.mismatch_deck(NETLIST, "slicer", 8)


def test_mismatch_deck_draw_ahead_of_inline_comment():
    text = ".subckt one a b\nN1 a b a a nmos_slvt l=20n nfin=4 $ four fins for 12 mV\n.ends one\n"
    line = slicer.mismatch_deck(text, "one", 5).splitlines()[1]
    shift = np.random.default_rng(5).normal(0.0, 0.025 / 2)
    assert line == f"N1 a b a a nmos_slvt l=20n nfin=4 delvtrand={shift:.6e} $ four fins for 12 mV"


def test_mismatch_deck_sigma_falls_with_fins():
    text = ".subckt one a\n" + "\n".join(f"N{i} a a a a nmos_slvt l=20n nfin={1 if i % 2 else 16}"
                                           for i in range(4000)) + "\n.ends one\n"
    shifts = [float(line.split("delvtrand=")[1]) for line in slicer.mismatch_deck(text, "one", 3).splitlines()[1:-1]]
    assert np.std(shifts[1::2]) == pytest.approx(0.025, rel=0.1)
    assert np.std(shifts[0::2]) == pytest.approx(0.025 / 4, rel=0.1)


def test_mismatch_deck_garbled_fails():
    with pytest.raises(MeasurementError):
        slicer.mismatch_deck(NETLIST, "thdac", 7)
    with pytest.raises(MeasurementError):
        slicer.mismatch_deck(".subckt x a\nN1 a a a a nmos_slvt l=20n nfin={fins}\n.ends x\n", "x", 1)
