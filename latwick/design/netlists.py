"""Block schematics from the sizes"""

import argparse
import json
import re
import sys
from pathlib import Path

from latwick import ring_list
from latwick.build import cell_rings
from latwick.catalog import PRIMITIVE_CELLS, bandgap_cells
from latwick.primitives.pnp_array import pnp_array_netlist, ports
from latwick.primitives.resistor_array import resistor_array_netlist
from latwick.ring_list import Ring, ring_around

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
PNP = "sky130_fd_pr__pnp_05v5_{unit}"

BLOCK_CELLS = ("bandgap", "ring_vco", "bandgap_vco")
PORTS = {
    "bandgap": ("VDD", "VREF", "VSS"),
    "ring_vco": ("VDD", "VREF", "CLK", "VSS"),
    "bandgap_vco": ("VDD", "VSS", "VREF", "CLK"),
}
PNP_ARRAY = "pnp_array_bandgap"
BANDGAP_RESISTORS = "resistor_array_bandgap"
FILTER_RESISTOR = "resistor_array_filter"


def size(value):
    """Return a length in um as SPICE text."""
    return f"{value:g}"


def mos(name, drain, gate, source, bulk, device, geometry):
    return f"X{name} {drain} {gate} {source} {bulk} {device} w={size(geometry['w'])} l={size(geometry['l'])}"


def mim(name, top, bottom, geometry):
    """Return one MIM unit, top plate first."""
    return f"X{name} {top} {bottom} {MIM} w={size(geometry['w'])} l={size(geometry['l'])}"


def resistor_array(name, array, groups):
    return resistor_array_netlist(
        name, array["width"], array["length"], sum(groups.values()), groups, array["dummies"]
    )


def bandgap_netlist(sizes):
    """Return the bandgap subcircuit with the PNP and resistor arrays that it instantiates."""
    core = sizes["bandgap"]
    unit = core["mirror_unit"]
    lines = [f".subckt bandgap {' '.join(PORTS['bandgap'])}"]

    # PMOS mirror, one instance per unit
    for branch, drain in (("M1", "emitter1"), ("M2", "r1_top"), ("M3", "VREF"), ("M4", "bias")):
        count = core["mirror_units"][branch]
        for index in range(count):
            suffix = chr(ord("A") + index) if count > 1 else ""
            lines.append(mos(f"{branch}{suffix}", drain, "gate", "VDD", "VDD", PFET, unit))

    # PNP junctions B1 and B2 from the 1:8 array, B3 beside it, all from the signed-off cell
    cells = bandgap_cells(sizes)
    pnp = cells[PNP_ARRAY]["arguments"]
    nets = {"EC": "emitter1", "EO": "r1_bottom", "E3": "emitter3", "B": "VSS", "VSS": "VSS"}
    pins = " ".join(nets[port] for port in ports(pnp["lone"], pnp["base"]))
    lines.append(f"XB {pins} {PNP_ARRAY}")

    # R1, R2 and R3 in one matched array
    lines.append(f"XR r1_top r1_bottom VREF emitter3 VREF VSS VSS {BANDGAP_RESISTORS}")

    # amplifier: the non-inverting input sits on the diode side of the load
    pair = core["input_pair"]
    for index in range(pair["fingers"]):
        lines.append(mos(f"M8_{index + 1}", "load", "r1_top", "tail", "VSS", NFET, pair))
    for index in range(pair["fingers"]):
        lines.append(mos(f"M9_{index + 1}", "gate", "emitter1", "tail", "VSS", NFET, pair))
    lines.append(mos("M10", "tail", "bias", "VSS", "VSS", NFET, core["tail"]))
    lines.append(mos("M11", "bias", "bias", "VSS", "VSS", NFET, core["tail"]))
    lines.append(mos("M12", "load", "load", "VDD", "VDD", PFET, core["amplifier_load"]))
    lines.append(mos("M13", "gate", "load", "VDD", "VDD", PFET, core["amplifier_load"]))

    # start-up: the pull-up lets go as VREF rises and the release holds the switch gate at VSS
    startup = core["startup"]
    lines.append(mos("M5", "startup", "VREF", "VDD", "VDD", PFET, startup["pull_up"]))
    lines.append(mos("M6", "gate", "startup", "VSS", "VSS", NFET, startup["switch"]))
    lines.append(mos("M7", "startup", "bias", "VSS", "VSS", NFET, startup["release"]))

    # compensation to VDD and decoupling of VREF
    for index in range(core["compensation"]["units"]):
        lines.append(mim(f"C1_{index + 1}", "gate", "VDD", core["compensation"]))
    for index in range(core["decoupling"]["units"]):
        lines.append(mim(f"C2_{index + 1}", "VREF", "VSS", core["decoupling"]))
    lines.append(".ends")

    parts = [
        pnp_array_netlist(PNP_ARRAY, **pnp),
        resistor_array_netlist(BANDGAP_RESISTORS, **cells[BANDGAP_RESISTORS]["arguments"]),
        "\n".join(lines) + "\n",
    ]
    return "\n".join(parts)


