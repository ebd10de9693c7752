"""Device noise sources of the jitter bench"""

import argparse
import json
import math
import sys
from pathlib import Path

from latwick.design import netlists
from latwick.simulation import SimulationError, model_header, run_deck, single

ROOT = Path(__file__).resolve().parents[2]
SIZES = ROOT / "cells" / "bandgap_vco.sizes.json"
DENSITIES = ROOT / "benches" / "jitter_noise.json"
BENCH = ROOT / "benches" / "jitter.sp"
GENERATOR = "python3 -m latwick.characterisation.noise_sources"

TEMPERATURE = 27.0
SUPPLY = 1.8
BOLTZMANN = 1.380649e-23

# trnoise draws a new sample every NOISE_STEP, and the transient must stop at every sample. At
# 200 ns its white part lies within 2 % of its density up to 300 kHz, past the band that the
# period sees from VCTRL, and 24 % under it at 1 MHz, where only the ring's own white part
# reaches. A 50 ns step kept it flat to 1 MHz but made the transient 40 % dearer.
NOISE_STEP = 200e-9

# Spectrum of each port, and where its parts are read. The thermal density is the mean over
# 1 to 10 MHz, and the flicker part is fitted as K / f^alpha between 300 Hz and 3 kHz, below
# the band of 2 kHz to 200 kHz that sets the period jitter of 100 periods at 200 kHz.
SWEEP = "dec 10 100 100meg"
THERMAL_BAND = (1e6, 1e7)
FLICKER_POINTS = (300.0, 3000.0)
# A port whose flicker part at 3 kHz is below this share of its thermal density gets none
FLICKER_FLOOR = 0.01

# The jitter transient, at tt only as the specification's row asks
SETTLE = 30e-6
PERIODS = 100
STOP = 550e-6

KINDS = ("nfet", "pfet", "pnp", "res")

# One source stands beside each device or group of fingers that shares its two nets. MOS ports
# run from drain to source, a PNP's from emitter to its grounded base and collector, and a
# resistor's across its ends. Fingers and units follow the layout: each 4/16 mirror unit and
# the 10/2 tail devices are drawn as two fingers of half the width.
BANDGAP_SOURCES = [
    {"name": "m1", "kind": "pfet", "w": 2.0, "l": 16.0, "count": 2, "d": "emitter1", "g": "gate", "s": "VDD"},
    {"name": "m2", "kind": "pfet", "w": 2.0, "l": 16.0, "count": 2, "d": "r1_top", "g": "gate", "s": "VDD"},
    {"name": "m3", "kind": "pfet", "w": 2.0, "l": 16.0, "count": 4, "d": "VREF", "g": "gate", "s": "VDD"},
    {"name": "m4", "kind": "pfet", "w": 2.0, "l": 16.0, "count": 4, "d": "bias", "g": "gate", "s": "VDD"},
    {"name": "m8", "kind": "nfet", "w": 10.0, "l": 3.0, "count": 4, "d": "load", "g": "r1_top", "s": "tail"},
    {"name": "m9", "kind": "nfet", "w": 10.0, "l": 3.0, "count": 4, "d": "gate", "g": "emitter1", "s": "tail"},
    {"name": "m10", "kind": "nfet", "w": 5.0, "l": 2.0, "count": 2, "d": "tail", "g": "bias", "s": "VSS"},
    {"name": "m11", "kind": "nfet", "w": 5.0, "l": 2.0, "count": 2, "d": "bias", "g": "bias", "s": "VSS"},
    {"name": "m12", "kind": "pfet", "w": 2.0, "l": 16.0, "count": 2, "d": "load", "g": "load", "s": "VDD"},
    {"name": "m13", "kind": "pfet", "w": 2.0, "l": 16.0, "count": 2, "d": "gate", "g": "load", "s": "VDD"},
    {"name": "b1", "kind": "pnp", "count": 1, "d": "emitter1", "s": "VSS"},
    {"name": "b2", "kind": "pnp", "count": 8, "d": "r1_bottom", "s": "VSS"},
    {"name": "b3", "kind": "pnp", "count": 1, "d": "emitter3", "s": "VSS"},
    {"name": "r1", "kind": "res", "group": "R1", "d": "r1_top", "s": "r1_bottom"},
    {"name": "r2", "kind": "res", "group": "R2", "d": "VREF", "s": "emitter3"},
    {"name": "r3", "kind": "res", "group": "R3", "d": "VREF", "s": "VSS"},
]

