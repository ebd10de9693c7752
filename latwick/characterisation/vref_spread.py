"""VREF spread of the bandgap by hand"""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

from latwick.characterisation.matching import difference_sigma, gm_over_id
from latwick.characterisation.pnp_check import thermal_voltage
from latwick.simulation import SimulationError, model_header, run_deck, single

NETLIST = Path("cells/bandgap.spice")
SIZES = Path("cells/bandgap_vco.sizes.json")
TEMPERATURE = 27.0
SUPPLY = 1.8
OFFSET = 1e-3
CORNERS = ("tt", "ss", "ff")

# The measured rows and the unit that each must carry
ROWS = {
    "pair_offset_sigma_w10_l3": "mV",
    "mirror_sigma_load_d2": "%",
    "mirror_sigma_bandgap_d2": "%",
    "mirror_sigma_bandgap_d3": "%",
    "resistor_sigma_bandgap_r2": "%",
    "resistor_sigma_bandgap_r3": "%",
}

# vref_sigma on the schematic, from the guide "Whole block layout results", section "Rows before and after
# extraction"
SCHEMATIC_SIGMA = {"tt": 0.00745, "ss": 0.00773, "ff": 0.00713}
AGREEMENT = 0.15
GAIN_TOLERANCE = 0.10

# The mismatch of one W3p40 PNP unit in IS, from the architecture's section "Device figures"
PNP_IS_SIGMA_PCT = 0.2

# The mirror bench biases each side of the load at 0.5 uA, about its current in the block
LOAD_BENCH_CURRENT = 0.5e-6

# Hold the VREF expression to the op's VREF, and the op's ideality to the sizes' one
EXPRESSION_TOLERANCE = 0.01
IDEALITY_TOLERANCE = 0.05

_NOTE = re.compile(r"^stretch row (\w+), (?:met|missed): (\S+) (\S+) \(.*?\) at (\w+), sigma of (\d+) samples")

TERMS = ("pair offset", "load M13 against M12", "M2 against M1", "M3 against M2", "resistor ratios")


class SpreadError(Exception):
    """The spread could not be computed from what was given."""


def read_report(report, values=None):
    """Return the measured sigmas as {corner: {row: value}} and the sample count of each row.

    The report's spec check holds each stretch row at its worst corner only, so
    the values of every corner are read from the run's spec/values.csv beside it,
    and the worst corner is held against the report so that a stale table fails.
    """
    report = Path(report)
    if not report.is_file():
        raise SpreadError(f"report {report} not found")
    try:
        data = json.loads(report.read_text())
        spec = data["checks"]["spec"]
        figures = spec["figures"]
        notes = spec["notes"]
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SpreadError(f"{report} is not JSON: {error}") from None
    except (KeyError, TypeError):
        raise SpreadError(f"{report} holds no spec check with figures and notes") from None
    if not isinstance(figures, dict) or not isinstance(notes, list):
        raise SpreadError(f"{report}: the spec check's figures or notes are garbled")

    # find each row's worst corner in the notes
    worst = {}
    for note in notes:
        match = _NOTE.match(note) if isinstance(note, str) else None
        if match and match.group(1) in ROWS:
            name, value, unit, corner, samples = match.groups()
            if unit != ROWS[name]:
                raise SpreadError(f"{report}: {name} is in {unit}, expected {ROWS[name]}")
            worst[name] = (corner, float(value), int(samples))
    missing = [name for name in ROWS if name not in worst or f"spec.{name}" not in figures]
    if missing:
        raise SpreadError(f"{report}: no measured row {', '.join(missing)}")

    # read every corner from the run's table
    values = Path(values) if values else report.parent / "spec" / "values.csv"
    table = read_values(values)
    sigmas = {corner: {} for corner in CORNERS}
    for name in ROWS:
        figure = figures[f"spec.{name}"]
        if isinstance(figure, dict):
            figure = figure.get("value")
        if not isinstance(figure, (int, float)) or not math.isfinite(figure):
            raise SpreadError(f"{report}: the figure of {name} is not a number")
        corner, noted, _ = worst[name]
        if not math.isclose(noted, figure, rel_tol=1e-5):
            raise SpreadError(f"{report}: {name} is {figure:g} in the figures and {noted:g} in the notes")
        for column in CORNERS:
            if (name, column) in table:
                value, unit = table[(name, column)]
                if unit != ROWS[name]:
                    raise SpreadError(f"{values}: {name} is in {unit}, expected {ROWS[name]}")
                sigmas[column][name] = value
        if not math.isclose(sigmas[corner].get(name, math.nan), figure, rel_tol=1e-9):
            raise SpreadError(f"{values}: {name} at {corner} differs from the report's {figure:g}")
    if len(sigmas["tt"]) != len(ROWS):
        raise SpreadError(f"{values}: no tt value of {', '.join(sorted(set(ROWS) - set(sigmas['tt'])))}")
    samples = {name: worst[name][2] for name in ROWS}
    return {corner: rows for corner, rows in sigmas.items() if len(rows) == len(ROWS)}, samples


