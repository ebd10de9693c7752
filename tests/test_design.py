"""Block sizing and schematic tests"""

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from latwick.design import netlists, sizing
from latwick.simulation import SimulationError

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "cells" / "bandgap_vco.sizes.json"


def committed_sizes():
    return json.loads(SIZES.read_text())


def test_fresh_sizing_matches_the_committed_sizes(tmp_path):
    print("sizing the block afresh, about a minute of ngspice runs")
    output = tmp_path / "sizes.json"
    subprocess.run([sys.executable, "-m", "latwick.design", "--output", str(output), "--runs", str(tmp_path / "runs")],
                   cwd=ROOT, check=True)
    assert json.loads(output.read_text()) == committed_sizes(), "the committed sizes differ from a fresh sizing"


def test_committed_block_cells_match_a_fresh_write(tmp_path):
    print("typing out the block cells and their ring lists afresh")
    netlists.write_cells(SIZES, tmp_path)
    for cell in netlists.BLOCK_CELLS:
        for suffix in (".spice", ".rings.toml"):
            print(f"comparing {cell}{suffix}")
            committed = ROOT / "cells" / f"{cell}{suffix}"
            assert committed.is_file(), f"{committed} is not committed"
            assert (tmp_path / f"{cell}{suffix}").read_text() == committed.read_text(), \
                f"{cell}{suffix} differs from a fresh write"


def test_block_cells_carry_no_multiplier():
    for cell in netlists.BLOCK_CELLS:
        print(f"reading {cell}")
        text = (ROOT / "cells" / f"{cell}.spice").read_text().lower()
        assert not re.search(r"\sm\s*=", text)


def test_m3_is_two_instances_of_the_mirror_unit():
    print("reading the mirror of the bandgap")
    text = (ROOT / "cells" / "bandgap.spice").read_text()
    m1 = re.findall(r"^XM1 .* (w=\S+ l=\S+)$", text, re.M)
    m3 = re.findall(r"^XM3\w* VREF gate VDD VDD \S+ (w=\S+ l=\S+)$", text, re.M)
    assert len(m1) == 1 and m3 == m1 * 2


def test_drift_replica_matches_the_startup_switch():
    print("comparing the drift bench's leakage replica with M6")
    switch = committed_sizes()["bandgap"]["startup"]["switch"]
    bench = (ROOT / "benches" / "drift.sp").read_text()
    replica = re.search(r"^Xleak .* w=(\S+) l=(\S+)$", bench, re.M)
    assert replica, "the drift bench has no leakage replica"
    assert (float(replica.group(1)), float(replica.group(2))) == (switch["w"], switch["l"])


def test_sizes_agree_with_the_first_cut_budget():
    print("holding the computed figures against the architecture's first cut")
    sizes = committed_sizes()
    figures = sizes["figures"]
    resistors = sizes["bandgap"]["resistors"]
    r1 = resistors["R1"] * figures["bandgap"]["resistor_unit_ohm"]
    gain = 2 * resistors["R2"] / resistors["R1"]
    assert r1 == pytest.approx(109e3, rel=0.05)
    assert gain == pytest.approx(10.5, abs=1.0)
    assert figures["bandgap"]["dveb"][1] == pytest.approx(54.4e-3, abs=0.5e-3)
    assert figures["ring_vco"]["vtp_v"] == pytest.approx([1.032, 0.932, 0.831], abs=5e-3)
    assert figures["ring_vco"]["load_f"] == pytest.approx(0.5e-12, rel=0.1)
    for corner, first_cut in {"tt": 0.92, "ss": 0.95, "ff": 0.89}.items():
        assert figures["ring_vco"]["ztc_v"][corner] == pytest.approx(first_cut, abs=0.06)


def test_output_units_keep_a_common_centroid_row():
    print("rounding R3 beside an odd and an even R2")
    assert sizing.output_units(102.6, {"R1": 4, "R2": 19}) == 102
    assert sizing.output_units(102.4, {"R1": 4, "R2": 20}) == 102
    assert sizing.output_units(97.6, {"R1": 4, "R2": 20}) == 98
    assert sizing.output_units(97.6, {"R1": 4, "R2": 19}) == 98


