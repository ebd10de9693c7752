"""Ring list and ring mark tests of the layout check"""

import subprocess
import sys
from pathlib import Path

import pytest

from cases import ring_marks, rings, sets
from cases.copies import patched_copy
from latwick import ring_list
from latwick.checks import layout as layout_check
from latwick.checks.rings import check_rings

ROOT = Path(__file__).resolve().parents[1]
GUARD_RINGS = ["ptap_guard_ring_10x10", "ptap_guard_ring_40x20", "nwell_guard_ring_10x10", "nwell_guard_ring_40x20"]
KINDS = {"ptap": "p-tap", "ntap": "n-tap"}


def committed(cell):
    return ROOT / "cells" / f"{cell}.rings.toml"


def run(path, capsys, top=None, listed=None):
    """Run the layout check command in process and return its exit code and printed lines."""
    arguments = [str(path), *([top] if top else []), *(["--rings", str(listed)] if listed else [])]
    status = layout_check.main(arguments)
    lines = capsys.readouterr().out.strip().splitlines()
    for line in lines:
        if not line.startswith(("ring ", "nfet", "pfet", "pnp ", "resistor", "centroid")):
            print("  " + line)
    return status, lines


def failed_with(lines, *phrases):
    """Tell whether one failure line holds every phrase."""
    return any(line.startswith("LAYOUT CHECK FAIL: ") and all(phrase in line for phrase in phrases)
               for line in lines)


# Cases 1 and 2 of the repair: the ring VCO's outer ring slotted and the feedback nfet's ring deleted
@pytest.mark.parametrize("change, phrases", [
    ("outer_slot", ["ring ring_vco at", "is no closed p-tap loop"]),
    ("feedback_deleted", ["ring ring_vco_feedback_n is listed 1 time(s) and found 0 time(s)"]),
    ("feedback_tap_deleted", ["ring ring_vco_feedback_n at", "is no closed p-tap loop"]),
])
def test_ring_vco_with_a_changed_ring_fails(change, phrases, tmp_path, capsys):
    print(f"case ring_vco {change}")
    path = ring_marks.ring_vco_changed(tmp_path / "ring_vco.gds", change)
    status, lines = run(path, capsys, "ring_vco", committed("ring_vco"))
    assert status == 1
    assert failed_with(lines, *phrases)


def test_slotted_outer_ring_is_an_open_ring_without_its_list(tmp_path, capsys):
    print("case ring_vco outer_slot checked with no ring list")
    path = ring_marks.ring_vco_changed(tmp_path / "ring_vco.gds", "outer_slot")
    status, lines = run(path, capsys, "ring_vco")
    assert status == 1
    assert failed_with(lines, "p-tap tap at", "is an open ring")


# A slot wider than the bridged gap, judged from the mark alone where no list is given
WIDE_SLOTS = [
    ("ring_vco", "outer_wide_slot", ["ring ring_vco at", "is no closed p-tap loop"]),
    ("pnp_array_w3p40", "base_slotted_wide", ["ring pnp_unit_w3p40l3p40.base at", "is no closed n-tap loop"]),
]


def changed_cell(directory, name, change=None):
    path = directory / f"{name}.gds"
    if name == "ring_vco":
        return ring_marks.ring_vco_changed(path, change)
    return ring_marks.pnp_changed(path, name, change)


@pytest.mark.parametrize("with_list", [True, False])
@pytest.mark.parametrize("name, change, phrases", WIDE_SLOTS)
def test_wide_slot_fails_with_and_without_the_list(name, change, phrases, with_list, tmp_path, capsys):
    print(f"case {name} {change}, {'with' if with_list else 'without'} its ring list")
    path = changed_cell(tmp_path, name, change)
    status, lines = run(path, capsys, name, committed(name) if with_list else None)
    assert status == 1
    assert failed_with(lines, *phrases)


