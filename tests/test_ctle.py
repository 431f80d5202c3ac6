import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ctle  # noqa: E402
import ngspice  # noqa: E402
import vga_ctle  # noqa: E402

FREQ = np.logspace(6, 11, 801)


def zero_pole(fz, fp):
    return np.abs((1 + 1j * FREQ / fz) / (1 + 1j * FREQ / fp))


def resonance(f0, q):
    ratio = FREQ / f0
    return np.abs(1 / (1 - ratio**2 + 1j * ratio / q))


# gain at a frequency relative to dc

def test_relative_gain_of_a_zero_and_pole():
    magnitude = zero_pole(1e9, 4e9)
    expected = 20 * np.log10(np.sqrt(17 / 2))
    assert ctle.relative_db(FREQ, magnitude, 4e9) == pytest.approx(expected, abs=0.02)


def test_relative_gain_sign_of_a_loss():
    magnitude = 1 / np.abs(1 + 1j * FREQ / 4e9)
    assert ctle.relative_db(FREQ, magnitude, 4e9) == pytest.approx(-3.01, abs=0.02)


def test_relative_gain_ignores_a_flat_scale():
    magnitude = 0.5 * zero_pole(1e9, 4e9)
    assert ctle.relative_db(FREQ, magnitude, 4e9) == pytest.approx(ctle.relative_db(FREQ, 2 * magnitude, 4e9))
    assert ctle.level_db(FREQ, magnitude, 1e6) == pytest.approx(-6.02, abs=0.01)


def test_relative_gain_rejects_bad_sweeps():
    with pytest.raises(ValueError):
        ctle.relative_db(FREQ, zero_pole(1e9, 4e9), 2e11)
    with pytest.raises(ValueError):
        ctle.relative_db(FREQ[::-1], zero_pole(1e9, 4e9), 4e9)
    with pytest.raises(ValueError):
        ctle.relative_db(FREQ, -zero_pole(1e9, 4e9), 4e9)
    with pytest.raises(ValueError):
        ctle.relative_db(FREQ, zero_pole(1e9, 4e9)[:-1], 4e9)
    garbled = zero_pole(1e9, 4e9)
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        ctle.relative_db(FREQ, garbled, 4e9)
    with pytest.raises(ValueError):
        ctle.relative_db(["a", "b", "c"], [1, 2, 3], 1.5)


# peak

def test_peak_of_a_resonance():
    f0, q = 5e9, 2.0
    where, height = ctle.peak(FREQ, resonance(f0, q))
    assert where == pytest.approx(f0 * np.sqrt(1 - 1 / (2 * q**2)), rel=0.01)
    assert height == pytest.approx(20 * np.log10(q / np.sqrt(1 - 1 / (4 * q**2))), abs=0.05)


def test_peak_of_a_falling_response_is_at_the_start():
    where, height = ctle.peak(FREQ, 1 / np.abs(1 + 1j * FREQ / 4e9))
    assert where == FREQ[0]
    assert height == pytest.approx(0, abs=1e-3)


# bandwidth

def test_bandwidth_of_one_pole():
    assert ctle.bandwidth(FREQ, 1 / np.abs(1 + 1j * FREQ / 1e10)) == pytest.approx(1e10, rel=0.01)


def test_bandwidth_fails_when_it_never_falls():
    with pytest.raises(ValueError):
        ctle.bandwidth(FREQ, zero_pole(1e9, 4e9))


# boost code

def test_best_boost_in_both_orders():
    assert ctle.best_boost([3.0, 9.5, 5.0]) == (1, 9.5)
    assert ctle.best_boost([9.5, 3.0]) == (0, 9.5)
    assert ctle.best_boost([3.0, 9.5]) == (1, 9.5)


def test_best_boost_tie_takes_the_lower_code():
    assert ctle.best_boost([1.0, 9.0, 9.0]) == (1, 9.0)


def test_best_boost_rejects_missing_or_garbled():
    with pytest.raises(ValueError):
        ctle.best_boost([])
    with pytest.raises(ValueError):
        ctle.best_boost([1.0, np.nan])


# operating point

