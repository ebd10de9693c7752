"""Device figures from short ngspice runs"""

from pathlib import Path

from latwick.waveforms import crossings, read_wrdata, whole_period_frequency
from latwick.design import netlists
from latwick.simulation import SimulationError, model_header, restore_resistor_tc, run_deck, single

TEMPERATURES = (-25.0, 27.0, 80.0)


def deck(title, header, body, control):
    return f"* {title}\n{header}.option gminsteps=0\n{body}\n.control\n{control}\n.endc\n.end\n"


def temperature_names(temperatures):
    """Return a figure name for each temperature, such as m25, 27 and 80."""
    return [f"{'m' if celsius < 0 else ''}{abs(celsius):g}" for celsius in temperatures]


def junction(corner, directory, unit, current, ratio=8, temperatures=TEMPERATURES, reference=27.0):
    """Return VEB of one unit under a PTAT current and dVEB against a parallel group, by temperature."""
    header = model_header(*corner)
    device = netlists.PNP.format(unit=unit)
    kelvin0 = reference + 273.15
    body = [
        f"XSINGLE 0 0 single {device}",
        f"BSINGLE 0 single I = {current:g}*(temper+273.15)/{kelvin0:g}",
    ]
    for index in range(ratio):
        body.append(f"XGROUP{index} 0 0 group {device}")
    body.append(f"BGROUP 0 group I = {current:g}*(temper+273.15)/{kelvin0:g}")
    control = []
    for celsius, name in zip(temperatures, temperature_names(temperatures)):
        control += [
            f"option temp = {celsius:g}",
            "op",
            f"let dveb = v(single) - v(group)",
            f'echo "veb_{name} = $&v(single)"',
            f'echo "dveb_{name} = $&dveb"',
        ]
    figures = run_deck(deck(f"{unit} junction", header, "\n".join(body), "\n".join(control)), directory, "junction")
    return {
        "veb": [single(figures, f"veb_{name}") for name in temperature_names(temperatures)],
        "dveb": [single(figures, f"dveb_{name}") for name in temperature_names(temperatures)],
    }


def mos_current(corner, directory, device, geometry, vgs, vds, temperatures=TEMPERATURES):
    """Return the drain current of one transistor at a fixed bias, by temperature."""
    sign = -1 if device == netlists.PFET else 1
    body = [
        f"XDUT drain gate 0 0 {device} w={geometry['w']:g} l={geometry['l']:g}",
        f"VGATE gate 0 {sign * vgs:g}",
        f"VDRAIN drain 0 {sign * vds:g}",
    ]
    control = []
    for celsius, name in zip(temperatures, temperature_names(temperatures)):
        control += [f"option temp = {celsius:g}", "op", f"let id = {sign} * -i(vdrain)", f'echo "id_{name} = $&id"']
    name = f"{device.split('__')[-1]}_current"
    figures = run_deck(deck(name, model_header(*corner), "\n".join(body), "\n".join(control)), directory, name)
    return [single(figures, f"id_{name}") for name in temperature_names(temperatures)]


def zero_tc_voltage(corner, directory, geometry, vds, cold=-25.0, hot=80.0):
    """Return the gate voltage at which an NMOS draws the same current cold and hot."""
    body = [
        f"XDUT drain gate 0 0 {netlists.NFET} w={geometry['w']:g} l={geometry['l']:g}",
        "VGATE gate 0 0.8",
        f"VDRAIN drain 0 {vds:g}",
    ]
    control = []
    for label, celsius in (("cold", cold), ("hot", hot)):
        control += [f"option temp = {celsius:g}", "dc vgate 0.6 1.4 0.005", f"wrdata ztc_{label} -i(vdrain)"]
    directory = Path(directory)
    run_deck(deck("zero temperature coefficient", model_header(*corner), "\n".join(body), "\n".join(control)),
             directory, "ztc")
    gates, cold_curve = read_wrdata(directory / "ztc_cold", ["id"])
    hot_gates, hot_curve = read_wrdata(directory / "ztc_hot", ["id"])
    if gates != hot_gates:
        raise SimulationError("the two gate sweeps differ")

    # find where the hot current falls below the cold one
    previous = None
    for gate, cold_id, hot_id in zip(gates, cold_curve["id"], hot_curve["id"]):
        difference = hot_id - cold_id
        if previous is not None and previous[1] > 0 >= difference:
            gate0, difference0 = previous
            return gate0 + (gate - gate0) * difference0 / (difference0 - difference)
        previous = (gate, difference)
    raise SimulationError("the hot and cold drain currents do not cross between 0.6 and 1.4 V")