def ring_vco_netlist(sizes):
    """Return the ring VCO subcircuit with its filter resistor array."""
    ring = sizes["ring_vco"]
    stages = ring["stages"]
    lines = [f".subckt ring_vco {' '.join(PORTS['ring_vco'])}"]

    # control filter from VREF, its first capacitors on the VREF end
    capacitor = ring["filter_capacitor"]
    lines.append(f"XRF VREF control VSS {FILTER_RESISTOR}")
    for index in range(capacitor["units"]):
        lines.append(mim(f"CF_{index + 1}", "VREF" if index < capacitor["input_units"] else "control", "VSS", capacitor))

    # starved stages, each loaded by a MIM unit
    for stage in range(1, stages + 1):
        before = f"ring{stages if stage == 1 else stage - 1}"
        node = f"ring{stage}"
        lines.append(mos(f"MP{stage}", node, before, "VDD", "VDD", PFET, ring["pull_up"]))
        lines.append(mos(f"MN{stage}", node, before, f"starved{stage}", "VSS", NFET, ring["pull_down"]))
        lines.append(mos(f"MS{stage}", f"starved{stage}", "control", "VSS", "VSS", NFET, ring["starving"]))
        lines.append(mim(f"CL{stage}", node, "VSS", ring["load"]))

    # Schmitt trigger on the last stage
    schmitt = ring["schmitt"]
    last = f"ring{stages}"
    lines.append(mos("MSP1", "schmitt_p", last, "VDD", "VDD", PFET, schmitt["pmos"]))
    lines.append(mos("MSP2", "restored", last, "schmitt_p", "VDD", PFET, schmitt["pmos"]))
    lines.append(mos("MSP3", "schmitt_p", "restored", "VSS", "VDD", PFET, schmitt["pmos_feedback"]))
    lines.append(mos("MSN1", "schmitt_n", last, "VSS", "VSS", NFET, schmitt["nmos"]))
    lines.append(mos("MSN2", "restored", last, "schmitt_n", "VSS", NFET, schmitt["nmos"]))
    lines.append(mos("MSN3", "schmitt_n", "restored", "VDD", "VSS", NFET, schmitt["nmos_feedback"]))

    # buffer into CLK
    source = "restored"
    for index, inverter in enumerate(ring["buffer"], start=1):
        drain = "CLK" if index == len(ring["buffer"]) else f"buffer{index}"
        lines.append(mos(f"MBP{index}", drain, source, "VDD", "VDD", PFET, inverter["pmos"]))
        lines.append(mos(f"MBN{index}", drain, source, "VSS", "VSS", NFET, inverter["nmos"]))
        source = drain
    lines.append(".ends")

    filter_resistor = ring["filter_resistor"]
    parts = [
        resistor_array(FILTER_RESISTOR, filter_resistor, {"RF": filter_resistor["units"]}),
        "\n".join(lines) + "\n",
    ]
    return "\n".join(parts)


