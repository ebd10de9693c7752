"""Synthetic sign-off runs for the datasheet tests"""

# A run folder as signoff leaves it, with a report, the table of every point and the
# waveforms and logs that the datasheet's plots read. Each row's value at a corner is
# its base times a factor of the corner, so that the worst of each row is known.

import json
from pathlib import Path

from cases.waveforms import write_wrdata
from latwick.characterisation import datasheet

FACTORS = {"tt": 1.0, "ss": 1.1, "ff": 0.9}


def base(row):
    """Return a value that meets the row, halfway inside a bound above or twice a bound below."""
    if "max" in row:
        return 0.5 * row["max"]
    return 2.0 * row["min"]


def write_run(folder, rows=None):
    """Write a run folder and return it."""
    folder = Path(folder)
    rows = rows or datasheet.read_rows()
    values, figures, items, notes = [], {}, [], []
    for row in rows:
        points = {corner: base(row) * factor for corner, factor in FACTORS.items()}
        for corner, value in points.items():
            values.append(f"{row['name']},{corner} temp=27.0,{value!r},{row.get('unit', '')},layout")
        pick = min if "min" in row and "max" not in row else max
        corner = pick(points, key=points.get)
        figures[f"spec.{row['name']}"] = points[corner]
        text = f"{points[corner]:.6g} (bound) at {corner} temp=27.0; 3 values"
        if row.get("stretch"):
            notes.append(f"stretch row {row['name']}, met: {text}")
        else:
            items.append({"name": row["name"], "status": "pass", "text": text})
    report = {"version": "1.6c", "verdict": "OPEN", "figures": figures,
              "checks": {"spec": {"items": items, "notes": notes}}}
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(report))
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(values) + "\n")

    # drift, rejection and start-up files at every corner
    for corner, factor in FACTORS.items():
        drift = folder / "spec" / "drift" / corner
        drift.mkdir(parents=True)
        temperatures = [-25.0 + 5 * step for step in range(22)] + [27.0]
        temperatures.sort()
        write_wrdata(drift / "drift_dc", temperatures, [[1.0 - 1e-5 * (t - 27) ** 2 for t in temperatures],
                                                        [1e-12] * len(temperatures)])
        (drift / "post.log").write_text("".join(f"freq_{name}_khz = {200 * factor * (1 - 2e-4 * (t - 27)):.6g}\n"
                                                for name, t in datasheet.DRIFT_TEMPERATURES.items()))
        for celsius in datasheet.REJECTION_TEMPERATURES:
            for bench, log, shift in (("psrr", "post.log", 0.0), ("psrr_ac", "run.log", -3.0)):
                run = folder / "spec" / bench / f"{corner}_temp_{celsius}"
                run.mkdir(parents=True)
                (run / log).write_text(f"psrr_10k_db = {48 * factor + shift + celsius / 100:.6g}\n"
                                       f"psrr_1m_db = {28 * factor + shift:.6g}\n")
    startup = folder / "spec" / "startup" / datasheet.STARTUP_POINT
    startup.mkdir(parents=True)
    times = [index * 50e-9 for index in range(200)]
    write_wrdata(startup / "startup_fast", times, [[1.8 * (index // 20 % 2) for index in range(200)],
                                                   [min(1.0, t / 5e-6) for t in times]] + [[0.9] * 200] * 5)
    return folder
