"""Block datasheet from a sign-off run"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from latwick.waveforms import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "python3 -m latwick.characterisation.datasheet"
LIMITS = [ROOT / "signoff" / "bandgap_vco.limits.toml", ROOT / "signoff" / "bandgap_vco.toml"]
CORNERS = ("tt", "ss", "ff")
DRIFT_TEMPERATURES = {"m25": -25.0, "0": 0.0, "27": 27.0, "55": 55.0, "80": 80.0}
REJECTION_TEMPERATURES = (-25, 27, 80)
STARTUP_POINT = "tt_temp_27"
STARTUP_STRIDE = 4
DIGITS = 4

# Plots, each drawn into its own file beside the datasheet
PLOTS = {"vref": "datasheet_vref.png", "frequency": "datasheet_frequency.png",
         "rejection": "datasheet_rejection.png", "startup": "datasheet_startup.png"}


class DatasheetError(Exception):
    """A report or a waveform could not be read, or the datasheet disagrees with its report."""


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not readable JSON: {error}") from None


def printed(path, names):
    """Return the named 'name = number' figures of a log, failing on a missing or garbled one."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if match and match.group(1) in names and match.group(1) not in found:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path} gives no {', '.join(missing)}")
    return found


def collect(folder, run):
    """Return what the datasheet shows, read from a sign-off run's folder of the block."""
    folder = Path(folder)
    report = read_json(folder / "report.json")
    try:
        spec = report["checks"]["spec"]
        source = {"run": run, "signoff": report["version"], "verdict": report["verdict"],
                  "figures": {name: value for name, value in report["figures"].items()},
                  "items": {item["name"]: {"status": item["status"], "text": item["text"]} for item in spec["items"]}}
        for note in spec["notes"]:
            match = re.match(r"^stretch row (\w+), (met|missed|not measured): (.*)$", note)
            if match:
                status = {"met": "pass", "missed": "fail"}.get(match.group(2), match.group(2))
                source["items"][match.group(1)] = {"status": status, "text": match.group(3)}
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{folder / 'report.json'} lacks its {error} section") from None

    # every point of every row
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        raise DatasheetError(f"{values} not found")
    rows = []
    with open(values, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                rows.append([row["row"], row["where"], float(row["value"]), row["unit"]])
            except (KeyError, ValueError):
                raise DatasheetError(f"{values}: garbled row {row}") from None
    source["values"] = rows

    # VREF and the frequency over temperature, the rejection and the start-up
    source["drift"] = {}
    for corner in CORNERS:
        run_folder = folder / "spec" / "drift" / corner
        try:
            temperatures, vectors = read_wrdata(run_folder / "drift_dc", ["vref", "leak"])
        except WaveformError as error:
            raise DatasheetError(str(error)) from None
        frequencies = printed(run_folder / "post.log", [f"freq_{name}_khz" for name in DRIFT_TEMPERATURES])
        source["drift"][corner] = {
            "vref": [[temperature, vref] for temperature, vref in zip(temperatures, vectors["vref"])],
            "frequency_khz": [[celsius, frequencies[f"freq_{name}_khz"]] for name, celsius in DRIFT_TEMPERATURES.items()]}
    source["rejection"] = {}
    for corner in CORNERS:
        points = []
        for celsius in REJECTION_TEMPERATURES:
            ring = printed(folder / "spec" / "psrr" / f"{corner}_temp_{celsius}" / "post.log", ["psrr_10k_db", "psrr_1m_db"])
            still = printed(folder / "spec" / "psrr_ac" / f"{corner}_temp_{celsius}" / "run.log",
                            ["psrr_10k_db", "psrr_1m_db"])
            points.append([celsius, ring["psrr_10k_db"], ring["psrr_1m_db"], still["psrr_10k_db"], still["psrr_1m_db"]])
        source["rejection"][corner] = points
    try:
        times, vectors = read_wrdata(folder / "spec" / "startup" / STARTUP_POINT / "startup_fast",
                                     ["clk", "vref", "ring1", "ring2", "ring3", "ring4", "ring5"])
    except WaveformError as error:
        raise DatasheetError(str(error)) from None
    source["startup"] = [[times[index], vectors["vref"][index], vectors["clk"][index]]
                         for index in range(0, len(times), STARTUP_STRIDE)]
    return source


def read_rows(paths=LIMITS):
    """Return every specification row of the block, locked and the project's own, in the order given."""
    rows = []
    for path in paths:
        try:
            rows += tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path} can not be read: {error}") from None
    return rows


def number(value):
    """Return a figure with DIGITS significant digits, as the datasheet prints it."""
    return format(float(f"{value:.{DIGITS}g}"), "g")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts)


def corner_worst(source, row, corner):
    """Return the worst value of a row at one corner, the greatest for a bound above and the least for one below."""
    found = [value for name, where, value, _ in source["values"]
             if name == row["name"] and where.split(",")[0].split(" ")[0] == corner]
    if not found:
        return None
    return min(found) if "min" in row and "max" not in row else max(found)


