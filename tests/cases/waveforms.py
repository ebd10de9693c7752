"""Synthetic bench waveforms"""

import math
from pathlib import Path

SUPPLY = 1.8


def write_wrdata(path, scale, vectors):
    """Write vectors in ngspice's wrdata layout, the scale before every vector."""
    lines = []
    for index, point in enumerate(scale):
        fields = []
        for vector in vectors:
            fields += [f"{point:.10e}", f"{vector[index]:.10e}"]
        lines.append(" " + "  ".join(fields) + " ")
    Path(path).write_text("\n".join(lines) + "\n")


STAGES = 5


def oscillation(start, stop, frequency, steps_per_period=200, frequency_at=None, vref_at=None):
    """Return times, ring, clock and VREF of a VCO whose frequency and VREF may follow time."""
    times, ring, clock, vref = [], [], [], []
    time, phase = start, 0.0
    step = 1 / (frequency * steps_per_period)
    while time <= stop:
        now = frequency_at(time) if frequency_at else frequency
        times.append(time)
        ring.append(SUPPLY * (1 - phase % 1.0))
        clock.append(SUPPLY if 0.25 <= phase % 1.0 < 0.75 else 0.0)
        vref.append(vref_at(time) if vref_at else 1.0)
        phase += now * step
        time += step
    return times, ring, clock, vref


def ring_nodes(ring):
    """Return the five ring nodes, the first as given and the others as copies shifted by a fifth of a period."""
    nodes = [ring]
    for stage in range(1, STAGES):
        shift = stage * len(ring) // STAGES
        nodes.append(ring[shift:] + ring[:shift])
    return nodes


def write_drift(directory, vref_by_temperature=None, frequencies=None, leak=1e-12, dead=()):
    """Write the drift bench's files: a DC sweep and one transient per temperature."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    temperatures = sorted({-25.0 + 5 * step for step in range(22)} | {27.0})
    vref = [vref_by_temperature(t) if vref_by_temperature else 1.0 for t in temperatures]
    write_wrdata(directory / "drift_dc", temperatures, [vref, [leak * (1 + t / 100) for t in temperatures]])
    frequencies = frequencies or {}
    for name in ("m25", "0", "27", "55", "80"):
        frequency = frequencies.get(name, 200e3)
        times, ring, clock, vref_wave = oscillation(0.0, 70e-6, frequency)
        if name in dead:
            ring = [0.0] * len(ring)
            clock = [0.0] * len(clock)
        write_wrdata(directory / f"drift_tran_{name}", times, [clock, vref_wave] + ring_nodes(ring))


def write_supply(directory, frequencies):
    """Write the supply bench's files, one transient per supply."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    for name, frequency in frequencies.items():
        times, ring, clock, vref = oscillation(0.0, 70e-6, frequency)
        write_wrdata(directory / f"supply_{name}", times, [clock, vref] + ring_nodes(ring))


def write_current(directory, current, frequency=200e3):
    """Write the current bench's file with a supply current that rises and falls once per period."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    times, ring, clock, vref = oscillation(0.0, 70e-6, frequency)
    supply = [-current * (1 + 0.5 * math.sin(2 * math.pi * frequency * t)) for t in times]
    write_wrdata(directory / "current", times, [clock, vref] + ring_nodes(ring) + [supply])


def write_startup(directory, fast, slow, vref_op=1.0, frequency=200e3):
    """Write the start-up bench's files; fast and slow give (frequency, VREF) as functions of time."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    write_wrdata(directory / "startup_op", [0.0], [[vref_op]])
    for label, stop, (frequency_at, vref_at) in (("fast", 90e-6, fast), ("slow", 1.05e-3, slow)):
        times, ring, clock, vref = oscillation(0.0, stop, frequency, 50, frequency_at, vref_at)
        write_wrdata(directory / f"startup_{label}", times, [clock, vref] + ring_nodes(ring))
