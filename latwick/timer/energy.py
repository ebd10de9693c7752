"""Wake-up timer switching energy"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from latwick.technology import pdk_root

ROOT = Path(__file__).resolve().parents[2]
BUILD = Path("build/timer")
PERIOD = 5e-6
SUPPLY = 1.8
TOOLS = ("yosys", "iverilog", "vvp", "sta")
LIBRARY = Path("libs.ref/sky130_fd_sc_hd")
LIBERTY = LIBRARY / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
MODELS = LIBRARY / "verilog"
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
RUN_SECTION = "POWER FROM THE RUN"
CLOCK_SECTION = "POWER FROM THE CLOCK ALONE"
BENCH_PASS = "GATE-LEVEL BENCH PASS"

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_ROW = re.compile(rf"^(\w+)\s+({_NUMBER})\s+({_NUMBER})\s+({_NUMBER})\s+({_NUMBER})\s+({_NUMBER})%\s*$")
_CELLS = re.compile(rf"^\s*(\d+)\s+{_NUMBER}\s+cells\s*$")
_AREA = re.compile(rf"^\s*Chip area for module '\\?wakeup_timer':\s+({_NUMBER})\s*$")


class TimerEnergyError(Exception):
    """A tool could not run or a report could not be read."""


@dataclass
class Power:
    """One report_power table in watts."""

    groups: dict
    internal: float
    switching: float
    leakage: float
    total: float

    @property
    def dynamic(self):
        return self.internal + self.switching


def parse_power(text, section):
    """Return the report_power table that follows the section's title."""
    lines = text.splitlines()
    try:
        start = lines.index(section)
    except ValueError:
        raise TimerEnergyError(f"no section '{section}' in the power report") from None

    # rows up to the total
    groups = {}
    total = None
    for line in lines[start + 1:]:
        if line.strip() in (RUN_SECTION, CLOCK_SECTION):
            break
        words = line.split()
        if not words or words[0] not in GROUPS + ("Total",):
            continue
        match = _ROW.match(line.strip())
        if not match:
            raise TimerEnergyError(f"garbled power row in '{section}': {line.strip()}")
        values = [float(value) for value in match.group(2, 3, 4, 5)]
        if not all(math.isfinite(value) and value >= 0.0 for value in values):
            raise TimerEnergyError(f"power row in '{section}' is not finite and positive: {line.strip()}")
        if words[0] == "Total":
            total = values
            break
        groups[words[0]] = values

    # every group and a total that sums them
    missing = [group for group in GROUPS if group not in groups]
    if missing or total is None:
        raise TimerEnergyError(f"section '{section}' lacks {', '.join(missing) or 'its total'}")
    for column in range(4):
        summed = sum(values[column] for values in groups.values())
        if not math.isclose(summed, total[column], rel_tol=1e-3, abs_tol=1e-15):
            raise TimerEnergyError(f"groups in '{section}' sum to {summed:.6e} W, not the total {total[column]:.6e} W")
    if total[3] <= 0.0:
        raise TimerEnergyError(f"section '{section}' has no power")
    return Power({group: values[3] for group, values in groups.items()}, *total)


def parse_synthesis(text):
    """Return the cell count and area in um^2 from the last stat of a yosys log."""
    cells = [int(match.group(1)) for match in map(_CELLS.match, text.splitlines()) if match]
    areas = [float(match.group(1)) for match in map(_AREA.match, text.splitlines()) if match]
    if not cells or not areas:
        raise TimerEnergyError("no cell count or chip area in the yosys log")
    if cells[-1] <= 0 or not math.isfinite(areas[-1]) or areas[-1] <= 0.0:
        raise TimerEnergyError(f"cell count {cells[-1]} or area {areas[-1]} is not positive")
    return cells[-1], areas[-1]


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise TimerEnergyError(f"report {path} not found")
    return path.read_text(errors="replace")