# A switch's source turns on and off over this much of its gate's swing about the trip point
GATE_WIDTH = 0.03

# Nodes of one ring stage during its slow edge, at the middle of the swing from VDD down by |Vtp|
RING_NETS = ("ring", "starved")


def block_node(net, cell):
    """Return the bench's name of a net of the bandgap or of the ring."""
    if net == "VDD":
        return "vdd"
    if net in ("VSS", "0"):
        return "0"
    if net == "VREF":
        return "vref"
    return f"xdut.x{cell}.{net}"


def deck(title, body, control):
    return "\n".join([f"* {title}", model_header("tt"), f".temp {TEMPERATURE:g}", ".option gminsteps=0",
                      body, ".control", control, ".endc", ".end"]) + "\n"


def thermal_voltage():
    return BOLTZMANN * (TEMPERATURE + 273.15)


def block_voltages(sizes, directory):
    """Return the nets of the bandgap at the block's operating point at tt, 27 C and 1.8 V."""
    nets = sorted({source[key] for source in BANDGAP_SOURCES for key in ("d", "g", "s") if key in source})
    nets = [net for net in nets if net not in ("VDD", "VSS")]
    body = "\n".join([netlists.simulation_netlist(sizes), f"Vsupply vdd 0 {SUPPLY:g}",
                      "Xdut vdd 0 vref clk bandgap_vco", "Cclock clk 0 50f"])
    control = "\n".join(["op"] + [f'echo "{net.lower()} = $&v({block_node(net, "bandgap")})"' for net in nets])
    figures = run_deck(deck("Block operating point for the noise sources", body, control), directory, "block_op")
    voltages = {net: single(figures, net.lower()) for net in nets}
    voltages.update({"VDD": SUPPLY, "VSS": 0.0})
    return voltages


def stage_voltages(sizes, control_voltage, directory):
    """Return a ring stage's nets in the middle of its slow edge, with its starving current.

    The edge runs from VDD down by about |Vtp|, the swing of equation (3), so the ring node is
    held at VDD less half of |Vtp| while MN, its gate at VDD, passes the starving current.
    """
    ring = sizes["ring_vco"]
    swing = sizes["figures"]["ring_vco"]["vtp_v"][1]
    node = SUPPLY - swing / 2
    body = "\n".join([
        f"XMN ring vdd starved 0 {netlists.NFET} w={ring['pull_down']['w']:g} l={ring['pull_down']['l']:g}",
        f"XMS starved control 0 0 {netlists.NFET} w={ring['starving']['w']:g} l={ring['starving']['l']:g}",
        f"Vsupply vdd 0 {SUPPLY:g}",
        f"Vcontrol control 0 {control_voltage:.6g}",
        f"Vring ring 0 {node:.6g}",
    ])
    control = "\n".join(["op", 'echo "starved = $&v(starved)"', 'echo "current = $&i(vring)"',
                         f'echo "gm = $&@m.xms.m{netlists.NFET}[gm]"'])
    figures = run_deck(deck("Ring stage in its slow edge", body, control), directory, "stage_op")
    current = -single(figures, "current")
    if current <= 0:
        raise SimulationError(f"the stage draws {current:g} A in its slow edge")
    return {"VDD": SUPPLY, "VSS": 0.0, "control": control_voltage, "ring": node,
            "starved": single(figures, "starved"), "rise": node}, current, single(figures, "gm")


def ring_sources(sizes):
    """Return the sources of one ring stage, each with the nets that bias it during its edge.

    A switch conducts for only part of the period, and a source of its on-state density left
    running while the switch is off would drive the open node on its own. Each switch's source
    is therefore gated by the stage's input, on above the trip point for MN and below it for MP.
    """
    ring = sizes["ring_vco"]
    return [
        {"name": "ms", "kind": "nfet", **ring["starving"], "count": 1, "d": "starved", "g": "control", "s": "VSS"},
        {"name": "mn", "kind": "nfet", **ring["pull_down"], "count": 1, "d": "ring", "g": "VDD", "s": "starved",
         "on": "high"},
        # the pull-up is timed in the stage's rise, its gate at VSS and its drain in mid swing
        {"name": "mp", "kind": "pfet", **ring["pull_up"], "count": 1, "d": "rise", "g": "VSS", "s": "VDD",
         "port": ("ring", "VDD"), "on": "low"},
    ]


