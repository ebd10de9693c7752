"""Supply rejection from transients in and out of phase"""

import argparse
import cmath
import math
import sys
from pathlib import Path

from latwick.characterisation.block import print_figures, run_directory, supply_voltage
from latwick.waveforms import WaveformError, check_rails, read_wrdata

# The benches run three transients. The first adds the 10 kHz tone to VDD, and the
# second and third add it in opposite phase together with the 1 MHz tone, in phase in
# the second and in opposite phase in the third. The 10 kHz tone is read from the
# first run against the mean of the other two, in which every part that follows the
# 1 MHz tone cancels, and the 1 MHz tone from the second run against the third, which
# hold the same 10 kHz tone. With the ring at 200 kHz its fifth harmonic mixes with
# the 1 MHz tone to a few kHz, which a shared pair read as a part of the 10 kHz tone.
# Each tone starts with the ring, so that the loop's answer to its onset has died
# away by WINDOW_START. VREF's own settling after the ring starts lasts about 25 us at
# ss and 80 C, and a window from 20 us read it as a residue of 9 % of the signal at
# 10 kHz there. The window holds one whole period of the slower tone and a whole number
# of periods of each, and a floor is read at a frequency that nothing drives.
TONES = {"10k": 10e3, "1m": 1e6}
FLOORS = {"10k": 30e3, "1m": 1.03e6}
RUNS = ("rejection_a", "rejection_b", "rejection_c")
PAIRS = {"10k": (("rejection_a",), ("rejection_b", "rejection_c")),
         "1m": (("rejection_b",), ("rejection_c",))}
# At 200 kHz the ring's own kick on VREF lies at 1 MHz too, and it does not follow the
# tone, so the 1 MHz tone is three times the 10 kHz one to keep that residue under a tenth
TONE_AMPLITUDES = {"10k": 0.01, "1m": 0.03}
WINDOW_START = 30e-6
WINDOW = 100e-6

# The residue and the floor must each stay within this share of the signal
SHARE = 0.1

# The tone read back from the VDD node must lie within this share of its amplitude.
# A sine sampled every 50 ns and read as straight segments loses 0.8 % at 1 MHz, and
# VREF loses the same, so the rejection is taken against the tone as read back.
AMPLITUDE_TOLERANCE = 0.02


def segment_integrals(times, values, omega):
    """Return the integral of a piecewise-linear waveform times exp(-j omega t), exactly, segment by segment."""
    total = 0j
    for (start, first), (end, second) in zip(zip(times, values), zip(times[1:], values[1:])):
        step = end - start
        slope = (second - first) / step
        turn = cmath.exp(-1j * omega * step)
        constant = (1 - turn) / (1j * omega)
        linear = turn * (1j * step / omega + 1 / omega ** 2) - 1 / omega ** 2
        total += cmath.exp(-1j * omega * start) * (first * constant + slope * linear)
    return total


def window(times, values, start, stop):
    """Return the samples of a waveform between start and stop, with both ends interpolated."""
    # allow a rounding error in the last time point
    if times[0] > start or times[-1] < stop - 1e-12:
        raise WaveformError(f"the run covers {times[0]:.6g} to {times[-1]:.6g} s, not the window "
                            f"{start:.6g} to {stop:.6g} s")

    def at(moment):
        for index in range(1, len(times)):
            if times[index] >= moment:
                earlier, later = times[index - 1], times[index]
                share = (moment - earlier) / (later - earlier)
                return values[index - 1] + share * (values[index] - values[index - 1])
        return values[-1]

    inside = [(time, value) for time, value in zip(times, values) if start < time < stop - 1e-12]
    points = [(start, at(start))] + inside + [(stop, at(stop))]
    return [time for time, _ in points], [value for _, value in points]