def markdown(source, rows, plots_folder="."):
    """Return the datasheet's text."""
    lines = [
        "# bandgap_vco datasheet",
        "",
        f"Written by `{GENERATOR}` from {source['run']}, with signoff {source['signoff']}, whose verdict was "
        f"`SIGNOFF {source['verdict']}`. Do not edit. Every figure is the block's after extraction with wire "
        "resistance. Except in the rows `vref_drift_resistor_tc` and `freq_drift_resistor_tc`, the poly resistors' "
        "temperature coefficients are left out, as ngspice drops them, so the figures away from 27 C are not those "
        "of silicon.",
        "",
        "## Function",
        "",
        "The block is a bandgap reference whose output VREF, about 1.0 V, drives a current-starved five-stage ring "
        "VCO. Its clock times a wake-up receiver's listening window at about 200 kHz, and holds its frequency over "
        "temperature, supply and the noise of logic on a shared rail. It is always on and has no enable.",
        "",
        "## Ports",
        "",
        "| Port | Direction | Description |",
        "|---|---|---|",
        "| VDD | supply | 1.8 V, 1.71 to 1.89 V |",
        "| VSS | ground | substrate and ground |",
        "| VREF | analog output | about 1.0 V, for gate loads only |",
        "| CLK | digital output | full-swing clock, buffered for a logic load of 50 fF |",
        "",
        "## Operating conditions",
        "",
        "| Condition | Range |",
        "|---|---|",
        "| Supply | 1.71 to 1.89 V |",
        "| Temperature | -25 to 80 C |",
        "| Process corners | tt; ss with resistors and capacitors high; ff with both low |",
        "",
        "## Figures",
        "",
        "Each row gives the worst figure over its corners and points, where it falls, and the worst at each corner. "
        "A stretch row gates nothing.",
        "",
        "| Row | Limit | Worst | Where | tt | ss | ff | Verdict |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        name = row["name"]
        item = source["items"].get(name)
        worst = source["figures"].get(f"spec.{name}")
        if item is None or worst is None:
            verdict, where, text = "not measured", "", "none"
        else:
            verdict = {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])
            match = re.search(r"\) at ([^;]+)", item["text"])
            where, text = (match.group(1) if match else ""), number(worst)
        if row.get("stretch"):
            verdict += ", stretch"
        corners = [corner_worst(source, row, corner) for corner in CORNERS]
        cells = [number(value) if value is not None else "" for value in corners]
        lines.append(f"| `{name}` | {limit_text(row)} | {text} | {where} | {' | '.join(cells)} | {verdict} |")
    lines += [
        "",
        "## VREF and frequency over temperature",
        "",
        f"![VREF over temperature]({plots_folder}/{PLOTS['vref']})",
        "",
        f"![Frequency over temperature]({plots_folder}/{PLOTS['frequency']})",
        "",
        "## Supply rejection",
        "",
        f"![Supply rejection]({plots_folder}/{PLOTS['rejection']})",
        "",
        "| Corner | Temperature | 10 kHz, ring running | 1 MHz, ring running | 10 kHz, AC | 1 MHz, AC |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for celsius, ring_10k, ring_1m, ac_10k, ac_1m in source["rejection"][corner]:
            lines.append(f"| {corner} | {celsius:g} C | {number(ring_10k)} dB | {number(ring_1m)} dB | "
                         f"{number(ac_10k)} dB | {number(ac_1m)} dB |")
    lines += [
        "",
        "## Start-up",
        "",
        f"![Start-up]({plots_folder}/{PLOTS['startup']})",
        "",
        "The plot shows VREF and CLK at tt and 27 C after a supply ramp of 1 us.",
        "",
        "## Studies",
        "",
        "These run outside CI, and their guides under `doc/` give each figure with the run behind it.",
        "",
        "| Study | Guide |",
        "|---|---|",
        "| Corner crossings, loop stability and a supply dip | \"Corner crossings, loop stability and a supply dip\" |",
        "| Period jitter from device noise over repeated draws | \"Period jitter from device noise\" |",
        "| VREF spread over 300 samples | \"Supply rejection with the ring running and the spread over 300 samples\" |",
        "| The block beside the counting wake-up timer | \"Shared-rail bench\" |",
        "| The Verilog-A model beside the block | \"Behavioural model\" |",
        "",
    ]
    return "\n".join(lines)


def draw(source, folder):
    """Draw the datasheet's plots into a folder."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    styles = {"tt": "-", "ss": "--", "ff": ":"}

    def save(figure, axes, xlabel, ylabel, name):
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(folder / PLOTS[name], dpi=80, metadata={"Software": None})
        plt.close(figure)

    figure, axes = plt.subplots(figsize=(5, 3))
    for corner in CORNERS:
        points = source["drift"][corner]["vref"]
        axes.plot([point[0] for point in points], [point[1] for point in points], styles[corner], label=corner)
    save(figure, axes, "Temperature (C)", "VREF (V)", "vref")

    figure, axes = plt.subplots(figsize=(5, 3))
    for corner in CORNERS:
        points = source["drift"][corner]["frequency_khz"]
        axes.plot([point[0] for point in points], [point[1] for point in points], styles[corner], marker="o",
                  label=corner)
    save(figure, axes, "Temperature (C)", "Frequency (kHz)", "frequency")

    figure, axes = plt.subplots(figsize=(5, 3))
    for corner in CORNERS:
        worst = [min(point[1] for point in source["rejection"][corner]),
                 min(point[2] for point in source["rejection"][corner])]
        axes.semilogx([1e4, 1e6], worst, styles[corner], marker="o", label=f"{corner}, worst temperature")
    save(figure, axes, "Frequency on VDD (Hz)", "Rejection (dB)", "rejection")

    figure, axes = plt.subplots(figsize=(5, 3))
    times = [1e6 * point[0] for point in source["startup"]]
    axes.plot(times, [point[1] for point in source["startup"]], label="VREF")
    axes.plot(times, [point[2] for point in source["startup"]], linewidth=0.5, label="CLK")
    save(figure, axes, "Time (us)", "Voltage (V)", "startup")


def table_rows(text):
    """Return the figures table of a datasheet as row name -> (worst, [tt, ss, ff]) as printed."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\| `(\w+)` \|", line)
        if not match:
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"garbled figures row: {line}")
        found[match.group(1)] = (cells[2], cells[4:7])
    if not found:
        raise DatasheetError("the datasheet holds no figures table")
    return found


