"""Matching estimate tests"""

import math

import pytest

from latwick.characterisation import matching
from latwick.simulation import SimulationError


def test_pair_offset_by_hand():
    print("offset spread of four 10/3 fingers a side")
    assert matching.pair_offset_mv(10.0, 3.0, 4) == pytest.approx(math.sqrt(2) * 3.356 / math.sqrt(120), rel=1e-9)


def test_resistor_ratio_by_hand():
    print("ratio spread of 4 and 21 units of 1.41 x 18.4 um")
    unit = 4.64 / math.sqrt(1.41 * 18.4)
    assert matching.resistor_ratio_pct(1.41, 18.4, 4, 21) == pytest.approx(math.hypot(unit / 2, unit / math.sqrt(21)))


def test_mirror_output_grows_with_gm_over_id():
    print("mirror spread at gm/Id of 5 and 10 per volt")
    low = matching.mirror_output_pct("pfet", 2.0, 16.0, 2, 2, 5.0)
    high = matching.mirror_output_pct("pfet", 2.0, 16.0, 2, 2, 10.0)
    assert high == pytest.approx(2 * low)
    assert low == pytest.approx(100 * 5.0 * 5.856 / math.sqrt(32) / 1000)


def test_gm_over_id_of_a_long_pfet(tmp_path):
    print("gm/Id of a 2/16 pfet finger at 0.25 uA")
    value = matching.gm_over_id("pfet", 2.0, 16.0, 0.25e-6, tmp_path)
    assert 5.0 < value < 12.0


def test_unknown_kind_fails(tmp_path):
    print("gm/Id of an unknown device kind")
    with pytest.raises(SimulationError, match="unknown device kind"):
        matching.gm_over_id("nokit", 1.0, 1.0, 1e-6, tmp_path)
