"""Waveform reading and period figures"""

import math
from pathlib import Path


# A transient whose ring node or VREF leaves the rails by more than this has diverged
RAIL_MARGIN = 0.3


class WaveformError(Exception):
    """A waveform could not be read or gives no figure."""


def read_wrdata(path, names, minimum=2):
    """Return the scale and the named vectors of an ngspice wrdata file.

    wrdata writes a scale column before every vector, so a file of n vectors has
    2n columns and every even column repeats the first.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"data file {path} not found")
    columns = 2 * len(names)
    scale, vectors = [], {name: [] for name in names}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise WaveformError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        if any(values[index] != values[0] for index in range(0, columns, 2)):
            raise WaveformError(f"{path}:{number}: the scale columns disagree")
        scale.append(values[0])
        for index, name in enumerate(names):
            vectors[name].append(values[2 * index + 1])
    if len(scale) < minimum:
        raise WaveformError(f"{path} holds {len(scale)} points, fewer than {minimum}")
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise WaveformError(f"{path}: the scale does not rise")
    return scale, vectors


def check_rails(path, vectors, supply, margin=RAIL_MARGIN):
    """Fail a run in which any of the named waveforms leaves -margin to supply + margin.

    A diverged transient of the extracted block can run at tens of volts with no
    ngspice error, so its figures are void.
    """
    if not vectors:
        raise WaveformError(f"{path}: no waveform to hold within the rails")
    low, high = -margin, supply + margin
    for name, values in vectors.items():
        if not values:
            raise WaveformError(f"{path}: {name} holds no point")
        least, greatest = min(values), max(values)
        if least < low or greatest > high:
            worst = least if low - least > greatest - high else greatest
            raise WaveformError(f"{path}: {name} reaches {worst:.3f} V, outside {low:g} to {high:.2f} V, "
                                "so the run is void")


def crossings(times, values, level, rising=True):
    """Return the interpolated times at which a waveform crosses a level in one direction."""
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if rising and v0 < level <= v1 or not rising and v0 > level >= v1:
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


def whole_period_frequency(edges, minimum=3):
    """Return the mean frequency over the whole periods between the first and last edge."""
    if len(edges) < minimum + 1:
        raise WaveformError(f"{len(edges)} edges give fewer than {minimum} whole periods")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise WaveformError("the edges are not in time order")
    return (len(edges) - 1) / span


def period_average(times, values, start, stop):
    """Return the mean of a waveform between two times, by the trapezoid rule on its own points."""
    if not times[0] <= start < stop <= times[-1]:
        raise WaveformError(f"the span {start:g} to {stop:g} s lies outside the waveform")
    area = 0.0
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        left, right = max(t0, start), min(t1, stop)
        if right <= left:
            continue
        slope = (v1 - v0) / (t1 - t0)
        area += (right - left) * (v0 + slope * ((left + right) / 2 - t0))
    return area / (stop - start)


def settle_time(times, values, final, tolerance, start=0.0):
    """Return the time after start from which a waveform stays within a fraction of its final value.

    The answer is 0 when it never leaves the band after start. A waveform that
    ends outside the band has not settled and raises.
    """
    if final == 0:
        raise WaveformError("a final value of zero gives no relative band")
    last_outside = None
    for time, value in zip(times, values):
        if time < start:
            continue
        if abs(value / final - 1) > tolerance:
            last_outside = time
    if last_outside is None:
        return 0.0
    if last_outside >= times[-1]:
        raise WaveformError("the waveform ends outside its band")
    return last_outside - start


def period_frequencies(edges):
    """Return (time, frequency) of each period between successive edges, timed at its end."""
    if len(edges) < 2:
        raise WaveformError(f"{len(edges)} edges give no period")
    return [(later, 1 / (later - earlier)) for earlier, later in zip(edges, edges[1:])]


def worst_deviation_pct(values, reference):
    """Return the largest |value/reference - 1| in percent."""
    if not values:
        raise WaveformError("no values to compare")
    if reference == 0:
        raise WaveformError("a reference of zero gives no relative deviation")
    return max(100 * abs(value / reference - 1) for value in values)


def sample_variance(values):
    """Return the unbiased variance of a series of samples."""
    if len(values) < 2:
        raise WaveformError("a variance needs at least two samples")
    mean = sum(values) / len(values)
    return sum((value - mean) ** 2 for value in values) / (len(values) - 1)
