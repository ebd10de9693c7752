"""Layout check: guard rings and common centroids"""

import argparse
import sys

from latwick.checks import guarded
from latwick.checks.centroid import check_centroids
from latwick.checks.rings import RING_NAMES, check_rings


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m latwick.checks.layout",
        description="Check the guard rings, against the cell's ring list where given, and the common centroids "
                    "of a layout.",
    )
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("top", nargs="?", help="top cell (default: the single top cell)")
    parser.add_argument("--rings", help="the top cell's ring list, written beside its schematic")
    arguments = parser.parse_args(argv)

    # run both parts, printing each failure as it is found
    reasons = []

    def fail(reason):
        reasons.append(reason)
        print(f"LAYOUT CHECK FAIL: {reason}", flush=True)

    def check():
        rings = check_rings(arguments.layout, arguments.top, arguments.rings)
        for ring in rings.rings:
            print(ring.line(0.001))
        for ring in rings.listed:
            found = sum(1 for mark in rings.marks if mark.name == ring.name)
            print(f"listed    {RING_NAMES[ring.kind]:<6s} {ring.net:<18s} {ring.name}, marked {found} of {ring.count}")
        if arguments.rings is None:
            print(f"listed    no ring list given, so the {len(rings.marks)} marked ring(s) are judged by their marks "
                  "alone")
        counted = ", ".join(f"{count} {kind}" for kind, count in rings.devices.items() if count)
        print(f"devices   {counted or 'none'}")
        for reason in rings.reasons:
            fail(reason)
        if any(rings.devices.values()):
            centroids = check_centroids(arguments.layout, arguments.top)
            for note in centroids.notes:
                print(f"centroid  {note}")
            for group in centroids.groups:
                print(group.line())
            for reason in centroids.reasons:
                fail(reason)
        else:
            print("centroid  a ring alone holds no devices to match")

    _, status = guarded("LAYOUT CHECK", arguments.layout, check)
    if status:
        return status

    # report the verdict
    if reasons:
        print(f"LAYOUT CHECK FAIL with {len(reasons)} reason{'s' if len(reasons) > 1 else ''}")
        return 1
    print("LAYOUT CHECK PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
