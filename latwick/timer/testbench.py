"""Icarus runs of the wake-up timer's testbenches"""

import argparse
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DESIGN = Path("rtl") / "wakeup_timer.v"
TESTBENCHES = {"wakeup_timer_tb": Path("tests") / "timer" / "wakeup_timer_tb.v"}

# A run must end well within this many seconds of wall time; a stuck run is a failure
TIMEOUT = 120


class TestbenchError(Exception):
    """A testbench could not run or did not pass."""


def tool(name):
    """Return the path of a tool on PATH, failing when it is missing."""
    path = shutil.which(name)
    if path is None:
        raise TestbenchError(f"{name} is not on PATH")
    return path


def run_testbench(top, sources, directory, iverilog="iverilog", vvp="vvp"):
    """Compile and run one testbench, and return its output once it has printed its pass line.

    A missing tool, a compile error, a mismatch line, a run that ends without
    'PASS top' or one that times out each fail.
    """
    compiler, runner = tool(iverilog), tool(vvp)
    image = Path(directory) / f"{top}.vvp"

    # compile the design and the testbench
    compiled = subprocess.run([compiler, "-g2005", "-Wall", "-s", top, "-o", str(image)] + [str(s) for s in sources],
                              capture_output=True, text=True, timeout=TIMEOUT)
    if compiled.returncode != 0:
        raise TestbenchError(f"{top} does not compile: {(compiled.stderr or compiled.stdout).strip()}")

    # run it and read its verdict
    try:
        result = subprocess.run([runner, "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise TestbenchError(f"{top} did not finish within {TIMEOUT} s") from None
    output = result.stdout
    mismatches = [line for line in output.splitlines() if line.startswith("MISMATCH")]
    if mismatches:
        raise TestbenchError(f"{top} printed {len(mismatches)} mismatches, the first: {mismatches[0]}")
    if result.returncode != 0:
        raise TestbenchError(f"{top} exited with {result.returncode}: {result.stderr.strip()}")
    if f"PASS {top}" not in output.splitlines():
        last = output.strip().splitlines()[-3:] if output.strip() else ["no output"]
        raise TestbenchError(f"{top} ended without its pass line: {' | '.join(last)}")
    return output


def run_all(root=ROOT, iverilog="iverilog", vvp="vvp"):
    """Run every testbench against the design under root and return their outputs."""
    outputs = {}
    with tempfile.TemporaryDirectory() as scratch:
        for top, bench in TESTBENCHES.items():
            print(f"testbench: running {top}")
            outputs[top] = run_testbench(top, [Path(root) / bench, Path(root) / DESIGN], scratch, iverilog, vvp)
            for line in outputs[top].splitlines():
                if line.startswith(("phase:", "checks", "gated")):
                    print(f"testbench:   {line}")
    return outputs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the wake-up timer's Icarus testbenches.")
    parser.add_argument("--root", default=".", help="project root that holds rtl/ and tests/timer/")
    arguments = parser.parse_args(argv)
    try:
        run_all(Path(arguments.root))
    except (TestbenchError, OSError, subprocess.SubprocessError) as error:
        print(f"testbench: FAIL {error}")
        return 1
    print("TESTBENCH PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
