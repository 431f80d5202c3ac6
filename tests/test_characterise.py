import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import characterise  # noqa: E402
import pam4  # noqa: E402

LOG_GRID = np.logspace(7, np.log10(40e9), 73)


@pytest.mark.parametrize("dc, zero, pole1, pole2", [(0.66, 400e6, 1.5e9, 7e9), (0.5, 2e9, 3e9, 12e9),
                                                    (1.2, 250e6, 800e6, 9e9)])
def test_ctle_fit_returns_a_known_response(dc, zero, pole1, pole2):
    h = characterise.one_zero_two_poles(LOG_GRID, dc, zero, pole1, pole2)
    found = characterise.fit_ctle(LOG_GRID, h)
    assert found[0] == pytest.approx(dc, rel=0.02)
    assert found[1] == pytest.approx(zero, rel=0.02)
    assert found[2] == pytest.approx(pole1, rel=0.02)
    assert found[3] == pytest.approx(pole2, rel=0.02)
    assert found[4] < 0.05


def test_ctle_fit_orders_its_poles_and_reports_its_error():
    h = characterise.one_zero_two_poles(LOG_GRID, 0.66, 400e6, 7e9, 1.5e9)
    _, _, pole1, pole2, _ = characterise.fit_ctle(LOG_GRID, h)
    assert pole1 == pytest.approx(1.5e9, rel=0.02) and pole2 == pytest.approx(7e9, rel=0.02)
    ripple = h * (1 + 0.1 * np.sin(np.log10(LOG_GRID) * 6))
    assert characterise.fit_ctle(LOG_GRID, ripple)[4] > 0.3


def test_ctle_fit_refuses_garbled_input():
    h = characterise.one_zero_two_poles(LOG_GRID, 0.66, 400e6, 1.5e9, 7e9)
    with pytest.raises(ValueError):
        characterise.fit_ctle(np.abs(h), LOG_GRID)
    with pytest.raises(ValueError):
        characterise.fit_ctle(LOG_GRID[::-1], h)
    with pytest.raises(ValueError):
        characterise.fit_ctle(LOG_GRID, np.where(LOG_GRID > 1e9, np.nan, h))
    with pytest.raises(ValueError):
        characterise.fit_ctle(LOG_GRID[:-1], h)


def test_curve_slope_and_offset_of_a_known_line():
    inputs = np.linspace(-0.2, 0.2, 41)
    outputs = 1.7 * (inputs + 0.003)
    assert characterise.slope_at_zero(inputs, outputs) == pytest.approx(1.7, rel=1e-9)
    assert characterise.input_offset(inputs, outputs) == pytest.approx(0.003, rel=1e-6)
    assert characterise.input_offset(inputs, 0.85 * (inputs - 0.005)) == pytest.approx(-0.005, rel=1e-6)


def test_curve_slope_is_read_at_zero_not_at_the_ends():
    inputs = np.linspace(-0.3, 0.3, 41)
    outputs = 0.1 * np.tanh(inputs / 0.1)
    assert characterise.slope_at_zero(inputs, outputs) == pytest.approx(1.0, rel=0.01)


def test_curve_measures_refuse_garbled_curves():
    inputs = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(ValueError):
        characterise.input_offset(inputs, -inputs)
    with pytest.raises(ValueError):
        characterise.input_offset(inputs, inputs + 1)
    with pytest.raises(ValueError):
        characterise.slope_at_zero(inputs[::-1], inputs)
    with pytest.raises(ValueError):
        characterise.slope_at_zero(np.linspace(0.1, 0.3, 41), inputs)
    with pytest.raises(ValueError):
        characterise.slope_at_zero(inputs, inputs[:-1])


@pytest.mark.parametrize("tau", [2e-6, 1e-6])
def test_coupling_time_constant_of_a_high_pass(tau):
    frequency = np.logspace(3, 8, 51)
    h = 0.94 * characterise.high_pass(frequency, tau)
    assert characterise.coupling_tau(frequency, h) == pytest.approx(tau, rel=1e-3)


def test_coupling_time_constant_refuses_a_low_pass_and_swapped_input():
    frequency = np.logspace(3, 8, 51)
    low_pass = 1 / (1 + 2j * np.pi * frequency * 2e-6)
    with pytest.raises(ValueError):
        characterise.coupling_tau(frequency, low_pass)
    with pytest.raises(ValueError):
        characterise.coupling_tau(characterise.high_pass(frequency, 2e-6), frequency)


