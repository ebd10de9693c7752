"""Mirror and pair generator tests"""

from fractions import Fraction

import pytest

from latwick.characterisation import mirror_check
from latwick.primitives import mirror, pair


def centres(order):
    """Return the mean position of each name in a left-to-right order."""
    found = {}
    for position, name in enumerate(order):
        found.setdefault(name, []).append(position)
    return {name: Fraction(sum(places), len(places)) for name, places in found.items()}


def test_mirror_outputs_share_one_centre():
    for ratio, fingers in (([1, 1, 2], 2), ([1, 1], 2), ([1, 4], 1)):
        print(f"ordering ratio {ratio} with {fingers} fingers a unit")
        order = mirror.order(ratio, fingers)
        assert len(set(centres(order).values())) == 1
        assert [order.count(f"D{index + 1}") for index in range(len(ratio))] == [count * fingers for count in ratio]


def test_mirror_netlist_has_one_instance_per_finger():
    print("writing the bandgap mirror's schematic")
    text = mirror.mirror_netlist("mirror_test", 4.0, 16.0, 2, [1, 1, 2], 1, "pfet")
    assert ".subckt mirror_test G D1 D2 D3 VDD" in text
    assert text.count("sky130_fd_pr__pfet_01v8 w=2 l=16") == 8 + 2
    assert " m=" not in text


def test_mirror_refuses_bad_arguments():
    for arguments, message in (
        ((4.0, 16.0, 2, [1], 1, "pfet"), "reference and at least one output"),
        ((4.0, 16.0, 2, [1, 1], 1, "nokit"), "unknown device kind"),
        ((4.005, 16.0, 2, [1, 1], 1, "pfet"), "does not split"),
        ((0.6, 16.0, 2, [1, 1], 1, "pfet"), "minimum"),
    ):
        print(f"mirror{arguments}: expect '{message}'")
        with pytest.raises(ValueError, match=message):
            mirror.mirror_netlist("mirror_test", *arguments)


def test_pair_patterns():
    print("reading the two pair patterns")
    assert pair.rows(2, "row") == ["ABBA"]
    assert pair.rows(4, "cross") == ["ABBA", "BAAB"]
    for pattern in ("row", "cross"):
        letters = "".join(pair.rows(4, pattern))
        assert letters.count("A") == letters.count("B") == 4


def test_two_row_mirror_shares_one_centroid():
    print("finger order of the bandgap mirror 1:1:2:1 in two rows")
    lower, upper = mirror.row_orders([1, 1, 2, 1], 2, 2)
    assert upper == lower[::-1]
    places = {}
    for row, outputs in enumerate((lower, upper)):
        for index, output in enumerate(outputs):
            places.setdefault(output, []).append((index, row))
    centres = {output: (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
               for output, spots in places.items()}
    print(f"  centres {centres}")
    assert len(set(centres.values())) == 1
    assert {output: len(spots) for output, spots in places.items()} == {"D1": 2, "D2": 2, "D3": 4, "D4": 2}


def test_two_row_mirror_netlist():
    print("writing the bandgap mirror's schematic in two rows")
    text = mirror.mirror_netlist("mirror_test", 4.0, 16.0, 2, [1, 1, 2, 1], 1, "pfet", rows=2)
    assert ".subckt mirror_test G D1 D2 D3 D4 VDD" in text
    assert text.count("XDUMMY") == 4
    assert text.count("XF") == 10
    assert text.count(" D3 G VDD VDD ") == 4


def test_two_row_mirror_refuses_an_odd_split():
    print("a 1:1 mirror of one finger a unit can not split into two rows")
    with pytest.raises(ValueError, match="two rows"):
        mirror.mirror_netlist("mirror_test", 4.0, 16.0, 1, [1, 1], 1, "pfet", rows=2)


def test_pair_netlist_has_one_instance_per_finger():
    print("writing the bandgap pair's schematic")
    text = pair.pair_netlist("pair_test", 10.0, 3.0, 4, "cross", 1)
    assert ".subckt pair_test DA DB GA GB S VSS" in text
    assert text.count(" DA GA S VSS ") == 4 and text.count(" DB GB S VSS ") == 4
    assert text.count("XDUMMY") == 4


def test_pair_refuses_bad_arguments():
    for arguments, message in (((4.0, 1.0, 3, "row", 1), "even"), ((4.0, 1.0, 2, "nokit", 1), "unknown pattern")):
        print(f"pair{arguments}: expect '{message}'")
        with pytest.raises(ValueError, match=message):
            pair.pair_netlist("pair_test", *arguments)


NOMINAL_UA = {"pfet_d2": 0.5, "pfet_d3": 1.0, "nfet_d2": 0.5, "bandgap_d2": 0.5, "bandgap_d3": 1.0,
              "bandgap_d4": 0.5, "load_d2": 0.5}


def currents(scale=1.0, errors=(0.0, 0.0, 0.0), count=None):
    figures = {f"current_{output}_ua": [NOMINAL_UA[output] * scale] for output in mirror_check.OUTPUTS}
    count = len(mirror_check.OUTPUTS) if count is None else count
    figures["ratio_error_pct"] = (list(errors) + [0.0] * count)[:count]
    return figures


def test_ratio_error_just_inside_a_tenth_of_the_limit_passes():
    print("ratio errors 0.099 points apart, either run the higher")
    assert mirror_check.compare(currents(errors=(0.2, 0.0, 0.0)), currents(errors=(0.101, 0.0, 0.0))) == []
    assert mirror_check.compare(currents(errors=(0.101, 0.0, 0.0)), currents(errors=(0.2, 0.0, 0.0))) == []


def test_ratio_error_just_past_a_tenth_of_the_limit_fails():
    print("ratio errors 0.101 points apart, either run the higher")
    assert len(mirror_check.compare(currents(errors=(0.0, 0.201, 0.0)), currents(errors=(0.0, 0.1, 0.0)))) == 1
    assert len(mirror_check.compare(currents(errors=(0.0, 0.1, 0.0)), currents(errors=(0.0, 0.201, 0.0)))) == 1


def test_missing_ratio_error_fails():
    print("flat run with one ratio error too few")
    assert len(mirror_check.compare(currents(), currents(count=len(mirror_check.OUTPUTS) - 1))) == 1


def test_flat_check_passes_just_inside_its_tolerance():
    print("extracted currents 0.099 % above and below the flat ones")
    assert mirror_check.compare(currents(1.00099), currents()) == []
    assert mirror_check.compare(currents(0.99901), currents()) == []


def test_flat_check_fails_just_past_its_tolerance():
    print("extracted currents 0.101 % above and below the flat ones")
    assert len(mirror_check.compare(currents(1.00101), currents())) == len(mirror_check.OUTPUTS)
    assert len(mirror_check.compare(currents(), currents(1.00101))) == len(mirror_check.OUTPUTS)


def test_flat_check_fails_on_a_missing_current():
    print("extracted run without the NMOS current")
    extracted = currents()
    del extracted["current_nfet_d2_ua"]
    assert mirror_check.compare(extracted, currents()) == ["expected one current_nfet_d2_ua in each run"]


def test_flat_check_fails_on_a_missing_log(tmp_path, capsys):
    print("flat check on a missing log")
    assert mirror_check.main([str(tmp_path / "absent.log")]) == 2
    assert "MIRROR CHECK ERROR" in capsys.readouterr().out
