"""PNP array hand check"""

import argparse
import math
import sys

from latwick.characterisation import print_verdict
from latwick.simulation import SimulationError as MeasurementError
from latwick.simulation import read_printed, run_deck
from latwick.technology import pdk_root

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
UNITS = {"w0p68": "W0p68L0p68", "w3p40": "W3p40L3p40", "bandgap": "W3p40L3p40"}
CURRENT = 1e-6
AREA_TOLERANCE = 0.05
DVEB_TOLERANCE = 0.02

def thermal_voltage(temperature):
    """Return kT/q in volts at a temperature in C."""
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


def unit_ideality(unit, directory, corner="tt", temperature=27.0):
    """Simulate one kit PNP unit at I/8 and I and return its ideality factor and VEB pair."""
    if unit not in UNITS.values():
        raise MeasurementError(f"unknown PNP unit {unit}")
    library = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise MeasurementError(f"model library {library} not found")

    # run the unit at both currents
    figures = run_deck(
        f"* one {unit} unit at I/8 and I\n"
        f".lib {library} {corner}\n"
        f".temp {temperature}\n"
        f"XQ 0 0 emitter sky130_fd_pr__pnp_05v5_{unit}\n"
        f"Ibias 0 emitter {CURRENT / 8:g}\n"
        ".control\nop\necho \"veb_low = $&v(emitter)\"\n"
        f"alter ibias {CURRENT:g}\nop\necho \"veb_high = $&v(emitter)\"\n.endc\n.end\n",
        directory, f"unit_{unit}")
    for name in ("veb_low", "veb_high"):
        if len(figures.get(name, [])) != 1:
            raise MeasurementError(f"unit_{unit}: expected one {name} line")
    low, high = figures["veb_low"][0], figures["veb_high"][0]
    ideality = (high - low) / (thermal_voltage(temperature) * math.log(8))
    if not 0.9 < ideality < 1.5:
        raise MeasurementError(f"{unit}: ideality {ideality:.4f} is not a diode's")
    return ideality, low, high


def compare(figures, idealities, temperature=27.0):
    """Compare the bench's area ratios and dVEB with the hand figures and return failure lines."""
    failures = []

    # check the area ratios against the ideal 8
    ratios = figures.get("area_ratio", [])
    if len(ratios) != len(UNITS):
        failures.append(f"expected {len(UNITS)} area_ratio values, found {len(ratios)}")
    for ratio in ratios:
        error = abs(ratio / 8 - 1)
        print(f"area_ratio {ratio:.4f} against 8: {100 * error:.2f} %")
        if error > AREA_TOLERANCE:
            failures.append(f"area_ratio {ratio:.4f} is more than {100 * AREA_TOLERANCE:g} % from 8")

    # check dVEB against n kT/q ln 8
    for size, unit in UNITS.items():
        name = f"dveb_mv_{size}"
        values = figures.get(name, [])
        if len(values) != 1:
            failures.append(f"expected one {name} value, found {len(values)}")
            continue
        if unit not in idealities:
            failures.append(f"no ideality for {unit}")
            continue
        expected = 1000 * idealities[unit] * thermal_voltage(temperature) * math.log(8)
        error = abs(values[0] / expected - 1)
        print(f"{name} {values[0]:.3f} against n kT/q ln 8 = {expected:.3f} (n {idealities[unit]:.4f}): {100 * error:.2f} %")
        if error > DVEB_TOLERANCE:
            failures.append(f"{name} {values[0]:.3f} mV is more than {100 * DVEB_TOLERANCE:g} % from {expected:.3f} mV")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the pnp_array bench with a hand calculation.")
    parser.add_argument("log", help="run.log of the pnp_array bench at the typical corner")
    parser.add_argument("--directory", default="build/hand_check/pnp", help="run folder of the unit simulations")
    parser.add_argument("--temperature", type=float, default=27.0)
    arguments = parser.parse_args(argv)

    try:
        # read the bench figures
        print(f"reading {arguments.log}")
        figures = read_printed(arguments.log)

        # simulate each kit unit alone
        idealities = {}
        for unit in sorted(set(UNITS.values())):
            print(f"simulating one {unit} unit")
            idealities[unit], _, _ = unit_ideality(unit, arguments.directory, temperature=arguments.temperature)
        failures = compare(figures, idealities, arguments.temperature)
    except MeasurementError as error:
        print(f"PNP HAND CHECK ERROR: {error}")
        return 2

    return print_verdict("PNP HAND CHECK", failures)


if __name__ == "__main__":
    sys.exit(main())