def test_pulse_of_a_flat_response_is_the_launched_pulse():
    frequency = np.arange(1, 801) * 50e6
    dt, pulse = characterise.pulse_from_response(frequency, np.ones(frequency.size, complex), 1.0)
    time = np.arange(pulse.size) * dt
    assert pulse.max() == pytest.approx(2.0, abs=0.06)
    assert np.trapezoid(pulse, time) == pytest.approx(2 * pam4.UI, rel=0.01)
    above = time[pulse > 1.0]
    assert above[-1] - above[0] == pytest.approx(pam4.UI, abs=2 * dt)
    assert above[0] == pytest.approx(characterise.EDGE / 0.8 / 2, abs=2 * dt)


def test_pulse_follows_gain_delay_and_dc():
    frequency = np.arange(1, 801) * 50e6
    delay = 200e-12
    h = 0.5 * np.exp(-2j * np.pi * frequency * delay)
    dt, pulse = characterise.pulse_from_response(frequency, h, 0.5)
    _, reference = characterise.pulse_from_response(frequency, np.ones(frequency.size, complex), 1.0)
    assert pulse.max() == pytest.approx(0.5 * reference.max(), rel=0.01)
    assert (pulse.argmax() - reference.argmax()) * dt == pytest.approx(delay, abs=dt)
    with pytest.raises(ValueError):
        characterise.pulse_from_response(frequency * 1.5 + 10e6, h, 0.5)
    with pytest.raises(ValueError):
        characterise.pulse_from_response(frequency, h, np.nan)


def test_largest_swing_sums_the_taps():
    dt = 5e-12
    steps = int(pam4.UI / dt)
    pulse = np.concatenate([np.full(steps, 0.1), np.full(steps, 0.6), np.full(steps, -0.2)])
    assert characterise.largest_swing(dt, pulse, 0.12) == pytest.approx(0.12 * 0.9)
    with pytest.raises(ValueError):
        characterise.largest_swing(7e-12, pulse, 0.12)


def test_integrated_noise_of_a_flat_density():
    frequency = np.linspace(1e6, 1e9 + 1e6, 101)
    assert characterise.integrated_noise(frequency, np.full(101, 1e-8)) == pytest.approx(1e-8 * np.sqrt(1e9))
    assert characterise.integrated_noise(frequency, np.full(101, 2e-8)) == pytest.approx(2e-8 * np.sqrt(1e9))
    with pytest.raises(ValueError):
        characterise.integrated_noise(frequency, np.zeros(101))
    with pytest.raises(ValueError):
        characterise.integrated_noise(frequency, np.full(101, -1e-8))
    with pytest.raises(ValueError):
        characterise.integrated_noise(frequency[::-1], np.full(101, 1e-8))


def test_bandwidth_of_one_pole():
    frequency = np.logspace(7, np.log10(40e9), 73)
    for pole in (6e9, 12e9):
        h = 1.3 / (1 + 1j * frequency / pole)
        assert characterise.bandwidth(frequency, h) == pytest.approx(pole, rel=0.01)
        assert characterise.level_at(frequency, h, 50e6) == pytest.approx(1.3, rel=1e-3)


def test_enabled_fins_follow_the_netlist():
    text = "xonp gp outn vddr vss vddr vss vga_cell fins=25\n" + "".join(
        f"xcp{i} gp outn en{i} enb{i} vddr vss vga_cell fins={2 + i // 6}\n" for i in range(15))
    fins = characterise.enabled_fins(text)
    assert list(fins[:3]) == [25, 27, 29] and fins[-1] == 25 + 6 * 2 + 6 * 3 + 3 * 4
    with pytest.raises(ValueError):
        characterise.enabled_fins(text.replace("xcp7 ", "xcq7 "))