def test_vds_margin_picks_the_least_in_both_orders():
    volts = {"d1": 0.30, "s1": 0.05, "d2": 0.25, "s2": 0.10}
    devices = [("m1", "d1", "s1"), ("m2", "d2", "s2")]
    assert ctle.vds_margin(volts, {"m1": 0.08, "m2": 0.07}, devices) == pytest.approx(0.08)
    assert ctle.vds_margin(volts, {"m1": 0.08, "m2": 0.07}, devices[::-1]) == pytest.approx(0.08)
    assert ctle.vds_margin(volts, {"m1": -0.20, "m2": 0.07}, devices) == pytest.approx(0.05)


def test_vds_margin_fails_on_a_missing_device():
    with pytest.raises(ValueError):
        ctle.vds_margin({"d1": 0.3}, {"m1": 0.08}, [("m1", "d1", "s1")])
    with pytest.raises(ValueError):
        ctle.vds_margin({}, {}, [])


def test_printed_reads_nodes_and_parameters():
    text = "v(xctle.snp) = 3.3e-02\n@n.xctle.ninp[vdssat] = 7.0e-02\nother = 1\n"
    assert ctle.printed(text) == {"v(xctle.snp)": 0.033, "@n.xctle.ninp[vdssat]": 0.07}
    with pytest.raises(ValueError):
        ctle.printed("v(outp) = garbage\n")


def test_bias_check_fails_on_a_collapsed_node():
    good = {"v(vddr)": 0.48, "v(vbias)": 0.23, "v(vgap)": 0.23, "v(ctlep)": 0.24, "v(ctlen)": 0.24,
            "v(postp)": 0.23, "v(postn)": 0.23}
    ctle.check_bias(good)
    with pytest.raises(ctle.ngspice.SimulationError):
        ctle.check_bias(dict(good, **{"v(postn)": 0.05}))
    with pytest.raises(ctle.ngspice.SimulationError):
        ctle.check_bias(dict(good, **{"v(vddr)": 0.1}))
    missing = dict(good)
    del missing["v(ctlep)"]
    with pytest.raises(ctle.ngspice.SimulationError):
        ctle.check_bias(missing)


def test_amplifier_devices_are_in_the_netlists():
    text = "\n".join((ctle.ngspice.ANALOG / f"{name}.sp").read_text().lower() for name in ("ctle", "postamp"))
    names = {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("*")}
    for device, _, _ in ctle.amplifier_devices():
        assert device.split(".")[-1] in names


def test_postamp_carries_the_data_slicers_and_the_monitor_on_one_clock():
    slicers = [line.split() for line in ctle.slicers() if line.startswith("xslicer")]
    assert len(slicers) == 13
    assert all(words[1:4] == ["postp", "postn", "clock"] for words in slicers)


def test_states_set_both_coarse_bits():
    assert ctle.states(2, 0.7) == ["alter vcoarse0 dc=0", "alter vcoarse1 dc=0.7"]
    assert ctle.states(1, 0.7) == ["alter vcoarse0 dc=0.7", "alter vcoarse1 dc=0"]


# levels and spacing

def test_spacing_ratio_of_equal_levels():
    assert vga_ctle.spacing_ratio([-0.15, -0.05, 0.05, 0.15]) == pytest.approx(1.0)


def test_spacing_ratio_compressed_outer_levels():
    assert vga_ctle.spacing_ratio([-0.135, -0.05, 0.05, 0.135]) == pytest.approx(0.085 / 0.1)


def test_spacing_ratio_unequal_in_both_orders():
    assert vga_ctle.spacing_ratio([-3.0, -0.6, 1.2, 3.0]) == pytest.approx(0.75)
    assert vga_ctle.spacing_ratio([-3.0, -1.2, 0.6, 3.0]) == pytest.approx(0.75)
    assert vga_ctle.spacing_ratio([-3.0, -1.0, 1.0, 2.0]) == pytest.approx(0.5)
    assert vga_ctle.spacing_ratio([-2.0, -1.0, 1.0, 3.0]) == pytest.approx(0.5)


def test_spacing_ratio_level_out_of_order_is_negative():
    assert vga_ctle.spacing_ratio([-3.0, 1.5, 1.0, 3.0]) < 0


