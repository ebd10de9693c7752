"""Drift with the res_xhigh_po coefficients restored"""

import argparse
import os
import re
import sys
from pathlib import Path

from latwick.characterisation.block import drift_figures, print_figures, supply_voltage
from latwick.waveforms import WaveformError
from latwick.simulation import SimulationError, bench_body, restore_resistor_tc, run_deck, single

ROOT = Path(__file__).resolve().parents[2]
DRIFT_DECK = ROOT / "benches" / "drift.sp"
PROBE_DEVICE = "sky130_fd_pr__res_xhigh_po_1p41"
PROBE_LENGTH = 36.8
PROBE_CURRENT = 1e-6
PROBE_TEMPERATURES = {"m25": -25.0, "27": 27.0, "80": 80.0}

TOP = "bandgap_vco"
PROBE = re.compile(r"\bxdut\.([A-Za-z0-9_.]+)", re.I)

# A ratio this close to 1 means that the coefficients did not reach the simulation
FLAT_BAND = 0.01


def environment_paths(environment=os.environ):
    """Return the header, netlist and run folder that signoff hands a command bench."""
    paths = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = environment.get(key)
        if not value:
            raise SimulationError(f"{key} is not set")
        paths[key] = Path(value)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[key].is_file():
            raise SimulationError(f"{key} names {paths[key]}, which is not a file")
    return paths


def deck_head(title, header_path):
    """Return the title and the include of the restored header."""
    return f"* {title}\n.include {header_path.resolve()}\n"


def probe_ratios(header_path, directory):
    """Return R(-25)/R(27) and R(80)/R(27) of one res_xhigh_po unit under the restored model."""
    body = [
        f"Xprobe top bottom 0 {PROBE_DEVICE} l={PROBE_LENGTH:g}",
        "Vbottom bottom 0 0.2",
        f"Iprobe 0 top {PROBE_CURRENT:g}",
        ".control",
    ]
    for name, celsius in PROBE_TEMPERATURES.items():
        body += [f"option temp = {celsius:g}", "op", f"let r_{name} = (v(top) - v(bottom)) / {PROBE_CURRENT:g}",
                 f'echo "r_{name} = $&r_{name}"']
    body += [".endc", ".end"]
    text = deck_head("resistor_tc probe", header_path) + "\n".join(body) + "\n"
    figures = run_deck(text, directory, "probe")
    values = {name: single(figures, f"r_{name}") for name in PROBE_TEMPERATURES}
    if values["27"] <= 0:
        raise SimulationError(f"the probe reads {values['27']:g} Ohm at 27 C")
    return values["m25"] / values["27"], values["80"] / values["27"]


def flat_ratios(cold, hot, band=FLAT_BAND):
    """Return the probe ratios that lie within the band of 1, which a restored model never gives."""
    return [ratio for ratio in (cold, hot) if abs(ratio - 1) <= band]


def subcircuit(netlist_text, name):
    """Return the instance names and the nodes of one subcircuit of a netlist, both in lower case."""
    instances, nodes, inside = set(), set(), False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name
            nodes.update(word.lower() for word in words[2:] if inside)
        elif keyword == ".ends":
            if inside:
                return instances, nodes
        elif inside and keyword[0] in "xmrcdq":
            instances.add(keyword)
            nodes.update(word.lower() for word in words[1:] if "=" not in word)
    raise SimulationError(f"the netlist holds no whole subcircuit {name}")


def netlist_probes(lines, netlist_text, top=TOP):
    """Return bench lines whose probes into the block reach its nets in this netlist.

    A netlist extracted from the layout holds the block flat, with an inner net of an
    instance named as the instance and the net joined by an underscore, so that the
    schematic's xdut.xring.ring1 is xdut.xring_ring1 there, as signoff probes it.
    """
    instances, nodes = subcircuit(netlist_text, top)

    def reach(match):
        path = match.group(1).lower().split(".")
        if len(path) == 1 or path[0] in instances:
            return match.group(0)
        flat = "_".join(path)
        if flat not in nodes:
            raise SimulationError(f"the probe {match.group(0)} names no net of {top} in this netlist")
        return f"xdut.{flat}"

    return [PROBE.sub(reach, line) for line in lines]


def drift_deck(header_path, netlist_path, bench=DRIFT_DECK):
    """Return the drift bench's deck with the restored resistor and the run's own netlist."""
    text = deck_head("resistor_tc drift", header_path)
    lines = netlist_probes(bench_body(bench), netlist_path.read_text())
    return text + f".include {netlist_path.resolve()}\n" + "\n".join(lines) + "\n"


def restored_header(header_path, directory, restore):
    """Write signoff's header again with its resistor include pointed at the restored models."""
    text = restore(header_path.read_text(), directory)
    path = Path(directory) / "header_restored.spice"
    path.write_text(text)
    return path


def run(environment=os.environ, restore=None):
    """Run the probe and the drift deck, and return the figures with the ratios found flat."""
    restore = restore or restore_resistor_tc
    paths = environment_paths(environment)
    supply = supply_voltage(environment)
    directory = paths["SIGNOFF_DIR"]
    header_path = restored_header(paths["SIGNOFF_HEADER"], directory, restore)

    # probe one resistor unit
    print("resistor_tc: probing one res_xhigh_po unit", flush=True)
    cold, hot = probe_ratios(header_path, directory / "probe")
    figures = {"probe_ratio_cold": cold, "probe_ratio_hot": hot}
    flat = flat_ratios(cold, hot)
    if flat:
        return figures, flat, []

    # run the drift bench on the restored model
    print("resistor_tc: running the drift bench", flush=True)
    drift = directory / "drift"
    run_deck(drift_deck(header_path, paths["SIGNOFF_NETLIST"]), drift, "drift")
    found, notes = drift_figures(drift, supply)
    figures.update(found)
    return figures, flat, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the drift bench with the res_xhigh_po coefficients restored.")
    parser.parse_args(argv)

    # simulate under the restored model
    try:
        figures, flat, notes = run()
    except (SimulationError, WaveformError, OSError) as error:
        print(f"resistor_tc: ERROR {error}")
        return 2

    # print the figures, failing on a flat probe
    for name in ("probe_ratio_cold", "probe_ratio_hot"):
        print(f"{name} = {figures.pop(name):.6g}")
    if flat:
        print(f"resistor_tc: FAIL the probe ratio {flat[0]:.6g} lies within {100 * FLAT_BAND:g} % of 1, "
              "so the resistor is flat in this simulation")
        return 1
    print_figures("resistor_tc", figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
