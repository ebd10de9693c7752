"""Figures of the block benches"""

import argparse
import os
import sys
from pathlib import Path

from latwick.waveforms import (
    WaveformError,
    check_rails,
    crossings,
    period_average,
    read_wrdata,
    whole_period_frequency,
    worst_deviation_pct,
)

REFERENCE_TEMPERATURE = 27.0
DRIFT_TEMPERATURES = {"m25": -25.0, "0": 0.0, "27": 27.0, "55": 55.0, "80": 80.0}
DRIFT_POINTS = sorted({-25.0 + 5.0 * step for step in range(22)} | {REFERENCE_TEMPERATURE})
SUPPLIES = {"171": 1.71, "180": 1.8, "189": 1.89}
NOMINAL_SUPPLY = "180"
RING_NODES = [f"ring{index}" for index in range(1, 6)]

# Each transient figure is taken over this many whole periods. A run that starts from
# its operating point counts them from SETTLE, and the start-up bench's fast run, which
# starts from 0 V, counts its reference from FAST_REFERENCE.
PERIODS = 5
SETTLE = 10e-6
FAST_REFERENCE = 30e-6
FAST_RAMP = 1e-6
SLOW_RAMP = 1e-3
FINAL_PERIODS = PERIODS
VREF_BAND = 0.01
FREQUENCY_BAND = 0.02


def supply_voltage(environment=os.environ):
    """Return the run's supply from SIGNOFF_VDD."""
    text = environment.get("SIGNOFF_VDD")
    if text is None:
        raise WaveformError("SIGNOFF_VDD is not set")
    try:
        value = float(text)
    except ValueError:
        raise WaveformError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not 0.5 < value < 5.0:
        raise WaveformError(f"SIGNOFF_VDD of {value:g} V is not a supply")
    return value


def read_transient(path, names, supply):
    """Return the scale and vectors of a transient file, failing a run whose ring or VREF left the rails."""
    times, vectors = read_wrdata(path, names)
    check_rails(path, {name: vectors[name] for name in names if name == "vref" or name in RING_NODES}, supply)
    return times, vectors


def ring_edges(times, ring, clock, supply, start=None, periods=None):
    """Return the falling edges of a ring node at half the supply, checking that the clock follows them.

    The slow starved edge of the ring node is timed in place of the clock's fast
    edge, which falls between two time steps of the transient and would add up
    to one step of error to each edge. With a count of periods, the first that
    many whole periods from start are taken, and a run that holds fewer fails.
    The clock must give as many rising edges, within one, over the same span.
    """
    edges = [edge for edge in crossings(times, ring, supply / 2, rising=False) if start is None or edge >= start]
    if periods is not None:
        if len(edges) < periods + 1:
            raise WaveformError(f"the ring gives {max(len(edges) - 1, 0)} whole periods from "
                                f"{1e6 * (start or 0.0):g} us, fewer than {periods}")
        edges = edges[:periods + 1]
    if not edges:
        raise WaveformError("the ring gives no falling edge")
    clock_edges = [edge for edge in crossings(times, clock, supply / 2) if edges[0] <= edge <= edges[-1]]
    if abs(len(clock_edges) - (len(edges) - 1)) > 1:
        raise WaveformError(f"the clock gives {len(clock_edges)} edges where the ring gives {len(edges) - 1} periods")
    return edges


def clock_frequency(times, ring, clock, supply, start=SETTLE, periods=PERIODS):
    """Return the VCO frequency over a fixed count of whole periods."""
    return whole_period_frequency(ring_edges(times, ring, clock, supply, start, periods))


def value_at(scale, values, point, tolerance=1e-6):
    """Return the value of a swept vector at one sweep point."""
    for position, value in zip(scale, values):
        if abs(position - point) <= tolerance:
            return value
    raise WaveformError(f"the drift bench holds no point at {point:g}")