def test_spacing_ratio_rejects_inverted_missing_or_garbled():
    with pytest.raises(ValueError):
        vga_ctle.spacing_ratio([3.0, 1.0, -1.0, -3.0])
    with pytest.raises(ValueError):
        vga_ctle.spacing_ratio([-3.0, -1.0, 1.0])
    with pytest.raises(ValueError):
        vga_ctle.spacing_ratio([-3.0, -1.0, 1.0, 3.0, 5.0])
    with pytest.raises(ValueError):
        vga_ctle.spacing_ratio([-3.0, np.nan, 1.0, 3.0])


def test_outer_removes_offset():
    assert vga_ctle.outer([-0.14, -0.04, 0.06, 0.16]) == pytest.approx(0.15)
    with pytest.raises(ValueError):
        vga_ctle.outer([0.1, 0.2])


def test_levels_of_a_launched_swing():
    assert np.allclose(vga_ctle.levels_of(0.24), [0.24, 0.08, -0.08, -0.24])
    with pytest.raises(ValueError):
        vga_ctle.levels_of(-0.24)


def test_settled_takes_the_tail_of_each_step():
    time = np.linspace(0, 4e-9, 4001)
    second = time > 2e-9
    since = np.where(second, time - 2e-9, time)
    signal = np.where(second, -1.0, 1.0) + 0.5 * np.exp(-since / 50e-12)
    found = vga_ctle.settled(time, signal, [2e-9, 4e-9], window=0.3e-9)
    assert np.allclose(found, [1.0, -1.0], atol=1e-3)


def test_settled_fails_outside_the_waveform():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        vga_ctle.settled(time, np.zeros(11), [2e-9])
    with pytest.raises(ValueError):
        vga_ctle.settled(time, np.zeros(10), [1e-9])


# code search

STEP_DB = 0.57


def chain(at_code0, state_db=3.0, calls=None):
    def measure(code, state):
        if calls is not None:
            calls.append((code, state))
        return at_code0 * 10 ** ((STEP_DB * code + state_db * state) / 20)
    return measure


def nearest(measure, state, target=0.15):
    return int(np.argmin([abs(measure(code, state) - target) for code in range(16)]))


def test_nearest_code_from_either_side():
    level = lambda code: 0.1 * 10 ** (STEP_DB * code / 20)  # noqa: E731
    best = int(np.argmin([abs(level(code) - 0.15) for code in range(16)]))
    assert vga_ctle.nearest_code(level, 0.15, start=0) == best
    assert vga_ctle.nearest_code(level, 0.15, start=15) == best
    assert vga_ctle.nearest_code(level, 0.15, start=best) == best


def test_nearest_code_pins_at_the_ends():
    level = lambda code: 0.2 + 0.01 * code  # noqa: E731
    assert vga_ctle.nearest_code(level, 0.15, start=7) == 0
    assert vga_ctle.nearest_code(lambda code: 0.05 + 0.001 * code, 0.15, start=3) == 15


def test_nearest_code_tie_takes_the_lower_code():
    assert vga_ctle.nearest_code(lambda code: 0.1 * code, 0.25, start=0) == 2


def test_first_guess_on_an_exact_line():
    level = lambda code: 0.1 * 10 ** (STEP_DB * code / 20)  # noqa: E731
    expected = round(20 * np.log10(1.5) / STEP_DB)
    assert vga_ctle.first_guess(level, 0.15) == expected


def test_first_guess_rejects_a_falling_or_negative_level():
    with pytest.raises(ValueError):
        vga_ctle.first_guess(lambda code: 0.2 - 0.01 * code, 0.15)
    with pytest.raises(ValueError):
        vga_ctle.first_guess(lambda code: -0.1, 0.15)


def test_train_starts_and_stays_at_state_2():
    calls = []
    measure = chain(0.05, calls=calls)
    assert vga_ctle.train(measure) == (nearest(measure, 2), 2)
    assert {state for _, state in calls} == {2}


def test_train_steps_up_and_moves_the_code_back():
    calls = []
    measure = chain(0.025, calls=calls)
    code, state = vga_ctle.train(measure)
    assert (code, state) == (nearest(measure, 3), 3)
    assert (15, 2) in calls and (10, 3) in calls


def test_train_steps_down_twice_and_moves_the_code_forward():
    calls = []
    measure = chain(0.14, calls=calls)
    code, state = vga_ctle.train(measure)
    assert (code, state) == (nearest(measure, 0), 0)
    assert (0, 2) in calls and (5, 1) in calls and (0, 1) in calls and (5, 0) in calls


