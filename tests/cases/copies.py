"""Patched copies of the project for the fault tests"""

import shutil
import subprocess


def patched_copy(root, patch, directory):
    """Copy the package and the schematics into a folder, apply a fault patch there and return the folder."""
    copy = directory / "copy"
    shutil.copytree(root / "latwick", copy / "latwick")
    shutil.copytree(root / "cells", copy / "cells")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True)
    return copy
