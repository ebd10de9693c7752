"""Tone separation study"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from latwick.characterisation.rejection import FLOORS, RUNS, TONES, pair_parts
from latwick.characterisation.waveforms import WaveformError, read_wrdata

# Each variant drives the named tones and silences the others
VARIANTS = {"both": ("10k", "1m"), "10k_only": ("10k",), "1m_only": ("1m",)}
SOURCE = re.compile(r"^(Vtone_(10k|1m)\s+\S+\s+\S+\s+SIN\(0\s+)\{phase_sign \* tone_amplitude\}", re.MULTILINE)


class StudyError(Exception):
    """The study can not run on its input."""


def variant_deck(text, driven):
    """Return a rejection deck with every tone outside driven set to zero amplitude."""
    found = {match.group(2) for match in SOURCE.finditer(text)}
    if found != set(TONES):
        raise StudyError(f"the deck's tone sources are {sorted(found)}, expected {sorted(TONES)}")
    return SOURCE.sub(lambda match: match.group(1) + ("{phase_sign * tone_amplitude}" if match.group(2) in driven
                                                       else "0"), text)


def run_variant(folder, name, driven, output):
    """Run one variant of a psrr run folder's deck in a folder of its own and return that folder."""
    target = Path(output) / name
    target.mkdir(parents=True, exist_ok=True)
    deck = (Path(folder) / "run.sp").read_text()
    (target / "run.sp").write_text(variant_deck(deck, driven))
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise StudyError(f"{cells} not found")
    (target / "cells.spice").write_text(cells.read_text())
    (target / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    (target / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"ngspice failed in {target} (exit {result.returncode})")
    return target


def parts(folder):
    """Return {label: (signal, residue)} of VREF at every tone and floor of one variant, in uV."""
    waves = []
    for name in RUNS:
        times, vectors = read_wrdata(Path(folder) / name, ["vref", "vdd"])
        waves.append((times, vectors["vref"]))
    frequencies = {**{label: frequency for label, frequency in TONES.items()},
                   **{f"floor_{label}": frequency for label, frequency in FLOORS.items()}}
    return {label: tuple(1e6 * value for value in pair_parts(*waves, frequency))
            for label, frequency in frequencies.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a psrr run folder's deck with both tones, with 10 kHz alone and "
                                                 "with 1 MHz alone, and print VREF's part at each tone.")
    parser.add_argument("folder", help="a run folder of the psrr bench, holding run.sp and cells.spice")
    parser.add_argument("--output", required=True, help="folder for the three variants")
    arguments = parser.parse_args(argv)

    # run the three variants side by side
    try:
        with ThreadPoolExecutor(max_workers=len(VARIANTS)) as pool:
            jobs = {name: pool.submit(run_variant, arguments.folder, name, driven, arguments.output)
                    for name, driven in VARIANTS.items()}
            results = {name: parts(job.result()) for name, job in jobs.items()}
    except (StudyError, WaveformError, OSError) as error:
        print(f"tone separation: ERROR {error}")
        return 2

    # print each variant's parts
    print(f"{'variant':<10s} {'at':<10s} {'signal uV':>10s} {'residue uV':>11s}")
    for name, values in results.items():
        for label, (signal, residue) in values.items():
            print(f"{name:<10s} {label:<10s} {signal:10.3f} {residue:11.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
