"""Second measures and bounds of the block bench figures"""

import argparse
import re
import sys
from pathlib import Path

from latwick.characterisation import model_bench, rail
from latwick.characterisation.block import DRIFT_TEMPERATURES, REFERENCE_TEMPERATURE
from latwick.waveforms import WaveformError, read_wrdata
from latwick.simulation import SimulationError, model_header, read_printed, run_deck, single

# The drift bench's meas spans five whole periods of the first ring node, as the post script does
MEASURED_PERIODS = 5
FREQUENCY_TOLERANCE = 0.005
DRIFT_TOLERANCE = 0.3
CURRENT_TOLERANCE = 0.03
VREF_TOLERANCE = 1e-4

# The rail bench's counting period and its VREF against ngspice's meas of the same waveform,
# and its dip at the full carry within a factor of the hand estimate
PERIOD_TOLERANCE = 0.002
RAIL_VREF_TOLERANCE = 1e-4
DIP_FACTOR = 2.0

# The model bench's frequency and VREF at one point against a plain deck of the model timed by meas
MODEL_TOLERANCE = 0.001
MODEL_POINT = 1

# The solver of the block's runs
DC_OPTIONS = "klu"

# The architecture bounds the start-up leakage into the mirror gate line at every corner
LEAKAGE_LIMIT_NA = 1.0
CORNER_MODELS = {"tt": ("tt", "nom", "nom"), "ss": ("ss", "high", "high"), "ff": ("ff", "low", "low")}

_MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s+\w+\s*=.*)?$")


class CheckError(Exception):
    """A second measure could not be made."""


def read_measures(path, names):
    """Return the named ngspice meas results of a run log."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"run log {path} not found")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = _MEASURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CheckError(f"{path}: measure {match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"{path}: no measure {', '.join(missing)}")
    return found


def read_figures(path, names):
    """Return one value of each named figure from a post log."""
    try:
        printed = read_printed(path)
        return {name: single(printed, name) for name in names}
    except SimulationError as error:
        raise CheckError(f"{path}: {error}") from None


def check_drift_frequency(folder, report):
    """Hold the post's frequencies and freq_drift_pct against ngspice's own meas of the ring node."""
    names = [f"period_{name}" for name in DRIFT_TEMPERATURES]
    periods = read_measures(folder / "run.log", names)
    figures = read_figures(folder / "post.log", [f"freq_{name}_khz" for name in DRIFT_TEMPERATURES]
                           + ["freq_drift_pct"])
    measured = {name: MEASURED_PERIODS / periods[f"period_{name}"] / 1e3 for name in DRIFT_TEMPERATURES}
    for name, frequency in measured.items():
        error = abs(figures[f"freq_{name}_khz"] / frequency - 1)
        report(error <= FREQUENCY_TOLERANCE, f"{folder.name} frequency at {DRIFT_TEMPERATURES[name]:g} C: "
               f"{figures[f'freq_{name}_khz']:.3f} kHz against {frequency:.3f} kHz by meas")
    by_hand = max(100 * abs(frequency / measured["27"] - 1) for frequency in measured.values())
    report(abs(figures["freq_drift_pct"] - by_hand) <= DRIFT_TOLERANCE,
           f"{folder.name} freq_drift_pct: {figures['freq_drift_pct']:.3f} % against {by_hand:.3f} % by meas")


def check_leakage(folder, report):
    """Hold the start-up leakage of one drift run under its bound."""
    leakage = read_figures(folder / "post.log", ["startup_leak_na"])["startup_leak_na"]
    report(leakage <= LEAKAGE_LIMIT_NA,
           f"{folder.name} startup_leak_na: {leakage:.4g} nA, at most {LEAKAGE_LIMIT_NA:g} nA")


def second_vref(folder, temperatures, corner):
    """Return VREF at each temperature from separate operating points on the run's own cells."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise CheckError(f"cells {cells} not found")
    lines = [f"* second VREF of {folder.name}", model_header(*CORNER_MODELS[corner]).rstrip("\n"),
             f".option gminsteps=0 {DC_OPTIONS}", ".param vdd=1.8", f".include {cells.resolve()}",
             "Xdut vdd 0 vref clk bandgap_vco", "Vsupply vdd 0 {vdd}", "Cclock clk 0 50f", ".control"]
    # Without a reset an operating point starts from the one before and can stop 0.1 mV short of the solution
    for index, celsius in enumerate(temperatures):
        lines += ["reset", f"option temp = {celsius:g}", "op", f'echo "vref_{index} = $&v(vref)"']
    lines += [".endc", ".end"]
    try:
        printed = run_deck("\n".join(lines) + "\n", folder.parent.parent.parent / "check" / folder.name, "vref")
        return [single(printed, f"vref_{index}") for index in range(len(temperatures))]
    except SimulationError as error:
        raise CheckError(f"the second VREF run of {folder.name}: {error}") from None


