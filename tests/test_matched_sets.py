"""Matched set tests of the layout check"""

import pytest

from cases import sets
from latwick.checks import layout as layout_check
from latwick.checks.centroid import check_centroids
from latwick.checks.rings import check_rings

SET_REASON = "lie inside no one closed p-tap ring drawn outside their unit cells"
PNP_ARRAYS = ["pnp_array_w0p68", "pnp_array_w3p40"]


def run(path, capsys, top=None):
    """Run the layout check command in process and return its exit code and printed lines."""
    status = layout_check.main([str(path), *([top] if top else [])])
    lines = capsys.readouterr().out.strip().splitlines()
    for line in lines:
        print("  " + line)
    return status, lines


@pytest.mark.parametrize("name", PNP_ARRAYS + ["mirror_nfet_l2", "resistor_array_w0p69"])
def test_cell_without_its_ring_fails(name, tmp_path, capsys):
    print(f"case {name} with the tap of its top cell deleted")
    path = sets.without_ring(tmp_path / f"{name}.gds", name)
    status, lines = run(path, capsys)
    assert status == 1
    assert any(SET_REASON in line for line in lines)


@pytest.mark.parametrize("name", PNP_ARRAYS)
@pytest.mark.parametrize("side", ["left", "right", "top"])
def test_pnp_array_with_a_slot_fails(name, side, tmp_path, capsys):
    print(f"case {name} with a {sets.SLOT} um slot across the {side} side of its mesh")
    path = sets.slotted(tmp_path / f"{name}.gds", name, side)
    status, lines = run(path, capsys)
    assert status == 1
    assert any(SET_REASON in line for line in lines)


def test_composed_layout_passes(tmp_path, capsys):
    print("case composed: pnp_array_w0p68, mirror_nfet_l2 and a lone nfet in its ring, rails joined")
    path = sets.composed(tmp_path / "composed.gds")
    status, lines = run(path, capsys)
    assert status == 0 and lines[-1] == "LAYOUT CHECK PASS"
    result = check_centroids(path)
    assert result.sets == {"pnp_array_w0p68": 1, "mirror_nfet_l2": 1}
    assert {(group.set, group.kind, group.net) for group in result.groups} == {
        ("pnp_array_w0p68", "pnp", "EC"), ("pnp_array_w0p68", "pnp", "EO"),
        ("mirror_nfet_l2", "nfet", "D1"), ("mirror_nfet_l2", "nfet", "D2"),
    }


def test_composed_layout_with_a_moved_unit_fails(tmp_path, capsys):
    print("case composed with one unit of the PNP array moved one grid step inside the array's cell")
    path = sets.composed(tmp_path / "composed.gds", moved=True)
    status, lines = run(path, capsys)
    assert status == 1
    assert any("pnp centroids of EC" in line for line in lines)


@pytest.mark.parametrize("steps, passed", [(1, True), (-1, False)])
def test_set_at_the_edge_of_its_ring(steps, passed, tmp_path, capsys):
    where = "one grid step inside" if passed else "one grid step across"
    print(f"case edge: the outermost units end {where} the ring's opening")
    path = sets.set_at_edge(tmp_path / "edge.gds", steps)
    status, lines = run(path, capsys)
    assert status == (0 if passed else 1)
    result = check_rings(path)
    assert result.passed is passed
    if not passed:
        assert any(SET_REASON in reason for reason in result.reasons)
    assert any("matched set edge_set: its pnp units form one group (E)" in line for line in lines)


def test_kit_pnp_cell_passes(tmp_path, capsys):
    print("case the kit's own PNP cell with its collector and base rings")
    path = sets.kit_cell(tmp_path / "kit_pnp.gds", "sky130_fd_pr", "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40")
    status, lines = run(path, capsys)
    assert status == 0 and lines[-1] == "LAYOUT CHECK PASS"
    assert any("nothing to match" in line for line in lines)


def test_kit_inverter_fails_for_its_rings_only(tmp_path, capsys):
    print("case the kit's inverter inv_1, which has no guard rings")
    path = sets.kit_cell(tmp_path / "kit_inverter.gds", "sky130_fd_sc_hd", "sky130_fd_sc_hd__inv_1")
    status, lines = run(path, capsys)
    assert status == 1
    failures = [line for line in lines if line.startswith("LAYOUT CHECK FAIL: ")]
    assert len(failures) == 2
    assert all("sits inside no closed" in line for line in failures)
    assert not any("centroids of" in line for line in lines)


def test_missing_kit_cell_fails(tmp_path):
    print("case a kit cell name that the library does not hold")
    with pytest.raises(KeyError, match="nokit_cell"):
        sets.kit_cell(tmp_path / "nokit.gds", "sky130_fd_pr", "nokit_cell")


@pytest.mark.xfail(strict=True, reason="a matched set is found only by its marker, so a set whose marker is "
                   "deleted is compared with nothing and a moved finger in it passes")
def test_unmarked_mirror_with_a_moved_finger_fails(tmp_path, capsys):
    print("case mirror_nfet_l2 with its marker deleted and one finger moved one grid step")
    status, _ = run(sets.unmarked_with_moved_finger(tmp_path / "unmarked.gds"), capsys)
    assert status == 1
