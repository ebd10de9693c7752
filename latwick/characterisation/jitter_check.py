"""Period jitter by hand against the jitter bench"""

import argparse
import json
import math
import sys
from pathlib import Path

from latwick.characterisation.noise_sources import DENSITIES, deck, density_at, read_spectrum
from latwick.design import netlists
from latwick.simulation import SimulationError, read_printed, run_deck

# The bench's figure must lie within this factor of the hand estimate, either way
FACTOR = 2.0
STAGES = 5
SWEEP = "dec 20 10 100meg"
BODIES = ("r1", "r2", "r3", "rf")


class JitterCheckError(Exception):
    """The jitter check could not run or read its figures."""


def sinc_squared(x):
    if x == 0:
        return 1.0
    value = math.sin(math.pi * x) / (math.pi * x)
    return value * value


def log_grid(low, high, points_per_decade=200):
    count = max(2, int(points_per_decade * math.log10(high / low)) + 1)
    return [low * (high / low) ** (index / (count - 1)) for index in range(count)]


def integrate(frequencies, values):
    return sum(0.5 * (v1 + v2) * (f2 - f1) for f1, f2, v1, v2 in
               zip(frequencies, frequencies[1:], values, values[1:]))


def averaged_variance(density, record, span, low=1.0, high=1e8):
    """Return the variance of a noise averaged over span, sampled once a period, and spread over a record.

    Sampling once a period folds the noise above half the period rate back into the series, so
    the series keeps the whole variance of the averaged noise. The spread about the mean of a
    record of length record keeps a share 1 - sinc^2(f record) of each frequency, which takes
    out what lies well below one cycle a record.
    """
    grid = log_grid(low, high)
    return integrate(grid, [density(frequency) * sinc_squared(frequency * span)
                            * (1 - sinc_squared(frequency * record)) for frequency in grid])


def edge_time(sizes, edge):
    """Return the time of one slow edge, the node's charge over |Vtp| passed by the starving current."""
    figures = sizes["figures"]["ring_vco"]
    return (figures["load_f"] + figures["wire_f"]) * figures["vtp_v"][1] / edge["current_a"]


def ring_part(source, edge, span, period, periods):
    """Return the period's relative variance from the five starving devices' own noise.

    Each slow edge lasts span and passes the starving current I, so a current error averaged
    over the edge moves that edge's end by span times its share of I. The five edges are
    independent, and the fast rises that fill the rest of the period carry none of it.
    """
    current = edge["current_a"]

    def density(frequency):
        flicker = source["flicker_a2"] / frequency ** source["alpha"] if source["flicker_a2"] > 0 else 0.0
        return source["thermal_a2_hz"] + flicker

    variance = averaged_variance(density, periods * period, span)
    return STAGES * (span / period) ** 2 * variance / current ** 2


def control_spectrum(record, sizes, directory):
    """Return the frequencies and the density of VCTRL's noise from .noise of the bandgap and the filter.

    The ring's starving devices hang on VCTRL at their slow edge's bias, and each resistor
    group's body, which the kit draws without noise, gets its thermal current from a resistor
    of its value beside a noiseless one of minus that value.
    """
    edge = record["slow_edge"]
    sources = {source["name"]: source for source in record["sources"]}
    ring = sizes["ring_vco"]
    filter_cell = netlists.block_netlist("ring_vco", sizes).split(".subckt ring_vco")[0]
    lines = [netlists.block_netlist("bandgap", sizes), filter_cell, "Xdut vdd vref 0 bandgap",
             "Vsupply vdd 0 DC 1.8 AC 1", "XRF vref control 0 resistor_array_filter"]
    capacitor = ring["filter_capacitor"]
    for index in range(capacitor["units"]):
        node = "vref" if index < capacitor["input_units"] else "control"
        lines.append(f"XCF{index + 1} {node} 0 sky130_fd_pr__cap_mim_m3_1 w={capacitor['w']:g} l={capacitor['l']:g}")
    for stage in range(1, STAGES + 1):
        lines.append(f"XMS{stage} starved{stage} control 0 0 {netlists.NFET} w={ring['starving']['w']:g} "
                     f"l={ring['starving']['l']:g}")
        lines.append(f"Vstarved{stage} starved{stage} 0 {edge['starved_v']:.6g}")
    for name in BODIES:
        first, second = (net.replace("xdut.xbandgap.", "xdut.").replace("xdut.xring.", "")
                         for net in sources[name]["nets"])
        ohm = sources[name]["ohm"]
        lines.append(f"Rbody_{name} {first} {second} {ohm:.6g}")
        lines.append(f"Rcancel_{name} {first} {second} {-ohm:.6g} noisy=0")
    control = "\n".join([f"noise v(control) vsupply {SWEEP}", "setplot noise1",
                         "let density = onoise_spectrum * onoise_spectrum", "wrdata control_noise density"])
    run_deck(deck("VCTRL noise of the bandgap and the filter", "\n".join(lines), control), directory, "control")
    return read_spectrum(Path(directory) / "control_noise")


