"""Sizing of the bandgap and ring VCO"""

import math
from pathlib import Path

from latwick.catalog import two_rows_fit
from latwick.design import devices, equations, netlists
from latwick.primitives.resistor_array import arrangement
from latwick.simulation import XHIGH_SHEET, SimulationError

# Targets from the architecture's first-cut budget
BRANCH_CURRENT = 0.5e-6
DENSITY_RATIO = 8
VREF_TARGET = 1.0
ZTC_MARGIN = 0.03
RING_STAGES = 5
RING_FREQUENCY = 200e3
REFERENCE_TEMPERATURE = 27.0
DRIFT_TEMPERATURES = [-25.0 + step for step in range(106)]

# Devices chosen by hand, with the reasons in the design guide
PNP_UNIT = "W3p40L3p40"
MIRROR_UNIT = {"w": 4.0, "l": 16.0}
# M4 feeds the tail's diode M11 with two units, so that the tail carries twice the branch current
# and each amplifier load carries what one mirror unit carries. The load's gate then sits within
# about 10 mV of the gate line instead of 80 mV above it, which removes the amplifier's systematic
# offset and doubles the pair's gm against capacitive injection from the supply.
MIRROR_UNITS = {"M1": 1, "M2": 1, "M3": 2, "M4": 2}
AMPLIFIER_LOAD = {"w": 4.0, "l": 16.0}
INPUT_PAIR = {"w": 10.0, "l": 3.0, "fingers": 4}
TAIL = {"w": 10.0, "l": 2.0}
STARTUP = {
    "pull_up": {"w": 1.0, "l": 20.0},
    "switch": {"w": 0.42, "l": 2.0},
    "release": {"w": 4.0, "l": 1.0},
}
COMPENSATION = {"w": 20.0, "l": 20.0, "units": 1}
DECOUPLING = {"w": 20.0, "l": 20.0, "units": 2}
# The kit writes each res_xhigh_po body as a resistance that depends on the voltages across it,
# and ngspice evaluates that expression for every unit at every Newton iteration. On the extracted
# block it took two thirds of a transient's time with 18.4 um units, so the units are twice as
# long and half as many, which also lets the whole array fit in one common-centroid row.
RESISTOR_UNIT = {"width": 1.41, "length": 36.8, "dummies": 1}

# Each ring node carries RING_NODE_CAPACITANCE in all: its MIM load and the wire capacitance
# that extraction adds. RING_WIRE_CAPACITANCE is a design input read from the ring VCO as laid
# out and extracted with "rc" in the block sign-off of .ci/run on the commit "Keep the doubly cut
# hand-drawn ring as a listed miss of the open ring rule": 40.7 to 46.8 fF on ring1 to ring5,
# 42.3 fF on average. The load is C_load = RING_NODE_CAPACITANCE - RING_WIRE_CAPACITANCE.
RING_NODE_CAPACITANCE = 0.5e-12
RING_WIRE_CAPACITANCE = 42e-15
LOAD_LENGTH_STEP = 0.1

# The starving NMOS keeps the narrowest width that the kit's long bins model at ss, and its length
# is trimmed for the frequency. Its gate area couples the ring nodes into VCTRL through Cgd, which
# costs VREF rejection, so the short trimmed length beats a wider device at 20 um.
STARVING_WIDTH = 0.55
STARVING_PROBE_LENGTH = 20.0
STARVING_LENGTH_LIMIT = (8.0, 20.0)
TRIM_RUNS = 2
PULL_UP = {"w": 0.42, "l": 1.0}
PULL_DOWN = {"w": 1.0, "l": 0.5}
# The stage cell hangs its load over the starving device and both switches, which take this
# width, so the load's length sets its capacitance
LOAD_WIDTH = 15.5
LOAD_LENGTH_LIMIT = (8.0, 30.0)
FILTER_RESISTOR = {"width": 0.35, "length": 18.4, "dummies": 1, "units": 8}
# The first input_units of the filter capacitors hang on the resistor's VREF end, a C-R-C filter.
# They load VREF against the supply at 1 MHz, while the rest still take the ring's kickback at VCTRL.
FILTER_CAPACITOR = {"w": 28.0, "l": 14.3, "units": 2, "input_units": 1}
SCHMITT = {
    "pmos": {"w": 0.42, "l": 2.0},
    "pmos_feedback": {"w": 0.42, "l": 1.0},
    "nmos": {"w": 0.42, "l": 2.0},
    "nmos_feedback": {"w": 0.42, "l": 1.0},
}
BUFFER = [
    {"pmos": {"w": 0.84, "l": 0.15}, "nmos": {"w": 0.42, "l": 0.15}},
    {"pmos": {"w": 2.0, "l": 0.15}, "nmos": {"w": 1.0, "l": 0.15}},
]

