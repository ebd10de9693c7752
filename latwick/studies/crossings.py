"""Corner crossings, loop step and supply dip"""

import argparse
import re
import sys
from pathlib import Path

from latwick.characterisation.block import (
    PERIODS,
    RING_NODES,
    SETTLE,
    VREF_BAND,
    final_values,
    period_series,
    read_transient,
    ring_edges,
    settle_after,
)
from latwick.waveforms import WaveformError, period_average

# The step bench steps its current at STEP_TIME, and the dip bench holds VDD low between
# DIP_START and DIP_END, as benches/stability.sp and benches/supply_dip.sp state again
STEP_TIME = 40e-6
DIP_START = 40e-6
DIP_END = 62e-6
NOMINAL_SUPPLY = 1.8

# VREF has settled after the step once every later period lies within this share of the move
STEP_BAND = 0.1
# The periods before an event that give its reference
REFERENCE_PERIODS = 3

# The whole block's own row that the current bench judges
CURRENT_LIMIT_UA = 20.0

RUN_FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)(?:_temp_(?P<temp>-?[0-9.]+))?(?:_vdd_(?P<vdd>[0-9.]+))?$")


def weighted_vref(series):
    """Return VREF averaged over a list of whole periods, each weighted by its length."""
    if not series:
        raise WaveformError("no whole period to average")
    span = series[-1][1] - series[0][0]
    return sum((end - start) * average for start, end, _, average in series) / span


def block_case(directory, supply):
    """Return the figures of one run of the current bench: whether VREF settled, VREF, frequency and current.

    The ring must give five whole periods from 20 us, each followed by the clock, or the run fails.
    VREF counts as settled when each period's average lies within 1 % of their mean.
    """
    path = Path(directory) / "current"
    times, waves = read_transient(path, ["clk", "vref"] + RING_NODES + ["isupply"], supply)
    edges = ring_edges(times, waves["ring1"], waves["clk"], supply, SETTLE, PERIODS)
    series = [period for period in period_series(times, waves["ring1"], waves["vref"], supply)
              if period[0] >= edges[0] - 1e-12 and period[1] <= edges[-1] + 1e-12]
    figures = settled_vref(series)
    figures["freq_khz"] = PERIODS / (edges[-1] - edges[0]) / 1e3
    figures["idd_ua"] = -1e6 * period_average(times, waves["isupply"], edges[0], edges[-1])
    return figures


def settled_vref(series, band=VREF_BAND):
    """Return VREF over whole periods, the largest share by which one period's average leaves it, and
    whether every period lies within the band."""
    vref = weighted_vref(series)
    spread = max(abs(average / vref - 1) for _, _, _, average in series)
    return {"vref_v": vref, "vref_spread_pct": 100 * spread, "vref_settled": spread <= band}


def step_response(series, step_time=STEP_TIME, band=STEP_BAND):
    """Return VREF's move, overshoot and settling time after a step, from whole-period averages.

    The reference is the mean of the last periods that end before the step and the final
    value that of the last five periods of the run. The overshoot is the largest excursion
    past the final value in the direction of the move, as a share of the move.
    """
    before = [period for period in series if period[1] <= step_time]
    after = [period for period in series if period[0] >= step_time]
    if len(before) < REFERENCE_PERIODS:
        raise WaveformError(f"{len(before)} whole periods before the step, fewer than {REFERENCE_PERIODS}")
    if len(after) < 2 * PERIODS:
        raise WaveformError(f"{len(after)} whole periods after the step, fewer than {2 * PERIODS}")
    reference = weighted_vref(before[-REFERENCE_PERIODS:])
    _, final = final_values(after)
    move = final - reference
    if move == 0:
        raise WaveformError("VREF does not move at the step")
    sign = 1 if move > 0 else -1
    overshoot = max(0.0, max(sign * (average - final) for _, _, _, average in after))
    settled = after[0][0]
    for start, end, _, average in after:
        if abs(average - final) > band * abs(move):
            settled = end
    return {"move_mv": 1e3 * move, "overshoot_pct": 100 * overshoot / abs(move),
            "settle_us": 1e6 * (settled - step_time)}


