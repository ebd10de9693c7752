"""Shared-rail figures"""

import argparse
import sys
from pathlib import Path

from latwick.characterisation.block import (
    RING_NODES,
    SETTLE,
    print_figures,
    read_transient,
    ring_edges,
    run_directory,
    supply_voltage,
)
from latwick.waveforms import WaveformError, crossings, period_average, whole_period_frequency

# The rail that the block's VDD and the timer's logic share
RAIL_OHMS = 10.0

# The timer is held in reset with its clock gated until RELEASE, loaded until LOAD_END and then
# counts. The idle figures come from IDLE_PERIODS whole periods from SETTLE, which end before the
# release down to 143 kHz. The counting figures come from COUNT_PERIODS whole periods from the
# first falling ring edge after RELEASE, which hold the full carry and both window edges at every
# corner, and which STOP holds down to 136 kHz. The load must span a falling and then a rising
# clock edge after the release at the slowest corner, 1.5 periods of 7.4 us.
IDLE_PERIODS = 3
RELEASE = 38e-6
LOAD_END = 51e-6
STOP = 105e-6
COUNT_PERIODS = 8
LOAD_VALUE = 65533
WINDOW_OPEN = 65534
WINDOW_LENGTH = 3
BITS = 16

# One transient at each temperature, the 27 C run's idle figures being the reference
TEMPERATURES = {"m25": -25.0, "27": 27.0, "80": 80.0}
REFERENCE = "27"
CHECKED = "27"
CHECKED_PERIOD = 2

# The loads on the logic rail, charged from it when their inverter's input falls
CLOCK_LOAD = 340e-15
BIT_LOAD = 12.5e-15

# The full carry's dip is looked for this long after its rising clock edge
CARRY_SPAN = 50e-9

COUNT_NAMES = [f"count{bit}" for bit in range(BITS - 1, -1, -1)]
COLUMNS = (["clk", "vref"] + RING_NODES + ["rail", "iblock", "reset_n", "window"] + COUNT_NAMES
           + ["count0_load"])


