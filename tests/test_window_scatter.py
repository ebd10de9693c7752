"""Window scatter study tests"""

import pytest

from cases import waveforms
from latwick.waveforms import WaveformError
from latwick.studies import window_scatter

COLUMNS = ["clk", "vref", "ring1", "ring2", "ring3", "ring4", "ring5", "isupply"]


def write_case(tmp_path, frequency_at=None, current=5e-6):
    """Write a current-bench file of a 200 kHz ring whose frequency may follow time."""
    times, ring, clock, vref = waveforms.oscillation(0.0, 70e-6, 200e3, 200, frequency_at)
    path = tmp_path / "current"
    waveforms.write_wrdata(path, times, [clock, vref] + waveforms.ring_nodes(ring) + [[-current] * len(times)])
    return path


def test_steady_ring_has_no_spread(tmp_path):
    print("a steady 200 kHz ring, windows of five periods from 20 us")
    report = window_scatter.describe(write_case(tmp_path), COLUMNS, "ring1", 1.8, 20e-6, 5, "isupply")
    assert report["first_khz"] == pytest.approx(200.0, rel=1e-3)
    assert report["frequency_spread_pct"] == pytest.approx(0.0, abs=0.02)
    assert report["first_ua"] == pytest.approx(5.0)


@pytest.mark.parametrize("low, high", [(199.8e3, 200.2e3), (200.2e3, 199.8e3)])
def test_spread_spans_the_slowest_and_fastest_window_in_both_orders(tmp_path, low, high):
    print(f"a ring at {low / 1e3:g} kHz until 40 us and {high / 1e3:g} kHz after")
    path = write_case(tmp_path, lambda time: low if time < 40e-6 else high)
    report = window_scatter.describe(path, COLUMNS, "ring1", 1.8, 20e-6, 2)
    assert report["least_khz"] == pytest.approx(199.8, abs=0.02)
    assert report["greatest_khz"] == pytest.approx(200.2, abs=0.02)
    assert report["frequency_spread_pct"] == pytest.approx(0.2, abs=0.01)


def test_stop_keeps_only_the_windows_that_end_by_it(tmp_path):
    print("windows of five periods from 20 us that end by 50 us")
    report = window_scatter.describe(write_case(tmp_path), COLUMNS, "ring1", 1.8, 20e-6, 5, stop=50e-6)
    assert report["windows"] == 1


def test_too_few_periods_fail(tmp_path):
    print("windows of 20 periods in 50 us of a 200 kHz ring")
    with pytest.raises(WaveformError, match="fewer than 20"):
        window_scatter.describe(write_case(tmp_path), COLUMNS, "ring1", 1.8, 20e-6, 20)


def test_missing_file_fails(tmp_path, capsys):
    print("a file that was never written")
    arguments = [str(tmp_path / "current"), "--columns", ",".join(COLUMNS), "--start", "20e-6", "--periods", "5"]
    assert window_scatter.main(arguments) == 2
    assert "not found" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, capsys):
    print("a file with a line of text in it")
    path = write_case(tmp_path)
    path.write_text(path.read_text() + "ngspice stopped here\n")
    arguments = [str(path), "--columns", ",".join(COLUMNS), "--start", "20e-6", "--periods", "5"]
    assert window_scatter.main(arguments) == 2
    assert "expected 16 columns" in capsys.readouterr().out


def test_unknown_ring_column_fails(capsys):
    print("timing a node that the file does not hold")
    assert window_scatter.main(["x", "--columns", "clk,ring", "--ring", "ring1", "--start", "0", "--periods", "5"]) == 2
    assert "not among the columns" in capsys.readouterr().out
