"""Bandgap-alone, mismatch and drift bench writer"""

import argparse
import json
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from latwick.design import netlists  # noqa: E402
from latwick.simulation import SimulationError, model_header, run_deck  # noqa: E402

SIZES = ROOT / "cells" / "bandgap_vco.sizes.json"
GENERATOR = "benches/write_bandgap_benches.py"

# The nets whose nominal operating point, at tt and 27 C with no mismatch, starts the
# operating point of every mismatch sample: the bandgap's, and in the whole block the
# ring's nodes and CLK, which set the state of the Schmitt trigger's two stable ones
BANDGAP_NETS = ("gate", "load", "tail", "bias", "startup", "emitter1", "emitter3", "r1_top", "r1_bottom")
RING_NETS = ("ring1", "ring2", "ring3", "ring4", "ring5")

MISMATCH_NOTE = [
    "* Each sample's operating point starts from nodesets at the block's nominal solution at tt",
    "* and 27 C, which this script solves and writes. Without them a sample's first Newton attempt",
    "* can drive a resistor body out of its model's range, and ngspice prints an error that voids",
    "* the run although source stepping then solves it. Gmin stepping stays as the fallback, and a",
    "* sample that it leaves in the dead state shows as a VREF near zero and fails the row.",
]

BENCHES = {
    "bandgap_drift": {
        "title": "Bandgap drift bench, the bandgap alone",
        "about": ["VREF from a DC sweep over -25 to 80 C in 1 C steps, against its value at 27 C."],
        "supply": "Vsupply vdd 0 {vdd}",
        "options": ["* The netlist extracted with wire resistance holds thousands of small wire resistors,",
                    "* and without help a few points of the sweep converge to a wrong solution from which",
                    "* the sweep goes on, differently at each corner. KLU and a 1e14 Ohm shunt on every node,",
                    "* which leaks no more than 20 fA a node, solve every point at tt, ss and ff. With M4 of two",
                    "* units the sweep's first point left the bandgap's solution at tt and ss all the same, so",
                    "* it starts from the block's nominal solution as the mismatch benches do.",
                    ".option klu rshunt=1e14",
                    "NODESETS"],
        "control": ["dc temp -25 80 1",
                    "let reference = v(vref)[52]",
                    "let deviation = 100 * abs(v(vref) / reference - 1)",
                    "let worst = vecmax(deviation)",
                    'echo "vref_drift_pct = $&worst"'],
    },
    "bandgap_psrr": {
        "title": "Bandgap supply rejection bench, the bandgap alone",
        "about": ["A unit AC source on VDD gives the rejection as -20 log10 |VREF|."],
        "supply": "Vsupply vdd 0 DC {vdd} AC 1",
        "control": ["ac dec 20 100 10meg",
                    "let rejection = -db(v(vref))",
                    "meas ac psrr_10k_db find rejection at=10k",
                    "meas ac psrr_1m_db find rejection at=1meg"],
    },
    "bandgap_rejection": {
        "title": "Bandgap supply rejection bench by transients, the bandgap alone",
        "about": ["The psrr bench's three transients on the bandgap alone, which holds no oscillator, so that",
                  "its rejection at 10 kHz can be held against the AC figure of bandgap_psrr. Tones of 10 mV at",
                  "10 kHz and 30 mV at 1 MHz are added to VDD from the start: 10 kHz alone in the first run,",
                  "and 10 kHz in opposite phase with 1 MHz in phase in the second and in opposite phase in the",
                  "third."],
        "supply": [".param sign_10k = 1",
                   ".param sign_1m = 0",
                   ".param amplitude_10k = 0.01",
                   ".param amplitude_1m = 0.03",
                   "Vsupply vdd tone_low DC {vdd}",
                   "Vtone_10k tone_low tone_high SIN(0 {sign_10k * amplitude_10k} 10k)",
                   "Vtone_1m tone_high 0 SIN(0 {sign_1m * amplitude_1m} 1meg)"],
        "control": ["tran 50n 130u",
                    "wrdata rejection_a v(vref) v(vdd)",
                    "alterparam sign_10k = -1",
                    "alterparam sign_1m = 1",
                    "reset",
                    "tran 50n 130u",
                    "wrdata rejection_b v(vref) v(vdd)",
                    "alterparam sign_1m = -1",
                    "reset",
                    "tran 50n 130u",
                    "wrdata rejection_c v(vref) v(vdd)"],
    },
    "bandgap_mismatch": {
        "title": "Bandgap mismatch bench, the bandgap alone",
        "about": ["Each run is one mismatch sample at 27 C."],
        "supply": "Vsupply vdd 0 {vdd}",
        "options": [*MISMATCH_NOTE, "NODESETS", ".option gminsteps=10"],
        "control": ["op", 'echo "vref_v = $&v(vref)"'],
    },
}