def drift_figures(directory, supply):
    """Return the drift figures, leaving out freq_drift_pct when the ring does not run."""
    directory = Path(directory)
    figures, notes = {}, []

    # VREF and the start-up leakage from the operating points
    temperatures, vectors = read_wrdata(directory / "drift_dc", ["vref", "leak"])
    if len(temperatures) != len(DRIFT_POINTS) or any(abs(a - b) > 1e-6 for a, b in zip(temperatures, DRIFT_POINTS)):
        raise WaveformError(f"the operating points span {temperatures[0]:g} to {temperatures[-1]:g} C in "
                            f"{len(temperatures)} points, not -25 to 80 C in 5 C steps and 27 C")
    reference = value_at(temperatures, vectors["vref"], REFERENCE_TEMPERATURE)
    figures["vref_27_v"] = reference
    figures["vref_drift_pct"] = worst_deviation_pct(vectors["vref"], reference)
    figures["startup_leak_na"] = 1e9 * max(abs(value) for value in vectors["leak"])

    # frequency at each transient temperature, from a VREF that matches its operating point
    levels = {name: value_at(temperatures, vectors["vref"], celsius) for name, celsius in DRIFT_TEMPERATURES.items()}
    frequency_drift(directory, "drift_tran", supply, figures, notes, levels)
    return figures, notes


def frequency_drift(directory, prefix, supply, figures, notes, levels=None):
    """Add the frequency at each drift temperature and freq_drift_pct, or a note where the ring does not run.

    Where operating point levels are given, a transient whose VREF over the measured
    periods lies more than VREF_BAND from its operating point gives no frequency,
    since it has settled in another state.
    """
    frequencies = {}
    for name in DRIFT_TEMPERATURES:
        times, waves = read_transient(Path(directory) / f"{prefix}_{name}", ["clk", "vref"] + RING_NODES, supply)
        try:
            edges = ring_edges(times, waves["ring1"], waves["clk"], supply, SETTLE, PERIODS)
            frequency = whole_period_frequency(edges)
            if levels is not None:
                level = period_average(times, waves["vref"], edges[0], edges[-1])
                if abs(level / levels[name] - 1) > VREF_BAND:
                    raise WaveformError(f"VREF runs at {level:.5f} V against {levels[name]:.5f} V at its "
                                        "operating point")
        except WaveformError as error:
            notes.append(f"no clock at {DRIFT_TEMPERATURES[name]:g} C: {error}")
            continue
        frequencies[name] = frequency
        figures[f"freq_{name}_khz"] = frequency / 1e3
    if len(frequencies) == len(DRIFT_TEMPERATURES):
        figures["freq_drift_pct"] = worst_deviation_pct(list(frequencies.values()), frequencies["27"])
    else:
        notes.append("freq_drift_pct is left out, so its row fails")


def ring_drift_figures(directory, supply):
    """Return the ring's frequency at each drift temperature, fed from a fixed VREF."""
    figures, notes = {}, []
    frequency_drift(directory, "ring_tran", supply, figures, notes)
    return figures, notes


def supply_figures(directory):
    """Return the frequency shift at 1.71 and 1.89 V against 1.8 V."""
    directory = Path(directory)
    frequencies = {}
    for name, supply in SUPPLIES.items():
        times, waves = read_transient(directory / f"supply_{name}", ["clk", "vref"] + RING_NODES, supply)
        frequencies[name] = clock_frequency(times, waves["ring1"], waves["clk"], supply)
    others = [frequency for name, frequency in frequencies.items() if name != NOMINAL_SUPPLY]
    figures = {f"freq_{name}_khz": frequency / 1e3 for name, frequency in frequencies.items()}
    figures["freq_shift_pct"] = worst_deviation_pct(others, frequencies[NOMINAL_SUPPLY])
    return figures, []


def current_figures(directory, supply):
    """Return the average supply current over a fixed count of whole VCO periods."""
    times, waves = read_transient(Path(directory) / "current", ["clk", "vref"] + RING_NODES + ["isupply"], supply)
    edges = ring_edges(times, waves["ring1"], waves["clk"], supply, SETTLE, PERIODS)
    average = period_average(times, waves["isupply"], edges[0], edges[-1])
    return {"idd_ua": -1e6 * average}, []


def period_series(times, ring, vref, supply):
    """Return (start, end, frequency, average VREF) of every whole ring period.

    The clock is not held to the ring here, since it follows the supply up
    through half the final supply before the ring starts.
    """
    edges = crossings(times, ring, supply / 2, rising=False)
    series = []
    for start, end in zip(edges, edges[1:]):
        series.append((start, end, 1 / (end - start), period_average(times, vref, start, end)))
    return series