def test_output_units_prefer_two_rows():
    print("an R3 of 95.4 units beside R2 of 20, where 95 would leave one row only")
    assert sizing.output_units(95.4, {"R1": 4, "R2": 20}) == 96
    assert sizing.output_units(94.6, {"R1": 4, "R2": 20}) == 94
    print("an R3 of 96.6 units beside R2 of 19, which never folds, and 97 beside 19 leaves no row")
    assert sizing.output_units(96.6, {"R1": 4, "R2": 19}) == 96


def test_narrow_long_device_is_refused():
    print("a 0.42/10 device, which has no ss model")
    with pytest.raises(SimulationError, match="no ss model"):
        sizing.check_bins({"ring_vco": {"starving": {"w": 0.42, "l": 10.0}}})


def stub_ring_devices(monkeypatch, frequency):
    """Replace the ring sizing's ngspice runs by fixed figures, with the ring at frequency from L 20 um.

    The stand-in ring runs at a frequency inversely proportional to the starving length.
    """
    monkeypatch.setattr(sizing.devices, "zero_tc_voltage", lambda *args, **kwargs: 0.89)
    monkeypatch.setattr(sizing.devices, "pmos_threshold", lambda *args, **kwargs: [1.03, 0.93, 0.83])
    monkeypatch.setattr(sizing.devices, "capacitance", lambda *args, **kwargs: 2.06e-13)
    monkeypatch.setattr(sizing.devices, "mos_current", lambda *args, **kwargs: [6e-7, 5.6e-7, 5.2e-7])
    monkeypatch.setattr(sizing.devices, "ring_frequency",
                        lambda corner, directory, sizes, control, **kwargs:
                        frequency * 20.0 / sizes["ring_vco"]["starving"]["l"])


@pytest.mark.parametrize("frequency, length", [(200e3, 20.0), (80e3, 8.0), (150e3, 15.0)])
def test_starving_length_trims_within_the_long_bin(monkeypatch, tmp_path, frequency, length):
    print(f"ring at {frequency / 1e3:g} kHz from L 20 um, expecting L {length:g} um")
    stub_ring_devices(monkeypatch, frequency)
    ring, figures = sizing.size_ring({"tt": None, "ss": None, "ff": None}, tmp_path, print)
    assert ring["starving"] == {"w": sizing.STARVING_WIDTH, "l": length}


@pytest.mark.parametrize("frequency", [201e3, 79e3])
def test_starving_length_past_the_long_bin_is_refused(monkeypatch, tmp_path, frequency):
    print(f"ring at {frequency / 1e3:g} kHz from L 20 um, which trims the length out of its bin")
    stub_ring_devices(monkeypatch, frequency)
    with pytest.raises(SimulationError, match="leaves the kit's long bin"):
        sizing.size_ring({"tt": None, "ss": None, "ff": None}, tmp_path, print)


def test_missing_sizes_file_is_refused(tmp_path, capsys):
    print("typing out the cells from a missing sizes file")
    assert netlists.main([str(tmp_path / "nokit_sizes.json"), str(tmp_path)]) == 2
    assert "not found" in capsys.readouterr().err


def test_sizes_without_the_ring_are_refused(tmp_path, capsys):
    print("typing out the cells from sizes that lack the ring")
    sizes = committed_sizes()
    del sizes["ring_vco"]
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    assert netlists.main([str(path), str(tmp_path)]) == 2
    assert "ring_vco" in capsys.readouterr().err


def test_garbled_sizes_file_is_refused(tmp_path, capsys):
    print("typing out the cells from a garbled sizes file")
    path = tmp_path / "sizes.json"
    path.write_text('{"bandgap": {')
    assert netlists.main([str(path), str(tmp_path)]) == 2


def test_design_code_imports_nothing_from_the_characterisation_package():
    import ast

    root = Path(__file__).resolve().parents[1] / "latwick"
    for path in sorted([*(root / "design").glob("*.py"), root / "simulation.py", root / "waveforms.py"]):
        print(f"imports of {path.relative_to(root.parent)}")
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom):
                names = [node.module or ""] + [f"{node.module}.{alias.name}" for alias in node.names]
            elif isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            else:
                continue
            assert not any(name.startswith("latwick.characterisation") for name in names), names
