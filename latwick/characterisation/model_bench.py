"""Behavioural model against the extracted block"""

import argparse
import os
import sys
from pathlib import Path

from latwick.characterisation.block import (
    PERIODS,
    RING_NODES,
    SETTLE,
    read_transient,
    ring_edges,
)
from latwick.characterisation.resistor_tc import deck_head, environment_paths, netlist_probes
from latwick.simulation import SimulationError, run_deck, single
from latwick.waveforms import WaveformError, crossings, period_average, read_wrdata, whole_period_frequency

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "build" / "model" / "bandgap_vco.osdi"
CORNERS = {"tt": 0, "ss": 1, "ff": 2}

# The fit takes the first five points, and not the last three
FIT = [(-25.0, 1.8), (27.0, 1.8), (80.0, 1.8), (27.0, 1.71), (27.0, 1.89)]
HELD = [(0.0, 1.8), (55.0, 1.8), (80.0, 1.75)]
POINTS = FIT + HELD
GROUPS = {"fit": range(len(FIT)), "held": range(len(FIT), len(POINTS))}

# The block runs each point as the current bench does, and the model settles at once
BLOCK_STOP = 54e-6
MODEL_SETTLE = 5e-6
MODEL_STOP = 45e-6
MODEL_STEP = 10e-9
EDGE_TIME = 5e-9

# VREF's output resistance from two operating points at 27 C and 1.8 V
PROBE_CURRENT = 10e-9

# The block's bench around the cell under test, as the current bench wires it
BLOCK_LINES = [
    "Xdut vdd 0 vref clk bandgap_vco",
    "Vsupply vdd 0 DC {vdd}",
    "Cclock clk 0 50f",
    "Iprobe vref 0 DC {probe}",
    "Skick xdut.xring.ring1 0 kick_control 0 kick_switch",
    "Vkick kick_control 0 PULSE(0 1 0 1n 1n 100n 1)",
    ".model kick_switch sw vt=0.5 ron=10k roff=1e12",
    ".param probe = 0",
]


def corner_index(environment=os.environ):
    """Return the model's corner parameter for the run's corner."""
    name = environment.get("SIGNOFF_CORNER")
    if name not in CORNERS:
        raise SimulationError(f"SIGNOFF_CORNER is {name!r}, not one of {', '.join(CORNERS)}")
    return CORNERS[name]


def control_points(prefix, stop, step, vectors):
    """Return the control lines that run one transient at each point and write its waveforms."""
    lines = []
    for index, (celsius, supply) in enumerate(POINTS):
        lines += [f"alterparam vdd = {supply:g}", "reset", f"option temp = {celsius:g}",
                  f"tran {step:g} {stop:g}", f"wrdata {prefix}_{index} {' '.join(vectors)}"]
    return lines


def block_deck(header_path, netlist_path):
    """Return the deck of the extracted block at every point, with VREF's output resistance first."""
    vectors = ["v(clk)", "v(vref)"] + [f"v(xdut.xring.ring{index})" for index in range(1, 6)] + ["i(vsupply)"]
    control = [".control", "option temp = 27", "op", 'echo "vref_open = $&v(vref)"',
               f"alterparam probe = {PROBE_CURRENT:g}", "reset", "op", 'echo "vref_loaded = $&v(vref)"',
               "alterparam probe = 0"]
    control += control_points("block", BLOCK_STOP, 50e-9, vectors) + [".endc", ".end"]
    lines = netlist_probes(BLOCK_LINES + control, netlist_path.read_text())
    return (deck_head("model bench, extracted block", header_path) + f".include {netlist_path.resolve()}\n"
            + "\n".join(lines) + "\n")


def model_deck(corner, model=MODEL):
    """Return the deck of the behavioural model at every point."""
    lines = ["* model bench, behavioural model", ".control", f"pre_osdi {model.resolve()}", ".endc",
             "N1 vdd 0 vref clk bandgap_vco_model", f".model bandgap_vco_model bandgap_vco corner={corner} "
             f"edge_time={EDGE_TIME:g}", "Vsupply vdd 0 DC {vdd}", "Cclock clk 0 50f", ".param vdd = 1.8", ".control"]
    lines += control_points("model", MODEL_STOP, MODEL_STEP, ["v(clk)", "v(vref)", "i(vsupply)"])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def block_point(path, supply):
    """Return the block's frequency, VREF and supply current over whole periods from SETTLE."""
    times, waves = read_transient(path, ["clk", "vref"] + RING_NODES + ["isupply"], supply)
    edges = ring_edges(times, waves["ring1"], waves["clk"], supply, SETTLE, PERIODS)
    return {"freq_hz": whole_period_frequency(edges), "vref_v": period_average(times, waves["vref"], edges[0], edges[-1]),
            "idd_a": -period_average(times, waves["isupply"], edges[0], edges[-1])}