def test_values_between_codes_follow_the_fins():
    fins = np.array([25, 27, 29, 31, 35, 40], float)
    measured = {0: 1.0, 3: 1.6, 5: 3.0}
    found = characterise.by_fins(fins, measured)
    assert found[1] == pytest.approx(1.2) and found[2] == pytest.approx(1.4)
    assert found[4] == pytest.approx(1.6 + 1.4 * 4 / 9)
    curves = characterise.by_fins(fins, {0: np.array([0.0, 1.0]), 5: np.array([0.0, 2.0])})
    assert curves[4][1] == pytest.approx(1 + 10 / 15)
    with pytest.raises(ValueError):
        characterise.by_fins(fins, {1: 1.0, 5: 2.0})
    with pytest.raises(ValueError):
        characterise.by_fins(fins[::-1], measured)


def test_span_covers_one_and_a_half_swings():
    assert characterise.span_for(0.113, 0.1) == pytest.approx(0.17)
    assert characterise.span_for(0.02, 0.1) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        characterise.span_for(0.0, 0.1)


def test_slicer_windows_hold_a_dac_off_by_a_fifth():
    centres, halves = characterise.slicer_windows(characterise.SLICER_CODES)
    for code, centre, half in zip(characterise.SLICER_CODES, centres, halves):
        for lsb in (characterise.SLICER_LSB * 0.8, characterise.SLICER_LSB * 1.2):
            assert centre - half < code * lsb < centre + half


def ideal_slicers(thresholds):
    calls = []

    def decide(indices, points):
        calls.append(len(indices))
        return [int(point > thresholds[k]) for k, point in zip(indices, points)]

    return decide, calls


def test_bisection_finds_each_threshold_to_its_own_resolution():
    thresholds = [-0.2213, 0.0004, 0.1419]
    decide, calls = ideal_slicers(thresholds)
    found = characterise.bisect(decide, [-0.3, -0.006, 0.1], [-0.15, 0.006, 0.2], [3, 6, 6], widenings=0)
    assert found[0] == pytest.approx(thresholds[0], abs=0.15 / 16)
    assert found[1] == pytest.approx(thresholds[1], abs=0.012 / 128)
    assert found[2] == pytest.approx(thresholds[2], abs=0.1 / 128)
    assert calls == [3, 3, 3, 2, 2, 2]


def test_bisection_widens_a_window_that_missed_on_either_side():
    thresholds = [0.05, -0.03]
    decide, _ = ideal_slicers(thresholds)
    found = characterise.bisect(decide, [0.1, 0.0], [0.2, 0.01], [6, 6])
    assert found == pytest.approx(thresholds, abs=0.005)
    with pytest.raises(ValueError):
        characterise.bisect(decide, [0.1, 0.0], [0.2, 0.01], [6, 6], widenings=0)


def test_bisection_fails_without_a_threshold_or_with_garbled_decisions():
    with pytest.raises(ValueError):
        characterise.bisect(lambda indices, points: [1] * len(indices), [-0.01], [0.01], [4])
    with pytest.raises(ValueError):
        characterise.bisect(lambda indices, points: [2] * len(indices), [-0.01], [0.01], [4])
    with pytest.raises(ValueError):
        characterise.bisect(lambda indices, points: [1], [-0.01, 0.0], [0.01, 0.02], [4, 4])
    with pytest.raises(ValueError):
        characterise.bisect(lambda indices, points: [1], [0.01], [-0.01], [4])


def test_bisection_finds_a_threshold_just_inside_an_edge():
    decide, _ = ideal_slicers([-0.127])
    found = characterise.bisect(decide, [-0.358], [-0.128 + 0.0015], [3])
    assert found[0] == pytest.approx(-0.127, abs=0.04)


def clocked_outputs(rise, fall, edge=530e-12, vdd=0.7):
    time = np.arange(0, 1100e-12, 1e-12)
    phase = np.clip((time - edge) / 20e-12 + 0.5, 0, 1) * vdd
    rising = np.clip((time - edge - rise) / 10e-12 + 0.5, 0, 1) * vdd
    falling = vdd - np.clip((time - edge - fall) / 10e-12 + 0.5, 0, 1) * vdd
    return time, phase, rising, falling


def test_clock_to_q_of_known_edges():
    time, phase, rising, falling = clocked_outputs(91e-12, 84e-12)
    rise, fall = characterise.clock_to_q_times(time, phase, rising, falling, 400e-12, 0.7)
    assert rise == pytest.approx(91e-12, abs=1e-12) and fall == pytest.approx(84e-12, abs=1e-12)
    time, phase, rising, falling = clocked_outputs(60e-12, 130e-12)
    rise, fall = characterise.clock_to_q_times(time, phase, rising, falling, 400e-12, 0.7)
    assert rise == pytest.approx(60e-12, abs=1e-12) and fall == pytest.approx(130e-12, abs=1e-12)


