import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import monitor  # noqa: E402

# a DAC of 2 mV a code, and one that steps 3 mV above code 0
LINEAR = ([-128, 127], [-0.256, 0.254])
BENT = ([-128, 0, 127], [-0.256, 0.0, 0.381])


def scan(eyes):
    found = {}
    for eye, (lower, upper, valid, closed, limit) in enumerate(eyes):
        found |= {f"monitor_eye{eye}_lower": lower, f"monitor_eye{eye}_upper": upper, f"monitor_eye{eye}_valid": valid,
                  f"monitor_eye{eye}_closed": closed, f"monitor_eye{eye}_limit": limit}
    return found


OPEN = [(-70, -44, 1, 0, 0), (-10, 9, 1, 0, 0), (44, 64, 1, 0, 0)]


def test_heights_of_known_edges():
    found = monitor.heights(scan(OPEN), *LINEAR)
    assert np.allclose(found, [0.054, 0.040, 0.042], atol=1e-9)


def test_heights_follow_the_measured_curve_across_zero():
    found = monitor.heights(scan(OPEN), *BENT)
    # the middle eye spans code 0: 10.5 codes of 2 mV below, 9.5 of 3 mV above
    assert found[1] == pytest.approx(0.0495, abs=1e-9)
    assert found[2] == pytest.approx(0.063, abs=1e-9)


def test_a_closed_eye_has_no_height():
    eyes = [OPEN[0], (-13, -9, 0, 1, 0), OPEN[2]]
    assert monitor.heights(scan(eyes), *LINEAR)[1] == 0.0


def test_edges_reject_missing_garbled_or_swapped():
    result = scan(OPEN)
    del result["monitor_eye2_upper"]
    with pytest.raises(ValueError):
        monitor.edges(result)
    with pytest.raises(ValueError):
        monitor.edges(scan([OPEN[0], (9, -10, 1, 0, 0), OPEN[2]]))
    with pytest.raises(ValueError):
        monitor.edges(scan([OPEN[0], (-10, 9, 1, 1, 0), OPEN[2]]))
    with pytest.raises(ValueError):
        monitor.edges(scan(OPEN) | {"monitor_eye0_lower": "x"})
    with pytest.raises(ValueError):
        monitor.heights(scan(OPEN), [0, 0], [0.0, 0.1])


@pytest.mark.parametrize("order", [1, -1])
def test_height_error_takes_the_smallest_of_each(order):
    heights = np.array([0.054, 0.040, 0.042])[::order]
    openings = np.array([0.050, 0.046, 0.030])[::order]
    assert monitor.height_error(heights, openings) == pytest.approx(0.010)


def test_height_error_of_a_closed_waveform_and_a_factor_of_two():
    assert monitor.height_error([0.02, 0.04, 0.04], [-0.01, 0.04, 0.04]) == pytest.approx(0.02)
    assert monitor.height_error([0.08, 0.08, 0.08], [0.04, 0.05, 0.05]) == pytest.approx(0.04)
    with pytest.raises(ValueError):
        monitor.height_error([0.02, 0.04], [0.02, 0.04, 0.04])
    with pytest.raises(ValueError):
        monitor.height_error([0.02, np.nan, 0.04], [0.02, 0.04, 0.04])


def comparator(values, codes, volts):
    """The monitor as an ideal comparator on known sample values, through the curve."""
    def decide(trial):
        return (np.asarray(values) > np.interp(trial, codes, volts)).astype(int)
    return decide


def test_search_finds_each_flip_code():
    values = np.array([0.0101, -0.0203, 0.0849, 0.0002])
    # 2 mV a code about 0: code 5 lies at 0.010, so 0.0101 flips at 5
    flips, saturated = monitor.search(values / 0.002 + 3.2, comparator(values, *LINEAR), steps=(8, 4, 2, 1))
    assert list(flips) == [5, -11, 42, 0]
    assert not saturated.any()


def test_three_halvings_search_eight_codes():
    values = np.array([0.0101, -0.0203, 0.0849, 0.0002])
    flips, saturated = monitor.search(values / 0.002 + 2.2, comparator(values, *LINEAR))
    assert list(flips) == [5, -11, 42, 0]
    assert not saturated.any()
    # predicted 3.2 codes above its flip code, the second sample rests on its window's lower end
    flips, saturated = monitor.search(values / 0.002 + 3.2, comparator(values, *LINEAR))
    assert list(saturated) == [False, True, False, False]


def test_search_marks_a_sample_beyond_its_window():
    values = np.array([0.010, 0.050])
    flips, saturated = monitor.search([5.0, 0.0], comparator(values, *LINEAR))
    assert list(saturated) == [False, True]
    with pytest.raises(ValueError):
        monitor.search([np.nan], comparator(values, *LINEAR))
    with pytest.raises(ValueError):
        monitor.search([1.0, 2.0], lambda trial: np.array([1, 2]))


@pytest.mark.parametrize("order", [1, -1])
def test_search_edges_take_the_nearest_samples(order):
    levels = np.array([-3, -1, -1, 1, 1, 3, 3, -3])[::order]
    flips = np.array([-80, -30, -33, 25, 20, 70, 75, -72])[::order]
    found = monitor.search_edges(flips, np.zeros(8, bool), levels)
    assert found == [(-71, -33), (-29, 20), (26, 70)]


def test_search_edges_refuse_a_saturated_edge_or_garbled_input():
    levels = np.array([-3, -1, 1, 3])
    flips = np.array([-80, -30, 25, 70])
    with pytest.raises(ValueError):
        monitor.search_edges(flips, np.array([False, True, False, False]), levels)
    with pytest.raises(ValueError):
        monitor.search_edges(flips, np.zeros(4, bool), np.array([-3, -1, 1, 2]))
    with pytest.raises(ValueError):
        monitor.search_edges(flips[:3], np.zeros(4, bool), levels)
