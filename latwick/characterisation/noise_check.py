"""Noise sizing check on a static starving device"""

import argparse
import json
import math
import sys
from pathlib import Path

from latwick.characterisation.noise_sources import DENSITIES, NOISE_STEP, deck
from latwick.waveforms import WaveformError, read_wrdata, sample_variance
from latwick.design import netlists
from latwick.simulation import SimulationError, run_deck, single

# The transient's noise must lie within this share of the .noise figure
TOLERANCE = 0.20

# The device drives a noiseless 100 kOhm load with 16 pF across it, a low-pass at 100 kHz,
# and the output follows through 10 pF into a noiseless 1 MOhm, a high-pass at 16 kHz. The
# band lies inside the 2 to 200 kHz over which 100 periods at 200 kHz see VCTRL's noise, and
# below the 300 kHz past which trnoise's linear interpolation lowers its white density at the
# bench's 200 ns step. 20 ms then hold about 5000 independent samples, so the variance has a
# sampling error near 2 %.
LOAD = 100e3
LOAD_CAPACITANCE = 16e-12
COUPLING = 10e-12
OUTPUT = 1e6
STOP = 20e-3
SKIP = 200e-6
SWEEP = "dec 50 100 100meg"
SOURCE = "ms1"
STEP = 50e-9


class NoiseCheckError(Exception):
    """The noise check could not run or read its figures."""


def read_sizing(path=DENSITIES, name=SOURCE):
    """Return the slow edge and the named source from the densities file."""
    path = Path(path)
    if not path.is_file():
        raise NoiseCheckError(f"densities file {path} not found")
    try:
        record = json.loads(path.read_text())
        edge = record["slow_edge"]
        source = next(entry for entry in record["sources"] if entry["name"] == name)
        for key in ("white_a", "flicker_a", "alpha", "thermal_a2_hz"):
            float(source[key])
        for key in ("control_v", "starved_v", "current_a"):
            float(edge[key])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, StopIteration) as error:
        raise NoiseCheckError(f"{path} is not a densities file with a source {name}: {error}") from None
    return edge, source


def circuit(sizes, edge, noise_source=None):
    """Return the static device with its load, its bias held at the slow edge's operating point."""
    starving = sizes["ring_vco"]["starving"]
    supply = edge["starved_v"] + edge["current_a"] * LOAD
    lines = [
        f"XMS port gate 0 0 {netlists.NFET} w={starving['w']:g} l={starving['l']:g}",
        f"Vgate gate 0 DC {edge['control_v']:.6g} AC 1",
        f"Rload port supply {LOAD:g} noisy=0",
        f"Vsupply supply 0 {supply:.6g}",
        f"Cload port 0 {LOAD_CAPACITANCE:g}",
        f"Ccoupling port out {COUPLING:g}",
        f"Routput out 0 {OUTPUT:g} noisy=0",
    ]
    if noise_source is not None:
        alpha = noise_source["alpha"] if noise_source["flicker_a"] > 0 else 0.0
        lines.append(f"Inoise port 0 DC 0 TRNOISE({noise_source['white_a']:.6e} {NOISE_STEP:g} {alpha:.6f} "
                     f"{noise_source['flicker_a']:.6e})")
    return "\n".join(lines)


def noise_variance(sizes, edge, directory):
    """Return the output noise of the device's own models, integrated by .noise, in V^2."""
    control = "\n".join([f"noise v(out) vgate {SWEEP}", "setplot noise2", 'echo "total = $&onoise_total"'])
    figures = run_deck(deck("Static starving device by .noise", circuit(sizes, edge), control), directory, "noise")
    return single(figures, "total") ** 2


def transient_variance(sizes, edge, source, directory):
    """Return the output's sample variance in V^2 from a transient with the device's trnoise source."""
    control = "\n".join([f"tran {STEP:g} {STOP:g} 0 {STEP:g}", "linearize v(out)", "wrdata static v(out)"])
    run_deck(deck("Static starving device by trnoise", circuit(sizes, edge, source), control), directory, "transient")
    times, vectors = read_wrdata(Path(directory) / "static", ["out"], minimum=1000)
    samples = [value for time, value in zip(times, vectors["out"]) if time >= SKIP]
    return sample_variance(samples)


def compare(transient, noise, tolerance=TOLERANCE):
    """Return the transient's variance over the .noise variance, and whether it lies within the tolerance."""
    if not (noise > 0 and math.isfinite(noise)):
        raise NoiseCheckError(f"the .noise variance of {noise!r} V2 is not a figure")
    if not (transient >= 0 and math.isfinite(transient)):
        raise NoiseCheckError(f"the transient variance of {transient!r} V2 is not a figure")
    ratio = transient / noise
    return ratio, abs(ratio - 1) <= tolerance


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold a starving device's trnoise source against its .noise.")
    parser.add_argument("--densities", default=str(DENSITIES))
    parser.add_argument("--sizes", default="cells/bandgap_vco.sizes.json")
    parser.add_argument("--directory", default="build/hand_check/noise")
    arguments = parser.parse_args(argv)
    try:
        edge, source = read_sizing(arguments.densities)
        sizes = json.loads(Path(arguments.sizes).read_text())
        print(f"noise check: {SOURCE} at VGS {edge['control_v']:.4f} V and VDS {edge['starved_v']:.4f} V")
        noise = noise_variance(sizes, edge, Path(arguments.directory) / "noise")
        print(f"noise check: .noise gives {1e6 * math.sqrt(noise):.3f} uV rms from 100 Hz to 100 MHz")
        transient = transient_variance(sizes, edge, source, Path(arguments.directory) / "transient")
        print(f"noise check: the trnoise transient gives {1e6 * math.sqrt(transient):.3f} uV rms over "
              f"{1e3 * (STOP - SKIP):g} ms")
        ratio, agrees = compare(transient, noise)
    except (NoiseCheckError, SimulationError, WaveformError, OSError, json.JSONDecodeError, KeyError) as error:
        print(f"NOISE CHECK ERROR: {error}")
        return 2
    print(f"noise check: variance ratio {ratio:.4f}, within {100 * TOLERANCE:g} % of 1: {'yes' if agrees else 'no'}")
    print("NOISE CHECK PASS" if agrees else "NOISE CHECK FAIL")
    return 0 if agrees else 1


if __name__ == "__main__":
    sys.exit(main())