def test_mark_left_without_its_ring_fails_without_the_list(tmp_path, capsys):
    print("case ring_vco with the feedback nfet's ring deleted and its mark kept, without its ring list")
    path = ring_marks.ring_vco_changed(tmp_path / "ring_vco.gds", "feedback_tap_deleted")
    status, lines = run(path, capsys, "ring_vco")
    assert status == 1
    assert failed_with(lines, "ring ring_vco_feedback_n at", "has no tap of one kind in its band")


@pytest.mark.parametrize("with_list", [True, False])
@pytest.mark.parametrize("name", ["ring_vco", "pnp_array_w3p40"])
def test_whole_cell_passes_with_and_without_the_list(name, with_list, tmp_path, capsys):
    print(f"case {name} whole, {'with' if with_list else 'without'} its ring list")
    status, lines = run(changed_cell(tmp_path, name), capsys, name, committed(name) if with_list else None)
    assert status == 0 and lines[-1] == "LAYOUT CHECK PASS"


# Cases 3 and 4: the PNP arrays' own rings
@pytest.mark.parametrize("name, change, phrases", [
    ("pnp_array_bandgap", "lone_deleted", ["ring pnp_array_bandgap is listed 1 time(s) and found 0 time(s)"]),
    ("pnp_array_w3p40", "base_deleted", ["ring pnp_unit_w3p40l3p40.base is listed 9 time(s) and found 8 time(s)"]),
    ("pnp_array_w3p40", "base_slotted", ["ring pnp_unit_w3p40l3p40.base at", "is no closed n-tap loop"]),
    ("pnp_array_w3p40", "collector_slotted", ["ring pnp_unit_w3p40l3p40.collector at", "is no closed p-tap loop"]),
    ("pnp_array_w0p68", "base_deleted", ["ring pnp_unit_w0p68l0p68.base is listed 9 time(s) and found 8 time(s)"]),
])
def test_pnp_array_with_a_changed_ring_fails(name, change, phrases, tmp_path, capsys):
    print(f"case {name} {change}")
    path = ring_marks.pnp_changed(tmp_path / f"{name}.gds", name, change)
    status, lines = run(path, capsys, name, committed(name))
    assert status == 1
    assert failed_with(lines, *phrases)


# Case 5: each primitive guard ring beside a device in a ring of its own
@pytest.mark.parametrize("name", GUARD_RINGS)
def test_guard_ring_beside_a_device_passes(name, tmp_path, capsys):
    print(f"case {name} beside a lone nfet, both whole")
    path = ring_marks.guard_case(tmp_path / "guard_case.gds", name)
    listed = ring_marks.write_list(tmp_path / "guard_case.rings.toml", "guard_case", ring_marks.guard_rings(name))
    status, lines = run(path, capsys, "guard_case", listed)
    assert status == 0 and lines[-1] == "LAYOUT CHECK PASS"
    assert f"listed    {KINDS[ring_list.read(listed)[1][0].kind]:<6s}" in "\n".join(lines)


@pytest.mark.parametrize("name", GUARD_RINGS)
@pytest.mark.parametrize("change", ["deleted", "slotted"])
def test_changed_guard_ring_beside_a_device_fails(name, change, tmp_path, capsys):
    print(f"case {name} {change} beside a lone nfet")
    path = ring_marks.guard_case(tmp_path / "guard_case.gds", name, change)
    listed = ring_marks.write_list(tmp_path / "guard_case.rings.toml", "guard_case", ring_marks.guard_rings(name))
    status, lines = run(path, capsys, "guard_case", listed)
    assert status == 1
    kind = "p-tap" if name.startswith("ptap") else "n-tap"
    if change == "deleted":
        assert failed_with(lines, f"ring {name} is listed 1 time(s) and found 0 time(s)")
    else:
        assert failed_with(lines, f"ring {name} at", f"is no closed {kind} loop")
        assert failed_with(lines, f"{kind} tap at", "is an open ring")