def rise_time_constant(times, values, step_time, reference, final):
    """Return the time after the step at which a raw waveform first covers 63 % of its move."""
    target = reference + (1 - 1 / 2.718281828459045) * (final - reference)
    rising = final > reference
    for time, value in zip(times, values):
        if time > step_time and (value >= target if rising else value <= target):
            return time - step_time
    raise WaveformError("the waveform never covers 63 % of its move")


def raw_overshoot(times, values, step_time, reference, final):
    """Return the largest excursion of a raw waveform past its final value after a step, as a share of the move."""
    move = final - reference
    if move == 0:
        raise WaveformError("the waveform does not move at the step")
    sign = 1 if move > 0 else -1
    after = [sign * (value - final) for time, value in zip(times, values) if time > step_time]
    if not after:
        raise WaveformError("the waveform ends at the step")
    return max(0.0, max(after)) / abs(move)


def dip_recovery(series, dip_start=DIP_START, dip_end=DIP_END):
    """Return the frequency and VREF before the dip and the time after it that both take to return.

    The reference is the last three whole periods that end before the dip. The block has
    returned from the end of the first period after which every period lies within 2 % in
    frequency and 1 % in VREF of the reference, and it fails where the last period does not.
    """
    before = [period for period in series if period[1] <= dip_start]
    if len(before) < REFERENCE_PERIODS:
        raise WaveformError(f"{len(before)} whole periods before the dip, fewer than {REFERENCE_PERIODS}")
    before = before[-REFERENCE_PERIODS:]
    frequency = len(before) / (before[-1][1] - before[0][0])
    vref = weighted_vref(before)
    after = [period for period in series if period[0] >= dip_end]
    if len(after) < PERIODS:
        raise WaveformError(f"{len(after)} whole periods after the dip, fewer than {PERIODS}")
    return {"freq_before_khz": frequency / 1e3, "vref_before_v": vref,
            "return_us": 1e6 * settle_after(after, dip_end, frequency, vref)}


def run_point(folder):
    """Return the corner, temperature and supply named by a run folder, such as tt_temp_27_vdd_1.8."""
    match = RUN_FOLDER.match(folder.name)
    if not match:
        raise WaveformError(f"{folder.name} names no corner")
    temp = float(match["temp"]) if match["temp"] else None
    vdd = float(match["vdd"]) if match["vdd"] else None
    return match["corner"], temp, vdd


def block_table(root):
    """Return a line for each run of the current bench under a crossings folder."""
    folder = Path(root) / "crossings_current" / "spec" / "current"
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise WaveformError(f"no run of the current bench under {folder}")
    lines = []
    for run in runs:
        corner, temp, vdd = run_point(run)
        try:
            figures = block_case(run, vdd or NOMINAL_SUPPLY)
        except WaveformError as error:
            lines.append((corner, temp, vdd, None, str(error)))
            continue
        lines.append((corner, temp, vdd, figures, None))
    return lines


def step_table(root):
    """Return the step response at each corner and temperature of the stability runs."""
    lines = []
    for run in sorted(Path(root).glob("stability_*/spec/stability/*")):
        for label, temp in (("m25", -25.0), ("80", 80.0)):
            times, waves = read_transient(run / f"stability_{label}", ["clk", "vref", "ring1", "gate"],
                                          NOMINAL_SUPPLY)
            series = period_series(times, waves["ring1"], waves["vref"], NOMINAL_SUPPLY)
            figures = step_response(series)
            gate_series = period_series(times, waves["ring1"], waves["gate"], NOMINAL_SUPPLY)
            before = [period for period in gate_series if period[1] <= STEP_TIME][-REFERENCE_PERIODS:]
            _, gate_final = final_values([period for period in gate_series if period[0] >= STEP_TIME])
            gate_reference = weighted_vref(before)
            figures["gate_move_mv"] = 1e3 * (gate_final - gate_reference)
            figures["gate_tau_us"] = 1e6 * rise_time_constant(times, waves["gate"], STEP_TIME, gate_reference,
                                                              gate_final)
            figures["gate_overshoot_pct"] = 100 * raw_overshoot(times, waves["gate"], STEP_TIME, gate_reference,
                                                               gate_final)
            lines.append((run.name, temp, figures))
    if not lines:
        raise WaveformError(f"no stability run under {root}")
    return lines