def test_clock_to_q_refuses_swapped_or_missing_outputs():
    time, phase, rising, falling = clocked_outputs(91e-12, 84e-12)
    with pytest.raises(ValueError):
        characterise.clock_to_q_times(time, phase, falling, rising, 400e-12, 0.7)
    with pytest.raises(ValueError):
        characterise.clock_to_q_times(time, phase, rising, np.full(time.size, 0.7), 400e-12, 0.7)
    with pytest.raises(ValueError):
        characterise.clock_to_q_times(time, np.zeros(time.size), rising, falling, 400e-12, 0.7)


def test_thresholds_out_of_order_are_measured_again():
    true = np.array([-0.0533, -0.0454, 0.0089, 0.0537, 0.0551])
    decide, calls = ideal_slicers(true)
    coarse = np.array([-0.0533, -0.0454, 0.0089, 0.0537, 0.0528])
    found = characterise.rising_thresholds(decide, coarse)
    assert np.all(np.diff(found) > 0)
    assert found[3:] == pytest.approx(true[3:], abs=0.0004)
    assert found[0] == coarse[0] and len(calls) == characterise.REFINE_STEPS


def test_thresholds_that_really_fall_fail():
    true = np.array([-0.05, 0.01, 0.0])
    decide, _ = ideal_slicers(true)
    with pytest.raises(ValueError):
        characterise.rising_thresholds(decide, true)
    decide, calls = ideal_slicers(np.array([-0.05, 0.0, 0.05]))
    assert list(characterise.rising_thresholds(decide, [-0.05, 0.0, 0.05])) == [-0.05, 0.0, 0.05] and not calls



@pytest.mark.parametrize("state, nodes", [(0, "0 0"), (1, "supply 0"), (2, "0 supply"), (3, "supply supply")])
def test_coarse_nodes_of_each_state(state, nodes):
    assert characterise.coarse_nodes(state) == nodes


@pytest.mark.parametrize("state", [-1, 4, None])
def test_coarse_nodes_refuse_a_state_out_of_range(state):
    with pytest.raises(ValueError):
        characterise.coarse_nodes(state)


def postamp_ports():
    text = (Path(__file__).resolve().parent.parent / "analog" / "postamp.sp").read_text()
    line = next(line for line in text.split("\n") if line.lower().startswith(".subckt postamp "))
    return line.split()[2:]


@pytest.mark.parametrize("state", range(4))
def test_every_deck_instances_the_postamp_in_its_state(state):
    point = characterise.ngspice.corner("tt")
    decks = {"front": characterise.front_lines(point, 4, state, "test"),
             "chain": characterise.chain_lines(point, "postamp", 4, state)}
    for name, lines in decks.items():
        instance = next(line for line in lines if line.startswith("xpost "))
        nodes = dict(zip(postamp_ports(), instance.split()[1:-1]))
        assert len(instance.split()) == len(postamp_ports()) + 2, name
        assert f"{nodes['coarse0']} {nodes['coarse1']}" == characterise.coarse_nodes(state), name
        assert nodes["vddr"] == "vddr" and nodes["vss"] == "0" and "vbias" not in instance, name


def test_front_end_loads_the_postamp_with_thirteen_slicers_seven_evaluating():
    lines = characterise.front_lines(characterise.ngspice.corner("tt"), 4, 1, "test")
    slicers = [line.split() for line in lines if line.startswith("xs")]
    assert [words[0] for words in slicers] == [f"xs{k}" for k in range(13)]
    assert all(words[1:3] == ["sp", "sn"] and words[-1] == "slicer" for words in slicers)
    clocks = [words[3] for words in slicers]
    assert clocks.count("supply") == 7 and clocks.count("0") == 6


def test_ac_settings_run_every_state_at_code_15():
    settings = characterise.ac_settings()
    assert sorted(state for (code, state), boosts in settings.items() if code == 15 and boosts == (0,)) == [0, 1, 2, 3]
    noise = (characterise.SETTING["code"], characterise.SETTING["coarse"])
    assert settings[noise] == tuple(range(characterise.BOOSTS))