def test_train_saturates_only_at_the_outer_states():
    assert vga_ctle.train(chain(0.005)) == (15, 3)
    assert vga_ctle.train(chain(0.5)) == (0, 0)


def test_train_takes_its_target():
    measure = chain(0.05)
    assert vga_ctle.train(measure, target=0.18) == (nearest(measure, 2, 0.18), 2)


def test_train_fails_when_the_states_overlap_too_little():
    with pytest.raises(ValueError):
        vga_ctle.train(chain(0.02, state_db=10.0), target=0.18)


def stalling_runs(monkeypatch, failures):
    decks = []

    def run(deck, folder, name, tran_end=None):
        decks.append(deck)
        (folder / f"{name}.log").write_text("log")
        if len(decks) <= failures:
            raise vga_ctle.ngspice.SimulationError(f"{name}: ngspice said 'timestep too small'")
        time = np.linspace(0, tran_end, 400)
        np.savetxt(folder / "levels.txt", np.column_stack([time, np.full(400, 0.1), time, np.full(400, 0.45)]))
        return ""

    monkeypatch.setattr(vga_ctle.ngspice, "run", run)
    return decks


def test_a_transient_that_stalls_in_gear_runs_again_finer(monkeypatch, tmp_path):
    decks = stalling_runs(monkeypatch, 1)
    chain = vga_ctle.Chain(vga_ctle.ngspice.corner("ss_hot"), tmp_path)
    assert len(chain.levels(0.24, 0, 1)) == 4
    assert len(decks) == 2 and "method=gear" in decks[0] and "method=gear" not in decks[1]
    assert "tran 2p " in decks[1] and decks[1].count(" 2p") >= 2 and (tmp_path / "a240_c0_s1_first.log").exists()


def test_a_transient_that_stalls_twice_fails(monkeypatch, tmp_path):
    stalling_runs(monkeypatch, 2)
    with pytest.raises(vga_ctle.ngspice.SimulationError):
        vga_ctle.Chain(vga_ctle.ngspice.corner("ss_hot"), tmp_path).levels(0.24, 0, 1)



def test_referred_gain_carries_the_vga_loss():
    frequency = np.array([1e6, 2e9, 8e9])
    gain = np.array([0.7, 1.4, 2.1])
    vga_open = np.array([2.0, 2.0, 1.6])
    vga = np.array([2.0, 1.6, 0.8])
    referred = ngspice.referred_to_open_vga(frequency, gain, vga, frequency, vga_open)
    assert referred == pytest.approx([0.7, 1.12, 1.05])
    assert ngspice.referred_to_open_vga(frequency, gain, vga_open, frequency, vga)[2] == pytest.approx(4.2)


def test_referred_gain_keeps_complex_responses():
    frequency = np.logspace(6, 10, 41)
    pole = 1 / (1 + 1j * frequency / 8e9)
    vga_open = 2.0 * pole
    vga_loaded = vga_open / (1 + 1j * frequency / 8e9)
    gain = 0.7 * (1 + 1j * frequency / 2e9)
    referred = ngspice.referred_to_open_vga(frequency, gain, vga_loaded, frequency, vga_open)
    assert abs(referred[0]) == pytest.approx(0.7, rel=1e-6)
    assert abs(referred[-1]) == pytest.approx(abs(gain[-1]) / abs(1 + 1j * 10e9 / 8e9), rel=1e-9)


@pytest.mark.parametrize("damage", ["frequencies", "length", "nan", "zero"])
def test_referred_gain_refuses_garbled_responses(damage):
    frequency, open_frequency = np.logspace(6, 10, 4), np.logspace(6, 10, 4)
    gain, vga, vga_open = np.ones(4), np.ones(4), np.ones(4)
    if damage == "frequencies":
        open_frequency = open_frequency * 1.01
    elif damage == "length":
        vga = np.ones(3)
    elif damage == "nan":
        gain[1] = np.nan
    else:
        vga_open[2] = 0.0
    with pytest.raises(ValueError):
        ngspice.referred_to_open_vga(frequency, gain, vga, open_frequency, vga_open)