def port_spectrum(source, voltages, directory, pnp_unit=None):
    """Return the frequencies and the one-sided current noise density of one device's port.

    The port's first terminal meets its bias through a noiseless 1 Ohm, so that the noise
    voltage there in V/sqrt(Hz) is the port's current noise in A/sqrt(Hz).
    """
    kind = source["kind"]
    if kind not in ("nfet", "pfet", "pnp"):
        raise SimulationError(f"{source['name']}: no noise deck for a {kind}")
    if kind == "pnp":
        device = netlists.PNP.format(unit=pnp_unit)
        body = [f"XDUT 0 0 port {device}", f"Rsense port bias 1 noisy=0",
                f"Vbias bias 0 DC {voltages[source['d']]:.6g} AC 1"]
    else:
        model = netlists.NFET if kind == "nfet" else netlists.PFET
        bulk = "0" if kind == "nfet" else "bulk"
        body = [f"XDUT port gate source {bulk} {model} w={source['w']:g} l={source['l']:g}",
                f"Rsense port bias 1 noisy=0",
                f"Vbias bias 0 {voltages[source['d']]:.6g}",
                f"Vgate gate 0 DC {voltages[source['g']]:.6g} AC 1",
                f"Vsource source 0 {voltages[source['s']]:.6g}",
                f"Vbulk bulk 0 {SUPPLY:g}"]
    source_name = "vbias" if kind == "pnp" else "vgate"
    control = "\n".join([f"noise v(port) {source_name} {SWEEP}", "setplot noise1",
                         "let density = onoise_spectrum * onoise_spectrum", "wrdata spectrum density"])
    run_deck(deck(f"Current noise of {source['name']}", "\n".join(body), control), directory, "noise")
    return read_spectrum(Path(directory) / "spectrum")


