"""Timer energy report tests"""

import os
import subprocess
from pathlib import Path

import pytest

from latwick.timer import energy

ROOT = Path(__file__).resolve().parents[1]

TABLE = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.500000e-07 1.000000e-08 2.000000e-10 1.602000e-07  70.0%
Combinational        2.000000e-08 2.000000e-08 3.000000e-10 4.030000e-08  17.6%
Clock                3.000000e-09 2.000000e-08 0.000000e+00 2.300000e-08  10.1%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.730000e-07 5.000000e-08 5.000000e-10 2.235000e-07 100.0%
                            77.4%        22.4%         0.2%
"""

CLOCK_TABLE = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.400000e-07 0.000000e+00 2.000000e-10 1.402000e-07  85.9%
Combinational        0.000000e+00 0.000000e+00 3.000000e-10 3.000000e-10   0.2%
Clock                3.000000e-09 2.000000e-08 0.000000e+00 2.300000e-08  14.1%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.430000e-07 2.000000e-08 5.000000e-10 1.635000e-07 100.0%
"""

REPORT = f"power of gates.v from run.vcd\nAnnotated 695 pin activities.\n{energy.RUN_SECTION}\n{TABLE}{energy.CLOCK_SECTION}\n{CLOCK_TABLE}"

# the full carry toggles every count flop, adding 100 nW of sequential internal power over its one period
CARRY = (REPORT.replace("1.500000e-07", "2.500000e-07").replace("1.602000e-07", "2.602000e-07")
         .replace("1.730000e-07", "2.730000e-07").replace("2.235000e-07", "3.235000e-07"))

SYNTHESIS = """      177 1.51E+03 cells
        1   25.024   sky130_fd_sc_hd__dfrtn_1
   Chip area for module '\\wakeup_timer': 1506.444800
"""


def test_good_report():
    print("reading both tables of a good power report")
    run = energy.parse_power(REPORT, energy.RUN_SECTION)
    clock = energy.parse_power(REPORT, energy.CLOCK_SECTION)
    assert run.total == pytest.approx(2.235e-7)
    assert run.groups["Clock"] == pytest.approx(2.3e-8)
    assert clock.dynamic == pytest.approx(1.63e-7)


def test_figures_from_good_reports():
    print("energy per count, full carry and clock share from good reports")
    result = energy.figures(SYNTHESIS, REPORT, CARRY)
    assert result["cells"] == 177
    assert result["area"] == pytest.approx(1506.4448)
    assert result["energy_per_count"] == pytest.approx(2.235e-7 * 5e-6)
    assert result["full_carry_energy"] == pytest.approx(3.235e-7 * 5e-6)
    assert result["clock_share"] == pytest.approx(1.63e-7 / 2.23e-7)


@pytest.mark.parametrize("report, section, message", [
    (REPORT.replace(energy.CLOCK_SECTION, "POWER"), energy.CLOCK_SECTION, "no section"),
    ("", energy.RUN_SECTION, "no section"),
    (REPORT.replace("Total                1.730000e-07", "Sum                  1.730000e-07"), energy.RUN_SECTION,
     "lacks its total"),
    ("\n".join(line for line in REPORT.splitlines() if not line.startswith("Combinational")), energy.RUN_SECTION,
     "lacks Combinational"),
])
def test_report_missing_a_section_fails(report, section, message):
    print(f"reading '{section}' from a report that should fail with '{message}'")
    with pytest.raises(energy.TimerEnergyError, match=message):
        energy.parse_power(report, section)


@pytest.mark.parametrize("old, new", [
    ("1.602000e-07", "1.60.2e-07"),
    ("1.602000e-07", "nan"),
    ("1.602000e-07", "-1.602000e-07"),
    ("1.602000e-07", "1.602000e-06"),
    ("2.235000e-07", "2.235000e-O7"),
])
def test_garbled_numbers_fail(old, new):
    print(f"{old} garbled to {new}")
    with pytest.raises(energy.TimerEnergyError):
        energy.parse_power(REPORT.replace(old, new, 1), energy.RUN_SECTION)


def test_garbled_synthesis_fails():
    print("a yosys log whose area is not a number")
    with pytest.raises(energy.TimerEnergyError):
        energy.parse_synthesis(SYNTHESIS.replace("1506.444800", "1506.4.4"))


def test_missing_report_fails(tmp_path, capsys):
    print("reading reports from an empty directory")
    status = energy.main(["--reports-only", "--build", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert status != 0 and "not found" in output


def test_missing_tool_fails(monkeypatch, tmp_path, capsys):
    print("running the flow with sta off the path")
    monkeypatch.setattr(energy.shutil, "which", lambda tool: None if tool == "sta" else f"/usr/bin/{tool}")
    status = energy.main(["--build", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert status != 0 and "sta not on PATH" in output


def test_command_on_good_reports(tmp_path, capsys):
    print("reading good reports from a directory")
    (tmp_path / "yosys.log").write_text(SYNTHESIS)
    (tmp_path / "power_average.txt").write_text(REPORT)
    (tmp_path / "power_carry.txt").write_text(REPORT)
    status = energy.main(["--reports-only", "--build", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert status == 0 and "energy per count 1.118 pJ" in output


def test_flow_without_pdk_root_fails(monkeypatch, tmp_path, capsys):
    print("running the flow with PDK_ROOT unset")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status = energy.main(["--build", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert status == 2 and "PDK_ROOT is not set" in output
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("kit, message", [("nokit", "holds no sky130A kit"), ("", "PDK_ROOT is not set")])
def test_make_without_the_kit_stops_at_once(kit, message, tmp_path):
    print(f"running make timer-energy with PDK_ROOT {'unset' if not kit else 'at a folder that holds ' + kit}")
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    if kit:
        (tmp_path / kit).mkdir()
        environment["PDK_ROOT"] = str(tmp_path / kit)
    result = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "timer-energy"], env=environment,
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode != 0 and message in output
    assert "running" not in output


def test_kit_files_lie_under_pdk_root(tmp_path):
    print("the Liberty and the cell models under a made-up PDK_ROOT")
    kit = tmp_path / "sky130A"
    (kit / energy.MODELS).mkdir(parents=True)
    with pytest.raises(energy.TimerEnergyError, match="sky130_fd_sc_hd__tt_025C_1v80.lib not found under PDK_ROOT"):
        energy.kit_files({"PDK_ROOT": str(tmp_path)})
    (kit / energy.LIBERTY).parent.mkdir()
    (kit / energy.LIBERTY).write_text("library (nokit) { }\n")
    liberty, models = energy.kit_files({"PDK_ROOT": str(tmp_path)})
    assert liberty == kit / energy.LIBERTY and models == kit / energy.MODELS


def test_no_project_file_names_the_kit_folder():
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT is not set"
    print(f"tracked sources, benches and configurations that name {kit}")
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    named = [name for name in files if not name.startswith("doc/") and name != "README.md"
             and kit in (ROOT / name).read_text(errors="replace")]
    print(named)
    assert named == []
