"""Synthetic shared-rail runs"""

# Each case writes the three wrdata files of a rail run. The ring runs at one frequency
# while idle and at another after the release, and a model of the timer counts on each
# rising clock edge: held at zero in reset, loaded while load is high, and counting up
# after that. The rail dips at each rising edge by an amount that follows the bits that
# fall, and each count bit's load rises over a given edge time when its bit falls.

from pathlib import Path

from cases.waveforms import SUPPLY, ring_nodes, write_wrdata
from latwick.characterisation import rail

STEPS_PER_PERIOD = 200
EDGE = 0.5e-9


def run_waves(idle=200e3, counting=200e3, vref_idle=1.0, vref_counting=None, current=5e-6, dip_per_bit=1e-3,
              stop=rail.STOP, window_length=rail.WINDOW_LENGTH, load_value=rail.LOAD_VALUE):
    """Return the scale and columns of one rail transient, in the bench's column order."""
    times, columns = [], {name: [] for name in rail.COLUMNS}
    phase, time, step = 0.0, 0.0, 1 / (idle * STEPS_PER_PERIOD)
    count, window = 0, 0
    falls = []
    edge_time, falling_bits = None, 0
    delta = 0.0
    while time <= stop:
        frequency = idle if time < rail.RELEASE else counting
        before = phase % 1.0
        phase += frequency * delta
        after = phase % 1.0

        # a rising clock edge at a quarter period
        if before < 0.25 <= after or (after < before and after >= 0.25):
            if time >= rail.RELEASE:
                following = load_value if time < rail.LOAD_END else (count + 1) % 65536
                falling_bits = bin(count & ~following & 0xFFFF).count("1")
                falls.append((time, [bit for bit in range(rail.BITS) if count >> bit & 1 and not following >> bit & 1]))
                window = 1 if (following - rail.WINDOW_OPEN) % 65536 < window_length else 0
                count = following
                edge_time = time
        times.append(time)
        columns["clk"].append(SUPPLY if 0.25 <= after < 0.75 else 0.0)
        columns["ring1"].append(SUPPLY * (1 - after))
        counting_vref = vref_counting(time) if callable(vref_counting) else (vref_counting or vref_idle)
        columns["vref"].append(vref_idle if time < rail.RELEASE else counting_vref)
        dip = dip_per_bit * falling_bits if edge_time is not None and 0 <= time - edge_time < 20e-9 else 0.0
        columns["rail"].append(SUPPLY - rail.RAIL_OHMS * current - dip)
        columns["iblock"].append(current)
        columns["reset_n"].append(SUPPLY if time >= rail.RELEASE else 0.0)
        columns["window"].append(SUPPLY * window)
        for bit in range(rail.BITS):
            columns[f"count{bit}"].append(SUPPLY * (count >> bit & 1))
        load = 0.0 if count & 1 else SUPPLY
        for fall_time, bits in falls:
            if 0 in bits and 0 <= time - fall_time < EDGE:
                load = SUPPLY * (time - fall_time) / EDGE
        columns["count0_load"].append(load)
        near_edge = edge_time is not None and time - edge_time < 20e-9
        delta = step / 100 if near_edge else step
        time += delta
    nodes = ring_nodes(columns["ring1"])
    for index, node in enumerate(nodes, start=1):
        columns[f"ring{index}"] = node
    return times, columns


def write_runs(directory, per_temperature=None, names=tuple(rail.TEMPERATURES), **common):
    """Write the three runs, each with the common settings and those of its temperature."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    for name in names:
        settings = dict(common, **(per_temperature or {}).get(name, {}))
        times, columns = run_waves(**settings)
        write_wrdata(directory / f"rail_{name}", times, [columns[column] for column in rail.COLUMNS])
    return directory