def final_values(series, periods=FINAL_PERIODS):
    """Return the frequency and VREF over the last whole periods of a run."""
    if len(series) < periods:
        raise WaveformError(f"the run ends with {len(series)} whole periods, fewer than {periods}")
    last = series[-periods:]
    span = last[-1][1] - last[0][0]
    vref = sum((end - start) * average for start, end, _, average in last) / span
    return periods / span, vref


def settle_after(series, ramp_end, frequency, vref):
    """Return the time after the ramp from which every period stays within both bands.

    The block counts as unsettled until its first whole period, and as settled at
    the ramp's end (0) when every period from there on is within both bands.
    """
    if not series:
        raise WaveformError("the clock has no whole period")
    settled = series[0][0]
    for start, end, period_frequency, average in series:
        if abs(period_frequency / frequency - 1) > FREQUENCY_BAND or abs(average / vref - 1) > VREF_BAND:
            settled = end
    if settled >= series[-1][1]:
        raise WaveformError("the last period lies outside its band")
    return max(0.0, settled - ramp_end)


def startup_figures(directory, supply):
    """Return the settle times after the slow and fast ramps, held against the drift bench's values."""
    directory = Path(directory)
    figures, notes = {}, []

    # references: the DC operating point, and whole periods of the fast run once it has settled
    _, operating = read_wrdata(directory / "startup_op", ["vref"], minimum=1)
    if len(operating["vref"]) != 1:
        raise WaveformError(f"the operating point file holds {len(operating['vref'])} points, expected 1")
    reference_vref = operating["vref"][-1]
    times, waves = read_transient(directory / "startup_fast", ["clk", "vref"] + RING_NODES, supply)
    reference_frequency = clock_frequency(times, waves["ring1"], waves["clk"], supply, FAST_REFERENCE, PERIODS)
    figures["vref_reference_v"] = reference_vref
    figures["freq_reference_khz"] = reference_frequency / 1e3

    # settle time of each ramp against its own final values
    for label, ramp in (("fast", FAST_RAMP), ("slow", SLOW_RAMP)):
        times, waves = read_transient(directory / f"startup_{label}", ["clk", "vref"] + RING_NODES, supply)
        series = period_series(times, waves["ring1"], waves["vref"], supply)
        final_series = [period for period in series if period[0] >= ramp]
        frequency, vref = final_values(final_series)
        ring_edges(times, waves["ring1"], waves["clk"], supply, start=final_series[-FINAL_PERIODS][0])
        figures[f"final_freq_{label}_khz"] = frequency / 1e3
        figures[f"final_vref_{label}_v"] = vref
        frequency_error = abs(frequency / reference_frequency - 1)
        vref_error = abs(vref / reference_vref - 1)
        if frequency_error > FREQUENCY_BAND or vref_error > VREF_BAND:
            notes.append(f"the {label} ramp ends {100 * vref_error:.2f} % off the DC VREF and "
                         f"{100 * frequency_error:.2f} % off the drift frequency, so settle_{label}_us is left out")
            continue
        figures[f"settle_{label}_us"] = 1e6 * settle_after(series, ramp, frequency, vref)
    return figures, notes


def print_figures(label, figures, notes):
    """Print a bench's notes under its label and its figures as name = value lines."""
    for note in notes:
        print(f"{label}: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_directory(directory, environment=os.environ):
    """Return the run folder given, or else $SIGNOFF_DIR, failing when neither is set."""
    directory = directory or environment.get("SIGNOFF_DIR")
    if not directory:
        raise WaveformError("no run folder: SIGNOFF_DIR is not set")
    return directory


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of one block bench from its waveforms.")
    parser.add_argument("bench", choices=["drift", "supply", "current", "startup", "ring_drift"])
    parser.add_argument("--directory", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    # read the waveforms of the run
    try:
        directory = run_directory(arguments.directory)
        if arguments.bench == "drift":
            figures, notes = drift_figures(directory, supply_voltage())
        elif arguments.bench == "ring_drift":
            figures, notes = ring_drift_figures(directory, supply_voltage())
        elif arguments.bench == "supply":
            figures, notes = supply_figures(directory)
        elif arguments.bench == "current":
            figures, notes = current_figures(directory, supply_voltage())
        else:
            figures, notes = startup_figures(directory, supply_voltage())
    except WaveformError as error:
        print(f"{arguments.bench}: ERROR {error}")
        return 2

    print_figures(arguments.bench, figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