def value_at(times, values, moment):
    """Return a waveform's value at a moment, read on the straight segment around it."""
    if not times[0] <= moment <= times[-1]:
        raise WaveformError(f"{1e6 * moment:.3f} us lies outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= moment:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (moment - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def span_minimum(times, values, start, end):
    """Return the time and value of a waveform's least point between start and end."""
    inside = [(value, time) for time, value in zip(times, values) if start <= time <= end]
    if not inside:
        raise WaveformError(f"no point between {1e6 * start:.3f} and {1e6 * end:.3f} us")
    value, time = min(inside)
    return time, value


def release_time(times, reset, supply):
    """Return when the timer's reset is released."""
    rises = crossings(times, reset, supply / 2)
    if len(rises) != 1:
        raise WaveformError(f"the reset rises {len(rises)} times, expected once")
    return rises[0]


def read_counts(times, waves, supply, clock_rises, span):
    """Return (rising clock edge, count, window) for each rising edge, read half a period after it."""
    found = []
    for rise in clock_rises:
        moment = rise + span / 2
        bits = "".join("1" if value_at(times, waves[name], moment) > supply / 2 else "0" for name in COUNT_NAMES)
        window = 1 if value_at(times, waves["window"], moment) > supply / 2 else 0
        found.append((rise, int(bits, 2), window))
    return found


def period_of(edges, moment, release=None):
    """Return the 1-based index of the period between ring edges that holds a moment.

    A moment after the release and before the first period is in period 0, and any other
    moment outside the periods in None.
    """
    for index, (start, end) in enumerate(zip(edges, edges[1:]), start=1):
        if start <= moment < end:
            return index
    if release is not None and release <= moment < edges[0]:
        return 0
    return None


def count_events(counts, edges, release):
    """Return the periods of the load, the full carry and both window edges, failing a wrong count.

    After the last rising edge that loads LOAD_VALUE, each edge must add one, modulo 2^16. The
    load may fall before the first counting period, and the carry and both window edges must
    fall inside the counting periods.
    """
    values = [count for _, count, _ in counts]
    if LOAD_VALUE not in values:
        raise WaveformError(f"the timer never holds its load value {LOAD_VALUE}, counts {values}")
    loaded = len(values) - 1 - values[::-1].index(LOAD_VALUE)
    if loaded > 0 and values[loaded - 1] == (LOAD_VALUE - 1) % 65536:
        raise WaveformError(f"the count reaches {LOAD_VALUE} by counting, not by its load, counts {values}")
    for earlier, later in zip(values[loaded:], values[loaded + 1:]):
        if later != (earlier + 1) % 65536:
            raise WaveformError(f"the timer counts {earlier} then {later} after its load, counts {values}")
    events = {"load_period": period_of(edges, counts[loaded][0], release)}
    for (_, earlier, window_before), (rise, later, window_after) in zip(counts, counts[1:]):
        if earlier == 65535 and later == 0:
            events["carry_period"] = period_of(edges, rise)
            events["carry_count_edge"] = rise
        if (window_before, window_after) == (0, 1):
            events["window_open_period"] = period_of(edges, rise)
            events["window_open_count"] = later
        if (window_before, window_after) == (1, 0):
            events["window_close_period"] = period_of(edges, rise)
            events["window_close_count"] = later
    for name in ("load_period", "carry_period", "window_open_period", "window_close_period"):
        if events.get(name) is None:
            raise WaveformError(f"the {name.replace('_period', '').replace('_', ' ')} falls in no measured "
                                f"counting period, counts {values}")
    return events


def rise_time(times, values, start, end, supply):
    """Return the 10 to 90 % rise time of a waveform's first rising edge between start and end."""
    low = [time for time in crossings(times, values, 0.1 * supply) if start <= time <= end]
    high = [time for time in crossings(times, values, 0.9 * supply) if start <= time <= end]
    if not low or not high or high[0] <= low[0]:
        raise WaveformError(f"no rising edge between {1e6 * start:.4f} and {1e6 * end:.4f} us")
    return high[0] - low[0]


def temperature_figures(path, supply):
    """Return the idle and counting figures of one transient, and the counting periods' VREF averages."""
    times, waves = read_transient(path, COLUMNS, supply)

    # idle periods after settling
    idle = ring_edges(times, waves["ring1"], waves["clk"], supply, SETTLE, IDLE_PERIODS)
    release = release_time(times, waves["reset_n"], supply)
    if idle[-1] > release:
        raise WaveformError(f"the idle periods end at {1e6 * idle[-1]:.2f} us, after the release at "
                            f"{1e6 * release:.2f} us")

    # counting periods from the release
    edges = ring_edges(times, waves["ring1"], waves["clk"], supply, release, COUNT_PERIODS)
    figures = {
        "idle_freq_khz": whole_period_frequency(idle) / 1e3,
        "idle_vref_v": period_average(times, waves["vref"], idle[0], idle[-1]),
        "count_freq_khz": whole_period_frequency(edges) / 1e3,
        "idd_ua": 1e6 * period_average(times, waves["iblock"], edges[0], edges[-1]),
        "idle_idd_ua": 1e6 * period_average(times, waves["iblock"], idle[0], idle[-1]),
    }
    if figures["idd_ua"] <= 0:
        raise WaveformError(f"the block's current reads {figures['idd_ua']:.4g} uA while counting")
    vrefs = [period_average(times, waves["vref"], start, end) for start, end in zip(edges, edges[1:])]

    # the timer's count at each rising clock edge
    span = (edges[-1] - edges[0]) / COUNT_PERIODS
    rises = [rise for rise in crossings(times, waves["clk"], supply / 2) if release <= rise < edges[-1]]
    events = count_events(read_counts(times, waves, supply, rises, span), edges, release)
    carry = events.pop("carry_count_edge")
    figures.update(events)

    # the rail's worst dip, and the dip and the load's edge at the full carry
    low_time, low = span_minimum(times, waves["rail"], edges[0], edges[-1])
    figures["dip_mv"] = 1e3 * (supply - low)
    figures["dip_period"] = period_of(edges, low_time)
    figures["carry_dip_mv"] = 1e3 * (supply - span_minimum(times, waves["rail"], carry, carry + CARRY_SPAN)[1])
    figures["load_edge_ns"] = 1e9 * rise_time(times, waves["count0_load"], carry, carry + CARRY_SPAN, supply)
    return figures, vrefs, edges, times, waves


def rail_figures(directory, supply):
    """Return the rail figures over the three temperatures."""
    directory = Path(directory)
    runs = {name: temperature_figures(directory / f"rail_{name}", supply) for name in TEMPERATURES}
    reference = runs[REFERENCE][0]
    figures = {}
    for name, (found, vrefs, edges, times, waves) in runs.items():
        found["count_vref_v"] = period_average(times, waves["vref"], edges[0], edges[-1])
        found["vref_error_pct"] = 100 * max(abs(vref / reference["idle_vref_v"] - 1) for vref in vrefs)
        figures.update({f"{key}_{name}": value for key, value in found.items()})

    # worst counting period against the idle reference
    worst = max((abs(vref / reference["idle_vref_v"] - 1), name, index)
                for name, (_, vrefs, _, _, _) in runs.items() for index, vref in enumerate(vrefs, start=1))
    figures["vref_error_pct"] = 100 * worst[0]
    figures["vref_error_temp"] = TEMPERATURES[worst[1]]
    figures["vref_error_period"] = worst[2]
    figures["freq_error_pct"] = max(100 * abs(found["count_freq_khz"] / reference["idle_freq_khz"] - 1)
                                    for found, *_ in runs.values())
    figures["freq_shift_pct"] = max(100 * abs(found["count_freq_khz"] / found["idle_freq_khz"] - 1)
                                    for found, *_ in runs.values())
    figures["idd_ua"] = max(found["idd_ua"] for found, *_ in runs.values())
    deepest = max(runs, key=lambda name: runs[name][0]["dip_mv"])
    figures["dip_mv"] = runs[deepest][0]["dip_mv"]
    figures["dip_temp"] = TEMPERATURES[deepest]
    figures["dip_period"] = runs[deepest][0]["dip_period"]

    # one counting period again, for the block check's meas
    _, vrefs, edges, times, waves = runs[CHECKED]
    figures["check_period_us"] = 1e6 * (edges[CHECKED_PERIOD] - edges[CHECKED_PERIOD - 1])
    figures["check_vref_v"] = vrefs[CHECKED_PERIOD - 1]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the shared-rail figures from the bench's three transients.")
    parser.add_argument("--directory", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    # read the runs and take the figures
    try:
        figures = rail_figures(run_directory(arguments.directory), supply_voltage())
    except WaveformError as error:
        print(f"rail: ERROR {error}")
        return 2

    print_figures("rail", figures, [])
    return 0


if __name__ == "__main__":
    sys.exit(main())
