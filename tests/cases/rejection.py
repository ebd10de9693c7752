"""Synthetic rejection pairs"""

# Each case writes the two wrdata files of a psrr run: VREF and VDD sampled every
# 25 ns over 130 us. VREF holds a part at each tone that flips with the tone's
# phase, a common part that does not, and an optional part at a floor frequency.

import math

from cases.waveforms import write_wrdata

STEP = 25e-9
STOP = 130e-6
SUPPLY = 1.8
VREF = 1.0
TONE = 0.01


def wave(frequency, amplitude, phase=0.3):
    return lambda time: amplitude * math.sin(2 * math.pi * frequency * time + phase)


def write_pair(directory, signals, common=(), tone=TONE, files=("rejection_plus", "rejection_minus")):
    """Write a pair of runs. signals is [(frequency, VREF amplitude)], each flipping with the tone's sign,
    and common is [(frequency, amplitude)] alike in both runs."""
    count = int(round(STOP / STEP))
    times = [index * STEP for index in range(count + 1)]
    for sign, name in zip((1, -1), files):
        parts = [wave(frequency, sign * amplitude) for frequency, amplitude in signals]
        parts += [wave(frequency, amplitude, phase=1.1) for frequency, amplitude in common]
        drive = [wave(frequency, sign * tone) for frequency in (10e3, 1e6)]
        vref = [VREF + sum(part(time) for part in parts) for time in times]
        vdd = [SUPPLY + sum(part(time) for part in drive) for time in times]
        write_wrdata(directory / name, times, [vref, vdd])
    return directory