def pmos_threshold(corner, directory, geometry, current, temperatures=TEMPERATURES):
    """Return |VGS| of a diode-connected PMOS at a small current, by temperature."""
    body = [
        f"XDUT 0 0 source source {netlists.PFET} w={geometry['w']:g} l={geometry['l']:g}",
        f"ISOURCE 0 source {current:g}",
    ]
    control = []
    for celsius, name in zip(temperatures, temperature_names(temperatures)):
        control += [f"option temp = {celsius:g}", "op", f'echo "vsg_{name} = $&v(source)"']
    figures = run_deck(deck("pmos threshold", model_header(*corner), "\n".join(body), "\n".join(control)),
                       directory, "threshold")
    return [single(figures, f"vsg_{name}") for name in temperature_names(temperatures)]


def resistance(corner, directory, device, length, current=1e-6):
    """Return the resistance of one resistor unit at 27 C with its far end at 0.2 V."""
    body = [f"XDUT top bottom 0 {device} l={length:g}", "VBOTTOM bottom 0 0.2", f"ITOP 0 top {current:g}"]
    control = ["op", "let r = (v(top) - v(bottom)) / " + f"{current:g}", 'echo "r = $&r"']
    figures = run_deck(deck("resistor unit", model_header(*corner), "\n".join(body), "\n".join(control)),
                       directory, "resistance")
    return single(figures, "r")


def capacitance(corner, directory, geometry, frequency=1e6):
    """Return the capacitance of one MIM unit from its impedance at 1 MHz."""
    body = [f"XDUT top 0 {netlists.MIM} w={geometry['w']:g} l={geometry['l']:g}", "ITOP 0 top DC 0 AC 1",
            "RLEAK top 0 1e12"]
    control = [f"ac lin 1 {frequency:g} {frequency:g}", f"let c = 1 / (2 * pi * {frequency:g} * mag(v(top)))",
               'echo "c = $&c"']
    figures = run_deck(deck("mim unit", model_header(*corner), "\n".join(body), "\n".join(control)),
                       directory, "capacitance")
    return single(figures, "c")


def bandgap_sweep(corner, directory, sizes, temperatures, restored=False, name="bandgap"):
    """Return VREF of the bandgap schematic at each temperature, with flat or restored resistors."""
    directory = Path(directory)
    header = model_header(*corner)
    if restored:
        header = restore_resistor_tc(header, directory)
    body = [
        netlists.block_netlist("bandgap", sizes),
        "VSUPPLY supply 0 1.8",
        "XDUT supply vref 0 bandgap",
    ]
    control = [f"dc temp {temperatures[0]:g} {temperatures[-1]:g} {temperatures[1] - temperatures[0]:g}",
               "wrdata vref v(vref)"]
    run_deck(deck("bandgap sweep", header, "\n".join(body), "\n".join(control)), directory, name)
    swept, vectors = read_wrdata(directory / "vref", ["vref"])
    if len(swept) != len(temperatures):
        raise SimulationError(f"the sweep gave {len(swept)} points, expected {len(temperatures)}")
    return vectors["vref"]


def bandgap_vref(corner, directory, sizes, supply=1.8, celsius=27.0):
    """Return VREF of the bandgap schematic at its operating point."""
    body = [netlists.block_netlist("bandgap", sizes), f"VSUPPLY supply 0 {supply:g}", "XDUT supply vref 0 bandgap"]
    control = [f"option temp = {celsius:g}", "op", 'echo "vref = $&v(vref)"']
    figures = run_deck(deck("bandgap VREF", model_header(*corner), "\n".join(body), "\n".join(control)), directory,
                       "vref")
    return single(figures, "vref")


def ring_frequency(corner, directory, sizes, control_voltage, settle=40e-6, window=60e-6, wire=0.0):
    """Return the frequency of the ring VCO schematic driven from an ideal control voltage.

    With wire, each ring node carries that much more capacitance to ground, standing in for the
    wiring that extraction adds.
    """
    directory = Path(directory)
    body = [
        netlists.block_netlist("ring_vco", sizes),
        "VSUPPLY supply 0 PWL(0 0 1u 1.8)",
        f"VCONTROL control 0 {control_voltage:g}",
        "XDUT supply control clk 0 ring_vco",
        "CLOAD clk 0 50f",
    ]
    if wire:
        body += [f"CWIRE{stage} xdut.ring{stage} 0 {wire:g}" for stage in range(1, sizes["ring_vco"]["stages"] + 1)]
    stop = settle + window
    control = [f"tran 20n {stop:g} {settle:g}", "wrdata clock v(clk)"]
    run_deck(deck("ring frequency", model_header(*corner), "\n".join(body), "\n".join(control)), directory, "ring")
    times, vectors = read_wrdata(directory / "clock", ["clk"])
    return whole_period_frequency(crossings(times, vectors["clk"], 0.9))