def check_drift_vref(folder, report):
    """Hold vref_drift_pct against a hand formula on operating points simulated apart from the drift bench."""
    try:
        temperatures, vectors = read_wrdata(folder / "drift_dc", ["vref", "leak"])
    except WaveformError as error:
        raise CheckError(str(error)) from None
    figure = read_figures(folder / "post.log", ["vref_drift_pct"])["vref_drift_pct"]
    reference_index = min(range(len(temperatures)), key=lambda index: abs(temperatures[index] - REFERENCE_TEMPERATURE))
    worst_index = max(range(len(temperatures)),
                      key=lambda index: abs(vectors["vref"][index] - vectors["vref"][reference_index]))
    worst_temperature = temperatures[worst_index]
    reference, worst = second_vref(folder, [REFERENCE_TEMPERATURE, worst_temperature], folder.name)
    by_hand = 100 * abs(worst - reference) / reference
    report(abs(worst - vectors["vref"][worst_index]) <= VREF_TOLERANCE
           and abs(reference - vectors["vref"][reference_index]) <= VREF_TOLERANCE,
           f"{folder.name} VREF at {worst_temperature:g} and 27 C: {worst:.5f} and {reference:.5f} V by op, "
           f"{vectors['vref'][worst_index]:.5f} and {vectors['vref'][reference_index]:.5f} V in the drift bench")
    report(abs(figure - by_hand) <= 0.05 * max(by_hand, 0.02),
           f"{folder.name} vref_drift_pct: {figure:.4f} % against {by_hand:.4f} % by hand from the op values")


def check_current(folder, report):
    """Hold idd_ua against ngspice's own average of the supply current."""
    average = read_measures(folder / "run.log", ["supply_average"])["supply_average"]
    figure = read_figures(folder / "post.log", ["idd_ua"])["idd_ua"]
    by_meas = -1e6 * average
    report(abs(figure / by_meas - 1) <= CURRENT_TOLERANCE,
           f"{folder.name} idd_ua: {figure:.4f} uA against {by_meas:.4f} uA by meas")


def check_rail(folder, report):
    """Hold one counting period of the rail bench against meas, and its carry dip against a hand estimate."""
    measured = read_measures(folder / "run.log", ["check_start", "check_stop", "check_vref"])
    name = rail.CHECKED
    figures = read_figures(folder / "post.log", ["check_period_us", "check_vref_v", f"carry_dip_mv_{name}",
                                                 f"load_edge_ns_{name}"])
    period = 1e6 * (measured["check_stop"] - measured["check_start"])
    report(abs(figures["check_period_us"] / period - 1) <= PERIOD_TOLERANCE,
           f"{folder.name} rail counting period {rail.CHECKED_PERIOD} at {rail.TEMPERATURES[name]:g} C: "
           f"{figures['check_period_us']:.4f} us against {period:.4f} us by meas")
    report(abs(figures["check_vref_v"] / measured["check_vref"] - 1) <= RAIL_VREF_TOLERANCE,
           f"{folder.name} rail VREF over that period: {figures['check_vref_v']:.6f} V against "
           f"{measured['check_vref']:.6f} V by meas")

    # Sixteen bit loads charge from the rail at the full carry, over about 1.25 times the 10 to 90 % edge
    charge = rail.BITS * rail.BIT_LOAD * 1.8
    by_hand = 1e3 * rail.RAIL_OHMS * charge / (1.25 * 1e-9 * figures[f"load_edge_ns_{name}"])
    dip = figures[f"carry_dip_mv_{name}"]
    report(by_hand / DIP_FACTOR <= dip <= by_hand * DIP_FACTOR,
           f"{folder.name} rail dip at the full carry: {dip:.3f} mV against {by_hand:.3f} mV by hand from "
           f"{1e15 * charge:.0f} fC over a {figures[f'load_edge_ns_{name}']:.3f} ns edge through "
           f"{rail.RAIL_OHMS:g} Ohm")