FREQUENCY = np.logspace(7, np.log10(40e9), 73)


def postamp_responses(gains, poles, ctle_gains=(0.6, 0.6, 0.6, 0.6)):
    flat = np.ones(FREQUENCY.size, complex)
    responses = {(0, 1, boost): (FREQUENCY, [flat, flat * 0.6, flat]) for boost in range(8)}
    for state in range(4):
        post = gains[state] / (1 + 1j * FREQUENCY / poles[state])
        responses[15, state, 0] = (FREQUENCY, [flat, flat * ctle_gains[state], post])
    return responses


def test_postamp_gain_and_pole_in_each_state():
    gains, poles = [1.5, 2.12, 3.0, 4.24], [12e9, 10e9, 8e9, 6e9]
    found_gain, found_pole, load, delay = characterise.postamp_by_state(postamp_responses(gains, poles))
    assert found_gain == pytest.approx(gains, rel=1e-3)
    assert found_pole == pytest.approx(poles, rel=0.01)
    assert load == pytest.approx([1.0] * 4)
    assert delay == pytest.approx([0.0] * 4, abs=0.2e-12)


def test_postamp_gain_counts_the_ctle_load_of_each_state():
    ctle = (0.63, 0.6, 0.57, 0.55)
    found_gain, _, load, _ = characterise.postamp_by_state(postamp_responses([1.5, 2.12, 3.0, 4.24], [12e9] * 4, ctle))
    assert load == pytest.approx([k / 0.6 for k in ctle], rel=1e-3)
    assert found_gain == pytest.approx([g * k / 0.6 for g, k in zip([1.5, 2.12, 3.0, 4.24], ctle)], rel=1e-3)


@pytest.mark.parametrize("delay", [9e-12, -4e-12])
def test_excess_delay_of_a_pole_and_a_delay(delay):
    h = 2.0 / (1 + 1j * FREQUENCY / 12e9) * np.exp(-2j * np.pi * FREQUENCY * delay)
    assert characterise.excess_delay(FREQUENCY, h, 12e9) == pytest.approx(delay, abs=0.05e-12)


def test_excess_delay_of_two_poles_against_their_bandwidth():
    h = 1 / (1 + 1j * FREQUENCY / 20e9) ** 2
    pole = characterise.bandwidth(FREQUENCY, h)
    assert pole == pytest.approx(0.6436 * 20e9, rel=0.01)
    expected = 2 / (2 * np.pi * 20e9) - 1 / (2 * np.pi * pole)
    assert characterise.excess_delay(FREQUENCY, h, pole) == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("frequency, h, pole", [
    (FREQUENCY[:-1], np.ones(FREQUENCY.size, complex), 12e9),
    (FREQUENCY, np.ones(FREQUENCY.size, complex), 0.0),
    (FREQUENCY, np.ones(FREQUENCY.size, complex), float("nan")),
    (FREQUENCY[FREQUENCY > 2e9], np.ones(np.count_nonzero(FREQUENCY > 2e9), complex), 12e9),
])
def test_excess_delay_refuses_a_garbled_response(frequency, h, pole):
    with pytest.raises(ValueError):
        characterise.excess_delay(frequency, h, pole)


def test_postamp_states_must_all_be_run_and_rise():
    responses = postamp_responses([1.5, 2.12, 3.0, 4.24], [12e9] * 4)
    del responses[15, 2, 0]
    with pytest.raises(ValueError):
        characterise.postamp_by_state(responses)
    with pytest.raises(ValueError):
        characterise.postamp_by_state(postamp_responses([1.5, 3.0, 2.12, 4.24], [12e9] * 4))
    responses = postamp_responses([1.5, 2.12, 3.0, 4.24], [12e9] * 4)
    responses[15, 3, 0] = (FREQUENCY * 1.01, responses[15, 3, 0][1])
    with pytest.raises(ValueError):
        characterise.postamp_by_state(responses)