def dip_table(root):
    """Return the recovery from the supply dip at each of its corners."""
    lines = []
    for run in sorted(Path(root).glob("dip_*/spec/supply_dip/*")):
        times, waves = read_transient(run / "supply_dip", ["clk", "vref", "ring1", "vdd"], NOMINAL_SUPPLY)
        series = period_series(times, waves["ring1"], waves["vref"], NOMINAL_SUPPLY)
        figures = dip_recovery(series)
        frequency, vref = final_values(series)
        figures["freq_after_khz"] = frequency / 1e3
        figures["vref_after_v"] = vref
        lines.append((run.name, figures))
    if not lines:
        raise WaveformError(f"no supply dip run under {root}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table the crossing runs of the current bench, the loop's "
                                                 "step response and the supply dip.")
    parser.add_argument("root", help="folder that holds the crossings_*, stability_* and dip_* run folders")
    arguments = parser.parse_args(argv)
    failed = unreadable = False

    # the whole block at each crossing
    try:
        print("crossings: corner, temperature, supply, VREF, its spread, frequency, current")
        for corner, temp, vdd, figures, error in block_table(arguments.root):
            point = f"{corner:16s} {temp:6.1f} C {vdd:5.2f} V"
            if figures is None:
                print(f"crossings: {point}  FAIL {error}")
                failed = True
                continue
            verdict = "ok" if figures["vref_settled"] and figures["idd_ua"] <= CURRENT_LIMIT_UA else "MISS"
            failed |= verdict != "ok"
            print(f"crossings: {point}  {figures['vref_v']:.5f} V  {figures['vref_spread_pct']:.4f} %  "
                  f"{figures['freq_khz']:8.3f} kHz  {figures['idd_ua']:6.3f} uA  {verdict}")
    except (WaveformError, OSError) as error:
        print(f"crossings: ERROR {error}")
        unreadable = True

    # the loop's step response
    try:
        for run, temp, figures in step_table(arguments.root):
            print(f"step: {run:4s} {temp:6.1f} C  VREF moves {figures['move_mv']:+.3f} mV, overshoot "
                  f"{figures['overshoot_pct']:.1f} %, settled {figures['settle_us']:.2f} us after the step; "
                  f"gate line {figures['gate_move_mv']:+.3f} mV, 63 % after {figures['gate_tau_us']:.3f} us, "
                  f"raw overshoot {figures['gate_overshoot_pct']:.1f} %")
    except (WaveformError, OSError) as error:
        print(f"step: ERROR {error}")
        unreadable = True

    # the supply dip
    try:
        for run, figures in dip_table(arguments.root):
            print(f"dip: {run:8s} before {figures['freq_before_khz']:.3f} kHz {figures['vref_before_v']:.5f} V, "
                  f"at the end {figures['freq_after_khz']:.3f} kHz {figures['vref_after_v']:.5f} V, "
                  f"back within 2 % and 1 % {figures['return_us']:.2f} us after VDD returns")
    except (WaveformError, OSError) as error:
        print(f"dip: ERROR {error}")
        unreadable = True

    if unreadable:
        print("CROSSINGS ERROR")
        return 2
    print("CROSSINGS FAIL" if failed else "CROSSINGS PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