def model_point(path, supply):
    """Return the model's frequency, VREF and supply current over whole periods of CLK from MODEL_SETTLE."""
    times, waves = read_wrdata(path, ["clk", "vref", "isupply"])
    edges = [edge for edge in crossings(times, waves["clk"], supply / 2) if edge >= MODEL_SETTLE]
    if len(edges) < PERIODS + 1:
        raise WaveformError(f"{path}: the model's CLK gives {max(len(edges) - 1, 0)} whole periods from "
                            f"{1e6 * MODEL_SETTLE:g} us, fewer than {PERIODS}")
    edges = edges[:PERIODS + 1]
    return {"freq_hz": whole_period_frequency(edges), "vref_v": period_average(times, waves["vref"], edges[0], edges[-1]),
            "idd_a": -period_average(times, waves["isupply"], edges[0], edges[-1])}


def error_pct(model, block):
    """Return the magnitude of the model's error against the block in percent."""
    if block == 0:
        raise WaveformError("the block's figure is zero, so the model's error has no scale")
    return 100 * abs(model / block - 1)


def compare(block, model):
    """Return the figures of the model against the block at every point, with the worst of each group."""
    if len(block) != len(POINTS) or len(model) != len(POINTS):
        raise WaveformError(f"{len(block)} block and {len(model)} model points, expected {len(POINTS)} of each")
    figures = {}
    for index, ((celsius, supply), found, modelled) in enumerate(zip(POINTS, block, model)):
        figures[f"block_vref_v_{index}"] = found["vref_v"]
        figures[f"model_vref_v_{index}"] = modelled["vref_v"]
        figures[f"block_freq_khz_{index}"] = found["freq_hz"] / 1e3
        figures[f"model_freq_khz_{index}"] = modelled["freq_hz"] / 1e3
        figures[f"block_idd_ua_{index}"] = 1e6 * found["idd_a"]
        figures[f"model_idd_ua_{index}"] = 1e6 * modelled["idd_a"]
    for quantity, key in (("vref", "vref_v"), ("freq", "freq_hz"), ("idd", "idd_a")):
        errors = [error_pct(modelled[key], found[key]) for found, modelled in zip(block, model)]
        for group, indices in GROUPS.items():
            figures[f"{quantity}_error_{group}_pct"] = max(errors[index] for index in indices)
        figures[f"{quantity}_error_pct"] = max(errors)
    return figures


def run(environment=os.environ, model=MODEL):
    """Run the block and the model at every point of the run's corner and return the figures."""
    paths = environment_paths(environment)
    corner = corner_index(environment)
    if not Path(model).is_file():
        raise SimulationError(f"the compiled model {model} is not built: run make")
    directory = paths["SIGNOFF_DIR"]

    # the extracted block, VREF's output resistance first
    print("model: running the extracted block", flush=True)
    printed = run_deck(block_deck(paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"]), directory / "block", "block")
    opened, loaded = single(printed, "vref_open"), single(printed, "vref_loaded")
    resistance = (opened - loaded) / PROBE_CURRENT
    if resistance <= 0:
        raise SimulationError(f"VREF rises by {1e3 * (loaded - opened):.4g} mV under a {PROBE_CURRENT:g} A load")
    block = [block_point(directory / "block" / f"block_{index}", supply) for index, (_, supply) in enumerate(POINTS)]

    # the model at the same points
    print("model: running the behavioural model", flush=True)
    run_deck(model_deck(corner, Path(model)), directory / "model", "model")
    modelled = [model_point(directory / "model" / f"model_{index}", supply)
                for index, (_, supply) in enumerate(POINTS)]
    figures = compare(block, modelled)
    figures["block_rout_kohm"] = resistance / 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the behavioural model against the extracted block.")
    parser.parse_args(argv)

    # simulate both and compare
    try:
        figures = run()
    except (SimulationError, WaveformError, OSError) as error:
        print(f"model: ERROR {error}")
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
