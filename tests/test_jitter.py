"""Jitter bench, noise sizing and their checks"""

import json
import math
from pathlib import Path

import pytest

from latwick.characterisation import jitter, jitter_check, noise_check, noise_sources
from latwick.waveforms import WaveformError, sample_variance

ROOT = Path(__file__).resolve().parent.parent


def square_wave(edges, supply=1.8, step=1e-9):
    """Return times and values of a clock that rises at each edge and falls halfway to the next."""
    times, values = [0.0], [0.0]
    for rise, after in zip(edges, edges[1:] + [edges[-1] + 5e-6]):
        fall = (rise + after) / 2
        times += [rise - step, rise + step, fall - step, fall + step]
        values += [0.0, supply, supply, 0.0]
    return times, values


def test_exactly_the_counted_periods_are_taken():
    print("a clock of 120 periods of 5 us from 30 us, counting 100")
    edges = [30.5e-6 + 5e-6 * index for index in range(121)]
    times, clock = square_wave(edges)
    periods = jitter.period_series(times, clock, 1.8)
    assert len(periods) == 100
    assert all(abs(period - 5e-6) < 1e-12 for period in periods)


def test_a_run_one_period_short_fails():
    print("a clock of 99 whole periods after settling")
    edges = [30.5e-6 + 5e-6 * index for index in range(100)]
    times, clock = square_wave(edges)
    with pytest.raises(WaveformError, match="99 whole periods"):
        jitter.period_series(times, clock, 1.8)


@pytest.mark.parametrize("periods", [[4e-6, 6e-6, 5e-6, 5e-6], [6e-6, 4e-6, 5e-6, 5e-6]])
def test_jitter_is_the_spread_over_the_mean_in_either_order(periods):
    print(f"periods {periods}")
    figures = jitter.jitter_figures(periods)
    assert figures["period_us"] == pytest.approx(5.0)
    assert figures["period_jitter_ppm"] == pytest.approx(1e6 * math.sqrt(2e-12 / 3) / 5e-6)
    assert figures["shortest_us"] == pytest.approx(4.0) and figures["longest_us"] == pytest.approx(6.0)


def test_too_few_or_negative_periods_fail():
    print("one period, and a period at zero")
    with pytest.raises(WaveformError, match="at least two"):
        jitter.jitter_figures([5e-6])
    with pytest.raises(WaveformError, match="at or below zero"):
        jitter.jitter_figures([5e-6, 0.0])


def test_a_variance_needs_two_samples():
    print("the variance of one sample, then of two")
    with pytest.raises(WaveformError, match="at least two"):
        sample_variance([1.0])
    assert sample_variance([1.0, 3.0]) == pytest.approx(2.0)


def test_missing_or_garbled_waveform_fails(tmp_path):
    print("no waveform file, then a garbled one")
    with pytest.raises(WaveformError, match="not found"):
        jitter.bench_figures(tmp_path, 1.8)
    (tmp_path / "jitter").write_text("0 0 0 1.0 0\n1e-9 x\n")
    with pytest.raises(WaveformError):
        jitter.bench_figures(tmp_path, 1.8)


