"""Period jitter of the jitter bench"""

import argparse
import math
import sys
from pathlib import Path

from latwick.characterisation.block import print_figures, read_transient, run_directory, supply_voltage
from latwick.waveforms import WaveformError, crossings, sample_variance

# Settling before the measured periods, and their count
SETTLE = 30e-6
PERIODS = 100


def period_series(times, clock, supply, start=SETTLE, periods=PERIODS):
    """Return the first count of whole periods of the clock's rising edges from start.

    A run that holds fewer whole periods fails, so the figure always rests on the same count.
    """
    edges = [edge for edge in crossings(times, clock, supply / 2) if edge >= start]
    if len(edges) < periods + 1:
        raise WaveformError(f"the clock gives {max(len(edges) - 1, 0)} whole periods from {1e6 * start:g} us, "
                            f"fewer than {periods}")
    edges = edges[:periods + 1]
    return [later - earlier for earlier, later in zip(edges, edges[1:])]


def jitter_figures(periods):
    """Return the mean period and the RMS period jitter as a share of it, from a series of periods."""
    if len(periods) < 2:
        raise WaveformError("a jitter figure needs at least two periods")
    if any(period <= 0 for period in periods):
        raise WaveformError("a period at or below zero")
    mean = sum(periods) / len(periods)
    spread = math.sqrt(sample_variance(periods))
    return {"period_us": 1e6 * mean, "frequency_khz": 1e-3 / mean, "period_sigma_ns": 1e9 * spread,
            "period_jitter_ppm": 1e6 * spread / mean, "periods": float(len(periods)),
            "shortest_us": 1e6 * min(periods), "longest_us": 1e6 * max(periods)}


def bench_figures(directory, supply):
    """Return the jitter bench's figures from its waveform file."""
    times, vectors = read_transient(Path(directory) / "jitter", ["clk", "vref", "ring1"], supply)
    return jitter_figures(period_series(times, vectors["clk"], supply))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the period jitter of the jitter bench's run.")
    parser.add_argument("--directory", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        figures = bench_figures(run_directory(arguments.directory), supply_voltage())
    except WaveformError as error:
        print(f"jitter: ERROR {error}")
        return 2
    print_figures("jitter", figures, [f"{PERIODS} whole periods of CLK from {1e6 * SETTLE:g} us"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
