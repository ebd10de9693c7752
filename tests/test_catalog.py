"""Catalogue tests"""

import copy
import json

import pytest

from latwick import catalog
from latwick import technology as tech


def sizes():
    return json.loads(catalog.BLOCK_SIZES.read_text())


def test_bandgap_cells_follow_the_sizes():
    print("reading the bandgap's cells from the committed sizes")
    cells = catalog.bandgap_cells(sizes())
    resistors = cells["resistor_array_bandgap"]["arguments"]
    assert resistors["groups"] == {"R1": 2, "R2": 10, "R3": 48} and resistors["rows"] == 1
    assert cells["mirror_pfet_bandgap"]["arguments"]["ratio"] == [1, 1, 2, 2]
    assert cells["pnp_array_bandgap"]["arguments"] == {"unit": "W3p40L3p40", "lone": 1, "base": "VSS"}


def test_two_rows_need_even_groups_and_a_centroid_per_row():
    for groups, fits in (({"R1": 4, "R2": 20, "R3": 98}, True), ({"R1": 4, "R2": 19, "R3": 98}, False),
                         ({"R1": 4, "R2": 10, "R3": 98}, False)):
        print(f"two rows of {groups}: expect {fits}")
        assert catalog.two_rows_fit(groups) is fits


def test_halved_r2_falls_back_to_one_row():
    print("R2 at 11 units, an odd group that no two rows can split")
    halved = copy.deepcopy(sizes())
    halved["bandgap"]["resistors"]["R2"] = 11
    assert catalog.bandgap_cells(halved)["resistor_array_bandgap"]["arguments"]["rows"] == 1


@pytest.mark.parametrize("environment, message", [({}, "PDK_ROOT is not set"),
                                                  ({"PDK_ROOT": "nokit"}, "not found under PDK_ROOT")])
def test_kit_root_needs_pdk_root(environment, message):
    print(f"kit root with {environment or 'no PDK_ROOT'}")
    with pytest.raises(FileNotFoundError, match=message):
        tech.pdk_root(environment)
