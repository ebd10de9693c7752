"""Window-to-window scatter of a settled transient"""

import argparse
import sys

from latwick.waveforms import WaveformError, crossings, period_average, read_wrdata


def windows(times, ring, supply, start, periods, current=None):
    """Return (start, frequency, average current or None) of every run of whole periods from start on.

    A window begins at each falling edge of the ring node at half the supply and
    spans the given count of whole periods, so successive windows overlap.
    """
    if periods < 1:
        raise WaveformError(f"a window of {periods} periods holds no period")
    edges = [edge for edge in crossings(times, ring, supply / 2, rising=False) if edge >= start]
    if len(edges) < periods + 1:
        raise WaveformError(f"{max(len(edges) - 1, 0)} whole periods from {1e6 * start:g} us, fewer than {periods}")
    found = []
    for first in range(len(edges) - periods):
        begin, end = edges[first], edges[first + periods]
        average = period_average(times, current, begin, end) if current is not None else None
        found.append((begin, periods / (end - begin), average))
    return found


def spread_pct(values):
    """Return the greatest less the least of a list of values, as a share of their mean in percent."""
    if not values:
        raise WaveformError("no window to compare")
    mean = sum(values) / len(values)
    if mean == 0:
        raise WaveformError("a mean of zero gives no relative spread")
    return 100 * (max(values) - min(values)) / abs(mean)


def describe(path, columns, ring, supply, start, periods, current=None, stop=None):
    """Return the first window's figures and the spread over every window of one file."""
    times, vectors = read_wrdata(path, columns)
    found = windows(times, vectors[ring], supply, start, periods, vectors[current] if current else None)
    if stop is not None:
        found = [window for window in found if window[0] + periods / window[1] <= stop]
        if not found:
            raise WaveformError(f"{path}: no window of {periods} periods ends by {1e6 * stop:g} us")
    report = {"windows": len(found), "first_khz": found[0][1] / 1e3,
              "least_khz": min(window[1] for window in found) / 1e3,
              "greatest_khz": max(window[1] for window in found) / 1e3,
              "frequency_spread_pct": spread_pct([window[1] for window in found])}
    if current:
        report["first_ua"] = -1e6 * found[0][2]
        report["current_spread_pct"] = spread_pct([window[2] for window in found])
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print how a transient's frequency and current move from one "
                                                 "window of whole periods to the next.")
    parser.add_argument("files", nargs="+", help="ngspice wrdata files of one bench")
    parser.add_argument("--columns", required=True, help="the file's vector names, comma-separated")
    parser.add_argument("--ring", default="ring1", help="the ring node to time")
    parser.add_argument("--current", help="a supply current to average over each window")
    parser.add_argument("--supply", type=float, default=1.8)
    parser.add_argument("--start", type=float, required=True, help="first edge time in s")
    parser.add_argument("--stop", type=float, help="last window end in s")
    parser.add_argument("--periods", type=int, required=True)
    arguments = parser.parse_args(argv)

    # describe each file
    columns = arguments.columns.split(",")
    for name in [arguments.ring] + ([arguments.current] if arguments.current else []):
        if name not in columns:
            print(f"window scatter: ERROR {name} is not among the columns {arguments.columns}")
            return 2
    for path in arguments.files:
        try:
            report = describe(path, columns, arguments.ring, arguments.supply, arguments.start, arguments.periods,
                              arguments.current, arguments.stop)
        except WaveformError as error:
            print(f"window scatter: ERROR {error}")
            return 2
        print(path + ": " + ", ".join(f"{key} = {value:.6g}" for key, value in report.items()), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