def test_scaled_input_of_a_line_and_a_compressing_curve():
    inputs = np.linspace(-0.2, 0.2, 41)
    assert characterise.scaled_input(inputs, 2 * inputs, 1.1) == pytest.approx(2.2 * inputs)
    assert characterise.scaled_input(inputs, 2 * inputs, 0.9) == pytest.approx(1.8 * inputs)
    curve = 0.1 * np.tanh(inputs / 0.1)
    found = characterise.scaled_input(inputs, curve, 0.5)
    assert found == pytest.approx(0.1 * np.tanh(0.5 * inputs / 0.1), abs=2e-4)
    assert np.all(np.diff(characterise.scaled_input(inputs, curve, 1.05)) > 0)


@pytest.mark.parametrize("factor", [0.0, -1.0, np.nan])
def test_scaled_input_refuses_a_bad_factor_or_curve(factor):
    inputs = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(ValueError):
        characterise.scaled_input(inputs, inputs, factor)
    with pytest.raises(ValueError):
        characterise.scaled_input(inputs[::-1], inputs, 1.0)


def fake_front_end(monkeypatch, failing=()):
    """ngspice runs that write flat tables for every wrdata of a deck, failing once for each deck name in failing."""
    started, decks = [], []

    def operating_point(point, folder, code, state):
        started.append((code, state))
        return {"sp": 0.3 + 0.01 * state, "vddr": 0.55}

    def run(deck, folder, name, tran_end=None):
        decks.append((name, deck))
        if name in failing and [n for n, _ in decks].count(name) == 1:
            raise characterise.ngspice.SimulationError(f"{name}: ngspice said 'gmin stepping failed'")
        for line in deck.split("\n"):
            if line.startswith("wrdata "):
                words = line.split()
                table = np.column_stack([np.logspace(6, 10, 41)] * (2 * (len(words) - 2)))
                np.savetxt(folder / words[1], table + 1.0)
        return ""

    monkeypatch.setattr(characterise, "operating_point", operating_point)
    monkeypatch.setattr(characterise.ngspice, "run", run)
    return started, decks


def test_only_the_first_state_of_each_code_starts_from_zero(monkeypatch, tmp_path):
    started, decks = fake_front_end(monkeypatch)
    responses, *_ = characterise.small_signal(characterise.ngspice.corner("tt"), tmp_path)
    assert started == [(0, characterise.SETTING["coarse"]), (15, 0)]
    assert sorted({(code, state) for code, state, _ in responses}) == [(0, 1), (15, 0), (15, 1), (15, 2), (15, 3)]
    deck = dict(decks)["ac_15_3"]
    assert "v(sp)=0.3 " in deck and "xpost ctp ctn sp sn supply supply vddr 0 postamp" in deck


def test_a_state_that_fails_from_its_neighbour_gets_its_own_start(monkeypatch, tmp_path):
    started, decks = fake_front_end(monkeypatch, failing=("ac_15_2",))
    characterise.small_signal(characterise.ngspice.corner("tt"), tmp_path)
    assert started[-1] == (15, 2) and "v(sp)=0.32 " in dict(decks)["ac_15_2"]


def test_a_first_state_that_fails_stops_the_run(monkeypatch, tmp_path):
    fake_front_end(monkeypatch, failing=("ac_15_0",))
    with pytest.raises(characterise.ngspice.SimulationError):
        characterise.small_signal(characterise.ngspice.corner("tt"), tmp_path)


# noise at a setting

BLOCK_POWER = {"term": 0.2e-6, "vga": 4e-6, "ctle": 2.5e-6, "postamp": 2e-6, "slicers": 0.75e-6, "package": 0.25e-6,
               "source": 0.2e-6, "other": 0.1e-6}


