"""Run time of a sign-off run's simulations"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# A run folder holds one deck run (run.log.cmd) or one command bench run (command.log.cmd)
COMMAND_FILES = ("run.log.cmd", "command.log.cmd")
RUN_NAME = re.compile(r"^(?P<corner>[a-z]+)(?:_temp_(?P<temp>-?[0-9.]+))?(?:_vdd_(?P<vdd>[0-9.]+))?"
                      r"(?:_sample_(?P<sample>[0-9]+))?$")


class RunTimeError(Exception):
    """A sign-off folder could not be read."""


def run_seconds(folder):
    """Return the seconds from a run folder's command file to the last file written in it."""
    folder = Path(folder)
    starts = [folder / name for name in COMMAND_FILES if (folder / name).is_file()]
    if len(starts) != 1:
        raise RunTimeError(f"{folder} holds {len(starts)} command files, expected one")
    logs = [path for path in folder.rglob("*") if path.is_file() and path.suffix != ".cmd"]
    if not any(path.name in ("run.log", "command.log") for path in logs):
        raise RunTimeError(f"{folder} holds no run log, so the run did not end")
    start = starts[0].stat().st_mtime
    end = max(path.stat().st_mtime for path in logs)
    if end < start:
        raise RunTimeError(f"{folder}: the last file is older than the command file")
    return end - start


def parse_run(name):
    """Return the corner, temperature, supply and sample that a run folder's name gives."""
    match = RUN_NAME.match(name)
    if not match:
        raise RunTimeError(f"run folder name {name!r} is not corner[_temp_T][_vdd_V][_sample_N]")
    return {key: match.group(key) or "" for key in ("corner", "temp", "vdd", "sample")}


def spec_runs(spec, fault=""):
    """Return one record per run folder under a spec folder."""
    spec = Path(spec)
    if not spec.is_dir():
        raise RunTimeError(f"spec folder {spec} not found")
    records = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            record = {"fault": fault, "bench": bench.name, **parse_run(folder.name)}
            record["seconds"] = run_seconds(folder)
            records.append(record)
    if not records:
        raise RunTimeError(f"no run folder under {spec}")
    return records


def collect(signoff_folder):
    """Return the records of a sign-off run's spec phase and of each fault that simulated."""
    folder = Path(signoff_folder)
    records = spec_runs(folder / "spec")
    faults = folder / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            spec = fault / "run" / "spec"
            if spec.is_dir():
                records += spec_runs(spec, fault.name)
    return records


def summary(records):
    """Return (fault, bench) -> (runs, total seconds, longest seconds), longest total first."""
    groups = defaultdict(list)
    for record in records:
        groups[(record["fault"], record["bench"])].append(record["seconds"])
    table = {key: (len(values), sum(values), max(values)) for key, values in groups.items()}
    return dict(sorted(table.items(), key=lambda item: -item[1][1]))


def point(record):
    """Return a run's temperature, supply and sample as one label."""
    parts = []
    if record["temp"]:
        parts.append(f"{record['temp']} C")
    if record["vdd"]:
        parts.append(f"{record['vdd']} V")
    if record["sample"]:
        parts.append(f"sample {record['sample']}")
    return ", ".join(parts) or "27 C"


def print_tables(records, per_run):
    """Print the summary and, if asked, every run as comma-separated lines."""
    print("fault,bench,runs,seconds,longest")
    for (fault, bench), (runs, total, longest) in summary(records).items():
        print(f"{fault},{bench},{runs},{total:.0f},{longest:.0f}")
    spec = sum(record["seconds"] for record in records if not record["fault"])
    faults = sum(record["seconds"] for record in records if record["fault"])
    print(f"total,spec,{sum(1 for record in records if not record['fault'])},{spec:.0f},")
    print(f"total,faults,{sum(1 for record in records if record['fault'])},{faults:.0f},")
    if per_run:
        print("fault,bench,corner,point,seconds")
        for record in records:
            print(f"{record['fault']},{record['bench']},{record['corner']},{point(record)},{record['seconds']:.0f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the run seconds of a sign-off run's simulations.")
    parser.add_argument("folder", help="a sign-off run's folder, such as build/signoff/bandgap_vco")
    parser.add_argument("--runs", action="store_true", help="also print every run")
    arguments = parser.parse_args(argv)

    # read every run folder
    try:
        records = collect(arguments.folder)
    except (RunTimeError, OSError) as error:
        print(f"run time: ERROR {error}")
        return 2

    print_tables(records, arguments.runs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