def read_values(path):
    """Return the sigma rows of a spec/values.csv as {(row, corner): (value, unit)}."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"the per-corner table {path} is not found")
    table = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise SpreadError(f"{path} is not a signoff values table")
        for line in reader:
            if line["row"] not in ROWS:
                continue
            corner, _, statistic = line["where"].partition(",")
            if not statistic.strip().startswith("sigma of"):
                raise SpreadError(f"{path}: {line['row']} at {line['where']!r} is not a sigma")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise SpreadError(f"{path}: {line['row']} has no number: {line['value']!r}") from None
            if not math.isfinite(value) or (line["row"], corner) in table:
                raise SpreadError(f"{path}: {line['row']} at {corner} is garbled or given twice")
            table[(line["row"], corner)] = (value, line["unit"])
    return table


def subcircuit(text, name):
    """Return the instance lines of one subcircuit of a netlist, as token lists."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]), None)
    if start is None:
        raise SpreadError(f"the netlist holds no subcircuit {name}")
    body = []
    for line in lines[start + 1:]:
        if line.startswith(".ends"):
            return lines[start].split()[2:], body
        if line.strip() and not line.startswith("*"):
            body.append(line.split())
    raise SpreadError(f"subcircuit {name} has no .ends")


def probes(text, sizes):
    """Return the ngspice vectors of the op deck, by name, found in the bandgap's netlist."""
    _, body = subcircuit(text, "bandgap")
    devices = {tokens[0]: tokens for tokens in body}

    def model(name):
        if name not in devices:
            raise SpreadError(f"the bandgap holds no device {name}")
        return devices[name][5]

    def parameter(name, value):
        return f"@m.xbandgap.{name.lower()}.m{model(name)}[{value}]"

    vectors = {
        "vref": "v(vref)",
        "emitter1": "v(xbandgap.emitter1)",
        "r1_top": "v(xbandgap.r1_top)",
        "r1_bottom": "v(xbandgap.r1_bottom)",
        "emitter3": "v(xbandgap.emitter3)",
        "current_m1": parameter("XM1", "id"),
        "current_m2": parameter("XM2", "id"),
        "current_m12": parameter("XM12", "id"),
        "gm_m12": parameter("XM12", "gm"),
    }

    # count M3's units and each pair side's fingers against the sizes
    bandgap = sizes["bandgap"]
    groups = {"m3": (r"XM3[A-Z]", bandgap["mirror_units"]["M3"]),
              "m8": (r"XM8_\d+", bandgap["input_pair"]["fingers"]),
              "m9": (r"XM9_\d+", bandgap["input_pair"]["fingers"])}
    for group, (pattern, count) in groups.items():
        names = [name for name in devices if re.fullmatch(pattern, name)]
        if len(names) != count:
            raise SpreadError(f"the bandgap holds {len(names)} devices of {group.upper()}, the sizes give {count}")
        for name in names:
            short = name.lower().removeprefix("x")
            vectors[f"current_{short}"] = parameter(name, "id")
            if group != "m3":
                vectors[f"gm_{short}"] = parameter(name, "gm")

    # find one unit of each resistor group and the nets at its ends
    ports, array = subcircuit(text, "resistor_array_bandgap")
    instance = next((tokens for tokens in body if tokens[-1] == "resistor_array_bandgap"), None)
    if instance is None or len(instance) != len(ports) + 2:
        raise SpreadError("the bandgap holds no resistor_array_bandgap instance that fits its ports")
    nets = dict(zip(ports, instance[1:-1]))
    for group in ("R1", "R2", "R3"):
        unit = next((tokens[0] for tokens in array if f"{group}_A" in tokens[1:3]), None)
        if unit is None:
            raise SpreadError(f"no unit of {group} meets its end {group}_A")

        # reach the kit's head resistor inside res_xhigh_po_1p41, which carries the group's current
        vectors[f"current_{group.lower()}"] = f"@r.xbandgap.{instance[0].lower()}.{unit.lower()}.x0.rend1[i]"
        vectors[f"{group.lower()}_a"] = net_voltage(nets[f"{group}_A"])
        vectors[f"{group.lower()}_b"] = net_voltage(nets[f"{group}_B"])
    return vectors