def control_part(frequencies, densities, edge, span, period, periods):
    """Return the period's relative variance from VCTRL's noise, which moves all five currents alike.

    VCTRL moves each starving current by gm/I of itself and so the five slow edges, which take
    five spans of the period, by as much. Its noise is taken as averaged over the whole period.
    """
    def density(frequency):
        if frequency <= frequencies[0]:
            return densities[0]
        if frequency >= frequencies[-1]:
            return densities[-1] * (frequencies[-1] / frequency) ** 2
        return density_at(frequencies, densities, frequency)

    gain = STAGES * span / period * edge["gm_s"] / edge["current_a"]
    return gain * gain * averaged_variance(density, periods * period, period)


def read_bench(path):
    """Return the period and the jitter that the bench printed."""
    path = Path(path)
    if not path.is_file():
        raise JitterCheckError(f"jitter bench output {path} not found")
    figures = read_printed(path)
    values = {}
    for name in ("period_us", "period_jitter_ppm", "periods"):
        printed = figures.get(name, [])
        if len(printed) != 1:
            raise JitterCheckError(f"{path} prints {len(printed)} values of {name}, not one")
        values[name] = printed[0]
    if not (values["period_us"] > 0 and values["period_jitter_ppm"] >= 0 and values["periods"] >= 2):
        raise JitterCheckError(f"{path} prints no usable period and jitter: {values}")
    return values


def judge(measured, estimate, factor=FACTOR):
    """Return the measured jitter over the hand estimate and whether it lies within the factor either way."""
    if not (estimate > 0 and math.isfinite(estimate)):
        raise JitterCheckError(f"the hand estimate of {estimate!r} ppm is not a figure")
    if not (measured > 0 and math.isfinite(measured)):
        raise JitterCheckError(f"the measured jitter of {measured!r} ppm is not a figure")
    ratio = measured / estimate
    return ratio, 1 / factor <= ratio <= factor


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the jitter bench's figure against a hand estimate.")
    parser.add_argument("bench", help="post.log of the jitter bench at tt")
    parser.add_argument("--densities", default=str(DENSITIES))
    parser.add_argument("--sizes", default="cells/bandgap_vco.sizes.json")
    parser.add_argument("--directory", default="build/hand_check/jitter")
    arguments = parser.parse_args(argv)
    try:
        bench = read_bench(arguments.bench)
        record = json.loads(Path(arguments.densities).read_text())
        sizes = json.loads(Path(arguments.sizes).read_text())
        edge = record["slow_edge"]
        period, periods = 1e-6 * bench["period_us"], bench["periods"]
        starving = next(source for source in record["sources"] if source["name"] == "ms1")
        span = edge_time(sizes, edge)
        if not 0 < STAGES * span < period:
            raise JitterCheckError(f"five slow edges of {1e6 * span:.3f} us do not fit in a period of "
                                   f"{1e6 * period:.3f} us")
        ring = ring_part(starving, edge, span, period, periods)
        frequencies, densities = control_spectrum(record, sizes, arguments.directory)
        control = control_part(frequencies, densities, edge, span, period, periods)
        estimate = 1e6 * math.sqrt(ring + control)
        print(f"jitter check: period {bench['period_us']:.4f} us over {periods:g} periods, slow edge "
              f"{1e6 * span:.4f} us, starving current {1e9 * edge['current_a']:.1f} nA, "
              f"gm/I {edge['gm_s'] / edge['current_a']:.3f} /V")
        print(f"jitter check: starving devices {1e6 * math.sqrt(ring):.1f} ppm, VCTRL "
              f"{1e6 * math.sqrt(control):.1f} ppm, together {estimate:.1f} ppm by hand")
        ratio, agrees = judge(bench["period_jitter_ppm"], estimate)
    except (JitterCheckError, SimulationError, OSError, json.JSONDecodeError, KeyError, StopIteration) as error:
        print(f"JITTER CHECK ERROR: {error}")
        return 2
    print(f"jitter check: bench {bench['period_jitter_ppm']:.1f} ppm, {ratio:.3f} times the hand estimate, "
          f"within a factor of {FACTOR:g}: {'yes' if agrees else 'no'}")
    print("JITTER CHECK PASS" if agrees else "JITTER CHECK FAIL")
    return 0 if agrees else 1


if __name__ == "__main__":
    sys.exit(main())