def model_meas(corner, celsius, supply, directory, model=model_bench.MODEL):
    """Return the model's period over the bench's count of CLK periods and its VREF, by ngspice's meas."""
    start = model_bench.MODEL_SETTLE
    lines = ["* model check", ".control", f"pre_osdi {Path(model).resolve()}", ".endc",
             "N1 vdd 0 vref clk bandgap_vco_model",
             f".model bandgap_vco_model bandgap_vco corner={model_bench.CORNERS[corner]} "
             f"edge_time={model_bench.EDGE_TIME:g}",
             f"Vsupply vdd 0 DC {supply:g}", "Cclock clk 0 50f", ".control", f"option temp = {celsius:g}",
             f"tran {model_bench.MODEL_STEP:g} {model_bench.MODEL_STOP:g}",
             f"meas tran start when v(clk)={supply / 2:g} rise=1 td={start:g}",
             f"meas tran stop when v(clk)={supply / 2:g} rise={model_bench.PERIODS + 1} td={start:g}",
             "meas tran level avg v(vref) from=$&start to=$&stop", ".endc", ".end"]
    try:
        run_deck("\n".join(lines) + "\n", directory, "model_check")
    except SimulationError as error:
        raise CheckError(f"the model check at {corner}: {error}") from None
    log = (Path(directory) / "model_check.out").read_text(errors="replace")
    found = {}
    for name in ("start", "stop", "level"):
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
        try:
            found[name] = float(match.group(1)) if match else None
        except ValueError:
            raise CheckError(f"the model check at {corner} printed {name} as {match.group(1)!r}") from None
        if found[name] is None:
            raise CheckError(f"the model check at {corner} printed no {name}")
    return (found["stop"] - found["start"]) / model_bench.PERIODS, found["level"]


def check_model(folder, report, model=model_bench.MODEL):
    """Hold the model bench's model figures at one point against a plain deck of the model timed by meas."""
    corner = folder.name
    if corner not in model_bench.CORNERS:
        raise CheckError(f"model run {folder.name} names no known corner")
    figures = read_figures(folder / "command.log", [f"model_freq_khz_{MODEL_POINT}", f"model_vref_v_{MODEL_POINT}"])
    celsius, supply = model_bench.POINTS[MODEL_POINT]
    period, level = model_meas(corner, celsius, supply, folder.parent.parent.parent / "check" / f"model_{corner}",
                               model)
    frequency = 1 / period / 1e3
    report(abs(figures[f"model_freq_khz_{MODEL_POINT}"] / frequency - 1) <= MODEL_TOLERANCE,
           f"{corner} model frequency at {celsius:g} C and {supply:g} V: {figures[f'model_freq_khz_{MODEL_POINT}']:.4f} "
           f"kHz against {frequency:.4f} kHz by meas")
    report(abs(figures[f"model_vref_v_{MODEL_POINT}"] / level - 1) <= MODEL_TOLERANCE,
           f"{corner} model VREF there: {figures[f'model_vref_v_{MODEL_POINT}']:.6f} V against {level:.6f} V by meas")


def run_checks(spec, report):
    """Run every second measure on a sign-off run's spec folder."""
    spec = Path(spec)
    drift = sorted(path for path in (spec / "drift").glob("*") if path.is_dir())
    if not drift:
        raise CheckError(f"no drift runs under {spec}")
    for folder in drift:
        if folder.name not in CORNER_MODELS:
            raise CheckError(f"drift run {folder.name} names no known corner")
        check_drift_frequency(folder, report)
        check_leakage(folder, report)
        check_drift_vref(folder, report)
    for bench, pattern, check in (("current", "*_vdd_1.8", check_current), ("rail", "*", check_rail),
                                  ("model", "*", check_model)):
        folders = sorted(path for path in (spec / bench).glob(pattern) if path.is_dir())
        if not folders:
            raise CheckError(f"no {bench} runs matching {pattern} under {spec}")
        for folder in folders:
            check(folder, report)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the block figures against second measures.")
    parser.add_argument("spec", help="spec folder of a bandgap_vco sign-off run")
    arguments = parser.parse_args(argv)

    # compare every figure with its second measure
    failures = []

    def report(passed, text):
        print(f"{'pass' if passed else 'FAIL'} {text}", flush=True)
        if not passed:
            failures.append(text)

    try:
        run_checks(arguments.spec, report)
    except CheckError as error:
        print(f"BLOCK CHECK ERROR {error}")
        return 2
    print("BLOCK CHECK FAIL" if failures else "BLOCK CHECK PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