def agrees(printed_text, value):
    """Tell whether a printed figure is the value at the datasheet's digits."""
    if printed_text in ("", "none"):
        return value is None
    if value is None:
        return False
    try:
        shown = float(printed_text)
    except ValueError:
        raise DatasheetError(f"the datasheet prints {printed_text!r}, not a number") from None
    return math.isclose(shown, float(number(value)), rel_tol=1e-12, abs_tol=0.0)


def rejection_rows(text):
    """Return the rejection table of a datasheet as (corner, temperature) -> the four figures as printed."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\| (tt|ss|ff) \| (-?\d+) C \|", line)
        if match:
            cells = [cell.strip().removesuffix(" dB") for cell in line.strip().strip("|").split("|")]
            if len(cells) != 6:
                raise DatasheetError(f"garbled rejection row: {line}")
            found[(match.group(1), int(match.group(2)))] = cells[2:]
    return found


def check(text, source, rows):
    """Return the reasons why a datasheet's figures disagree with the report it was written from."""
    printed_rows = table_rows(text)
    reasons = []

    # the rejection at every point, with the ring running and by AC
    shown = rejection_rows(text)
    for corner in CORNERS:
        for celsius, *figures in source["rejection"][corner]:
            cells = shown.get((corner, int(celsius)))
            if cells is None:
                reasons.append(f"the rejection at {corner} and {celsius:g} C is missing from the datasheet")
                continue
            for cell, value in zip(cells, figures):
                if not agrees(cell, value):
                    reasons.append(f"the rejection at {corner} and {celsius:g} C prints {cell} where the report "
                                   f"gives {value}")

    # every row, its worst and the worst at each corner
    for row in rows:
        name = row["name"]
        if name not in printed_rows:
            reasons.append(f"row {name} is missing from the datasheet")
            continue
        worst, corners = printed_rows[name]
        if not agrees(worst, source["figures"].get(f"spec.{name}")):
            reasons.append(f"row {name} prints {worst} where the report gives {source['figures'].get(f'spec.{name}')}")
        for corner, shown in zip(CORNERS, corners):
            value = corner_worst(source, row, corner)
            if not agrees(shown, value):
                reasons.append(f"row {name} prints {shown!r} at {corner} where the report gives {value}")
    return reasons


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the block's datasheet from a sign-off run, or check one.")
    parser.add_argument("action", choices=["collect", "write", "check"])
    parser.add_argument("source", help="sign-off run folder for collect, and the collected JSON for write and check")
    parser.add_argument("--run", help="the run, in words, for collect")
    parser.add_argument("--output", type=Path, help="JSON for collect, datasheet for write")
    parser.add_argument("--datasheet", type=Path, help="datasheet for check")
    arguments = parser.parse_args(argv)

    try:
        if arguments.action == "collect":
            if not arguments.run or not arguments.output:
                raise DatasheetError("collect needs --run and --output")
            data = collect(arguments.source, arguments.run)
            arguments.output.write_text(json.dumps(data, indent=1) + "\n")
            print(f"datasheet: collected {arguments.source} into {arguments.output}")
            return 0
        source = read_json(arguments.source)
        rows = read_rows()
        if arguments.action == "write":
            if not arguments.output:
                raise DatasheetError("write needs --output")
            arguments.output.write_text(markdown(source, rows))
            draw(source, arguments.output.parent)
            print(f"datasheet: wrote {arguments.output} and its plots")
            return 0
        datasheet = arguments.datasheet or ROOT / "doc" / "datasheet.md"
        if not datasheet.is_file():
            raise DatasheetError(f"datasheet {datasheet} not found")
        reasons = check(datasheet.read_text(), source, rows)
    except DatasheetError as error:
        print(f"DATASHEET ERROR: {error}")
        return 2
    for reason in reasons:
        print(f"DATASHEET FAIL: {reason}")
    print("DATASHEET FAIL" if reasons else "DATASHEET PASS")
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
