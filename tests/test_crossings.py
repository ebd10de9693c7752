"""Crossing study tests"""

from pathlib import Path

import pytest

from latwick.waveforms import WaveformError
from latwick.studies import crossings

PERIOD = 5e-6


def series_of(values, start=0.0, period=PERIOD):
    """Return whole periods of one length whose VREF averages are the given values."""
    return [(start + index * period, start + (index + 1) * period, 1 / period, value)
            for index, value in enumerate(values)]


@pytest.mark.parametrize("share, settled", [(0.0099, True), (0.0101, False)])
def test_vref_settles_within_one_percent(share, settled):
    print(f"one period {100 * share:.2f} % above the mean of five")
    # four periods at 1 V and one at x lie x / mean - 1 = 4 (x - 1) / (4 + x) apart
    high = (4 + 4 * share) / (4 - share)
    figures = crossings.settled_vref(series_of([1.0, 1.0, 1.0, 1.0, high]))
    assert figures["vref_spread_pct"] == pytest.approx(100 * share)
    assert figures["vref_settled"] is settled


@pytest.mark.parametrize("peaks", [(1.030, 1.029), (1.029, 1.030)])
def test_step_overshoot_is_the_largest_excursion_in_either_order(peaks):
    print(f"two overshooting periods of {peaks[0]} and {peaks[1]} V after a move to 1.020 V")
    values = [1.0] * 8 + [peaks[0], peaks[1]] + [1.020] * 10
    figures = crossings.step_response(series_of(values), step_time=8 * PERIOD)
    assert figures["move_mv"] == pytest.approx(20.0)
    assert figures["overshoot_pct"] == pytest.approx(50.0)


def test_step_settles_at_the_last_period_past_its_band():
    print("a period 10.1 % of the move away, then one 9.9 % away")
    values = [1.0] * 8 + [1.02 - 0.00202, 1.02 - 0.00198] + [1.02] * 10
    figures = crossings.step_response(series_of(values), step_time=8 * PERIOD)
    assert figures["settle_us"] == pytest.approx(1e6 * PERIOD)
    assert figures["overshoot_pct"] == 0.0


def test_a_step_with_too_few_periods_or_no_move_fails():
    print("two periods before the step, then no move at all")
    with pytest.raises(WaveformError, match="before the step"):
        crossings.step_response(series_of([1.0] * 12), step_time=2 * PERIOD)
    with pytest.raises(WaveformError, match="does not move"):
        crossings.step_response(series_of([1.0] * 20), step_time=8 * PERIOD)


def test_dip_returns_after_the_last_period_out_of_band():
    print("a period 2.1 % fast after the dip, then one 1.9 % fast")
    before = series_of([1.0] * 8, start=0.0)
    after = [(70e-6, 70e-6 + PERIOD / 1.021, 1.021 / PERIOD, 1.0),
             (70e-6 + PERIOD, 70e-6 + PERIOD + PERIOD / 1.019, 1.019 / PERIOD, 1.0)]
    after += series_of([1.0] * 6, start=80e-6)
    figures = crossings.dip_recovery(before + after, dip_start=40e-6, dip_end=62e-6)
    assert figures["return_us"] == pytest.approx(1e6 * (70e-6 + PERIOD / 1.021 - 62e-6))


def test_a_dip_that_never_returns_fails():
    print("VREF 1.5 % low to the end of the run")
    series = series_of([1.0] * 8) + series_of([0.985] * 8, start=62e-6)
    with pytest.raises(WaveformError, match="last period"):
        crossings.dip_recovery(series, dip_start=40e-6, dip_end=62e-6)


def test_run_folders_name_their_corner_and_point():
    print("reading two run folder names and a garbled one")
    assert crossings.run_point(Path("ff_rc_high_cold_temp_80_vdd_1.89")) == ("ff_rc_high_cold", 80.0, 1.89)
    assert crossings.run_point(Path("tt")) == ("tt", None, None)
    with pytest.raises(WaveformError, match="names no corner"):
        crossings.run_point(Path("TT-27"))


def test_missing_or_garbled_runs_fail(tmp_path, capsys):
    print("an empty folder, then a garbled waveform")
    assert crossings.main([str(tmp_path)]) == 2
    assert "CROSSINGS ERROR" in capsys.readouterr().out
    run = tmp_path / "crossings_current" / "spec" / "current" / "tt_temp_27_vdd_1.8"
    run.mkdir(parents=True)
    (run / "current").write_text("0 1 garbled\n")
    with pytest.raises(WaveformError):
        crossings.block_case(run, 1.8)


@pytest.mark.parametrize("peaks", [(5.1, 5.0), (5.0, 5.1)])
def test_raw_overshoot_is_the_largest_excursion_in_either_order(peaks):
    print(f"a raw waveform peaking at {peaks[0]} and {peaks[1]} mV on its way to 4.5 mV")
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 0.0, peaks[0], peaks[1], 4.5, 4.5]
    assert crossings.raw_overshoot(times, values, 0.5, 0.0, 4.5) == pytest.approx(0.6 / 4.5)


def test_a_raw_waveform_that_never_covers_its_move_fails():
    print("a waveform that reaches half its move")
    with pytest.raises(WaveformError, match="63 %"):
        crossings.rise_time_constant([0.0, 1.0, 2.0], [0.0, 0.5, 0.5], 0.5, 0.0, 1.0)
    with pytest.raises(WaveformError, match="does not move"):
        crossings.raw_overshoot([0.0, 1.0], [1.0, 1.0], 0.5, 1.0, 1.0)