# The list against the marks, each way round
def test_marked_ring_that_is_not_listed_fails(tmp_path, capsys):
    print("case guard_case whose list leaves the lone nfet's ring out")
    path = ring_marks.guard_case(tmp_path / "guard_case.gds", "ptap_guard_ring_10x10")
    listed = ring_marks.write_list(tmp_path / "guard_case.rings.toml", "guard_case",
                                   ring_marks.guard_rings("ptap_guard_ring_10x10", dropped=[ring_marks.LONE]))
    status, lines = run(path, capsys, "guard_case", listed)
    assert status == 1
    assert failed_with(lines, f"ring {ring_marks.LONE} at", "is marked but not listed")


@pytest.mark.parametrize("placed, listed_count, passed", [(2, 1, False), (1, 2, False), (2, 2, True)])
def test_ring_counts_must_agree(placed, listed_count, passed, tmp_path, capsys):
    print(f"case guard_case with the guard ring placed {placed} time(s) and listed {listed_count} time(s)")
    name = "ptap_guard_ring_10x10"
    path = ring_marks.guard_case(tmp_path / "guard_case.gds", name, placed=placed)
    listed = ring_marks.write_list(tmp_path / "guard_case.rings.toml", "guard_case",
                                   ring_marks.guard_rings(name, **{name: {"count": listed_count}}))
    status, lines = run(path, capsys, "guard_case", listed)
    assert status == (0 if passed else 1)
    if not passed:
        assert failed_with(lines, f"ring {name} is", f"{placed} time(s)", f"{listed_count} time(s)")


@pytest.mark.parametrize("needed, passed", [(1, True), (2, False)])
def test_listed_devices_must_lie_inside(needed, passed, tmp_path, capsys):
    print(f"case guard_case whose lone nfet ring lists {needed} nfet(s) around its one finger")
    path = ring_marks.guard_case(tmp_path / "guard_case.gds", "ptap_guard_ring_10x10")
    rings_listed = ring_marks.guard_rings("ptap_guard_ring_10x10", lone_nfet={"devices": {"nfet": needed}})
    listed = ring_marks.write_list(tmp_path / "guard_case.rings.toml", "guard_case", rings_listed)
    status, lines = run(path, capsys, "guard_case", listed)
    assert status == (0 if passed else 1)
    if not passed:
        assert failed_with(lines, "holds 1 nfet device(s), fewer than the 2 listed")


@pytest.mark.parametrize("field, value, phrase", [
    ("net", "VDD", "is joined to VSS, not to VDD"),
    ("kind", "ntap", "is no closed n-tap loop"),
])
def test_listed_net_and_kind_must_agree(field, value, phrase, tmp_path, capsys):
    print(f"case guard_case whose lone nfet ring lists {field} {value}")
    path = ring_marks.guard_case(tmp_path / "guard_case.gds", "ptap_guard_ring_10x10")
    rings_listed = ring_marks.guard_rings("ptap_guard_ring_10x10", lone_nfet={field: value})
    listed = ring_marks.write_list(tmp_path / "guard_case.rings.toml", "guard_case", rings_listed)
    status, lines = run(path, capsys, "guard_case", listed)
    assert status == 1
    assert failed_with(lines, f"ring {ring_marks.LONE} at", phrase)


def test_garbled_mark_fails(tmp_path, capsys):
    print("case guard_case with a mark that gives no opening")
    path = ring_marks.guard_case(tmp_path / "guard_case.gds", "ptap_guard_ring_10x10", extra_text="latwick_ring:broken")
    listed = ring_marks.write_list(tmp_path / "guard_case.rings.toml", "guard_case",
                                   ring_marks.guard_rings("ptap_guard_ring_10x10"))
    status, lines = run(path, capsys, "guard_case", listed)
    assert status == 1
    assert failed_with(lines, "ring mark 'latwick_ring:broken' is garbled")


