"""Mismatch spread study"""

import argparse
import math
import re
import sys
from pathlib import Path

SAMPLE = re.compile(r"_sample_(\d+)$")
FIGURE = re.compile(r"^\s*vref_v\s*=\s*(\S+)", re.MULTILINE)
ERROR = re.compile(r"^\s*(Error|Fatal)\b|simulation\(s\) aborted", re.MULTILINE)


class StudyError(Exception):
    """The study can not read its input."""


def read_samples(folder):
    """Return {sample: VREF} of every sample folder below a mismatch output, and the samples that failed."""
    runs = Path(folder) / "spec" / "mismatch"
    if not runs.is_dir():
        raise StudyError(f"{runs} not found")
    values, failed = {}, []
    for run in runs.iterdir():
        match = SAMPLE.search(run.name)
        if not match:
            continue
        number = int(match.group(1))
        log = run / "run.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        found = FIGURE.findall(text)
        if ERROR.search(text) or len(found) != 1:
            failed.append(number)
            continue
        try:
            values[number] = float(found[0])
        except ValueError:
            failed.append(number)
    if not values:
        raise StudyError(f"{runs} holds no sample with a VREF")
    return values, sorted(failed)


def spread(values):
    """Return (count, mean, sigma over mean, its standard error) of a list of VREF values."""
    count = len(values)
    if count < 2:
        raise StudyError("a spread needs at least two samples")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    ratio = sigma / mean
    return count, mean, ratio, ratio / math.sqrt(2 * (count - 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print VREF's spread over the samples of a signoff sim mismatch "
                                                 "run, over all samples and over the first ones.")
    parser.add_argument("folders", nargs="+", help="signoff sim --out folders of the mismatch bench")
    parser.add_argument("--first", type=int, default=40, help="also print the spread of samples 1 to N")
    arguments = parser.parse_args(argv)

    # read every folder before printing
    try:
        results = {folder: read_samples(folder) for folder in arguments.folders}
    except (StudyError, OSError) as error:
        print(f"mismatch spread: ERROR {error}")
        return 2

    # print the spread of all samples and of the first ones
    print(f"{'run':<44s} {'samples':>7s} {'failed':>6s} {'mean V':>9s} {'sigma/mean':>10s} {'std error':>9s} "
          f"{'first':>5s} {'sigma/mean':>10s}")
    status = 0
    for folder, (values, failed) in results.items():
        count, mean, ratio, error = spread(list(values.values()))
        first = [values[number] for number in range(1, arguments.first + 1) if number in values]
        _, _, first_ratio, _ = spread(first)
        print(f"{folder:<44s} {count:7d} {len(failed):6d} {mean:9.5f} {ratio:10.5f} {error:9.5f} "
              f"{len(first):5d} {first_ratio:10.5f}")
        if failed:
            print(f"  failed samples: {', '.join(str(number) for number in failed)}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
