"""Batch ngspice runs in one folder, for the command testbenches."""

import os
import subprocess
from pathlib import Path

from . import ModelError

SPICEINIT = """set ngbehavior=hsa
set num_threads=1
set ng_nomodcheck
"""

# ngspice messages that void a run
FATAL = ("error", "aborted", "singular matrix", "no convergence", "timestep too small")


def signoff_paths():
    """Return the header, netlist and run folder that signoff gives a command testbench, and the corner."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError("missing " + " ".join(missing))
    paths = [Path(os.environ[name]).resolve() for name in names[:3]]
    return (*paths, os.environ["SIGNOFF_CORNER"])


def run(folder, name, deck):
    """Write NAME.sp into FOLDER, run it and return the path of its log."""
    folder = Path(folder)
    settings = folder / ".spiceinit"
    if not settings.is_file() or settings.read_text() != SPICEINIT:
        settings.write_text(SPICEINIT)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)

    # run with the folder's own settings
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"ngspice exited with {result.returncode} on {deck_path}, see {log_path}")

    # refuse a run that ngspice reported as broken
    for line in log_path.read_text(errors="replace").splitlines():
        if any(word in line.lower() for word in FATAL):
            raise ModelError(f"ngspice reported '{line.strip()}' in {log_path}")
    return log_path