@pytest.mark.parametrize("ratio, agrees", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_static_check_holds_twenty_percent(ratio, agrees):
    print(f"transient at {ratio} times .noise")
    assert noise_check.compare(ratio * 1e-9, 1e-9)[1] is agrees


@pytest.mark.parametrize("noise", [0.0, -1e-9, float("nan")])
def test_static_check_refuses_a_noise_figure_that_is_none(noise):
    with pytest.raises(noise_check.NoiseCheckError):
        noise_check.compare(1e-9, noise)


def test_static_check_refuses_missing_or_garbled_densities(tmp_path):
    print("no densities file, a garbled one, and one without ms1")
    with pytest.raises(noise_check.NoiseCheckError, match="not found"):
        noise_check.read_sizing(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"slow_edge": {')
    with pytest.raises(noise_check.NoiseCheckError):
        noise_check.read_sizing(garbled)
    record = json.loads((ROOT / "benches" / "jitter_noise.json").read_text())
    record["sources"] = [source for source in record["sources"] if source["name"] != "ms1"]
    lacking = tmp_path / "lacking.json"
    lacking.write_text(json.dumps(record))
    with pytest.raises(noise_check.NoiseCheckError):
        noise_check.read_sizing(lacking)


@pytest.mark.parametrize("ratio, agrees", [(1.99, True), (2.01, False), (0.501, True), (0.499, False)])
def test_hand_check_holds_a_factor_of_two(ratio, agrees):
    print(f"bench at {ratio} times the hand estimate")
    assert jitter_check.judge(ratio * 500.0, 500.0)[1] is agrees


def test_hand_check_refuses_missing_or_garbled_bench_output(tmp_path):
    print("no output, an output without the jitter, and one with two")
    with pytest.raises(jitter_check.JitterCheckError, match="not found"):
        jitter_check.read_bench(tmp_path / "post.log")
    lacking = tmp_path / "lacking.log"
    lacking.write_text("period_us = 5.01\nperiods = 100\n")
    with pytest.raises(jitter_check.JitterCheckError, match="period_jitter_ppm"):
        jitter_check.read_bench(lacking)
    doubled = tmp_path / "doubled.log"
    doubled.write_text("period_us = 5.01\nperiod_jitter_ppm = 700\nperiod_jitter_ppm = 800\nperiods = 100\n")
    with pytest.raises(jitter_check.JitterCheckError, match="2 values"):
        jitter_check.read_bench(doubled)


def test_averaging_white_noise_over_a_span_gives_its_hand_variance():
    print("white noise of 1e-25 A2/Hz averaged over 1 us, spread over a record of 500 us")
    variance = jitter_check.averaged_variance(lambda frequency: 1e-25, 500e-6, 1e-6)
    assert variance == pytest.approx(1e-25 / 2e-6 * (1 - 1e-6 / 500e-6), rel=0.01)


def test_fit_recovers_thermal_and_flicker_parts():
    print("a spectrum of 1e-25 + 2e-21 / f^0.85")
    frequencies = [10 ** (2 + index / 10) for index in range(61)]
    densities = [1e-25 + 2e-21 / frequency ** 0.85 for frequency in frequencies]
    fit = noise_sources.fit_density(frequencies, densities)
    assert fit["thermal"] == pytest.approx(1e-25, rel=0.01)
    assert fit["alpha"] == pytest.approx(0.85, abs=0.01)
    assert fit["flicker"] == pytest.approx(2e-21, rel=0.05)


def test_a_flat_spectrum_gets_no_flicker_part():
    frequencies = [10 ** (2 + index / 10) for index in range(61)]
    assert noise_sources.fit_density(frequencies, [1e-25] * 61)["flicker"] == 0.0


def test_trnoise_amplitudes_follow_the_densities():
    print("white 1e-25 A2/Hz and 1/f of 3.18e-19 A2 at 50 ns")
    white, flicker = noise_sources.trnoise_amplitudes({"thermal": 1e-25, "flicker": 1e-18 / math.pi, "alpha": 1.0},
                                                      step=50e-9)
    assert white == pytest.approx(1e-9)
    assert flicker == pytest.approx(1e-9)


def test_a_frequency_outside_the_spectrum_fails():
    with pytest.raises(noise_sources.SimulationError, match="outside"):
        noise_sources.density_at([100.0, 1000.0], [1e-24, 1e-25], 10.0)


def test_committed_sources_match_a_fresh_sizing(tmp_path):
    print("sizing the noise sources afresh from .noise runs")
    record = noise_sources.write(tmp_path / "runs", densities=tmp_path / "jitter_noise.json",
                                 bench=tmp_path / "jitter.sp")
    assert record["sources"]
    for name in ("jitter_noise.json", "jitter.sp"):
        print(f"comparing benches/{name}")
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text()
