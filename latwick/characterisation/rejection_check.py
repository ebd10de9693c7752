"""Rejection method check"""

import argparse
import sys
from pathlib import Path

from latwick.characterisation.block_check import CheckError, read_figures

# The transient runs on the bandgap alone must read its AC rejection at 10 kHz within this
LIMIT_DB = 1.0
FIGURE = "psrr_10k_db"
SECOND = "psrr_1m_db"


def run_folder(path, bench):
    """Return the one run folder of a bench below a signoff sim output folder, or the folder itself."""
    path = Path(path)
    if not path.is_dir():
        raise CheckError(f"folder {path} not found")
    if (path / "run.log").is_file():
        return path
    runs = sorted(folder for folder in (path / "spec" / bench).glob("*") if (folder / "run.log").is_file())
    if len(runs) != 1:
        raise CheckError(f"{path} holds {len(runs)} runs of {bench}, expected one")
    return runs[0]


def compare(transient, ac):
    """Return the printed lines and the reasons against the pair of readings, 10 kHz judged and 1 MHz printed."""
    lines, reasons = [], []
    for name in (FIGURE, SECOND):
        difference = transient[name] - ac[name]
        lines.append(f"{name:<12s} transient {transient[name]:8.3f} dB  AC {ac[name]:8.3f} dB  "
                     f"difference {difference:+7.3f} dB")
    difference = abs(transient[FIGURE] - ac[FIGURE])
    if difference > LIMIT_DB:
        reasons.append(f"the transient runs read {FIGURE} {difference:.3f} dB from AC, more than {LIMIT_DB:g} dB")
    return lines, reasons


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the rejection of the bandgap alone from transient runs against "
                                                 "its AC rejection.")
    parser.add_argument("transient", help="signoff sim output or run folder of bandgap_rejection")
    parser.add_argument("ac", help="signoff sim output or run folder of bandgap_psrr at the same corner")
    arguments = parser.parse_args(argv)

    # read both readings
    try:
        transient_folder = run_folder(arguments.transient, "bandgap_rejection")
        ac_folder = run_folder(arguments.ac, "bandgap_psrr")
        transient = read_figures(transient_folder / "post.log", (FIGURE, SECOND))
        ac = read_figures(ac_folder / "run.log", (FIGURE, SECOND))
    except CheckError as error:
        print(f"REJECTION CHECK ERROR: {error}")
        return 2

    # compare them
    lines, reasons = compare(transient, ac)
    print(f"transient runs from {transient_folder}")
    print(f"AC from {ac_folder}")
    for line in lines:
        print(line)
    for reason in reasons:
        print(f"REJECTION CHECK FAIL: {reason}")
    if reasons:
        return 1
    print("REJECTION CHECK PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