# Lists that can not be read
GARBLED_LISTS = [
    ("missing", None, "not found"),
    ("not_toml", "cell = [\n", "is not readable TOML"),
    ("other_cell", 'cell = "nokit_cell"\n', "is for nokit_cell, not for guard_case"),
    ("no_cell", '[[ring]]\nname = "a"\nkind = "ptap"\nnet = "VSS"\n', "names no cell"),
    ("unknown_key", 'cell = "guard_case"\n[[ring]]\nname = "a"\nkind = "ptap"\nnet = "VSS"\nshape = 1\n',
     "unknown keys shape"),
    ("bad_kind", 'cell = "guard_case"\n[[ring]]\nname = "a"\nkind = "ring"\nnet = "VSS"\n', "of kind ring"),
    ("bad_count", 'cell = "guard_case"\n[[ring]]\nname = "a"\nkind = "ptap"\nnet = "VSS"\ncount = 0\n',
     "has count 0"),
    ("bad_devices", 'cell = "guard_case"\n[[ring]]\nname = "a"\nkind = "ptap"\nnet = "VSS"\ndevices = { mim = 1 }\n',
     "has devices"),
    ("twice", 'cell = "guard_case"\n' + '[[ring]]\nname = "a"\nkind = "ptap"\nnet = "VSS"\n' * 2,
     "names a more than once"),
]


@pytest.mark.parametrize("case, text, message", GARBLED_LISTS)
def test_unreadable_list_is_an_error(case, text, message, tmp_path, capsys):
    print(f"case ring list {case}: expect an error containing '{message}'")
    path = ring_marks.guard_case(tmp_path / "guard_case.gds", "ptap_guard_ring_10x10")
    listed = tmp_path / "guard_case.rings.toml"
    if text is not None:
        listed.write_text(text)
    status, lines = run(path, capsys, "guard_case", listed)
    assert status == 2
    assert lines[-1].startswith("LAYOUT CHECK ERROR: ") and message in lines[-1]


# Unmarked rings drawn by hand, opened by a gap just inside and just past the bridged width
@pytest.mark.parametrize("gap, opened", [(1.0, True), (2.0, True), (2.1, False)])
def test_unmarked_ring_with_a_gap(gap, opened, tmp_path):
    print(f"case an unmarked hand-drawn p-tap ring with a {gap} um gap in its right side")
    path = rings.nfet_in_ring(tmp_path / "gap.gds", gap=True, gap_width=gap)
    result = check_rings(path)
    for reason in result.reasons:
        print(f"  {reason}")
    assert any("sits inside no closed p-tap ring" in reason for reason in result.reasons)
    assert any("is an open ring" in reason for reason in result.reasons) is opened


def empty_ring_reasons(sides, directory):
    print(f"case an unmarked hand-drawn p-tap ring around nothing, cut by 1 um on its {' and '.join(sides)} side(s)")
    result = check_rings(rings.empty_ring_beside_nfet(directory / "gaps.gds", gap=True, gap_sides=sides))
    for reason in result.reasons:
        print(f"  {reason}")
    return result.reasons


def test_unmarked_empty_ring_with_a_gap_is_open(tmp_path):
    assert any("is an open ring" in reason for reason in empty_ring_reasons(("right",), tmp_path))


@pytest.mark.xfail(strict=True, reason="a ring cut twice is two tap shapes, each bridged on its own, because "
                   "bridging gaps between different shapes would also close the space between neighbouring rings, "
                   "such as B3's collector ring and the ring around it")
def test_unmarked_empty_ring_with_two_gaps_is_open(tmp_path):
    assert any("is an open ring" in reason for reason in empty_ring_reasons(("left", "right"), tmp_path))


# Cells that must still pass
@pytest.mark.parametrize("name", ["sky130_fd_pr__rf_pnp_05v5_W3p40L3p40", "sky130_fd_pr__rf_pnp_05v5_W0p68L0p68"])
def test_kit_pnp_cell_without_marks_or_list_passes(name, tmp_path, capsys):
    print(f"case the kit's own PNP cell {name}")
    status, lines = run(sets.kit_cell(tmp_path / "kit_pnp.gds", "sky130_fd_pr", name), capsys)
    assert status == 0 and lines[-1] == "LAYOUT CHECK PASS"
    assert "listed    no ring list given, so the 0 marked ring(s) are judged by their marks alone" in lines