# The whole block's mismatch bench, typed out here for its nodesets
MISMATCH = [
    "* Mismatch bench",
    f"* Generated by {GENERATOR} from bandgap_vco.sizes.json. Do not edit.",
    "",
    "* Each run is one mismatch sample of the whole block at 27 C.",
    *MISMATCH_NOTE,
    "",
    "* block under test with its clock load",
    "Xdut vdd 0 vref clk bandgap_vco",
    "Vsupply vdd 0 {vdd}",
    "Cclock clk 0 50f",
    "",
    "NODESETS",
    ".option gminsteps=10",
    "",
    ".control",
    "op",
    'echo "vref_v = $&v(vref)"',
    ".endc",
    ".end",
]


# The whole block's drift bench, typed out here for its nodesets
DRIFT = [
    '* Drift bench',
    f"* Generated by {GENERATOR} from bandgap_vco.sizes.json. Do not edit.",
    '',
    '* VREF is read from operating points from -25 to 80 C in 5 C steps, and at 27 C,',
    '* before any transient, so that a dead ring still leaves vref_drift judged. Each',
    '* transient starts from its operating point, and a switch pulls the first ring',
    '* node to ground for 100 ns so that the ring runs at once. The post script measures the',
    '* frequency over five whole periods from 10 us on, and the meas lines time the same',
    '* five periods of the same ring node again for the block check, and fail where the',
    '* ring does not run.',
    '',
    '* block under test with its clock load',
    'Xdut vdd 0 vref clk bandgap_vco',
    'Vsupply vdd 0 DC {vdd}',
    'Cclock clk 0 50f',
    '',
    '* pull the first ring node to ground through 10 kOhm for 100 ns as the transient starts,',
    '* so that the ring runs at once and no node is driven past the rail',
    "* The switch is open while the operating points are solved, since ngspice's last resort for",
    '* an operating point is a transient of its own, in which the pulse would start the ring.',
    'Skick xdut.xring.ring1 0 kick_control 0 kick_switch',
    'Vkick kick_control 0 PULSE(0 {kick} 0 1n 1n 100n 1)',
    '.model kick_switch sw vt=0.5 ron=10k roff=1e12',
    '.param kick = 0',
    '',
    "* start every operating point from nodesets at the block's nominal solution at tt and 27 C,",
    '* which the generator solves and writes, as the mismatch bench does',
    "* Solved afresh without them, the first transient's operating point at ss and -25 C",
    "* failed source stepping and ngspice's transient fallback left VREF at -11754 V.",
    'NODESETS',
    '',
    '* hang 1e14 Ohm from every node to ground, which leaks at most 20 fA a node',
    "* Newton's first attempt at a fresh point at ss with the kit's resistor coefficients",
    "* restored drove a node so far that a resistor body's expression overflowed, and ngspice's",
    '* error voided the run although source stepping then solved the point. With the shunts',
    '* no attempt overflows, and VREF moves by under 1 uV at every point.',
    '.option rshunt=1e14',
    '',
    '* replica of the start-up switch, biased as M6 is, to read its leakage into the gate line',
    'Bgate gate_copy 0 V = v(xdut.xbandgap.gate)',
    'Bstartup startup_copy 0 V = v(xdut.xbandgap.startup)',
    'Vleak gate_copy leak_drain 0',
    'Xleak leak_drain startup_copy 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2',
    '',
    '.control',
    '',
    '* solve VREF and the start-up leakage afresh at each temperature',
    '* A DC sweep starts each point from the one before, and on the extracted block Newton',
    '* then stops about 0.1 mV short of the solution. Each point here is solved afresh after',
    '* a reset. A fresh point can land on another DC solution of the block, or on the end of',
    "* ngspice's transient fallback, which at ss and -15 C lies 5.3 mV low. So the first point",
    '* is held within 10 mV of a fresh one at 27 C, and each later point within 2 mV of the',
    "* line through the two before it, which the block's smooth drift, or a fault's, follows",
    '* to within 0.1 mV. A point past its bound is solved again from the one before, says so,',
    '* and may then lag by the same 0.1 mV.',
    '* Each plot is freed once written, since the plots of the extracted block hold about 10 MB each.',
    'set before = 27',
    'reset',
    'dc temp 27 27 1',
    'set previous = $&v(vref)',
    'set slope = 0',
    'set bound = 0.01',
    'destroy all',
    'set first = 1',
    'foreach celsius -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80',
    '  reset',
    '  dc temp $celsius $celsius 1',
    '  let expected = ($previous) + ($slope) * (($celsius) - ($before))',
    '  if abs(v(vref) - expected) > $bound',
    '    echo "drift: solving $celsius C again from $before C"',
    '    reset',
    '    dc temp $before $before 1',
    '    dc temp $celsius $celsius 1',
    '  end',
    '  if $first = 0',
    '    set appendwrite',
    '  end',
    '  set first = 0',
    '  let step = (v(vref) - ($previous)) / (($celsius) - ($before))',
    '  set slope = $&step',
    '  set bound = 0.002',
    '  set previous = $&v(vref)',
    '  wrdata drift_dc v(vref) i(vleak)',
    '  destroy all',
    '  set before = $celsius',
    'end',
    'unset appendwrite',
    '',
    '* close the switch at the start of each transient, and run one at each temperature',
    "* Each transient's operating point is solved afresh after a reset. Solved from the end of the",
    '* transient before, with the ring mid-swing, Newton under the fault pnp_ratio_one_to_one at ss',
    '* landed on a solution with VREF at 3.68 V that held through the whole transient.',
    'alterparam kick = 1',
    'reset',
    'option temp = -25',
    'tran 50n 54u',
    'wrdata drift_tran_m25 v(clk) v(vref) v(xdut.xring.ring1) v(xdut.xring.ring2) v(xdut.xring.ring3) v(xdut.xring.ring4) v(xdut.xring.ring5)',
    'meas tran period_m25 trig v(xdut.xring.ring1) val=0.9 td=10u fall=1 targ v(xdut.xring.ring1) val=0.9 td=10u fall=6',
    '',
    'reset',
    'option temp = 0',
    'tran 50n 54u',
    'wrdata drift_tran_0 v(clk) v(vref) v(xdut.xring.ring1) v(xdut.xring.ring2) v(xdut.xring.ring3) v(xdut.xring.ring4) v(xdut.xring.ring5)',
    'meas tran period_0 trig v(xdut.xring.ring1) val=0.9 td=10u fall=1 targ v(xdut.xring.ring1) val=0.9 td=10u fall=6',
    '',
    'reset',
    'option temp = 27',
    'tran 50n 54u',
    'wrdata drift_tran_27 v(clk) v(vref) v(xdut.xring.ring1) v(xdut.xring.ring2) v(xdut.xring.ring3) v(xdut.xring.ring4) v(xdut.xring.ring5)',
    'meas tran period_27 trig v(xdut.xring.ring1) val=0.9 td=10u fall=1 targ v(xdut.xring.ring1) val=0.9 td=10u fall=6',
    '',
    'reset',
    'option temp = 55',
    'tran 50n 54u',
    'wrdata drift_tran_55 v(clk) v(vref) v(xdut.xring.ring1) v(xdut.xring.ring2) v(xdut.xring.ring3) v(xdut.xring.ring4) v(xdut.xring.ring5)',
    'meas tran period_55 trig v(xdut.xring.ring1) val=0.9 td=10u fall=1 targ v(xdut.xring.ring1) val=0.9 td=10u fall=6',
    '',
    'reset',
    'option temp = 80',
    'tran 50n 54u',
    'wrdata drift_tran_80 v(clk) v(vref) v(xdut.xring.ring1) v(xdut.xring.ring2) v(xdut.xring.ring3) v(xdut.xring.ring4) v(xdut.xring.ring5)',
    'meas tran period_80 trig v(xdut.xring.ring1) val=0.9 td=10u fall=1 targ v(xdut.xring.ring1) val=0.9 td=10u fall=6',
    '.endc',
    '.end',
]