def read_spectrum(path):
    """Return frequencies and densities from the two columns of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"noise spectrum {path} not found")
    frequencies, densities = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise SimulationError(f"{path}: expected 2 columns, found {len(fields)}")
        frequencies.append(float(fields[0]))
        densities.append(float(fields[1]))
    if len(frequencies) < 2:
        raise SimulationError(f"{path} holds no spectrum")
    return frequencies, densities


def density_at(frequencies, densities, frequency):
    """Return the density at a frequency, interpolated on logarithmic axes."""
    for (f1, s1), (f2, s2) in zip(zip(frequencies, densities), zip(frequencies[1:], densities[1:])):
        if f1 <= frequency <= f2:
            if s1 <= 0 or s2 <= 0:
                raise SimulationError(f"a density at or below zero near {frequency:g} Hz")
            ratio = math.log(frequency / f1) / math.log(f2 / f1)
            return math.exp(math.log(s1) + ratio * (math.log(s2) - math.log(s1)))
    raise SimulationError(f"{frequency:g} Hz lies outside the spectrum")


def fit_density(frequencies, densities):
    """Return the thermal density and the flicker part K / f^alpha of a spectrum."""
    band = [density for frequency, density in zip(frequencies, densities)
            if THERMAL_BAND[0] <= frequency <= THERMAL_BAND[1]]
    if not band:
        raise SimulationError("the spectrum holds no point in the thermal band")
    thermal = sum(band) / len(band)
    low, high = (density_at(frequencies, densities, point) - thermal for point in FLICKER_POINTS)
    if high < FLICKER_FLOOR * thermal or low <= high:
        return {"thermal": thermal, "flicker": 0.0, "alpha": 0.0}
    alpha = math.log(low / high) / math.log(FLICKER_POINTS[1] / FLICKER_POINTS[0])
    return {"thermal": thermal, "flicker": high * FLICKER_POINTS[1] ** alpha, "alpha": alpha}


def trnoise_amplitudes(density, step=NOISE_STEP):
    """Return trnoise's white rms NA and 1/f amplitude NAMP for a density.

    White samples of rms NA every step give the one-sided density 2 NA^2 step, and the
    1/f^alpha part of amplitude NAMP gives 2 NAMP^2 step (2 pi f step)^-alpha.
    """
    white = math.sqrt(density["thermal"] / (2 * step))
    if density["flicker"] <= 0:
        return white, 0.0
    flicker = math.sqrt(density["flicker"] * (2 * math.pi * step) ** density["alpha"] / (2 * step))
    return white, flicker


def resistor_density(sizes, group, voltages, directory):
    """Return the thermal density 4kT/R of a resistor group's body at its operating point.

    The kit draws the body of res_xhigh_po without noise and gives noise to its end contacts
    only, so the body's thermal current is added from the resistance that the group shows.
    """
    if group == "RF":
        ring = sizes["ring_vco"]["filter_resistor"]
        width, length, units, drop = ring["width"], ring["length"], ring["units"], 1e-3
    else:
        bandgap = sizes["bandgap"]["resistor_array"]
        width, length = bandgap["width"], bandgap["length"]
        units = sizes["bandgap"]["resistors"][group]
        drop = voltages["drop"]
    name = f"res_xhigh_po_{width:.2f}".replace(".", "p")
    nodes = [f"n{index}" for index in range(units + 1)]
    body = [f"XR{index} {nodes[index]} {nodes[index + 1]} 0 sky130_fd_pr__{name} l={length:g}"
            for index in range(units)]
    body += [f"Vdrop {nodes[0]} 0 {drop:.6g}", f"Vend {nodes[-1]} 0 0"]
    control = "\n".join(["op", 'echo "current = $&i(vend)"'])
    figures = run_deck(deck(f"Resistance of {group}", "\n".join(body), control), directory, "resistance")
    current = single(figures, "current")
    if current == 0:
        raise SimulationError(f"{group} passes no current")
    resistance = abs(drop / current)
    return {"thermal": 4 * thermal_voltage() / resistance, "flicker": 0.0, "alpha": 0.0, "ohm": resistance}


def size_sources(sizes, directory):
    """Return every noise source of the jitter bench with its density and trnoise amplitudes."""
    directory = Path(directory)
    voltages = block_voltages(sizes, directory / "block")
    stage, current, gm = stage_voltages(sizes, voltages["VREF"], directory / "stage")
    sources = []

    # bandgap devices at the block's operating point
    for source in BANDGAP_SOURCES:
        folder = directory / source["name"]
        if source["kind"] == "res":
            bias = dict(voltages, drop=voltages[source["d"]] - voltages[source["s"]])
            density = resistor_density(sizes, source["group"], bias, folder)
        else:
            density = fit_density(*port_spectrum(source, voltages, folder, sizes["bandgap"]["pnp_unit"]))
            density = scaled(density, source["count"])
        sources.append(entry(source, density, (block_node(source["d"], "bandgap"), block_node(source["s"], "bandgap"))))

    # filter resistor from VREF to VCTRL
    filter_density = resistor_density(sizes, "RF", voltages, directory / "rf")
    sources.append(entry({"name": "rf", "kind": "res"}, filter_density, ("vref", "xdut.xring.control")))

    # each ring stage's devices in its edge
    for source in ring_sources(sizes):
        density = scaled(fit_density(*port_spectrum(source, stage, directory / source["name"])), source["count"])
        first, second = source.get("port", (source["d"], source["s"]))
        stages = sizes["ring_vco"]["stages"]
        for stage_index in range(1, stages + 1):
            nets = tuple(block_node(f"{net}{stage_index}" if net in RING_NETS else net, "ring")
                         for net in (first, second))
            gate = {"on": source["on"], "gate": block_node(f"ring{(stage_index - 2) % stages + 1}", "ring")} \
                if "on" in source else {}
            sources.append({**entry({**source, "name": f"{source['name']}{stage_index}"}, density, nets), **gate})
    edge = {"current_a": current, "gm_s": gm, "control_v": voltages["VREF"], "node_v": stage["ring"],
            "starved_v": stage["starved"], "trip_v": SUPPLY - sizes["figures"]["ring_vco"]["vtp_v"][1]}
    return sources, edge


def scaled(density, count):
    """Return the density of count equal fingers or units in parallel, each with its own noise."""
    return {key: value * count if key in ("thermal", "flicker") else value for key, value in density.items()}


def entry(source, density, nets):
    white, flicker = trnoise_amplitudes(density)
    return {"name": source["name"], "kind": source["kind"], "nets": list(nets),
            "thermal_a2_hz": density["thermal"], "flicker_a2": density["flicker"], "alpha": density["alpha"],
            "white_a": white, "flicker_a": flicker, **({"ohm": density["ohm"]} if "ohm" in density else {})}


def source_lines(source, trip):
    """Return the lines of one source, a trnoise current source or, for a switch, a gated one."""
    alpha = source["alpha"] if source["flicker_a"] > 0 else 0.0
    noise = f"TRNOISE({source['white_a']:.4e} {NOISE_STEP:g} {alpha:.4f} {source['flicker_a']:.4e})"
    name, (first, second) = source["name"], source["nets"]
    if "on" not in source:
        return [f"Inoise_{name} {first} {second} DC 0 {noise}"]
    sign = "" if source["on"] == "high" else "-"
    return [f"Egate_{name} gate_{name} 0 {source['gate']} 0 1",
            f"Vnoise_{name} noise_{name} 0 DC 0 {noise}",
            f"Bnoise_{name} {first} {second} I = v(noise_{name}) * "
            f"(0.5 + 0.5 * tanh({sign}(v(gate_{name}) - {trip:.4f}) / {GATE_WIDTH:g}))"]


def bench_text(sources, trip):
    """Return the jitter bench with one trnoise source beside each noisy device."""
    lines = [
        "* Jitter bench",
        f"* Generated by {GENERATOR} from bandgap_vco.sizes.json. Do not edit.",
        "",
        "* tighten the tolerance tenfold, since the default times each edge of this netlist to about 2 ns",
        ".option reltol=1e-4",
        "",
        "* block under test with its clock load",
        "Xdut vdd 0 vref clk bandgap_vco",
        "Vsupply vdd 0 DC {vdd}",
        "Cclock clk 0 50f",
        "",
        "* pull the first ring node to ground through 10 kOhm for 100 ns as the transient starts",
        "Skick xdut.xring.ring1 0 kick_control 0 kick_switch",
        "Vkick kick_control 0 PULSE(0 1 0 1n 1n 100n 1)",
        ".model kick_switch sw vt=0.5 ron=10k roff=1e12",
        "",
        "* device noise, white rms, sample step, 1/f exponent and 1/f amplitude of each source",
    ]
    lines += [line for source in sources for line in source_lines(source, trip)]
    lines += [
        "",
        ".control",
        "* print the scale to 15 digits, since the last steps before the stop time are shorter than",
        "* the default digits can tell apart",
        "set numdgt=15",
        f"tran 50n {STOP * 1e6:g}u",
        "wrdata jitter v(clk) v(vref) v(xdut.xring.ring1)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write(directory, sizes_path=SIZES, densities=DENSITIES, bench=BENCH):
    """Size every source from fresh .noise runs and write the densities and the bench."""
    sizes = json.loads(Path(sizes_path).read_text())
    sources, edge = size_sources(sizes, directory)
    record = {"generator": GENERATOR, "temperature_c": TEMPERATURE, "supply_v": SUPPLY,
              "noise_step_s": NOISE_STEP, "settle_s": SETTLE, "periods": PERIODS, "stop_s": STOP,
              "slow_edge": edge, "sources": sources}
    Path(densities).write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")
    Path(bench).write_text(bench_text(sources, edge["trip_v"]))
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the jitter bench's noise sources from .noise runs.")
    parser.add_argument("--runs", default="build/noise_sources", help="run folder of the .noise decks")
    parser.add_argument("--densities", default=str(DENSITIES))
    parser.add_argument("--bench", default=str(BENCH))
    arguments = parser.parse_args(argv)
    try:
        record = write(arguments.runs, densities=arguments.densities, bench=arguments.bench)
    except SimulationError as error:
        print(f"noise sources: ERROR {error}")
        return 2
    for source in record["sources"]:
        print(f"noise sources: {source['name']:<5} thermal {source['thermal_a2_hz']:.3e} A2/Hz, "
              f"flicker {source['flicker_a2']:.3e} A2 / f^{source['alpha']:.2f}")
    print(f"noise sources: wrote {arguments.densities} and {arguments.bench}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