def test_committed_lists_name_their_cells():
    for path in sorted((ROOT / "cells").glob("*.rings.toml")):
        cell, rings_listed = ring_list.read(path)
        print(f"{path.name}: {cell}, {len(rings_listed)} ring(s), {sum(ring.count for ring in rings_listed)} placed")
        assert path.name == f"{cell}.rings.toml"
        assert (ROOT / "cells" / f"{cell}.spice").is_file()


# Case 6: the generator patch that leaves the ring VCO's outer ring and its mark out
def test_ring_vco_drawn_without_its_outer_ring_fails(tmp_path):
    print("drawing the ring VCO from a copy with the vco_outer_ring_removed fault applied")
    copy = patched_copy(ROOT, ROOT / "tests" / "faults" / "vco_outer_ring_removed.patch", tmp_path)
    subprocess.run([sys.executable, "-m", "latwick.layout.ring_vco", str(tmp_path / "gds")], cwd=copy, check=True)
    result = subprocess.run([sys.executable, "-m", "latwick.checks.layout", str(tmp_path / "gds" / "ring_vco.gds"),
                             "ring_vco", "--rings", "cells/ring_vco.rings.toml"],
                            cwd=copy, capture_output=True, text=True)
    print(result.stdout[-2000:])
    assert result.returncode == 1
    assert "ring ring_vco is listed 1 time(s) and found 0 time(s)" in result.stdout


# The list writer's own failures
NETLIST = """.subckt inner A VSS
XR1 A VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=8
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt outer A B VSS
XI A VSS inner
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XM2 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XM3 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XQ1 VSS VSS A nokit_model
.ends
"""


def test_ring_around_counts_devices_through_subcircuits():
    ring = ring_list.ring_around("outer", "ptap", "VSS", NETLIST, "outer", ["XI", "XM1", "XM2"])
    print(f"  {ring}")
    assert ring.encloses == ["XI", "XM1", "XM2"] and ring.devices == {"nfet": 2, "resistor": 1}
    split = ring_list.ring_around("outer", "ptap", "VSS", NETLIST, "outer", ["XM1", "XM2"], count=2)
    assert split.devices == {"nfet": 1}


@pytest.mark.parametrize("arguments, message", [
    ({"subcircuit": "nokit"}, "subcircuit nokit is not in the netlist"),
    ({"instances": ["XQ1"]}, "model nokit_model is neither"),
    ({"instances": ["XM9"]}, "holds no instance XM9"),
    ({"instances": ["XM1", "XM2", "XM3"], "count": 2}, "do not split evenly over 2 places"),
])
def test_ring_around_refuses_what_it_can_not_count(arguments, message):
    print(f"asking for {arguments}")
    options = {"subcircuit": "outer", **arguments}
    with pytest.raises(ring_list.RingListError, match=message):
        ring_list.ring_around("outer", "ptap", "VSS", NETLIST, **options)


def test_merged_rings_add_up_and_refuse_disagreement():
    first = ring_list.Ring("unit", "ptap", "VSS", 2, ["XA", "XB"], {"nfet": 1})
    second = ring_list.Ring("unit", "ptap", "VSS", 1, ["XC"], {"nfet": 1})
    (both,) = ring_list.merged([first, second])
    assert both.count == 3 and both.encloses == ["XA", "XB", "XC"]
    assert first.count == 2
    with pytest.raises(ring_list.RingListError, match="listed twice"):
        ring_list.merged([first, ring_list.Ring("unit", "ntap", "VDD", 1, ["XD"], {"nfet": 1})])


def test_written_list_reads_back(tmp_path):
    rings_written = ring_marks.guard_rings("ptap_guard_ring_40x20")
    path = ring_marks.write_list(tmp_path / "guard_case.rings.toml", "guard_case", rings_written)
    print(path.read_text())
    assert ring_list.read(path) == ("guard_case", rings_written)
