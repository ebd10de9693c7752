"""Run time of a sign-off run's simulations"""

import argparse
import csv
import os
import re
import sys
import time
from collections import defaultdict
from pathlib import Path

# A run folder holds one deck run (run.log.cmd) or one command bench run (command.log.cmd)
COMMAND_FILES = ("run.log.cmd", "command.log.cmd")
RUN_NAME = re.compile(r"^(?P<corner>[a-z]+)(?:_temp_(?P<temp>-?[0-9.]+))?(?:_vdd_(?P<vdd>[0-9.]+))?"
                      r"(?:_sample_(?P<sample>[0-9]+))?$")


# How often the watcher reads the CPU time of each running ngspice, and what it reads
WATCH_INTERVAL = 0.2
WATCHED = "ngspice"


class RunTimeError(Exception):
    """A sign-off folder could not be read."""


def process_times(proc=Path("/proc"), name=WATCHED):
    """Return pid -> (working folder, CPU seconds) of every running process of the given name."""
    ticks = os.sysconf("SC_CLK_TCK")
    found = {}
    for entry in Path(proc).iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() != name:
                continue
            folder = os.readlink(entry / "cwd")
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        # utime and stime are the 14th and 15th fields of stat, counted from the pid
        found[entry.name] = (folder, (int(fields[11]) + int(fields[12])) / ticks)
    return found


def watch(output, stop_file, interval=WATCH_INTERVAL, proc=Path("/proc")):
    """Write the CPU seconds of each ngspice process, as last seen, until the stop file appears."""
    seen = {}
    while True:
        for pid, (folder, seconds) in process_times(proc).items():
            seen[(pid, folder)] = max(seconds, seen.get((pid, folder), 0.0))
        if Path(stop_file).exists():
            break
        time.sleep(interval)
    with open(output, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pid", "folder", "cpu_seconds"])
        for (pid, folder), seconds in sorted(seen.items()):
            writer.writerow([pid, folder, f"{seconds:.2f}"])
    return len(seen)


def read_cpu(path):
    """Return run folder -> CPU seconds from a watcher's file, a command bench's sub-folders counted in its run."""
    path = Path(path)
    if not path.is_file():
        raise RunTimeError(f"CPU file {path} not found")
    totals = defaultdict(float)
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"pid", "folder", "cpu_seconds"}:
        raise RunTimeError(f"{path} is not a watcher's file of pid, folder and cpu_seconds")
    for row in rows:
        try:
            seconds = float(row["cpu_seconds"])
        except ValueError:
            raise RunTimeError(f"{path}: CPU seconds {row['cpu_seconds']!r} is not a number") from None
        folder = Path(row["folder"])
        while not any((folder / name).is_file() for name in COMMAND_FILES) and folder != folder.parent:
            folder = folder.parent
        totals[str(folder)] += seconds
    return dict(totals)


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


def empty(folder):
    return not any(path.is_file() for path in Path(folder).rglob("*"))


def spec_runs(spec, fault="", cpu=None):
    """Return one record per run folder under a spec folder, with its CPU seconds where a watcher saw it.

    Under a fault, a run folder that holds no file at all was never simulated, because the
    fault's run ended before it, and is left to unsimulated().
    """
    spec = Path(spec)
    if not spec.is_dir():
        raise RunTimeError(f"spec folder {spec} not found")
    records = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            if fault and empty(folder):
                continue
            record = {"fault": fault, "bench": bench.name, **parse_run(folder.name)}
            record["seconds"] = run_seconds(folder)
            if cpu is not None:
                if str(folder.resolve()) not in cpu:
                    raise RunTimeError(f"the watcher saw no ngspice in {folder}")
                record["cpu"] = cpu[str(folder.resolve())]
            records.append(record)
    if not records and not fault:
        raise RunTimeError(f"no run folder under {spec}")
    return records


def collect(signoff_folder, cpu=None):
    """Return the records of a sign-off run's spec phase and of each fault that simulated."""
    folder = Path(signoff_folder)
    records = spec_runs(folder / "spec", cpu=cpu)
    faults = folder / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            spec = fault / "run" / "spec"
            if spec.is_dir():
                records += spec_runs(spec, fault.name, cpu)
    return records


def unsimulated(signoff_folder):
    """Return (fault, bench, run) of each fault's run folder that holds no file."""
    found = []
    faults = Path(signoff_folder) / "faults"
    if faults.is_dir():
        for spec in sorted(fault / "run" / "spec" for fault in faults.iterdir() if (fault / "run" / "spec").is_dir()):
            for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
                found += [(spec.parent.parent.name, bench.name, folder.name)
                          for folder in sorted(path for path in bench.iterdir() if path.is_dir()) if empty(folder)]
    return found


def summary(records, key="seconds"):
    """Return (fault, bench) -> (runs, total, longest) of run or CPU seconds, longest total first."""
    groups = defaultdict(list)
    for record in records:
        groups[(record["fault"], record["bench"])].append(record[key])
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
    return " ".join(parts) or "27 C"


def print_tables(records, per_run):
    """Print the summary and, if asked, every run as comma-separated lines."""
    key = "cpu" if records and "cpu" in records[0] else "seconds"
    print(f"fault,bench,runs,{key},longest")
    for (fault, bench), (runs, total, longest) in summary(records, key).items():
        print(f"{fault},{bench},{runs},{total:.0f},{longest:.0f}")
    spec = sum(record[key] for record in records if not record["fault"])
    faults = sum(record[key] for record in records if record["fault"])
    print(f"total,spec,{sum(1 for record in records if not record['fault'])},{spec:.0f},")
    print(f"total,faults,{sum(1 for record in records if record['fault'])},{faults:.0f},")
    if per_run:
        print(f"fault,bench,corner,point,seconds{',cpu' if key == 'cpu' else ''}")
        for record in records:
            line = f"{record['fault']},{record['bench']},{record['corner']},{point(record)},{record['seconds']:.0f}"
            print(line + (f",{record['cpu']:.0f}" if key == "cpu" else ""))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the run seconds of a sign-off run's simulations, or watch "
                                                 "the CPU seconds of each ngspice run while one goes on.")
    parser.add_argument("folder", help="a sign-off run's folder, such as build/signoff/bandgap_vco")
    parser.add_argument("--runs", action="store_true", help="also print every run")
    parser.add_argument("--cpu", help="a watcher's file, whose CPU seconds are printed in place of run seconds")
    parser.add_argument("--watch", metavar="OUTPUT", help="watch ngspice and write its CPU seconds to OUTPUT "
                                                          "until the file FOLDER/stop appears")
    arguments = parser.parse_args(argv)

    # watch the running simulations
    if arguments.watch:
        count = watch(arguments.watch, Path(arguments.folder) / "stop")
        print(f"run time: watched {count} ngspice runs")
        return 0

    # read every run folder
    try:
        cpu = read_cpu(arguments.cpu) if arguments.cpu else None
        records = collect(arguments.folder, cpu)
    except (RunTimeError, OSError) as error:
        print(f"run time: ERROR {error}")
        return 2

    print_tables(records, arguments.runs)
    for fault, bench, run in unsimulated(arguments.folder):
        print(f"{fault},{bench},{run},not simulated: the fault's run ended before it, and its folder holds no file")
    if cpu is not None:
        print(f"watched,all,{len(cpu)},{sum(cpu.values()):.0f},")
    return 0


if __name__ == "__main__":
    sys.exit(main())