def bandgap_vco_netlist(sizes):
    """Return the whole block, the bandgap feeding the ring VCO."""
    lines = [
        f".subckt bandgap_vco {' '.join(PORTS['bandgap_vco'])}",
        "Xbandgap VDD VREF VSS bandgap",
        "Xring VDD VREF CLK VSS ring_vco",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


# The bandgap's matched primitive cells, each with the devices of the bandgap that it draws
BANDGAP_SETS = [
    ("resistor_array_bandgap", ["XR"]),
    ("pnp_array_bandgap", ["XB"]),
    ("mirror_pfet_bandgap", "XM1 XM2 XM3 XM4".split()),
    ("mirror_pfet_load", ["XM12", "XM13"]),
    ("pair_w10_l3", "XM8 XM9".split()),
    ("mirror_nfet_l2", ["XM10", "XM11"]),
]

# Every device outside a matched set sits in a ring of its own, drawn as a cell of this name.
# Each entry gives the ring's kind and net and the instances of one cell's places.
OWN_RINGS = {
    "bandgap": [
        ("bandgap_m5", "ntap", "VDD", [["XM5"]]),
        ("bandgap_m6", "ptap", "VSS", [["XM6"]]),
        ("bandgap_m7", "ptap", "VSS", [["XM7"]]),
    ],
    "ring_vco": [
        ("ring_vco_starving", "ptap", "VSS", "stage MS"),
        ("ring_vco_pull_down", "ptap", "VSS", "stage MN"),
        ("ring_vco_pull_up", "ntap", "VDD", "stage MP"),
        ("ring_vco_schmitt_p", "ntap", "VDD", [["XMSP1", "XMSP2"]]),
        ("ring_vco_schmitt_n", "ptap", "VSS", [["XMSN1", "XMSN2"]]),
        ("ring_vco_feedback_p", "ntap", "VDD", [["XMSP3"]]),
        ("ring_vco_feedback_n", "ptap", "VSS", [["XMSN3"]]),
        ("ring_vco_buffer_p1", "ntap", "VDD", [["XMBP1"]]),
        ("ring_vco_buffer_n1", "ptap", "VSS", [["XMBN1"]]),
        ("ring_vco_buffer_p2", "ntap", "VDD", [["XMBP2"]]),
        ("ring_vco_buffer_n2", "ptap", "VSS", [["XMBN2"]]),
    ],
}


def instances_of(netlist, subcircuit, stems):
    """Return the instance names of a subcircuit that are a stem, or a stem with a unit letter or finger number."""
    pattern = re.compile(rf"^({'|'.join(stems)})([A-Z]|_[0-9]+)?$")
    names = [words[0] for words in ring_list.subcircuits(netlist)[subcircuit] if pattern.match(words[0])]
    if not names:
        raise ValueError(f"subcircuit {subcircuit} holds no instance of {', '.join(stems)}")
    return names


def own_rings(cell, sizes, netlist):
    """Return the rings of a block cell's lone devices, one a place."""
    rings = []
    for name, kind, net, places in OWN_RINGS[cell]:
        if isinstance(places, str):
            _, stem = places.split()
            places = [[f"X{stem}{stage}"] for stage in range(1, sizes["ring_vco"]["stages"] + 1)]
        instances = [instance for place in places for instance in place]
        rings.append(ring_around(name, kind, net, netlist, cell, instances, count=len(places)))
    return rings


def bandgap_rings(sizes):
    """Return every ring that the bandgap holds, from its matched cells down to each PNP unit."""
    netlist = bandgap_netlist(sizes)
    entries = {**PRIMITIVE_CELLS, **bandgap_cells(sizes)}
    rings = []
    for name, stems in BANDGAP_SETS:
        instances = instances_of(netlist, "bandgap", stems)
        inner = cell_rings(name, entries)
        if len(instances) == 1:
            rings.extend(ring.prefixed(instances[0]) for ring in inner)
            continue

        # a matched MOS cell is drawn with the bandgap's devices as its fingers
        for ring in inner:
            rings.append(ring_around(ring.name, ring.kind, ring.net, netlist, "bandgap", instances))
    return ring_list.merged(rings + own_rings("bandgap", sizes, netlist))


def ring_vco_rings(sizes):
    """Return every ring that the ring VCO holds: the outer ring, the filter array's and each device's own."""
    netlist = ring_vco_netlist(sizes)
    array = ring_around(FILTER_RESISTOR, "ptap", "VSS", netlist, "ring_vco", ["XRF"])
    outer = ring_around("ring_vco", "ptap", "VSS", netlist, "ring_vco")
    return ring_list.merged([outer, array] + own_rings("ring_vco", sizes, netlist))


def bandgap_vco_rings(sizes):
    """Return every ring of the whole block, the bandgap's and the ring VCO's."""
    rings = [ring.prefixed("Xbandgap") for ring in bandgap_rings(sizes)]
    rings += [ring.prefixed("Xring") for ring in ring_vco_rings(sizes)]
    return ring_list.merged(rings)


RING_WRITERS = {
    "bandgap": bandgap_rings,
    "ring_vco": ring_vco_rings,
    "bandgap_vco": bandgap_vco_rings,
}


WRITERS = {
    "bandgap": bandgap_netlist,
    "ring_vco": ring_vco_netlist,
    "bandgap_vco": bandgap_vco_netlist,
}


def block_netlist(cell, sizes):
    """Return one block cell's schematic text."""
    if cell not in WRITERS:
        raise KeyError(f"unknown block cell {cell}")
    return WRITERS[cell](sizes)


def simulation_netlist(sizes):
    """Return every block cell in one text, for the design's own runs."""
    return "\n".join(block_netlist(cell, sizes) for cell in BLOCK_CELLS)


def cell_text(cell, sizes, source):
    """Return one block cell's schematic file with its generated-file header."""
    header = f"* {cell}\n* Generated by python3 -m latwick.design.netlists from {source}. Do not edit.\n\n"
    return header + block_netlist(cell, sizes).rstrip("\n") + "\n"


def write_cells(sizes_path, directory):
    """Type out every block cell from a sizes file, returning the paths written."""
    sizes_path = Path(sizes_path)
    if not sizes_path.is_file():
        raise FileNotFoundError(f"sizes file {sizes_path} not found")
    sizes = json.loads(sizes_path.read_text())
    for part in ("bandgap", "ring_vco"):
        if part not in sizes:
            raise KeyError(f"{sizes_path} holds no {part} sizes")
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in BLOCK_CELLS:
        path = directory / f"{cell}.spice"
        path.write_text(cell_text(cell, sizes, sizes_path.name))
        written.append(path)
        rings = ring_list.path_for(directory, cell)
        rings.write_text(ring_list.text(cell, RING_WRITERS[cell](sizes),
                                        f"python3 -m latwick.design.netlists from {sizes_path.name}"))
        written.append(rings)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type out the block schematics and ring lists from a sizes file.")
    parser.add_argument("sizes", help="sizes written by python3 -m latwick.design")
    parser.add_argument("directory", help="folder of the cell schematics")
    arguments = parser.parse_args(argv)

    # write the three cells and their ring lists
    try:
        paths = write_cells(arguments.sizes, arguments.directory)
    except (OSError, KeyError, ValueError, ring_list.RingListError) as error:
        print(f"netlists: ERROR {error}", file=sys.stderr)
        return 2
    for path in paths:
        print(f"netlists: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
