"""Shared-rail figure tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from cases import rail as cases
from latwick.characterisation import rail
from latwick.waveforms import WaveformError

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = 1.8


def figures(directory):
    print(f"reading the rail runs in {directory}")
    found = rail.rail_figures(directory, SUPPLY)
    for name in ("vref_error_pct", "vref_error_temp", "vref_error_period", "freq_error_pct", "freq_shift_pct",
                 "idd_ua", "dip_mv", "dip_period", "carry_period_27", "window_close_period_27"):
        print(f"  {name} = {found[name]:.6g}")
    return found


def test_figures_follow_a_hand_sum(tmp_path):
    per_temperature = {"m25": {"idle": 204e3, "counting": 203e3}, "80": {"idle": 196e3, "counting": 193e3}}
    found = figures(cases.write_runs(tmp_path, per_temperature, counting=198e3, current=4.5e-6))

    # frequencies against the idle 27 C frequency and against idle at the same temperature
    assert found["freq_error_pct"] == pytest.approx(100 * (1 - 193 / 200), rel=1e-6)
    assert found["freq_shift_pct"] == pytest.approx(100 * (1 - 193 / 196), rel=1e-6)
    assert found["idd_ua"] == pytest.approx(4.5, rel=1e-6)

    # the timer's events and the sixteen bits' dip at the full carry
    assert (found["load_period_27"], found["window_open_period_27"], found["carry_period_27"],
            found["window_close_period_27"]) == (1, 2, 4, 5)
    assert (found["window_open_count_27"], found["window_close_count_27"]) == (65534, 1)
    assert found["carry_dip_mv_27"] == pytest.approx(16.0 + 1e3 * rail.RAIL_OHMS * 4.5e-6, rel=1e-6)
    assert found["dip_period_27"] == found["carry_period_27"]
    assert found["load_edge_ns_27"] == pytest.approx(0.8 * 1e9 * cases.EDGE, rel=1e-3)


@pytest.mark.parametrize("where", ["m25", "80"])
@pytest.mark.parametrize("late", [False, True])
def test_worst_period_is_found_in_either_order(where, late, tmp_path):
    print(f"case VREF 0.5 % high over two counting periods, {'late' if late else 'early'}, at {where}")
    moment = rail.RELEASE + (28e-6 if late else 3e-6)
    vref = (lambda time: 1.005 if moment <= time < moment + 10e-6 else 1.0)
    other = (lambda time: 1.002 if moment <= time < moment + 10e-6 else 1.0)
    names = [name for name in rail.TEMPERATURES if name not in (where, "27")]
    per_temperature = {where: {"vref_counting": vref}, names[0]: {"vref_counting": other}}
    found = figures(cases.write_runs(tmp_path, per_temperature))
    assert found["vref_error_temp"] == rail.TEMPERATURES[where]
    assert found["vref_error_pct"] == pytest.approx(0.5, rel=1e-6)
    assert (found["vref_error_period"] >= 5) is late


@pytest.mark.parametrize("length, inside", [(6, True), (7, False)])
def test_window_must_close_inside_the_counting_periods(length, inside, tmp_path):
    print(f"case a window {length} counts long, closing {'in' if inside else 'after'} the last counting period")
    directory = cases.write_runs(tmp_path, window_length=length)
    if inside:
        assert figures(directory)["window_close_period_27"] == rail.COUNT_PERIODS
    else:
        with pytest.raises(WaveformError, match="window close falls in no measured counting period"):
            rail.rail_figures(directory, SUPPLY)


def test_idle_periods_must_end_before_the_release(tmp_path):
    print("case an idle ring at 110 kHz, whose three periods from 10 us end after the release")
    with pytest.raises(WaveformError, match="after the release"):
        rail.rail_figures(cases.write_runs(tmp_path, idle=110e3), SUPPLY)


@pytest.mark.parametrize("value, message", [(rail.LOAD_VALUE - 1, "by counting, not by its load"),
                                            (100, "never holds its load value")])
def test_timer_loaded_with_another_value_fails(value, message, tmp_path):
    print(f"case a timer loaded with {value} in place of {rail.LOAD_VALUE}")
    with pytest.raises(WaveformError, match=message):
        rail.rail_figures(cases.write_runs(tmp_path, load_value=value), SUPPLY)


def test_current_of_the_wrong_sense_fails(tmp_path):
    print("case the block's current read with its sign reversed")
    with pytest.raises(WaveformError, match="current reads"):
        rail.rail_figures(cases.write_runs(tmp_path, current=-5e-6), SUPPLY)


def test_missing_run_fails(tmp_path):
    print("case the 80 C run missing")
    cases.write_runs(tmp_path, names=("m25", "27"))
    with pytest.raises(WaveformError, match="rail_80 not found"):
        rail.rail_figures(tmp_path, SUPPLY)


def test_garbled_run_fails_the_command(tmp_path, capsys, monkeypatch):
    print("case a garbled run file, through the command")
    cases.write_runs(tmp_path)
    (tmp_path / "rail_27").write_text("not a number\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert rail.main(["--directory", str(tmp_path)]) == 2
    assert "rail: ERROR" in capsys.readouterr().out


def test_committed_deck_matches_a_fresh_write(tmp_path):
    print("the rail deck typed out afresh against the committed one")
    output = tmp_path / "rail.sp"
    subprocess.run([sys.executable, str(ROOT / "benches" / "write_rail_bench.py"), "--output", str(output)],
                   check=True)
    assert output.read_text() == (ROOT / "benches" / "rail.sp").read_text()


def test_deck_loads_what_the_energy_guide_sizes():
    print("loads on the logic rail against the timer's energy per count")
    text = (ROOT / "benches" / "rail.sp").read_text()
    assert text.count(f"{rail.CLOCK_LOAD * 1e15:g}f") == 1
    assert text.count(f"{rail.BIT_LOAD * 1e15:g}f") == rail.BITS + 1
    energy = (rail.CLOCK_LOAD + rail.BIT_LOAD) * SUPPLY ** 2
    print(f"  {1e12 * energy:.3f} pJ a count")
    assert energy == pytest.approx(1.142e-12, rel=0.01)
