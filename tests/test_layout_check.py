"""Centroid check tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from cases import layouts
from latwick.checks import LayoutCheckError
from latwick.checks.centroid import check_centroids, main

ROOT = Path(__file__).resolve().parents[1]

VERDICTS = [
    ("pnp_common_centroid", True, {"EC": 1, "EO": 8}),
    ("pnp_centre_moved", False, {"EC": 1, "EO": 8}),
    ("resistor_interleaved", True, {"R1_A,R1_B": 2, "R2_A,R2_B": 2}),
    ("resistor_a_left", False, {"R1_A,R1_B": 2, "R2_A,R2_B": 2}),
    ("resistor_b_left", False, {"R1_A,R1_B": 2, "R2_A,R2_B": 2}),
    ("resistor_grounded_group", True, {"R1_A,R1_B": 2, "R2_A,R2_B": 2}),
    ("resistor_three_groups", True, {"R1_A,R1_B": 2, "R2_A,R2_B": 2, "R3_A,R3_B": 2}),
    ("resistor_three_groups_apart", False, {"R1_A,R1_B": 2, "R2_A,R2_B": 2, "R3_A,R3_B": 2}),
    ("pair_abab", False, {"DA": 4, "DB": 4}),
    ("resistor_shared_node", True, {"R1_A,R1_B,R2_A,VREF": 2, "R1_A,R2_A,R2_B,VREF": 2}),
    ("resistor_one_group", True, {"R1_A,R1_B": 2}),
    ("pair_unmarked", True, {}),
]

ERRORS = [
    ("garbled", None, "is not GDS"),
    ("truncated", None, "is not readable GDS"),
    ("missing", None, "not found"),
    ("pnp_common_centroid", "no_such_cell", "top cell no_such_cell not found"),
    ("two_tops", None, "several top cells"),
    ("no_devices", None, "no PNP units"),
    ("marked_set_without_devices", None, "holds no PNP unit"),
    ("resistor_unlabelled", None, "unlabelled nets"),
]


def case_path(name, directory):
    if name == "missing":
        return directory / "missing.gds"
    return layouts.write(name, directory)


@pytest.mark.parametrize("name, passed, units", VERDICTS)
def test_verdict(name, passed, units, tmp_path, capsys):
    print(f"case {name}: expect {'pass' if passed else 'fail'}")
    result = check_centroids(case_path(name, tmp_path))
    for group in result.groups:
        print("  " + group.line())
    print(f"  reasons: {result.reasons or 'none'}")
    assert {group.net: len(group.units) for group in result.groups} == units
    assert result.passed is passed
    if name.startswith("resistor"):
        assert result.dummies["resistor"] == 2
    if name == "resistor_one_group":
        assert any("nothing to match" in note for note in result.notes)
    if name == "pair_unmarked":
        assert result.notes == ["no matched set is marked in pair_abab, so there is nothing to match"]

    # run the command in process for its exit code and last line
    assert main([str(tmp_path / f"{name}.gds")]) == (0 if passed else 1)
    output = capsys.readouterr().out
    print(output, end="")
    last = output.strip().splitlines()[-1]
    assert last == "CENTROID PASS" if passed else last.startswith("CENTROID FAIL: ")


@pytest.mark.xfail(strict=True, reason="two groups that meet at an unlabelled node joining only their two heads "
                   "read as one series chain, since connectivity alone can not tell that node from a series link")
def test_groups_sharing_an_unlabelled_node_stay_two_groups(tmp_path):
    print("case resistor_shared_node_unlabelled: R1 and R2 joined at their A ends, which carry no label")
    result = check_centroids(case_path("resistor_shared_node_unlabelled", tmp_path))
    for group in result.groups:
        print("  " + group.line())
    assert [len(group.units) for group in result.groups] == [2, 2]


def test_same_labels_on_separate_nets_stay_two_groups(tmp_path):
    print("case resistor_same_labels: two chains both labelled R1_A and R1_B, not common-centroid")
    result = check_centroids(case_path("resistor_same_labels", tmp_path))
    for group in result.groups:
        print("  " + group.line())
    assert [(group.net, len(group.units)) for group in result.groups] == [("R1_A,R1_B", 2), ("R1_A,R1_B", 2)]
    assert not result.passed


def test_every_pair_of_three_groups_is_compared(tmp_path):
    print("case resistor_three_groups_apart: A, B and C with three different centroids")
    result = check_centroids(case_path("resistor_three_groups_apart", tmp_path))
    for reason in result.reasons:
        print(f"  {reason}")
    assert len(result.reasons) == 3
    for name in ("R1_A,R1_B", "R2_A,R2_B", "R3_A,R3_B"):
        assert sum(name in reason for reason in result.reasons) == 2


def test_moved_unit_reason(tmp_path):
    print("case pnp_centre_moved: reason names both groups and the distance")
    result = check_centroids(case_path("pnp_centre_moved", tmp_path))
    print(f"  {result.reasons}")
    assert len(result.reasons) == 1
    assert "EC" in result.reasons[0] and "EO" in result.reasons[0] and "0.0050000 um" in result.reasons[0]


@pytest.mark.parametrize("name, top, message", ERRORS)
def test_error(name, top, message, tmp_path, capsys):
    print(f"case {name}: expect an error containing '{message}'")
    path = case_path(name, tmp_path)
    with pytest.raises(LayoutCheckError, match=message) as raised:
        check_centroids(path, top)
    print(f"  {raised.value}")

    # run the command in process for its exit code and message
    assert main([str(path), *([top] if top else [])]) == 2
    output = capsys.readouterr().out
    print(output, end="")
    assert output.strip().splitlines()[-1].startswith("CENTROID ERROR: ")


def test_command_line(tmp_path):
    print("case command line: python3 -m latwick.checks.centroid on the interleaved resistor row")
    completed = subprocess.run(
        [sys.executable, "-m", "latwick.checks.centroid", str(case_path("resistor_interleaved", tmp_path))],
        cwd=ROOT,
        capture_output=True,
        text=True,
        check=False,
    )
    print(completed.stdout + completed.stderr)
    lines = completed.stdout.strip().splitlines()
    assert completed.returncode == 0
    assert len(lines) == 4 and lines[0] == "centroid  matched set resistor_row placed 1 time(s)"
    assert lines[1].startswith("resistor  R1_A,R1_B") and lines[1].endswith("in resistor_row")
    assert lines[-1] == "CENTROID PASS"


@pytest.mark.parametrize("unit", ["W0p68L0p68", "W3p40L3p40"])
def test_drawn_pnp_array_centroid_matches_hand_figure(unit, tmp_path):
    from latwick.devices.pnp import UNITS
    from latwick.drawing import new_layout
    from latwick.primitives.pnp_array import pnp_array

    # The units abut on a pitch of one unit side from the origin, so both groups
    # centre on one and a half pitches in x and y.
    print(f"drawing a {unit} array and checking its centroid by hand")
    layout = new_layout()
    cell = pnp_array(unit, layout=layout)
    path = tmp_path / f"{cell.name}.gds"
    layout.write(str(path))
    result = check_centroids(path)
    expected = 1.5 * UNITS[unit]["size"]
    for group in result.groups:
        print("  " + group.line())
        x, y = group.centroid_um()
        assert x == pytest.approx(expected, abs=1e-6) and y == pytest.approx(expected, abs=1e-6)
    assert result.passed
