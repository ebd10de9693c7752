"""Stand-in for the r2_halved fault"""

import json
import re
import subprocess
import sys
from pathlib import Path

from cases.copies import patched_copy

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "r2_halved.patch"
ROW = re.compile(r"^row bandgap_vref_drift, (met|missed): ([-0-9.e+]+) % \(at most ([0-9.]+)\) at tt$", re.M)


def run(command, cwd):
    print("running " + " ".join(command))
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=900)


def hand_drift(sizes):
    """Return the worst drift of VEB + K dVEB against 27 C in %, from the sizing's junction figures.

    The output divider scales VREF but not its relative drift, so K = 2 R2/R1 alone sets it.
    """
    figures = sizes["figures"]["bandgap"]
    resistors = sizes["bandgap"]["resistors"]
    gain = 2 * resistors["R2"] / resistors["R1"]
    unscaled = [veb + gain * dveb for veb, dveb in zip(figures["veb"], figures["dveb"])]
    return max(100 * abs(value / unscaled[1] - 1) for value in unscaled)


def test_halved_r2_misses_the_drift_of_the_extracted_bandgap(tmp_path):
    # Magic's resistance extraction of the whole block leaves one PNP unit's collector unjoined on
    # this fault's layout, so signoff's fault run ends in an error; the bandgap alone extracts whole.
    print("applying r2_halved to a copy")
    copy = patched_copy(ROOT, PATCH, tmp_path, ("latwick", "cells", "benches", "signoff"))

    # draw the patched bandgap
    for command in ([sys.executable, "-m", "latwick.design.netlists", "cells/bandgap_vco.sizes.json", "cells"],
                    [sys.executable, "-m", "latwick.layout.bandgap", "build/gds"]):
        assert run(command, copy).returncode == 0

    # run the drift bench of the extracted bandgap alone at tt
    result = run(["signoff", "sim", "signoff/block_parts.toml", "bandgap_drift", "--corner", "tt",
                  "--out", "build/signoff/stand_in"], copy)
    print(result.stdout[-2000:])
    assert result.returncode == 0, result.stderr
    found = ROW.findall(result.stdout)
    assert len(found) == 1, "the bench printed no single bandgap_vref_drift row"
    verdict, value, bound = found[0]
    print(f"bandgap_vref_drift {value} % against at most {bound} %: {verdict}")
    assert verdict == "missed" and float(value) > float(bound)

    # hold the figure within a factor of 2 of the hand drift, so that a sweep lost in a wrong solution fails
    hand = hand_drift(json.loads((copy / "cells" / "bandgap_vco.sizes.json").read_text()))
    print(f"hand drift with R2 at half: {hand:.2f} %")
    assert hand / 2 < float(value) < 2 * hand
