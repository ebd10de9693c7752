"""Patched copies of the project for the fault tests"""

import shutil
import subprocess


def patched_copy(root, patch, directory, folders=("latwick", "cells")):
    """Copy the package, the schematics and any other folders, apply a fault patch there and return the copy."""
    copy = directory / "copy"
    for folder in folders:
        shutil.copytree(root / folder, copy / folder)
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True)
    return copy
