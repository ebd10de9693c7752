"""Synthetic rejection runs"""

# Each case writes the three wrdata files of a psrr run: VREF and VDD sampled every
# 25 ns over 130 us. The 10 kHz tone is in phase in the first run and in opposite
# phase in the other two, and the 1 MHz tone is off in the first, in phase in the
# second and in opposite phase in the third. VREF holds parts that follow one tone
# and parts that follow neither.

import math

from cases.waveforms import write_wrdata

STEP = 25e-9
STOP = 130e-6
SUPPLY = 1.8
VREF = 1.0
TONES = {"10k": 0.01, "1m": 0.03}
SIGNS = {"rejection_a": {"10k": 1, "1m": 0}, "rejection_b": {"10k": -1, "1m": 1},
         "rejection_c": {"10k": -1, "1m": -1}}
FREQUENCIES = {"10k": 10e3, "1m": 1e6}


def wave(frequency, amplitude, phase=0.3):
    return lambda time: amplitude * math.sin(2 * math.pi * frequency * time + phase)


def write_runs(directory, parts, scale=1.0, files=tuple(SIGNS)):
    """Write the three runs. parts is [(frequency, VREF amplitude, follows)], each part following the sign of
    the tone that follows names, or of neither when follows is None. scale multiplies both tones on VDD."""
    count = int(round(STOP / STEP))
    times = [index * STEP for index in range(count + 1)]
    for name, file in zip(SIGNS, files):
        signs = SIGNS[name]
        waves = [wave(frequency, (signs[follows] if follows else 1) * amplitude, phase=0.3 if follows else 1.1)
                 for frequency, amplitude, follows in parts]
        drive = [wave(FREQUENCIES[label], sign * scale * TONES[label]) for label, sign in signs.items()]
        vref = [VREF + sum(part(time) for part in waves) for time in times]
        vdd = [SUPPLY + sum(part(time) for part in drive) for time in times]
        write_wrdata(directory / file, times, [vref, vdd])
    return directory
