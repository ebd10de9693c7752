"""Datasheet tests"""

import json
from pathlib import Path

import pytest

from cases import datasheet as cases
from latwick.characterisation import datasheet

ROOT = Path(__file__).resolve().parents[1]


def written(tmp_path):
    """Collect a synthetic run, write its datasheet and return the source and the text."""
    run = cases.write_run(tmp_path / "run")
    source_path = tmp_path / "source.json"
    assert datasheet.main(["collect", str(run), "--run", "a synthetic run", "--output", str(source_path)]) == 0
    output = tmp_path / "datasheet.md"
    assert datasheet.main(["write", str(source_path), "--output", str(output)]) == 0
    return source_path, output


def test_datasheet_of_a_run_agrees_with_its_report(tmp_path, capsys):
    source, output = written(tmp_path)
    assert datasheet.main(["check", str(source), "--datasheet", str(output)]) == 0
    assert capsys.readouterr().out.strip().endswith("DATASHEET PASS")
    for name in datasheet.PLOTS.values():
        assert (tmp_path / name).stat().st_size > 1000


def test_worst_picked_by_the_sense_of_the_bound(tmp_path):
    source, _ = written(tmp_path)
    data = json.loads(source.read_text())
    rows = {row["name"]: row for row in datasheet.read_rows()}
    print("vref_drift is worst at ss, vref_psrr_10k at ff")
    assert datasheet.corner_worst(data, rows["vref_drift"], "ss") == pytest.approx(0.55)
    assert data["figures"]["spec.vref_psrr_10k"] == pytest.approx(72.0)
    assert "| `vref_psrr_10k` | at least 40 dB | 72 | ff temp=27.0 |" in (tmp_path / "datasheet.md").read_text()


@pytest.mark.parametrize("old, new", [
    ("| `vref_drift` | at most 1 % | 0.55 |", "| `vref_drift` | at most 1 % | 0.56 |"),
    ("| 0.5 | 0.55 | 0.45 | met |", "| 0.5 | 0.45 | 0.55 | met |"),
])
def test_changed_figure_is_caught(old, new, tmp_path, capsys):
    source, output = written(tmp_path)
    text = output.read_text()
    assert old in text
    output.write_text(text.replace(old, new, 1))
    assert datasheet.main(["check", str(source), "--datasheet", str(output)]) == 1
    print(capsys.readouterr().out)


def test_changed_rejection_figure_is_caught(tmp_path, capsys):
    source, output = written(tmp_path)
    text = output.read_text()
    line = next(line for line in text.splitlines() if line.startswith("| ss | 80 C |"))
    cells = line.split("|")
    cells[3] = " 12.3 dB "
    output.write_text(text.replace(line, "|".join(cells)))
    assert datasheet.main(["check", str(source), "--datasheet", str(output)]) == 1
    assert "the rejection at ss and 80 C prints 12.3" in capsys.readouterr().out


def test_missing_row_is_caught(tmp_path, capsys):
    source, output = written(tmp_path)
    output.write_text("\n".join(line for line in output.read_text().splitlines() if "`freq_drift`" not in line))
    assert datasheet.main(["check", str(source), "--datasheet", str(output)]) == 1
    assert "row freq_drift is missing" in capsys.readouterr().out


@pytest.mark.parametrize("case, message", [
    ("missing", "report.json not found"),
    ("garbled", "not readable JSON"),
    ("no_spec", "lacks its"),
    ("no_values", "values.csv not found"),
    ("garbled_log", "is not a number"),
])
def test_bad_run_fails(case, message, tmp_path, capsys):
    run = cases.write_run(tmp_path / "run")
    if case == "missing":
        (run / "report.json").unlink()
    elif case == "garbled":
        (run / "report.json").write_text("{ cut off")
    elif case == "no_spec":
        (run / "report.json").write_text(json.dumps({"version": "1.6c", "verdict": "OPEN", "figures": {},
                                                     "checks": {}}))
    elif case == "no_values":
        (run / "spec" / "values.csv").unlink()
    else:
        (run / "spec" / "drift" / "ss" / "post.log").write_text("freq_m25_khz = nothing\n")
    assert datasheet.main(["collect", str(run), "--run", "x", "--output", str(tmp_path / "source.json")]) == 2
    output = capsys.readouterr().out
    print(output)
    assert "DATASHEET ERROR" in output and message in output


def test_committed_datasheet_is_a_fresh_write_of_its_source(tmp_path):
    source = ROOT / "doc" / "datasheet_source.json"
    output = tmp_path / "datasheet.md"
    assert datasheet.main(["write", str(source), "--output", str(output)]) == 0
    assert output.read_text() == (ROOT / "doc" / "datasheet.md").read_text()


def test_committed_datasheet_agrees_with_its_source(capsys):
    assert datasheet.main(["check", str(ROOT / "doc" / "datasheet_source.json")]) == 0
    print(capsys.readouterr().out)


def test_rows_named_with_restored_coefficients_are_specification_rows(tmp_path):
    _, output = written(tmp_path)
    opening = output.read_text().split("## Function")[0]
    names = {row["name"] for row in datasheet.read_rows()}
    for name in ("vref_drift_resistor_tc", "freq_drift_resistor_tc"):
        print(f"opening names {name}")
        assert f"`{name}`" in opening and name in names
