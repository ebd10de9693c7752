"""Coefficients of the behavioural model"""

import argparse
import csv
import sys
from pathlib import Path

from latwick.characterisation.model_bench import CORNERS, FIT
from latwick.simulation import SimulationError, read_printed, single

ROOT = Path(__file__).resolve().parents[2]
FIGURES = ROOT / "model" / "bandgap_vco_figures.csv"
COEFFICIENTS = ROOT / "model" / "bandgap_vco_coefficients.vams"
GENERATOR = "python3 -m latwick.characterisation.model_fit"
REFERENCE = (27.0, 1.8)
COLUMNS = ["corner", "temp", "vdd", "vref_v", "freq_hz", "idd_a", "rout_ohm"]

# Each quantity is offset + slope dT + curve dT^2 + supply dV about 27 C and 1.8 V
QUANTITIES = {"vref": "vref_v", "frequency": "freq_hz", "current": "idd_a"}
TERMS = ("offset", "slope", "curve", "supply")


class FitError(Exception):
    """The figures could not be read or fitted."""


def figures_from_run(directory):
    """Return the block's figures at the fit points of each corner from a model bench output folder."""
    rows = []
    for corner in CORNERS:
        log = Path(directory) / "spec" / "model" / corner / "command.log"
        try:
            printed = read_printed(log)
            rout = 1e3 * single(printed, "block_rout_kohm")
            for index, (celsius, supply) in enumerate(FIT):
                rows.append({"corner": corner, "temp": celsius, "vdd": supply,
                             "vref_v": single(printed, f"block_vref_v_{index}"),
                             "freq_hz": 1e3 * single(printed, f"block_freq_khz_{index}"),
                             "idd_a": 1e-6 * single(printed, f"block_idd_ua_{index}"), "rout_ohm": rout})
        except SimulationError as error:
            raise FitError(f"{log}: {error}") from None
    return rows


def write_figures(rows, path, run):
    """Write the fit's figures under a line naming the run that gave them."""
    with open(path, "w", newline="") as handle:
        handle.write(f"# Written by {GENERATOR}: the extracted block at the model's fit points in {run}\n")
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{row[key]:.9g}" if key != "corner" else row[key] for key in COLUMNS})


def read_figures(path):
    """Return the source line and the rows of a figures file, failing on a missing or garbled one."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"figures file {path} not found")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise FitError(f"{path} does not begin with the line that names its run")
    rows = []
    for number, row in enumerate(csv.DictReader(lines[1:]), start=3):
        if set(row) != set(COLUMNS) or row["corner"] not in CORNERS:
            raise FitError(f"{path}:{number}: expected the columns {', '.join(COLUMNS)} and a known corner")
        try:
            rows.append({key: row[key] if key == "corner" else float(row[key]) for key in COLUMNS})
        except ValueError:
            raise FitError(f"{path}:{number}: a figure is not a number") from None
    return lines[0][2:], rows


def solve(matrix, vector):
    """Return the solution of a small linear system by Gaussian elimination with pivoting."""
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if abs(rows[pivot][column]) < 1e-30:
            raise FitError("the fit points do not determine the coefficients")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(size):
            if index != column:
                factor = rows[index][column] / rows[column][column]
                rows[index] = [value - factor * top for value, top in zip(rows[index], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def basis(celsius, supply):
    step = celsius - REFERENCE[0]
    return [1.0, step, step * step, supply - REFERENCE[1]]


def least_squares(points, values):
    """Return the coefficients of the basis that fit the values best in the least-squares sense."""
    rows = [basis(*point) for point in points]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(len(TERMS))] for i in range(len(TERMS))]
    right = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(len(TERMS))]
    return solve(normal, right)


def fit(rows):
    """Return the coefficients and the output resistance of each corner."""
    coefficients = {}
    for corner in CORNERS:
        chosen = {(row["temp"], row["vdd"]): row for row in rows if row["corner"] == corner}
        missing = [point for point in FIT if point not in chosen]
        if missing or len(chosen) != len(FIT):
            raise FitError(f"corner {corner} holds {len(chosen)} fit points, expected {len(FIT)}")
        found = {name: least_squares(FIT, [chosen[point][key] for point in FIT])
                 for name, key in QUANTITIES.items()}
        resistances = {chosen[point]["rout_ohm"] for point in FIT}
        if len(resistances) != 1 or min(resistances) <= 0:
            raise FitError(f"corner {corner} gives output resistances {sorted(resistances)}, expected one positive")
        found["output_resistance"] = resistances.pop()
        coefficients[corner] = found
    return coefficients


def coefficient_text(coefficients, source):
    """Return the model's include that sets the coefficients of the chosen corner."""
    lines = [f"// Generated by {GENERATOR} from model/bandgap_vco_figures.csv,",
             f"// whose first line reads: {source}",
             "// Do not edit. Each quantity is offset + slope dT + curve dT^2 + supply dV about 27 C and 1.8 V."]
    for index, (corner, found) in enumerate(coefficients.items()):
        keyword = "if" if index == 0 else "end else if"
        lines.append(f"{keyword} (corner == {CORNERS[corner]}) begin")
        for name in QUANTITIES:
            lines.append("    " + " ".join(f"{name}_{term} = {value:.9e};" for term, value in zip(TERMS, found[name])))
        lines.append(f"    output_resistance = {found['output_resistance']:.9e};")
    lines.append("end")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the behavioural model's coefficients to the block's figures.")
    parser.add_argument("--from-run", type=Path, help="model bench output folder whose block figures to take first")
    parser.add_argument("--run", help="the run that made that folder, in words, which the figures file names")
    parser.add_argument("--figures", type=Path, default=FIGURES, help="figures file to read, and write with --from-run")
    parser.add_argument("--output", type=Path, default=COEFFICIENTS, help="coefficient include to write")
    arguments = parser.parse_args(argv)

    # take the figures from a run, then fit them
    try:
        if arguments.from_run:
            if not arguments.run:
                raise FitError("--from-run needs --run to name the run")
            print(f"model fit: reading the block's figures in {arguments.from_run}")
            write_figures(figures_from_run(arguments.from_run), arguments.figures, arguments.run)
        source, rows = read_figures(arguments.figures)
        coefficients = fit(rows)
    except FitError as error:
        print(f"model fit: ERROR {error}")
        return 2
    arguments.output.write_text(coefficient_text(coefficients, source))
    print(f"model fit: wrote {arguments.output} from {len(rows)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
