"""Behavioural model bench and fit tests"""

from pathlib import Path

import pytest

from latwick.characterisation import block_check, model_bench, model_fit
from latwick.simulation import SimulationError
from latwick.waveforms import WaveformError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "model"


def points(vref=1.0, frequency=200e3, current=5e-6, changes=None):
    """Return one figure set per point, with some points changed by factors."""
    found = [{"vref_v": vref, "freq_hz": frequency, "idd_a": current} for _ in model_bench.POINTS]
    for index, key, factor in changes or []:
        found[index][key] *= factor
    return found


@pytest.mark.parametrize("fit_factor, held_factor", [(1.015, 1.005), (1.005, 1.015)])
def test_worst_of_each_group_is_found_in_either_order(fit_factor, held_factor):
    print(f"case the model's frequency {fit_factor} times the block's at a fit point and {held_factor} at a held one")
    model = points(changes=[(0, "freq_hz", fit_factor), (len(model_bench.FIT), "freq_hz", held_factor)])
    figures = model_bench.compare(points(), model)
    assert figures["freq_error_fit_pct"] == pytest.approx(100 * (fit_factor - 1))
    assert figures["freq_error_held_pct"] == pytest.approx(100 * (held_factor - 1))
    assert figures["freq_error_pct"] == pytest.approx(1.5)
    assert figures["vref_error_pct"] == 0


def test_error_in_either_sense_counts():
    print("case the model's VREF 2 % below the block at the last point")
    figures = model_bench.compare(points(), points(changes=[(-1, "vref_v", 0.98)]))
    assert figures["vref_error_held_pct"] == pytest.approx(2.0)


def test_missing_point_fails():
    with pytest.raises(WaveformError, match="expected 8 of each"):
        model_bench.compare(points()[:-1], points())


def test_zero_block_figure_fails():
    with pytest.raises(WaveformError, match="no scale"):
        model_bench.compare(points(current=0.0), points())


def write_clock(path, periods, frequency=200e3, step=10e-9):
    """Write a model run whose CLK toggles at a frequency for a count of periods after the settling time."""
    lines = []
    stop = model_bench.MODEL_SETTLE + (periods + 0.25) / frequency
    time = 0.0
    while time <= stop:
        clock = 1.8 if (time * frequency) % 1.0 < 0.5 else 0.0
        lines.append(f" {time:.10e} {clock:.6e} {time:.10e} 1.0 {time:.10e} -5e-6 ")
        time += step
    path.write_text("\n".join(lines) + "\n")
    return path


def test_model_clock_is_timed_over_whole_periods(tmp_path):
    found = model_bench.model_point(write_clock(tmp_path / "model_0", 8), 1.8)
    print(f"  {found}")
    assert found["freq_hz"] == pytest.approx(200e3, rel=1e-3)
    assert found["vref_v"] == pytest.approx(1.0) and found["idd_a"] == pytest.approx(5e-6)


def test_model_clock_with_too_few_periods_fails(tmp_path):
    with pytest.raises(WaveformError, match="fewer than 5"):
        model_bench.model_point(write_clock(tmp_path / "model_0", 3), 1.8)


def test_missing_model_run_fails(tmp_path):
    with pytest.raises(WaveformError, match="not found"):
        model_bench.model_point(tmp_path / "model_0", 1.8)


@pytest.mark.parametrize("name", ["sf", None])
def test_unknown_corner_fails(name):
    environment = {"SIGNOFF_CORNER": name} if name else {}
    with pytest.raises(SimulationError, match="SIGNOFF_CORNER"):
        model_bench.corner_index(environment)


# The fit
def test_committed_coefficients_equal_a_fresh_fit(tmp_path):
    print("the committed coefficient include against a fit of the committed figures")
    output = tmp_path / "coefficients.vams"
    assert model_fit.main(["--output", str(output)]) == 0
    assert output.read_text() == model_fit.COEFFICIENTS.read_text()


def test_fit_reproduces_its_own_points():
    source, rows = model_fit.read_figures(model_fit.FIGURES)
    print(f"figures of {source}")
    coefficients = model_fit.fit(rows)
    for row in rows:
        found = coefficients[row["corner"]]["frequency"]
        value = sum(term * base for term, base in zip(found, model_fit.basis(row["temp"], row["vdd"])))
        print(f"  {row['corner']} {row['temp']:g} C {row['vdd']:g} V: {value:.1f} against {row['freq_hz']:.1f} Hz")
        assert value == pytest.approx(row["freq_hz"], rel=0.005)


@pytest.mark.parametrize("case, message", [
    ("missing", "not found"),
    ("no_source", "does not begin with the line"),
    ("garbled", "is not a number"),
    ("short", "holds 4 fit points"),
])
def test_bad_figures_fail(case, message, tmp_path, capsys):
    print(f"case figures file {case}")
    path = tmp_path / "figures.csv"
    lines = model_fit.FIGURES.read_text().splitlines()
    if case == "no_source":
        path.write_text("\n".join(lines[1:]) + "\n")
    elif case == "garbled":
        path.write_text("\n".join(lines[:3] + [lines[3].replace(",1.8,", ",1.8x,", 1)] + lines[4:]) + "\n")
    elif case == "short":
        path.write_text("\n".join(lines[:2] + lines[3:]) + "\n")
    assert model_fit.main(["--figures", str(path), "--output", str(tmp_path / "out.vams")]) == 2
    output = capsys.readouterr().out
    print(output)
    assert "model fit: ERROR" in output and message in output


def test_singular_points_fail():
    with pytest.raises(model_fit.FitError, match="do not determine"):
        model_fit.least_squares([(27.0, 1.8)] * 5, [1.0] * 5)


# The model against a plain deck of itself
def model_case(tmp_path, old=None, new=None):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    text = (CASES / "tt_command.txt").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    (folder / "command.log").write_text(text)
    return folder


def test_model_agrees_with_its_plain_deck(tmp_path):
    results = []
    block_check.check_model(model_case(tmp_path), lambda passed, text: results.append((passed, text)))
    for passed, text in results:
        print(f"  {'pass' if passed else 'FAIL'} {text}")
    assert len(results) == 2 and all(passed for passed, _ in results)


def test_model_frequency_off_its_plain_deck_is_caught(tmp_path):
    text = (CASES / "tt_command.txt").read_text()
    old = next(line for line in text.splitlines() if line.startswith("model_freq_khz_1 = "))
    value = float(old.split("=")[1])
    results = []
    block_check.check_model(model_case(tmp_path, old, f"model_freq_khz_1 = {value * 1.0011:.9g}"),
                            lambda passed, text: results.append((passed, text)))
    assert [passed for passed, _ in results] == [False, True]


def test_model_run_without_its_log_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    with pytest.raises(block_check.CheckError, match="not found"):
        block_check.check_model(folder, lambda passed, text: None)
