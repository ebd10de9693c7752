"""Bandgap and ring VCO design equations"""

import math

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
KELVIN = 273.15


def thermal_voltage(celsius):
    """Return kT/q in volts."""
    return BOLTZMANN_OVER_CHARGE * (celsius + KELVIN)


def delta_veb(celsius, density_ratio, ideality=1.0):
    """Return dVEB of two junctions at the given current density ratio, the paper's equation (4)."""
    if density_ratio <= 0:
        raise ValueError(f"density ratio {density_ratio} is not positive")
    return ideality * thermal_voltage(celsius) * math.log(density_ratio)


def fit_junction(temperatures, voltages, reference=27.0):
    """Fit VEB(T) = VG0 - (VG0 - VEB0) T/T0 - c VT ln(T/T0) through three points.

    The points are VEB at the reference temperature and at one temperature on each
    side of it. Returns VG0 and c, where c is the saturation current's exponent m less
    the exponent of the emitter current's own temperature dependence.
    """
    if len(temperatures) != 3 or len(voltages) != 3:
        raise ValueError("the fit takes three temperatures and three voltages")
    points = dict(zip(temperatures, voltages))
    if reference not in points:
        raise ValueError(f"no point at the reference temperature {reference} C")
    others = sorted(t for t in temperatures if t != reference)
    if len(others) != 2 or not others[0] < reference < others[1]:
        raise ValueError("the fit needs one point below and one above the reference")
    kelvin0 = reference + KELVIN
    veb0 = points[reference]

    # each point is linear in VG0 and c: a VG0 + b c = r
    rows = []
    for celsius in others:
        ratio = (celsius + KELVIN) / kelvin0
        rows.append((1 - ratio, -thermal_voltage(celsius) * math.log(ratio), points[celsius] - veb0 * ratio))
    (a1, b1, r1), (a2, b2, r2) = rows
    determinant = a1 * b2 - a2 * b1
    if abs(determinant) < 1e-18:
        raise ValueError("the three points do not fix the fit")
    vg0 = (r1 * b2 - r2 * b1) / determinant
    exponent = (a1 * r2 - a2 * r1) / determinant
    return vg0, exponent


def junction_slope(vg0, exponent, veb0, reference=27.0):
    """Return dVEB/dT in V/K at the reference temperature of a fitted junction."""
    return -(vg0 - veb0) / (reference + KELVIN) - exponent * BOLTZMANN_OVER_CHARGE


def bandgap_gain(vg0, veb0, exponent, density_ratio, ideality=1.0, reference=27.0):
    """Return K of the paper's equations (5) and (6), the gain on dVEB that makes VEB + K dVEB flat at T0.

    The exponent is m less eta, as in equation (6), where eta is the exponent of the
    output junction's own current.
    """
    vt0 = thermal_voltage(reference)
    return (vg0 - veb0 + exponent * vt0) / (ideality * vt0 * math.log(density_ratio))


def current_exponent(veb_slope, headroom, reference=27.0):
    """Return d ln I / d ln T of a junction fed through a resistor from a fixed voltage.

    The current is (VREF - VEB)/R2, so it grows as VEB falls. headroom is VREF - VEB
    at the reference temperature.
    """
    if headroom <= 0:
        raise ValueError(f"headroom {headroom} V is not positive")
    return -(reference + KELVIN) * veb_slope / headroom


def reference_voltage(veb3, gain, dveb, r2, r3):
    """Return VREF of the paper's equation (7) with I3 R2 written as K dVEB."""
    return r3 / (r2 + r3) * (veb3 + gain * dveb)


def output_resistor(vref, veb3, gain, dveb, r2):
    """Return R3 that scales VEB3 + K dVEB down to VREF."""
    unscaled = veb3 + gain * dveb
    if not 0 < vref < unscaled:
        raise ValueError(f"VREF {vref} V is not below VEB3 + K dVEB = {unscaled:.4f} V")
    return r2 * vref / (unscaled - vref)


def ring_frequency(current, stages, capacitance, swing, starved_edges=1):
    """Return the frequency of a starved ring, the paper's equation (3).

    The paper starves both edges of a stage, so f = I / (2 N V C). A stage starved on
    its falling edge alone, whose rising edge is fast, gives f = I / (N V C).
    """
    if stages % 2 == 0:
        raise ValueError(f"a ring of {stages} stages does not oscillate")
    return current / (starved_edges * stages * capacitance * swing)


def ring_current(frequency, stages, capacitance, swing, starved_edges=1):
    """Return the starving current that gives a ring frequency, equation (3) solved for I."""
    return frequency * starved_edges * stages * capacitance * swing


def load_capacitance(node, wire):
    """Return the MIM load that, beside a ring node's wire capacitance, makes the node's whole capacitance."""
    if not 0.0 <= wire < node:
        raise ValueError(f"a wire capacitance of {wire:g} F leaves no load within a node of {node:g} F")
    return node - wire
