"""Restored resistor coefficient bench tests"""

import subprocess

import pytest

from latwick.characterisation import resistor_tc
from latwick.simulation import SimulationError, model_header, restore_resistor_tc, xhigh_ratio


def bench_environment(directory, header=None):
    """Write a tt header and an empty netlist as signoff hands them over, and return the environment."""
    header_path = directory / "header.spice"
    header_path.write_text(header if header is not None else "* tt\n" + model_header("tt") + ".param vdd=1.8\n")
    netlist = directory / "cells.spice"
    netlist.write_text("* no cells\n")
    run = directory / "run"
    run.mkdir()
    return {"SIGNOFF_HEADER": str(header_path), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(run),
            "SIGNOFF_VDD": "1.8"}


def test_ratio_just_inside_one_percent_is_flat():
    print("ratios 1.0099 and 0.9901")
    assert resistor_tc.flat_ratios(1.0099, 0.8) == [1.0099]
    assert resistor_tc.flat_ratios(1.13, 0.9901) == [0.9901]


def test_ratio_just_past_one_percent_is_not_flat():
    print("ratios 1.0101 and 0.9899")
    assert resistor_tc.flat_ratios(1.0101, 0.9899) == []


def test_probe_follows_the_kit_coefficients_by_hand(tmp_path):
    print("probing a restored res_xhigh_po unit at tt")
    environment = bench_environment(tmp_path)
    header = resistor_tc.restored_header(tmp_path / "header.spice", tmp_path / "run", restore_resistor_tc)
    cold, hot = resistor_tc.probe_ratios(header, tmp_path / "run" / "probe")
    print(f"R(-25)/R(27) {cold:.5f} against {xhigh_ratio(-25):.5f} by hand")
    print(f"R(80)/R(27) {hot:.5f} against {xhigh_ratio(80):.5f} by hand")
    assert cold == pytest.approx(xhigh_ratio(-25), rel=3e-3)
    assert hot == pytest.approx(xhigh_ratio(80), rel=3e-3)
    assert environment["SIGNOFF_VDD"] == "1.8"


def test_bench_code_on_the_flat_model_fails(tmp_path, monkeypatch, capsys):
    print("running the bench with the kit's flat resistor model")
    for key, value in bench_environment(tmp_path).items():
        monkeypatch.setenv(key, value)
    monkeypatch.setattr(resistor_tc, "restore_resistor_tc", lambda header, directory: header)
    assert resistor_tc.main([]) == 1
    out = capsys.readouterr().out
    assert "FAIL" in out and "flat" in out
    assert "vref_drift_pct" not in out


def test_missing_header_fails(tmp_path, monkeypatch, capsys):
    print("running the bench with no header file")
    environment = bench_environment(tmp_path)
    (tmp_path / "header.spice").unlink()
    for key, value in environment.items():
        monkeypatch.setenv(key, value)
    assert resistor_tc.main([]) == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().out


def test_header_without_resistor_models_fails(tmp_path):
    print("restoring a header that includes no resistor models")
    with pytest.raises(SimulationError, match="0 resistor model includes"):
        restore_resistor_tc("* tt\n.param vdd=1.8\n", tmp_path)


def test_restored_subcircuit_beside_the_kit_one_breaks_ngspice(tmp_path):
    print("defining the restored res_xhigh_po ahead of the kit's models")

    # ngspice keeps the first definition, but the second one breaks the kit's parameters
    header = model_header("tt")
    copy = restore_resistor_tc(header, tmp_path)
    restored = (tmp_path / "models_resistors_restored.spice").read_text()
    start = restored.index(".subckt  sky130_fd_pr__res_xhigh_po ")
    end = restored.index(".ends sky130_fd_pr__res_xhigh_po", start)
    deck = ("* restored ahead\n" + restored[start:end] + ".ends\n" + header
            + "Xprobe top 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=18.4\nIprobe 0 top 1u\n.control\nop\n.endc\n.end\n")
    (tmp_path / "ahead.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "ahead.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "redefinition of .subckt sky130_fd_pr__res_xhigh_po" in result.stdout + result.stderr
    assert copy != header


SCHEMATIC = """.subckt bandgap_vco VDD VSS VREF CLK
Xbandgap VDD VREF VSS bandgap
Xring VDD VREF CLK VSS ring_vco
.ends
"""

EXTRACTED = """.subckt bandgap_vco VDD VSS VREF CLK
X0 xbandgap_gate__a_1 xbandgap_startup VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
X1 xring_ring1 xring_ring5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
Rw0 xbandgap_gate xbandgap_gate__a_1 12.5
.ends
"""

BENCH_LINES = ["Bgate gate_copy 0 V = v(xdut.xbandgap.gate)", "wrdata drift v(clk) v(xdut.xring.ring1)"]


def test_probes_stay_hierarchical_on_the_schematic():
    print("probing the schematic netlist")
    assert resistor_tc.netlist_probes(BENCH_LINES, SCHEMATIC) == BENCH_LINES


def test_probes_reach_the_flat_nets_of_the_extracted_block():
    print("probing the extracted netlist")
    assert resistor_tc.netlist_probes(BENCH_LINES, EXTRACTED) == [
        "Bgate gate_copy 0 V = v(xdut.xbandgap_gate)", "wrdata drift v(clk) v(xdut.xring_ring1)"]


def test_probe_of_a_missing_net_fails():
    print("probing a net that the extracted netlist lacks")
    with pytest.raises(SimulationError, match="xdut.xring.ring2"):
        resistor_tc.netlist_probes(["wrdata drift v(xdut.xring.ring2)"], EXTRACTED)


def test_netlist_without_the_block_fails():
    print("probing a netlist that holds no bandgap_vco")
    with pytest.raises(SimulationError, match="no whole subcircuit bandgap_vco"):
        resistor_tc.netlist_probes(BENCH_LINES, "* no cells\n")
    with pytest.raises(SimulationError, match="no whole subcircuit bandgap_vco"):
        resistor_tc.netlist_probes(BENCH_LINES, EXTRACTED.replace(".ends\n", ""))
