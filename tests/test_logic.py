import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402


def characterisation(volts):
    return {"slicer": {"codes": [-128, -50, 0, 50, 127], "threshold_v": volts}}


def test_unequal_steps_bend_the_curve_at_zero_and_keep_the_mean():
    base = characterisation([-0.256, -0.1, 0.002, 0.104, 0.256])
    for ratio in (1.1, 1 / 1.1):
        bent = logic.unequal_steps(base, ratio)["slicer"]["threshold_v"]
        above, below = (bent[3] - bent[2]) / 50, (bent[2] - bent[1]) / 50
        assert above / below == pytest.approx(ratio)
        assert (above + below) / 2 == pytest.approx(0.00204)
        assert bent[2] == pytest.approx(0.002)
        assert bent[4] == pytest.approx(0.002 + above * 127)
    assert base["slicer"]["threshold_v"][3] == 0.104


def test_unequal_steps_need_a_rising_curve():
    with pytest.raises(ValueError):
        logic.unequal_steps(characterisation([0.256, 0.1, 0.0, -0.1, -0.256]), 1.1)


def test_centre_misses_of_known_codes():
    found = characterisation([-0.256, -0.1, 0.0, 0.1, 0.254])
    offsets = {f"slicer{s}_offset_mv": 0.0 for s in range(12)} | {"slicer4_offset_mv": 4.0}
    codes = [-50, 0, 50] * 4
    centres = np.array([-0.101, 0.0, 0.098])
    misses = logic.centre_misses(found, offsets, codes, centres)
    assert misses[[0, 1, 2]] == pytest.approx([0.5, 0.0, 1.0])
    assert misses[4] == pytest.approx(2.0)
    assert logic.centre_misses(found, offsets, codes[::-1], centres)[2] == pytest.approx(-99.0)


def test_centre_misses_refuse_a_centre_off_the_curve():
    found = characterisation([-0.256, -0.1, 0.0, 0.1, 0.254])
    offsets = {f"slicer{s}_offset_mv": 0.0 for s in range(12)}
    with pytest.raises(ValueError):
        logic.centre_misses(found, offsets, [0] * 12, np.array([-0.3, 0.0, 0.1]))
