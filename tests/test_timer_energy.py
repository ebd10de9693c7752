"""Timer energy report tests"""

import pytest

from latwick.timer import energy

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
