"""Guard ring check tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from cases import rings
from cases.copies import patched_copy
from latwick import build
from latwick import technology as tech
from latwick.checks import LayoutCheckError
from latwick.checks import layout as layout_check
from latwick.checks.rings import check_rings
from latwick.primitives.guard_rings import CUT_PITCH, nwell_guard_ring, ptap_guard_ring

ROOT = Path(__file__).resolve().parents[1]

VERDICTS = [
    ("nfet_ringed", None),
    ("resistor_ringed", None),
    ("nfet_no_ring", "sits inside no closed p-tap ring"),
    ("nfet_ring_gap", "sits inside no closed p-tap ring"),
    ("nfet_ring_bare_left", "no contact on the left side"),
    ("nfet_ring_bare_top", "no contact on the top side"),
    ("nfet_in_ntap_ring", "the wrong kind"),
    ("resistor_in_ntap_ring", "the wrong kind"),
    ("nfet_ring_unlabelled", "joined to no labelled net"),
]


@pytest.mark.parametrize("name, reason", VERDICTS)
def test_ring_verdict(name, reason, tmp_path):
    print(f"case {name}: expect {'a pass' if reason is None else reason}")
    result = check_rings(rings.write(name, tmp_path))
    print(f"  devices {result.devices}, reasons {result.reasons}")
    if reason is None:
        assert result.passed
    else:
        assert any(reason in line for line in result.reasons)


def test_layout_without_devices_or_rings_fails(tmp_path):
    print("case nothing: a met1 box alone")
    with pytest.raises(LayoutCheckError, match="no devices and no tap rings"):
        check_rings(rings.write("nothing", tmp_path))


def test_missing_top_cell_fails(tmp_path, capsys):
    print("case nfet_ringed with a top cell that is not there")
    path = rings.write("nfet_ringed", tmp_path)
    assert layout_check.main([str(path), "nokit_top"]) == 2
    assert "LAYOUT CHECK ERROR" in capsys.readouterr().out


def test_unreadable_layout_fails(tmp_path, capsys):
    print("a file that is not GDS")
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n" * 4)
    assert layout_check.main([str(path)]) == 2
    assert "LAYOUT CHECK ERROR" in capsys.readouterr().out


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    directory = tmp_path_factory.mktemp("gds")
    for name in build.cell_names():
        build.write_layout(name, directory)
    return directory


@pytest.mark.parametrize("name", build.cell_names())
def test_built_cell_passes_the_layout_check(name, built, capsys):
    print(f"checking {name} against its ring list")
    assert layout_check.main([str(built / f"{name}.gds"), name, "--rings", str(ROOT / "cells" / f"{name}.rings.toml")]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[-1] == "LAYOUT CHECK PASS"
    assert any(line.startswith("listed    ") for line in lines)


def test_resistor_array_without_its_ring_fails(tmp_path):
    print("drawing the resistor arrays from a copy with the guard_ring_removed fault applied")
    copy = patched_copy(ROOT, ROOT / "tests" / "faults" / "guard_ring_removed.patch", tmp_path)
    subprocess.run([sys.executable, "-m", "latwick.build", str(tmp_path / "gds"), "--cell", "resistor_array_w0p69"],
                   cwd=copy, check=True)
    result = subprocess.run([sys.executable, "-m", "latwick.checks.layout", str(tmp_path / "gds" / "resistor_array_w0p69.gds")],
                            cwd=copy, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode != 0
    assert "sits inside no closed p-tap ring" in result.stdout


def ring_cuts(cell):
    """Return each cut layer's boxes of a 40 x 20 um ring cell and the gaps between those on its lower side."""
    layout = cell.layout()
    found = {}
    for name in ("licon", "mcon"):
        boxes = [shape.dbox for shape in cell.shapes(layout.find_layer(*tech.LAYERS[name])).each()]
        lower = sorted(box.center().x for box in boxes if box.center().y < 1.0)
        gaps = [later - earlier for earlier, later in zip(lower, lower[1:])]
        print(f"  {name}: {len(boxes)} cuts, {len(lower)} on the lower side, gaps {min(gaps):.3f} to {max(gaps):.3f} um")
        found[name] = boxes, lower, gaps
    return found


def test_guard_ring_cuts_every_pitch_on_each_side():
    print("a 40 x 20 um p-tap guard ring, its licon and mcon cuts side by side")
    for boxes, lower, gaps in ring_cuts(ptap_guard_ring(40.0, 20.0)).values():
        assert len(lower) >= 4
        assert all(CUT_PITCH - 0.01 <= gap <= CUT_PITCH + 0.5 for gap in gaps)
        for side in (lambda box: box.center().x < 1.0, lambda box: box.center().y > 19.0):
            assert any(side(box) for box in boxes)


def test_nwell_ring_keeps_the_minimum_cut_pitch():
    print("a 40 x 20 um n-well guard ring, its licon and mcon cuts side by side")
    for name, (_, lower, gaps) in ring_cuts(nwell_guard_ring(40.0, 20.0)).items():
        pitch = tech.rule(f"{name}.size") + tech.rule(f"{name}.space")
        assert min(gaps) == pytest.approx(pitch, abs=0.006)
        assert len(lower) >= 0.9 * 40.0 / pitch