# The kit's W < 0.55 um, L > 8 um bin has a negative Pclm at ss, which BSIM4 refuses
NARROW_LONG_WIDTH = 0.55
NARROW_LONG_LENGTH = 8.0


def snap(value, step=0.01):
    return round(round(value / step) * step, 6)


def limited(value, limits):
    return min(max(value, limits[0]), limits[1])


def check_bins(sizes):
    """Raise on any MOSFET that falls in the kit's bin with no valid ss model."""
    found = []

    def visit(node, path):
        if isinstance(node, dict):
            if "w" in node and "l" in node and node["w"] < NARROW_LONG_WIDTH and node["l"] > NARROW_LONG_LENGTH:
                found.append(path)
            for key, value in node.items():
                visit(value, f"{path}.{key}")
        elif isinstance(node, list):
            for index, value in enumerate(node):
                visit(value, f"{path}[{index}]")

    visit(sizes, "sizes")
    if found:
        raise SimulationError(f"W under {NARROW_LONG_WIDTH} um with L over {NARROW_LONG_LENGTH} um has no ss model: "
                              + ", ".join(found))


def junction_at(figures, current):
    """Return VEB of one unit at 27 C and another current, from the log law and the measured ideality."""
    vt = equations.thermal_voltage(REFERENCE_TEMPERATURE)
    return figures["veb"][1] + figures["ideality"] * vt * math.log(current / BRANCH_CURRENT)


def output_junction(figures, r2):
    """Return VEB3 and its current at 27 C, fed from VREF through R2."""
    veb3 = figures["veb"][1]
    for _ in range(20):
        current = (VREF_TARGET - veb3) / r2
        veb3 = junction_at(figures, current)
    return veb3, (VREF_TARGET - veb3) / r2


def output_units(ideal, groups):
    """Return the whole R3 count nearest the ideal that still leaves a common-centroid row.

    A count that lets the array fold into two mirrored rows comes first, since one row
    of the whole array would set the bandgap's width.
    """
    candidates = {math.floor(ideal), math.ceil(ideal), math.floor(ideal) - 1, math.ceil(ideal) + 1}
    for count in sorted(candidates, key=lambda count: (not two_rows_fit({**groups, "R3": count}),
                                                        abs(count - ideal), count)):
        try:
            arrangement({**groups, "R3": count})
        except ValueError:
            continue
        return count
    raise SimulationError(f"no R3 count near {ideal:.2f} units fits a common-centroid row beside {groups}")


def bandgap_sizes(units):
    return {
        "mirror_unit": dict(MIRROR_UNIT),
        "mirror_units": dict(MIRROR_UNITS),
        "amplifier_load": dict(AMPLIFIER_LOAD),
        "input_pair": dict(INPUT_PAIR),
        "tail": dict(TAIL),
        "startup": {key: dict(value) for key, value in STARTUP.items()},
        "compensation": dict(COMPENSATION),
        "decoupling": dict(DECOUPLING),
        "pnp_unit": PNP_UNIT,
        "b3_units": 1,
        "resistor_array": dict(RESISTOR_UNIT),
        "resistors": dict(units),
    }


def gains(figures, r1, r2):
    """Return K from equation (6) for flat resistors and for resistors with the kit's coefficient."""
    veb3, _ = output_junction(figures, r2)
    slope = equations.junction_slope(figures["vg0"], figures["exponent_ptat"], figures["veb"][1])
    eta = equations.current_exponent(slope, VREF_TARGET - veb3)
    m = figures["exponent_ptat"] + 1
    tc1 = -1.47e-3 - 5e-7 * XHIGH_SHEET["nom"]
    kelvin0 = REFERENCE_TEMPERATURE + equations.KELVIN
    flat = equations.bandgap_gain(figures["vg0"], veb3, m - eta, DENSITY_RATIO, figures["ideality"])
    restored = equations.bandgap_gain(figures["vg0"], veb3, m - (eta - kelvin0 * tc1), DENSITY_RATIO,
                                      figures["ideality"])
    return flat, restored, veb3, eta


def worst_drift_pct(values):
    reference = values[DRIFT_TEMPERATURES.index(REFERENCE_TEMPERATURE)]
    return max(100 * abs(value / reference - 1) for value in values)