def projection(times, values, frequency, start=WINDOW_START, length=WINDOW):
    """Return the complex amplitude of one frequency in a waveform over a window of whole periods.

    A sine of amplitude A projects to magnitude A, whatever its phase, and a
    constant projects to zero.
    """
    cycles = frequency * length
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise WaveformError(f"{length:g} s holds {cycles:g} periods of {frequency:g} Hz, not a whole number")
    omega = 2 * math.pi * frequency
    span_times, span_values = window(times, values, start, start + length)
    shifted = [time - start for time in span_times]
    return 2 / length * segment_integrals(shifted, span_values, omega)


def pair_parts(plus, minus, frequency):
    """Return (signal, residue) at one frequency of runs with a tone in phase and in opposite phase.

    plus and minus are lists of waveforms, each side read as the mean of its
    projections. The signal is half the difference of the two sides and the
    residue half their sum.
    """
    first = sum(projection(*wave, frequency) for wave in plus) / len(plus)
    second = sum(projection(*wave, frequency) for wave in minus) / len(minus)
    return abs(first - second) / 2, abs(first + second) / 2


def read_run(directory, name, supply):
    """Return (times, vref) and (times, vdd) of one run."""
    times, vectors = read_wrdata(Path(directory) / name, ["vref", "vdd"])
    check_rails(Path(directory) / name, {"vref": vectors["vref"]}, supply)
    return (times, vectors["vref"]), (times, vectors["vdd"])


def rejection_figures(directory, supply):
    """Return the rejection figures of a bench's three runs, and the notes of rows that can not be measured."""
    runs = {name: read_run(directory, name, supply) for name in RUNS}
    figures, notes = {}, []
    for label, frequency in TONES.items():
        plus, minus = PAIRS[label]
        vref_plus, vref_minus = [runs[name][0] for name in plus], [runs[name][0] for name in minus]
        vdd_plus, vdd_minus = [runs[name][1] for name in plus], [runs[name][1] for name in minus]

        # read the tone back from the supply node
        driven, stray = pair_parts(vdd_plus, vdd_minus, frequency)
        amplitude = TONE_AMPLITUDES[label]
        if abs(driven / amplitude - 1) > AMPLITUDE_TOLERANCE or stray > AMPLITUDE_TOLERANCE * amplitude:
            raise WaveformError(f"the {label} tone on VDD reads {1e3 * driven:.4g} mV with {1e3 * stray:.3g} mV "
                                f"common to both sides, not {1e3 * amplitude:g} mV in opposite phase")

        # take VREF's part, its residue and the floor beside it
        signal, residue = pair_parts(vref_plus, vref_minus, frequency)
        floor, _ = pair_parts(vref_plus, vref_minus, FLOORS[label])
        figures[f"psrr_{label}_signal_uv"] = 1e6 * signal
        figures[f"psrr_{label}_residue_uv"] = 1e6 * residue
        figures[f"psrr_{label}_floor_uv"] = 1e6 * floor
        reasons = []
        if residue > SHARE * signal:
            reasons.append(f"the residue of {1e6 * residue:.3g} uV")
        if floor > SHARE * signal:
            reasons.append(f"the floor of {1e6 * floor:.3g} uV at {FLOORS[label]:g} Hz")
        if reasons:
            verb = "exceed" if len(reasons) > 1 else "exceeds"
            notes.append(f"psrr_{label}_db not measured: {' and '.join(reasons)} {verb} a tenth of the signal "
                         f"of {1e6 * signal:.3g} uV")
            continue
        if signal <= 0:
            notes.append(f"psrr_{label}_db not measured: VREF holds no part at {frequency:g} Hz")
            continue
        figures[f"psrr_{label}_db"] = 20 * math.log10(driven / signal)
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the supply rejection from a bench's three transients with "
                                                 "the tones in and out of phase.")
    parser.add_argument("--directory", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    # read the runs and take the figures
    try:
        figures, notes = rejection_figures(run_directory(arguments.directory), supply_voltage())
    except WaveformError as error:
        print(f"rejection: ERROR {error}")
        return 2

    print_figures("rejection", figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