def summary_text(power=None, total=None, drop=None):
    """A `print all` of the noise2 plot: generators of the given block powers (V^2) spread over devices, with device
    entries and input noise that must be left out, and one name printed twice, as BSIM-CMG's _id is."""
    power = BLOCK_POWER if power is None else power
    generators = [
        ("n.xvga.xcp3.nin_id", 0.5 * power["vga"]), ("n.xvga.xcp3.nin_id", 0.25 * power["vga"]),
        ("n.xvga.xonp.nin_igd", 0.25 * power["vga"]), ("r.xterm.rtp_thermal", power["term"]),
        ("n.xctle.ntail_1overf", 0.4 * power["ctle"]), ("r.xctle.rload_thermal", 0.6 * power["ctle"]),
        ("r.xpost.rbp_thermal", power["postamp"]), ("n.xs3.nin_id", 2 / 3 * power["slicers"]),
        ("n.xs11.nin_corl", 1 / 3 * power["slicers"]), ("r.xch.rskin1_thermal", power["package"]),
        ("rsp_thermal", 0.5 * power["source"]), ("rsn_thermal", 0.5 * power["source"]),
        ("n.xldo.npass_rd", power["other"])]
    lines = ["inoise_total = 7.7e+01", "inoise_total_n.xvga.xcp3.nin_id = 3.0e+00"]
    total = np.sqrt(sum(value for _, value in generators)) if total is None else total
    lines.append(f"onoise_total = {total:.10e}")
    for name, value in generators:
        lines.append(f"onoise_total_{name} = {np.sqrt(value):.10e}")
    lines += ["onoise_total_n.xvga.xcp3.nin = 5.0e-02", "onoise_total_r.xpost.rbp = 4.0e-02",
              "onoise_total_rsp = 1.0e-02", "onoise_total_r.xpost.rbp_1overf = 0.0000000000e+00"]
    if drop is not None:
        lines = [line for line in lines if not line.startswith(f"onoise_total_{drop} ")]
    return "\n".join(lines) + "\n"


def test_noise_shares_group_the_generators_by_block():
    total, shares = characterise.noise_shares(summary_text())
    assert total == pytest.approx(np.sqrt(10e-6), rel=1e-9)
    assert list(shares) == list(characterise.NOISE_BLOCK_NAMES)
    for block, power in BLOCK_POWER.items():
        assert shares[block] == pytest.approx(power / 10e-6, rel=1e-6), block


@pytest.mark.parametrize("vga, postamp", [(6e-6, 1e-6), (1e-6, 6e-6)])
def test_noise_shares_follow_unequal_blocks_in_both_orders(vga, postamp):
    power = dict.fromkeys(BLOCK_POWER, 0.0) | {"vga": vga, "postamp": postamp, "slicers": 1e-6}
    _, shares = characterise.noise_shares(summary_text(power))
    assert shares["vga"] == pytest.approx(vga / 8e-6, rel=1e-6)
    assert shares["postamp"] == pytest.approx(postamp / 8e-6, rel=1e-6)
    assert shares["slicers"] == pytest.approx(1 / 8, rel=1e-6) and shares["ctle"] == 0


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("onoise_total_r.xpost.rbp_thermal = ", "onoise_total_r.xpost.rbp_thermal = x"),
    lambda text: text.replace("onoise_total_n.xs3.nin_id = ", "onoise_total_n.xs3.nin_id =\n"),
    lambda text: text.replace("onoise_total_rsn_thermal = ", "onoise_total_rsn_thermal = nan #"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("onoise_total =")),
    lambda text: text + "onoise_total = 1e-3\n",
    lambda text: "\n".join(line for line in text.splitlines() if line.startswith("onoise_total =")),
    lambda text: "",
])
def test_noise_shares_fail_on_a_garbled_or_missing_line(damage):
    with pytest.raises(ValueError):
        characterise.noise_shares(damage(summary_text()))


def test_noise_shares_fail_when_the_generators_miss_the_total():
    exact = np.sqrt(10e-6)
    characterise.noise_shares(summary_text(total=exact * 1.01))
    with pytest.raises(ValueError):
        characterise.noise_shares(summary_text(total=exact * 1.1))
    with pytest.raises(ValueError):
        characterise.noise_shares(summary_text(total=exact * 0.9))
    with pytest.raises(ValueError):
        characterise.noise_shares(summary_text(total=exact, drop="r.xpost.rbp_thermal"))


def test_blocks_of_devices_by_top_instance():
    assert characterise.block_of("n.xs11.xlatch.nin") == "slicers"
    assert characterise.block_of("n.xs12.nin") == "slicers"
    assert characterise.block_of("n.xs13.nin") == "other"
    assert characterise.block_of("r.xch.rskin1") == "package"
    assert characterise.block_of("rsn") == "source"
    assert characterise.block_of("n.xbias.ncella") == "other"
    with pytest.raises(ValueError):
        characterise.block_of("xvga.nin")


