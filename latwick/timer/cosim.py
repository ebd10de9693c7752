"""Wake-up timer cosimulation library"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "rtl" / "wakeup_timer.v"
FOLDER = ROOT / "build" / "cosim"

# ngspice's script, found on its own source path, runs Verilator and links the d_cosim shim
BUILD_SCRIPT = "vlnggen"

_PORT = re.compile(r"^VL_DATA\((\d+),(\w+),(\d+),(\d+)\)")


class CosimError(Exception):
    """The cosimulation library could not be built or run."""


def require_tools(names, environment=None):
    """Raise CosimError unless every named program is on the search path."""
    search = (environment or os.environ).get("PATH", "")
    missing = [name for name in names if shutil.which(name, path=search) is None]
    if missing:
        raise CosimError(f"{' and '.join(missing)} not found on PATH {search!r}")


def library_path(source=SOURCE, folder=FOLDER):
    """Return where the library of a Verilog source is built."""
    return Path(folder).resolve() / f"{Path(source).stem}.so"


def build_library(source=SOURCE, folder=FOLDER, environment=None, force=False):
    """Build the d_cosim library of a Verilog source in folder, unless it is newer than the source."""
    source = Path(source).resolve()
    folder = Path(folder).resolve()
    library = library_path(source, folder)
    work = folder / f"{source.stem}_obj_dir"
    if not source.is_file():
        raise CosimError(f"Verilog source {source} not found")
    require_tools(["ngspice", "verilator"], environment)

    # reuse a library newer than its source
    if not force and library.is_file() and library.stat().st_mtime > source.stat().st_mtime:
        print(f"cosim library {library} is up to date", flush=True)
        return library

    # start from an empty work folder
    folder.mkdir(parents=True, exist_ok=True)
    library.unlink(missing_ok=True)
    shutil.rmtree(work, ignore_errors=True)

    # Verilog to C++ to a shared library
    # The script ends with status 0 even when Verilator fails, so the library itself is the verdict.
    print(f"building {library} from {source}", flush=True)
    result = subprocess.run(["ngspice", BUILD_SCRIPT, str(source)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / f"{source.stem}.build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not library.is_file():
        lines = (result.stderr + result.stdout).strip().splitlines()
        detail = "\n".join(lines[-12:]) or "no output"
        raise CosimError(f"build of {library.name} failed (status {result.returncode})\n{detail}")
    print(f"built {library}", flush=True)
    return library


def port_order(library):
    """Return the input and output ports of a built library as lists of (name, width), in pin order."""
    work = Path(library).with_name(f"{Path(library).stem}_obj_dir")
    ports = []
    for header in ("inputs.h", "outputs.h"):
        path = work / header
        if not path.is_file():
            raise CosimError(f"port list {path} not found")
        listed = []
        for line in path.read_text().splitlines():
            match = _PORT.match(line.strip())
            if match:
                listed.append((match[2], int(match[3]) - int(match[4]) + 1))
        ports.append(listed)
    return ports[0], ports[1]


def run_deck(deck, folder, environment=None):
    """Run an ngspice deck in batch mode in folder and return its log."""
    folder = Path(folder)
    require_tools(["ngspice"], environment)
    print(f"ngspice -b {Path(deck).name} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{Path(deck).stem}.log").write_text(log)
    if result.returncode != 0:
        detail = "\n".join(log.strip().splitlines()[-12:])
        raise CosimError(f"ngspice ended with status {result.returncode} on {deck}\n{detail}")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the wake-up timer's d_cosim library for ngspice.")
    parser.add_argument("--source", type=Path, default=SOURCE, help="Verilog source")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="build folder")
    parser.add_argument("--force", action="store_true", help="build even when the library is up to date")
    arguments = parser.parse_args(argv)
    try:
        build_library(arguments.source, arguments.folder, force=arguments.force)
    except CosimError as error:
        print(f"COSIM BUILD ERROR {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