def figures(synthesis, average, carry, period=PERIOD):
    """Return the figures from the yosys log and the two power reports."""
    cells, area = parse_synthesis(synthesis)
    run = parse_power(average, RUN_SECTION)
    clock = parse_power(average, CLOCK_SECTION)
    full_carry = parse_power(carry, RUN_SECTION)
    if clock.dynamic > run.dynamic:
        raise TimerEnergyError("the clock alone draws more than the whole run")
    return {
        "cells": cells,
        "area": area,
        "energy_per_count": run.total * period,
        "full_carry_energy": full_carry.total * period,
        "clock_share": clock.dynamic / run.dynamic,
        "clock_group_share": run.groups["Clock"] / run.total,
    }


def run(command, log, environment=None):
    print("running", " ".join(command))
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                env={**os.environ, **(environment or {})})
    if result.returncode != 0:
        raise TimerEnergyError(f"{command[0]} failed with status {result.returncode}, see {log}")


def kit_files(environment=os.environ):
    """Return the kit's Liberty and its cell models under PDK_ROOT, failing when either is missing."""
    try:
        root = pdk_root(environment)
    except FileNotFoundError as error:
        raise TimerEnergyError(str(error)) from None
    liberty, models = root / LIBERTY, root / MODELS
    for path in (liberty, models):
        if not path.exists():
            raise TimerEnergyError(f"{path} not found under PDK_ROOT")
    return liberty, models


def run_flow(build):
    """Synthesise, simulate the gates and report their power into build."""
    liberty, models = kit_files()
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise TimerEnergyError(f"{', '.join(missing)} not on PATH")
    build = ROOT / build
    build.mkdir(parents=True, exist_ok=True)

    # synthesis
    run(["yosys", "-q", "-l", str(build / "yosys.log"), "-c", "synth/wakeup_timer.tcl"], build / "yosys.out",
        {"TMPDIR": "/tmp", "TIMER_LIBERTY": str(liberty)})

    # gate-level runs
    run(["iverilog", "-g2005", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(build / "wakeup_timer_gates_tb.vvp"),
         "synth/wakeup_timer_gates_tb.v", str(build / "wakeup_timer_gates.v"), str(models / "primitives.v"),
         str(models / "sky130_fd_sc_hd.v")], build / "iverilog.log")
    for part in ("run", "carry", "average"):
        log = build / f"bench_{part}.log"
        run(["vvp", "-n", str(build / "wakeup_timer_gates_tb.vvp"), f"+part={part}",
             f"+vcd={build / f'wakeup_timer_{part}.vcd'}"], log)
        if BENCH_PASS not in log.read_text():
            raise TimerEnergyError(f"the gate-level bench failed, see {log}")

    # power of the average count and of the full carry
    for part in ("average", "carry"):
        run(["sta", "-no_splash", "-exit", "synth/wakeup_timer_power.tcl"], build / f"power_{part}.txt",
            {"TIMER_LIBERTY": str(liberty), "TIMER_NETLIST": str(build / "wakeup_timer_gates.v"),
             "TIMER_VCD": str(build / f"wakeup_timer_{part}.vcd")})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Report the wake-up timer's area and switching energy per count.")
    parser.add_argument("--build", default=str(BUILD), help="directory of the runs and reports")
    parser.add_argument("--reports-only", action="store_true", help="read the reports in the build directory")
    arguments = parser.parse_args(argv)
    build = Path(arguments.build)
    reports = build if build.is_absolute() else ROOT / build

    # run the tools, then read their reports
    try:
        if not arguments.reports_only:
            run_flow(build)
        result = figures(read_report(reports / "yosys.log"), read_report(reports / "power_average.txt"),
                         read_report(reports / "power_carry.txt"))
    except TimerEnergyError as error:
        print(f"TIMER ENERGY ERROR: {error}")
        return 2

    # figures
    print(f"cells {result['cells']}, area {result['area']:.1f} um^2")
    print(f"energy per count {result['energy_per_count'] * 1e12:.3f} pJ, "
          f"charge {result['energy_per_count'] / SUPPLY * 1e12:.3f} pC from {SUPPLY} V")
    print(f"full carry energy {result['full_carry_energy'] * 1e12:.3f} pJ, "
          f"charge {result['full_carry_energy'] / SUPPLY * 1e12:.3f} pC from {SUPPLY} V")
    print(f"clock share {100 * result['clock_share']:.1f} % of the dynamic power, "
          f"report_power's clock group {100 * result['clock_group_share']:.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