def net_voltage(net):
    """Return the ngspice vector of a net of the bandgap instance."""
    if net.upper() == "VSS":
        return "0"
    if net.upper() == "VREF":
        return "v(vref)"
    return f"v(xbandgap.{net.lower()})"


def deck(netlist, vectors, title):
    """Return an op deck of the bandgap at tt, 27 C and 1.8 V that prints every vector."""
    lines = [f"* {title}", model_header("tt").rstrip("\n"), f".temp {TEMPERATURE:g}", netlist.rstrip("\n"),
             f"Vsupply vdd 0 {SUPPLY:g}", "Xbandgap vdd vref 0 bandgap", ".control", "op"]
    for name, vector in vectors.items():
        lines += [f"let probe_{name} = {vector}", f'echo "{name} = $&probe_{name}"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def with_offset(text):
    """Return the netlist text with a DC source in series with the gates of the M8 side of the pair."""
    lines = text.splitlines()
    inside, moved, ends = False, 0, None
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens[:2] == [".subckt", "bandgap"]:
            inside = True
        elif inside and tokens[:1] == [".ends"]:
            ends = index
            break
        elif inside and tokens and tokens[0].startswith("XM8_"):
            if tokens[2] != "r1_top":
                raise SpreadError(f"{tokens[0]} has its gate on {tokens[2]}, not on r1_top")
            tokens[2] = "r1_top_offset"
            lines[index] = " ".join(tokens)
            moved += 1
    if ends is None or moved == 0:
        raise SpreadError("no M8 side of the pair found in the bandgap")
    lines.insert(ends, f"Voffset r1_top_offset r1_top DC {OFFSET:g}")
    return "\n".join(lines) + "\n"


def operating_point(directory, netlist=NETLIST, sizes=SIZES):
    """Simulate the bandgap's op and return the figures that the terms need."""
    netlist, sizes_path = Path(netlist), Path(sizes)
    for path in (netlist, sizes_path):
        if not path.is_file():
            raise SpreadError(f"{path} not found")
    sizes = json.loads(sizes_path.read_text())
    text = netlist.read_text()
    vectors = probes(text, sizes)
    printed = run_deck(deck(f".include {netlist.resolve()}", vectors, "bandgap operating point for the VREF spread"),
                       directory, "operating_point")
    value = {name: single(printed, name) for name in vectors}

    # take every current as a magnitude, since each device prints it in its own direction
    value.update({name: abs(number) for name, number in value.items() if name.startswith("current_")})

    # take the branch currents and the resistors from the op
    point = {"vref": value["vref"], "veb3": value["emitter3"], "current_m1": value["current_m1"],
             "current_m2": value["current_m2"],
             "current_m3": sum(value[name] for name in value if re.fullmatch(r"current_m3[a-z]", name))}
    for group in ("r1", "r2", "r3"):
        current = value[f"current_{group}"]
        if current <= 0:
            raise SpreadError(f"no current in {group.upper()} at the op")
        point[f"current_{group}"] = current
        point[group] = abs(value[f"{group}_a"] - value[f"{group}_b"]) / current
    point["dveb"] = value["r1_top"] - value["r1_bottom"]
    point["veb_difference"] = value["emitter1"] - value["r1_bottom"]
    point["input_offset"] = value["emitter1"] - value["r1_top"]

    # find the ideality from the two PNP branches
    point["thermal"] = thermal_voltage(TEMPERATURE)
    ratio = 8 * point["current_m1"] / point["current_m2"]
    if ratio <= 1:
        raise SpreadError(f"the PNP branches carry a current ratio of {ratio:g}, the core has not started")
    point["ideality"] = point["veb_difference"] / (point["thermal"] * math.log(ratio))
    point["ideality_sizes"] = sizes["figures"]["bandgap"]["ideality"]
    if abs(point["ideality"] / point["ideality_sizes"] - 1) > IDEALITY_TOLERANCE:
        raise SpreadError(f"the op gives an ideality of {point['ideality']:.4f}, "
                          f"the sizes {point['ideality_sizes']:.4f}")

    # take gm/Id of each pair side
    sides = []
    for side in ("m8", "m9"):
        fingers = [name.removeprefix("gm_") for name in value if name.startswith(f"gm_{side}_")]
        sides.append(sum(value[f"gm_{name}"] for name in fingers) / sum(value[f"current_{name}"] for name in fingers))
        point[f"current_{side}"] = sum(value[f"current_{name}"] for name in fingers)
    point["gm_over_id"] = sum(sides) / len(sides)
    point["load_gm_over_id"] = value["gm_m12"] / value["current_m12"]
    point["units"] = sizes["bandgap"]["resistors"]

    # hold the VREF expression against the simulated VREF
    point["vref_expression"] = vref_expression(point)
    if abs(point["vref_expression"] / point["vref"] - 1) > EXPRESSION_TOLERANCE:
        raise SpreadError(f"VREF from the op's parts is {point['vref_expression']:.4f} V, "
                          f"the op gives {point['vref']:.4f} V")
    return point


def offset_vref(directory, netlist=NETLIST):
    """Return VREF and VEB3 with 1 mV in series with the M8 gates, from a copy of the netlist text."""
    text = with_offset(Path(netlist).read_text())
    vectors = {"vref": "v(vref)", "emitter3": "v(xbandgap.emitter3)"}
    printed = run_deck(deck(text, vectors, "bandgap with 1 mV on one amplifier input"), directory, "offset")
    return single(printed, "vref"), single(printed, "emitter3")


def divider(point):
    return point["r3"] / (point["r2"] + point["r3"])


def hand_gain(point):
    """Return dVREF/dVos, R3/(R2+R3) * 2 R2/R1."""
    return divider(point) * 2 * point["r2"] / point["r1"]


def vref_expression(point):
    return divider(point) * (point["veb3"] + 2 * point["r2"] / point["r1"] * point["dveb"])


def resistor_term(point, sigma_r2_pct):
    """Return the relative VREF spread from the R1, R2 and R3 group errors.

    Both ratios share R1, so the per-unit sigma comes from the measured R2/R1
    spread and each group's own error is combined with its sensitivity.
    """
    units = point["units"]
    a, b = point["r2"] / point["r1"], point["r3"] / point["r1"]
    ptat = 2 * a * point["dveb"]
    sensitivity_a = -a / (a + b) + ptat / (point["veb3"] + ptat)
    sensitivity_b = a / (a + b)
    unit = sigma_r2_pct / 100 / difference_sigma(1 / math.sqrt(units["R1"]), 1 / math.sqrt(units["R2"]))

    # weigh each group's own error, R1 entering both ratios
    r1 = (sensitivity_a + sensitivity_b) * unit / math.sqrt(units["R1"])
    r2 = sensitivity_a * unit / math.sqrt(units["R2"])
    r3 = sensitivity_b * unit / math.sqrt(units["R3"])
    return math.sqrt(r1 * r1 + r2 * r2 + r3 * r3), unit


def predicted_r3_pct(point, sigma_r2_pct):
    """Return the R3/R1 spread that the per-unit sigma from R2/R1 predicts, in %."""
    units = point["units"]
    _, unit = resistor_term(point, sigma_r2_pct)
    return 100 * unit * difference_sigma(1 / math.sqrt(units["R1"]), 1 / math.sqrt(units["R3"]))


def mirror_weights(point):
    """Return the relative VREF change per unit current error of M2 against M1 and of M3 against M2."""
    k = 2 * point["r2"] / point["r1"]
    base = divider(point) * k / point["vref"]
    return base * point["ideality"] * point["thermal"], base * point["dveb"]


def terms(point, sigmas):
    """Return (name, relative spread of VREF) for each term at one corner."""
    gain = hand_gain(point) / point["vref"]
    m2_weight, m3_weight = mirror_weights(point)

    # refer the load mismatch to the amplifier input
    load = sigmas["mirror_sigma_load_d2"] / 100 / point["gm_over_id"]

    # weigh the resistor groups
    resistors, _ = resistor_term(point, sigmas["resistor_sigma_bandgap_r2"])

    # M3 is two units and M1 and M2 one each, so with a unit spread u both sigma(D3 vs D1)
    # and sigma(D3 vs D2) are u sqrt(1/2 + 1/1), and the D3 row stands for M3 against M2
    return [
        (TERMS[0], gain * sigmas["pair_offset_sigma_w10_l3"] / 1000),
        (TERMS[1], gain * load),
        (TERMS[2], m2_weight * sigmas["mirror_sigma_bandgap_d2"] / 100),
        (TERMS[3], m3_weight * sigmas["mirror_sigma_bandgap_d3"] / 100),
        (TERMS[4], resistors),
    ]


def root_sum(parts):
    """Return the root sum of squares of the terms and the name of the largest."""
    if not parts:
        raise SpreadError("no term to sum")
    total = math.sqrt(sum(value * value for _, value in parts))
    largest = max(parts, key=lambda part: part[1])[0]
    return total, largest


def shared_mirror_total(point, sigmas, parts):
    """Return the sum with the covariance of the two mirror terms, which share the error of M2.

    Both terms fall with M2's own unit error, whose variance is half the
    measured variance of M2 against M1, so the variance of the sum gains twice
    the product of the two weights and that variance.
    """
    m2_weight, m3_weight = mirror_weights(point)
    shared = m2_weight * m3_weight * (sigmas["mirror_sigma_bandgap_d2"] / 100) ** 2
    total, _ = root_sum(parts)
    return math.sqrt(total * total + shared)


def pnp_term(point):
    """Return the relative VREF spread from the IS mismatch of B1 against B2, which the sum leaves out."""
    ratio_weight, _ = mirror_weights(point)
    return ratio_weight * PNP_IS_SIGMA_PCT / 100 * difference_sigma(1, 1 / math.sqrt(8))


def within(value, reference, tolerance):
    """Return whether a value lies within a relative tolerance of its reference."""
    return abs(value - reference) <= tolerance * abs(reference)


def gain_agrees(hand, simulated):
    return within(hand, simulated, GAIN_TOLERANCE)


def sum_agrees(total, schematic):
    return within(total, schematic, AGREEMENT)


def gap(value, reference):
    return 100 * (value / reference - 1)


def load_bench_gm_over_id(directory):
    """Return gm/Id of one load side at the mirror bench's current."""
    load = json.loads(SIZES.read_text())["bandgap"]["amplifier_load"]
    return gm_over_id("pfet", load["w"], load["l"], LOAD_BENCH_CURRENT, directory)


def sums(point, sigmas):
    """Return the terms at one corner and their sums, plain, with the shared M2 error, and with the load rebiased.

    The load row was measured at the bench's current, and its threshold term
    grows with gm/Id, so the last sum scales it to the load's bias in the block.
    """
    parts = terms(point, sigmas)
    total, largest = root_sum(parts)
    shared = shared_mirror_total(point, sigmas, parts)
    scale = point["load_gm_over_id"] / point["load_bench_gm_over_id"]
    rebiased = [(name, value * scale if name == TERMS[1] else value) for name, value in parts]
    biased = math.sqrt(shared * shared + (scale * scale - 1) * parts[1][1] ** 2)
    return {"parts": parts, "total": total, "largest": largest, "shared": shared, "biased": biased,
            "biased_load": rebiased[1][1], "biased_largest": root_sum(rebiased)[1]}


def print_point(point):
    rows = [
        ("VREF", f"{point['vref']:.5f} V", f"{point['vref_expression']:.5f} V from R3/(R2+R3) (VEB3 + K dVEB)"),
        ("VEB3", f"{point['veb3'] * 1000:.2f} mV", ""),
        ("dVEB across R1", f"{point['dveb'] * 1000:.3f} mV",
         f"VEB1 - VEB2 {point['veb_difference'] * 1000:.3f} mV, input offset {point['input_offset'] * 1000:.3f} mV"),
        ("ideality n", f"{point['ideality']:.4f}", f"{point['ideality_sizes']:.4f} in the sizes"),
        ("kT/q", f"{point['thermal'] * 1000:.3f} mV", ""),
        ("M1, M2, M3 currents", f"{point['current_m1'] * 1e6:.4f}, {point['current_m2'] * 1e6:.4f}, "
                                f"{point['current_m3'] * 1e6:.4f} uA", ""),
        ("R2 and R3 branch currents", f"{point['current_r2'] * 1e6:.4f}, {point['current_r3'] * 1e6:.4f} uA", ""),
        ("pair side currents", f"{point['current_m8'] * 1e6:.4f}, {point['current_m9'] * 1e6:.4f} uA", ""),
        ("gm/Id of a pair side", f"{point['gm_over_id']:.3f} /V", ""),
        ("gm/Id of the load M12", f"{point['load_gm_over_id']:.3f} /V",
         f"{point['load_bench_gm_over_id']:.3f} /V at the bench's {LOAD_BENCH_CURRENT * 1e6:g} uA"),
        ("R1, R2, R3", f"{point['r1'] / 1e3:.2f}, {point['r2'] / 1e3:.2f}, {point['r3'] / 1e3:.2f} kOhm",
         f"ratios {point['r2'] / point['r1']:.4f} and {point['r3'] / point['r1']:.4f}"),
        ("K = 2 R2/R1", f"{2 * point['r2'] / point['r1']:.4f}", f"R3/(R2+R3) {divider(point):.4f}"),
    ]
    for name, value, note in rows:
        print(f"  {name:<27} {value:<30} {note}".rstrip())


def print_table(results, corners):
    """Print the terms and their sums at each corner."""
    print(f"  {'term (% of VREF)':<34}" + "".join(f"{corner:>10}" for corner in corners))
    for index, name in enumerate(TERMS):
        print(f"  {name:<34}" + "".join(f"{100 * results[c]['parts'][index][1]:>10.3f}" for c in corners))
    print(f"  {'load at its block bias':<34}" + "".join(f"{100 * results[c]['biased_load']:>10.3f}" for c in corners)
          + "   not in the root sum")
    for name, key in (("root sum of squares", "total"), ("with the shared M2 error", "shared"),
                      ("and the load at its block bias", "biased")):
        print(f"  {name:<34}" + "".join(f"{100 * results[c][key]:>10.3f}" for c in corners)
              + "   " + ", ".join(f"{gap(results[c][key], SCHEMATIC_SIGMA[c]):+.1f} %" for c in corners)
              + " against the schematic")
    print(f"  {'vref_sigma on the schematic':<34}" + "".join(f"{100 * SCHEMATIC_SIGMA[c]:>10.3f}" for c in corners))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m latwick.characterisation.vref_spread",
        description="Sum the bandgap's VREF spread from the measured spreads of its parts.")
    parser.add_argument("report", help="report.json of signoff run signoff/primitives.toml")
    parser.add_argument("--values", help="the run's spec/values.csv, by default the one beside the report")
    parser.add_argument("--directory", default="build/scratch_spread/run", help="run folder of the ngspice runs")
    arguments = parser.parse_args(argv)

    # read the measured spreads
    try:
        sigmas, samples = read_report(arguments.report, arguments.values)
    except SpreadError as error:
        print(f"VREF SPREAD ERROR: {error}")
        return 2
    corners = [corner for corner in CORNERS if corner in sigmas]
    print(f"measured spreads from {arguments.report} at {', '.join(corners)}")
    for name in ROWS:
        print(f"  {name:<27}" + "".join(f"{sigmas[c][name]:>10.4f}" for c in corners)
              + f"  {ROWS[name]}, sigma of {samples[name]} samples")

    # simulate the operating point, the load's bench bias and the offset run
    try:
        print(f"operating point of {NETLIST} at tt, {TEMPERATURE:g} C, {SUPPLY:g} V in {arguments.directory}",
              flush=True)
        point = operating_point(arguments.directory)
        print(f"gm/Id of a load side at the mirror bench's {LOAD_BENCH_CURRENT * 1e6:g} uA", flush=True)
        point["load_bench_gm_over_id"] = load_bench_gm_over_id(arguments.directory)
        print_point(point)
        print(f"the same op with {OFFSET * 1000:g} mV in series with the M8 gates", flush=True)
        shifted, shifted_veb3 = offset_vref(arguments.directory)
    except (SpreadError, SimulationError, OSError, ValueError) as error:
        print(f"VREF SPREAD ERROR: {error}")
        return 2
    except KeyError as error:
        print(f"VREF SPREAD ERROR: the sizes or the op give no {error}")
        return 2

    # hold the hand gain against the offset run
    # a higher M8 gate lowers the voltage across R1 by the offset and so lowers VREF
    simulated = (point["vref"] - shifted) / OFFSET
    gain = hand_gain(point)
    agrees = gain_agrees(gain, simulated)
    print(f"gain from the amplifier input to VREF: {gain:.4f} by hand, {simulated:.4f} from the offset run, "
          f"{gap(gain, simulated):+.2f} %, {'within' if agrees else 'outside'} {100 * GAIN_TOLERANCE:g} %")
    print(f"  VEB3 moved by {1000 * (shifted_veb3 - point['veb3']):+.3f} mV in the offset run, "
          f"which the hand gain leaves out")
    sigma_r2 = sigmas["tt"]["resistor_sigma_bandgap_r2"]
    print(f"resistor unit sigma from R2/R1 at tt: {100 * resistor_term(point, sigma_r2)[1]:.4f} %, which gives "
          f"R3/R1 {predicted_r3_pct(point, sigma_r2):.4f} % against "
          f"{sigmas['tt']['resistor_sigma_bandgap_r3']:.4f} % measured")

    # sum the terms at each corner
    print("VREF relative spread, with the gains of the tt op at every corner")
    results = {corner: sums(point, sigmas[corner]) for corner in corners}
    print_table(results, corners)
    for corner in corners:
        result = results[corner]
        flag = "agrees" if sum_agrees(result["total"], SCHEMATIC_SIGMA[corner]) else "finding: does not agree"
        print(f"{corner}: root sum {100 * result['total']:.3f} % against vref_sigma "
              f"{100 * SCHEMATIC_SIGMA[corner]:.2f} % on the schematic, {flag} within {100 * AGREEMENT:g} %, "
              f"largest term {result['largest']}, {result['biased_largest']} with the load at its block bias")
    print(f"not included: the IS mismatch of B1 against B2 at {PNP_IS_SIGMA_PCT:g} % a unit, "
          f"{100 * pnp_term(point):.3f} % of VREF")

    if not agrees:
        print(f"VREF SPREAD FAIL: the hand gain {gain:.4f} lies {gap(gain, simulated):+.1f} % from "
              f"{simulated:.4f} of the offset run, beyond {100 * GAIN_TOLERANCE:g} %")
        return 1
    print("VREF SPREAD PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