NOISE_GRID = np.logspace(6, np.log10(4e10), 47)
# ngspice's ac grid drifts from the noise grid by a part in a thousand towards its top
GAIN_GRID = np.logspace(6, np.log10(4e10), 47) * (1 + 1e-4 * np.arange(47) / 46)


@pytest.mark.parametrize("gain", [2.0, 4.0, -2j])
def test_input_noise_of_a_flat_density_over_a_flat_gain(gain):
    density = np.full(NOISE_GRID.size, 20e-9)
    referred = characterise.input_referred(NOISE_GRID, density, GAIN_GRID, np.full(GAIN_GRID.size, gain))
    assert characterise.density_at(NOISE_GRID, referred, 1e9) == pytest.approx(20e-9 / abs(gain), rel=1e-9)
    rms = characterise.band_noise(NOISE_GRID, referred, 10e6, 5e9)
    assert rms == pytest.approx(20e-9 / abs(gain) * np.sqrt(5e9 - 10e6), rel=1e-6)


def test_input_noise_follows_a_rising_gain_and_the_band():
    density = np.full(NOISE_GRID.size, 20e-9)
    gain = GAIN_GRID / 1e9
    referred = characterise.input_referred(NOISE_GRID, density, GAIN_GRID, gain)
    assert characterise.density_at(NOISE_GRID, referred, 1e9) == pytest.approx(20e-9, rel=1e-3)
    assert characterise.density_at(NOISE_GRID, referred, 1e8) == pytest.approx(200e-9, rel=1e-3)
    flat = np.full(NOISE_GRID.size, 10e-9)
    assert characterise.band_noise(NOISE_GRID, flat, 10e6, 2.5e9) == pytest.approx(10e-9 * np.sqrt(2.49e9), rel=1e-6)


def test_input_noise_fails_on_a_short_or_garbled_sweep():
    density = np.full(NOISE_GRID.size, 20e-9)
    gain = np.full(GAIN_GRID.size, 2.0)
    with pytest.raises(ValueError):
        characterise.input_referred(NOISE_GRID, density, GAIN_GRID[:-5], gain[:-5])
    with pytest.raises(ValueError):
        characterise.input_referred(NOISE_GRID, density, GAIN_GRID, np.where(GAIN_GRID > 1e9, 0.0, gain))
    with pytest.raises(ValueError):
        characterise.input_referred(NOISE_GRID, density[:-1], GAIN_GRID, gain)
    with pytest.raises(ValueError):
        characterise.band_noise(NOISE_GRID, density, 5e9, 10e6)
    with pytest.raises(ValueError):
        characterise.band_noise(NOISE_GRID, density, 10e6, 5e10)
    with pytest.raises(ValueError):
        characterise.density_at(NOISE_GRID, np.where(NOISE_GRID > 1e9, np.nan, density), 1e9)


@pytest.mark.parametrize("boost, tied", [(1, ("{vdd}", "0", "0")), (4, ("0", "0", "{vdd}")),
                                         (6, ("0", "{vdd}", "{vdd}"))])
def test_noise_deck_ties_boost_and_runs_the_summary(boost, tied):
    point = characterise.ngspice.corner("tt")
    name, deck = characterise.setting_noise_deck(point, {"code": 9, "coarse": 2, "boost": boost}, {"xvga.tail": 0.3})
    lines = deck.split("\n")
    assert name == f"noise_9_2_{boost}"
    for bit, level in enumerate(tied):
        assert f"vboost{bit} boost{bit} 0 {level}" in lines
    post = next(line for line in lines if line.startswith("xpost "))
    assert post.split()[5:7] == ["0", "supply"]
    vga = next(line for line in lines if line.startswith("xvga "))
    assert vga.split()[5:20] == ["supply"] * 9 + ["0"] * 6
    summary = lines.index("noise v(sp,sn) vsp dec 10 1e6 4e10 1")
    assert lines[summary + 3:summary + 5] == ["setplot noise2", "print all"]
    assert lines.index("ac dec 10 1e6 4e10") > summary and ".nodeset v(xvga.tail)=0.3" in lines
    with pytest.raises(ValueError):
        characterise.setting_noise_deck(point, {"code": 9, "coarse": 4, "boost": 0}, {})
    with pytest.raises(ValueError):
        characterise.setting_noise_deck(point, {"code": 9, "boost": 0}, {})