def filter_load(sizes):
    """Return the lines that load VREF as the ring's control filter does."""
    ring = sizes["ring_vco"]
    resistor, capacitor = ring["filter_resistor"], ring["filter_capacitor"]
    width = f"{resistor['width']:.2f}".replace(".", "p")
    units = resistor["units"]
    lines = [f"* load VREF as the ring's control filter does, {units} res_xhigh_po_{width} units of "
             f"{resistor['length']:g} um in series",
             f"* with {capacitor['input_units']} of its {capacitor['units']} MIM units of {capacitor['w']:g} x {capacitor['l']:g} um "
             "on VREF and the rest on the far end"]
    nodes = ["vref"] + [f"filter{index}" for index in range(1, units)] + ["control"]
    for index in range(units):
        lines.append(f"XRF{index + 1} {nodes[index]} {nodes[index + 1]} 0 sky130_fd_pr__res_xhigh_po_{width} "
                     f"l={resistor['length']:g}")
    for index in range(capacitor["units"]):
        node = "vref" if index < capacitor["input_units"] else "control"
        lines.append(f"XCF{index + 1} {node} 0 sky130_fd_pr__cap_mim_m3_1 w={capacitor['w']:g} l={capacitor['l']:g}")
    return lines


def nominal_nets(sizes, directory):
    """Return the whole block's nets at its nominal operating point, tt and 27 C with no mismatch, by name."""
    body = [netlists.simulation_netlist(sizes), "Xdut vdd 0 vref clk bandgap_vco", "Vsupply vdd 0 1.8",
            "Cclock clk 0 50f"]
    probes = {"vref": "v(vref)", "clk": "v(clk)"}
    probes.update({f"xbandgap.{net}": f"v(xdut.xbandgap.{net})" for net in BANDGAP_NETS})
    probes.update({f"xring.{net}": f"v(xdut.xring.{net})" for net in RING_NETS})
    control = ["op", *(f'echo "{name.replace(".", "_")} = $&{probe}"' for name, probe in probes.items())]
    text = "\n".join(["* Nominal operating point of the block", model_header("tt"), ".temp 27",
                      *body, ".control", *control, ".endc", ".end"]) + "\n"
    figures = run_deck(text, directory, "nominal")
    values = {}
    for name in probes:
        printed = figures.get(name.replace(".", "_"), [])
        if len(printed) != 1:
            raise SimulationError(f"the nominal operating point printed no single value of {name}")
        values[name] = printed[0]
    return values


