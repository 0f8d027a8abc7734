"""Batch ngspice runs of the project's own decks: the run folder, its init file and its log."""

import os
import shutil
import subprocess
from pathlib import Path


class NgspiceError(Exception):
    pass


def kit_folder():
    """The kit's ngspice folder, which holds models/ and osdi/."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NgspiceError("PDK_ROOT is not set")
    return Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def spiceinit():
    """Init file for a run folder: one thread a run, and the kit's OSDI device models."""
    osdi = sorted((kit_folder() / "osdi").glob("*.osdi"))
    if not osdi:
        raise NgspiceError("no OSDI models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]) + "\n"


def run(folder, name, text, init=True):
    """Write NAME.sp in folder, run ngspice -b on it there and keep NAME.log; return stdout.

    init writes the folder's .spiceinit; benches run through signoff leave it out, since
    signoff gives them theirs.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise NgspiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if init:
        (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run([ngspice, "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise NgspiceError(f"ngspice failed on {path.name} (exit {result.returncode}), see {log}")
    return result.stdout