def size_bandgap(corner, directory, log):
    """Return the bandgap sizes and the figures they rest on."""
    directory = Path(directory)

    # read the junction and resistor figures
    log("simulating the PNP junctions")
    junction = devices.junction(corner, directory / "junction", PNP_UNIT, BRANCH_CURRENT)
    vt0 = equations.thermal_voltage(REFERENCE_TEMPERATURE)
    ideality = junction["dveb"][1] / (vt0 * math.log(DENSITY_RATIO))
    vg0, exponent = equations.fit_junction(list(devices.TEMPERATURES), junction["veb"], REFERENCE_TEMPERATURE)
    figures = {"veb": junction["veb"], "dveb": junction["dveb"], "ideality": ideality, "vg0": vg0,
               "exponent_ptat": exponent}
    log(f"VEB {junction['veb'][1]:.4f} V, dVEB {1000 * junction['dveb'][1]:.2f} mV, n {ideality:.4f}, "
        f"VG0 {vg0:.4f} V, m {exponent + 1:.3f}")
    unit = devices.resistance(corner, directory / "resistor", "sky130_fd_pr__res_xhigh_po_1p41",
                              RESISTOR_UNIT["length"])
    figures["resistor_unit_ohm"] = unit
    log(f"res_xhigh_po_1p41 unit of {RESISTOR_UNIT['length']:g} um: {unit / 1000:.2f} kOhm")

    # set R1 for the branch current and K from equation (6)
    n1 = round(junction["dveb"][1] / BRANCH_CURRENT / unit)
    r1 = n1 * unit
    flat, restored, veb3, eta = gains(figures, r1, 10.5 * r1 / 2)
    flat, restored, veb3, eta = gains(figures, r1, (flat + restored) / 4 * r1)
    figures.update({"gain_flat": flat, "gain_restored": restored, "veb3": veb3, "eta3": eta})
    log(f"R1 {n1} units, K {flat:.3f} with flat resistors and {restored:.3f} with their coefficient restored")

    # trim R2 and R3 by simulating the candidates flat and restored
    centre = round((flat + restored) / 2 * n1 / 2)
    best = None
    for n2 in (centre - 1, centre, centre + 1):
        r2 = n2 * unit
        veb3, _ = output_junction(figures, r2)
        gain = 2 * n2 / n1
        n3 = output_units(equations.output_resistor(VREF_TARGET, veb3, gain, junction["dveb"][1], r2) / unit,
                          {"R1": n1, "R2": n2})
        sizes = {"bandgap": bandgap_sizes({"R1": n1, "R2": n2, "R3": n3})}
        drifts = []
        for restored_tc in (False, True):
            label = "restored" if restored_tc else "flat"
            values = devices.bandgap_sweep(corner, directory / f"trim_{n2}_{label}", sizes, DRIFT_TEMPERATURES,
                                           restored=restored_tc)
            drifts.append(worst_drift_pct(values))
        log(f"R2 {n2} units, R3 {n3}: drift {drifts[0]:.3f} % flat and {drifts[1]:.3f} % restored")
        if best is None or max(drifts) < best[0]:
            best = (max(drifts), n2, n3)
    _, n2, n3 = best

    # scale R3 so that the simulated VREF meets the target
    vref = devices.bandgap_sweep(corner, directory / "vref", {"bandgap": bandgap_sizes(
        {"R1": n1, "R2": n2, "R3": n3})}, [REFERENCE_TEMPERATURE - 5, REFERENCE_TEMPERATURE,
                                           REFERENCE_TEMPERATURE + 5])[1]
    unscaled = vref * (n2 + n3) / n3
    n3 = output_units(n2 * VREF_TARGET / (unscaled - VREF_TARGET), {"R1": n1, "R2": n2})
    figures["vref_unscaled"] = unscaled
    log(f"R2 {n2} units, R3 {n3} units for VREF {VREF_TARGET:g} V (VEB3 + K dVEB = {unscaled:.4f} V)")
    return bandgap_sizes({"R1": n1, "R2": n2, "R3": n3}), figures


def ring_sizes(starving_length, load_length):
    return {
        "stages": RING_STAGES,
        "pull_up": dict(PULL_UP),
        "pull_down": dict(PULL_DOWN),
        "starving": {"w": STARVING_WIDTH, "l": starving_length},
        "load": {"w": LOAD_WIDTH, "l": load_length},
        "filter_resistor": dict(FILTER_RESISTOR),
        "filter_capacitor": dict(FILTER_CAPACITOR),
        "schmitt": {key: dict(value) for key, value in SCHMITT.items()},
        "buffer": [{key: dict(value) for key, value in inverter.items()} for inverter in BUFFER],
    }