def nodeset_line(values, prefix, ring=False):
    """Return a .nodeset line of the nominal bandgap nets, with the ring's nets and CLK when ring is set.

    The bandgap's inner nets take the prefix of the bandgap's instance path.
    """
    names = {"vref": "vref", **{f"xbandgap.{net}": f"{prefix}{net}" for net in BANDGAP_NETS}}
    if ring:
        names.update({f"xring.{net}": f"xdut.xring.{net}" for net in RING_NETS})
        names["clk"] = "clk"
    return ".nodeset " + " ".join(f"v({node})={values[name]:.4f}" for name, node in names.items())


def bench_text(name, sizes, nominal):
    """Return one bench deck."""
    bench = BENCHES[name]
    lines = [f"* {bench['title']}", f"* Generated by {GENERATOR} from bandgap_vco.sizes.json. Do not edit.", ""]
    lines += [f"* {line}" for line in bench["about"]]
    supply = bench["supply"] if isinstance(bench["supply"], list) else [bench["supply"]]
    lines += ["", "* bandgap under test", "Xdut vdd vref 0 bandgap", *supply, ""]
    lines += filter_load(sizes)
    if "options" in bench:
        options = [nodeset_line(nominal, "xdut.") if line == "NODESETS" else line for line in bench["options"]]
        lines += ["", *options]
    lines += ["", ".control", *bench["control"], ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type out the benches that hold the bandgap alone and the "
                                                 "block's mismatch and drift benches.")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("directory", nargs="?", default=str(ROOT / "benches"))
    arguments = parser.parse_args(argv)

    # solve the nominal operating point for the nodesets
    sizes = json.loads(Path(arguments.sizes).read_text())
    with tempfile.TemporaryDirectory() as scratch:
        try:
            nominal = nominal_nets(sizes, scratch)
        except SimulationError as error:
            print(f"write_bandgap_benches: ERROR {error}", file=sys.stderr)
            return 2

    # write each bench
    for name in BENCHES:
        path = Path(arguments.directory) / f"{name}.sp"
        path.write_text(bench_text(name, sizes, nominal))
        print(f"wrote {path}")
    for name, text in (("mismatch", MISMATCH), ("drift", DRIFT)):
        path = Path(arguments.directory) / f"{name}.sp"
        lines = [nodeset_line(nominal, "xdut.xbandgap.", ring=True) if line == "NODESETS" else line for line in text]
        path.write_text("\n".join(lines) + "\n")
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
