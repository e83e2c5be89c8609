"""ngspice runs of the sizing tools on the kit's models."""

import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from loris.model.mismatch import models_dir as kit_models  # noqa: E402


def prepare(folder):
    """A run folder holding the kit's .spiceinit, which loads the OSDI models."""
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(kit_models(), os.pardir, ".spiceinit"), folder)
    return folder


def run(name, text, folder):
    """Write NAME.sp in FOLDER, run it and keep NAME.log; any ngspice error stops the tool."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], capture_output=True, text=True, cwd=folder,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    # ngspice's own errors open their line; figures may carry "error" in their names
    if result.returncode or re.search(r"^\s*error\b", result.stdout + result.stderr, re.I | re.M):
        raise RuntimeError(f"ngspice failed on {path}; see its .log")
    return result.stdout