def size_ring(corners, directory, log, control_voltage=VREF_TARGET):
    """Return the ring VCO sizes and the figures they rest on, trimmed with VCTRL at control_voltage."""
    directory = Path(directory)
    figures = {}

    # check that VREF biases the starving NMOS above its zero-coefficient point
    probe = {"w": STARVING_WIDTH, "l": STARVING_PROBE_LENGTH}
    ztc = {}
    for name, corner in corners.items():
        ztc[name] = devices.zero_tc_voltage(corner, directory / f"ztc_{name}", probe, vds=0.9)
    figures["ztc_v"] = ztc
    log("zero-coefficient gate voltage " + ", ".join(f"{value:.3f} V at {name}" for name, value in ztc.items()))
    if max(ztc.values()) + ZTC_MARGIN > VREF_TARGET:
        raise SimulationError(f"VREF {VREF_TARGET:g} V is within {ZTC_MARGIN:g} V of the zero-coefficient point")

    # take the swing from |Vtp| of a 1/1 PMOS at 100 nA
    tt = corners["tt"]
    vsg = devices.pmos_threshold(tt, directory / "threshold", {"w": 1.0, "l": 1.0}, 100e-9)
    swing = vsg[1]
    figures["vtp_v"] = vsg
    log(f"|Vtp| {swing:.3f} V at 27 C")

    # size the load so that it and the extracted wiring make the node's capacitance, and the starving
    # current from equation (3) for that whole node
    area = devices.capacitance(tt, directory / "mim", {"w": 10.0, "l": 10.0}) / 100.0
    length = snap(equations.load_capacitance(RING_NODE_CAPACITANCE, RING_WIRE_CAPACITANCE) / (area * LOAD_WIDTH),
                  LOAD_LENGTH_STEP)
    length = limited(length, LOAD_LENGTH_LIMIT)
    load = area * LOAD_WIDTH * length
    current = equations.ring_current(RING_FREQUENCY, RING_STAGES, load + RING_WIRE_CAPACITANCE, swing)
    probe_current = devices.mos_current(tt, directory / "starving", netlists.NFET, probe, VREF_TARGET, 0.9)[1]
    starving_length = limited(snap(STARVING_PROBE_LENGTH * probe_current / current), STARVING_LENGTH_LIMIT)
    figures.update({"mim_f_per_um2": area, "load_f": load, "wire_f": RING_WIRE_CAPACITANCE,
                    "starving_current_a": current})
    log(f"load {LOAD_WIDTH:g} x {length:g} um ({load * 1e15:.0f} fF) beside {RING_WIRE_CAPACITANCE * 1e15:.0f} fF of wiring, "
        f"starving current {current * 1e9:.0f} nA, L {starving_length:g} um at W {STARVING_WIDTH:g} um")

    # trim the starving length by simulating the ring with the wiring's capacitance on each node, twice,
    # since the frequency follows 1/L only roughly
    frequencies = []
    for run in range(TRIM_RUNS):
        frequency = devices.ring_frequency(tt, directory / f"ring_{run + 1}",
                                           {"ring_vco": ring_sizes(starving_length, length)}, control_voltage,
                                           wire=RING_WIRE_CAPACITANCE)
        frequencies.append(frequency)
        starving_length = snap(starving_length * frequency / RING_FREQUENCY)
        log(f"ring at {frequency / 1000:.1f} kHz, starving length trimmed to {starving_length:g} um")
        if not STARVING_LENGTH_LIMIT[0] <= starving_length <= STARVING_LENGTH_LIMIT[1]:
            raise SimulationError(f"the starving length {starving_length:g} um leaves the kit's long bin "
                                  f"of {STARVING_LENGTH_LIMIT[0]:g} to {STARVING_LENGTH_LIMIT[1]:g} um")
    figures["trim_frequencies_hz"] = frequencies
    return ring_sizes(starving_length, length), figures


def size_block(corners, directory, log=print):
    """Return the sizes of the whole block with the device figures behind them."""
    bandgap, bandgap_figures = size_bandgap(corners["tt"], Path(directory) / "bandgap", log)

    # trim the ring at the VREF that the sized bandgap gives, not at the target
    vref = devices.bandgap_vref(corners["tt"], Path(directory) / "bandgap" / "vref", {"bandgap": bandgap})
    bandgap_figures["vref_v"] = vref
    log(f"bandgap schematic VREF {vref:.4f} V at tt, 27 C and 1.8 V")
    ring, ring_figures = size_ring(corners, Path(directory) / "ring", log, vref)
    sizes = {"bandgap": bandgap, "ring_vco": ring, "figures": {"bandgap": bandgap_figures, "ring_vco": ring_figures}}
    check_bins(sizes)
    return sizes
