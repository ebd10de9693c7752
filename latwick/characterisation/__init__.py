"""Characterisation beside sign-off"""


def print_verdict(label, failures):
    """Print each miss and the verdict line of a hand check, and return its exit status."""
    for failure in failures:
        print(f"miss: {failure}")
    print(f"{label} FAIL" if failures else f"{label} PASS")
    return 1 if failures else 0
