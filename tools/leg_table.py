#!/usr/bin/env python3
"""Write arnbg/legs.py from ngspice operating points of the trim network cells."""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = [ROOT / "design" / "arnbg_rnet.spice", ROOT / "design" / "arnbg_trimsw.spice"]
OUTPUT = ROOT / "arnbg" / "legs.py"

PORTS = {
    "arnbg_rnet": "a b b2 s0 s1 s2 l3 l4 l5 vref vss".split(),
    "arnbg_trimsw": "vdd vss trim0 trim1 trim2 trim3 trim4 trim5 s0 s1 s2 b2 l3 l4 l5".split(),
}

V_LOW = 0.65
V_GATE = 3.3
PTAT_DROP = 0.054
SMALL_DROP = 0.001

# One cell instance per element. Only the high node is raised, and the current is read at a
# node whose other neighbours all sit at V_LOW, so the reading belongs to that element alone.
# The fixed and switched legs see the full PTAT voltage (VT ln 8 at 27 C), the rest a few uA.
ELEMENTS = [
    # key, cell, high node, read node, drop
    ("r_fixed", "arnbg_rnet", "b", "s0", PTAT_DROP),
    ("seg0", "arnbg_rnet", "s0", "s1", SMALL_DROP),
    ("seg1", "arnbg_rnet", "s1", "s2", SMALL_DROP),
    ("seg2", "arnbg_rnet", "s2", "b2", SMALL_DROP),
    ("leg3", "arnbg_rnet", "b", "l3", PTAT_DROP),
    ("leg4", "arnbg_rnet", "b", "l4", PTAT_DROP),
    ("leg5", "arnbg_rnet", "b", "l5", PTAT_DROP),
    ("rsw0", "arnbg_trimsw", "s0", "s1", SMALL_DROP),
    ("rsw1", "arnbg_trimsw", "s1", "s2", SMALL_DROP),
    ("rsw2", "arnbg_trimsw", "s2", "b2", SMALL_DROP),
    ("rsw3", "arnbg_trimsw", "l3", "b2", SMALL_DROP),
    ("rsw4", "arnbg_trimsw", "l4", "b2", SMALL_DROP),
    ("rsw5", "arnbg_trimsw", "l5", "b2", SMALL_DROP),
]

GROUPS = {
    "r_fixed": "always-on leg and its series segments",
    "leg3": "switched legs",
    "rsw0": "NMOS switch on-resistance, gate at 3.3 V, source at 0.65 V",
}


class LegTableError(Exception):
    pass


def port_node(key, cell, port, high, read):
    if port == high:
        return f"{key}_hi"
    if port == read:
        return f"{key}_rd"
    if port == "vss":
        return "0"
    if port == "vdd" or port.startswith("trim"):
        return "gate"
    return "low"


def deck():
    lines = ["arnbg trim network leg table, tt, 27 C"]
    lines += [f".include {cell}" for cell in CELLS]
    lines += [
        ".lib cornerRES.lib res_typ",
        ".lib cornerMOShv.lib mos_tt",
        ".lib cornerCAP.lib cap_typ",
        ".temp 27",
        f"vlow low 0 {V_LOW}",
        f"vgate gate 0 {V_GATE}",
    ]

    for key, cell, high, read, drop in ELEMENTS:
        nodes = " ".join(port_node(key, cell, port, high, read) for port in PORTS[cell])
        lines.append(f"x{key} {nodes} {cell}")
        lines.append(f"vhi_{key} {key}_hi 0 {V_LOW + drop:.6f}")
        lines.append(f"vrd_{key} {key}_rd 0 {V_LOW}")

    lines += [".control", "set num_threads=1", "set numdgt=8", "op"]
    lines += [f"print vrd_{key}#branch" for key, *_ in ELEMENTS]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(text):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise LegTableError("ngspice is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LegTableError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise LegTableError(f"no ngspice init file at {spiceinit}")
    for cell in CELLS:
        if not cell.is_file():
            raise LegTableError(f"cell file {cell} is missing")

    with tempfile.TemporaryDirectory(prefix="leg_table_") as folder:
        shutil.copy(spiceinit, Path(folder) / ".spiceinit")
        (Path(folder) / "legs.cir").write_text(text)
        env = dict(os.environ, PDK="ihp-sg13g2")
        try:
            done = subprocess.run([ngspice, "-b", "legs.cir"], cwd=folder, env=env,
                                  capture_output=True, text=True, timeout=300)
        except subprocess.TimeoutExpired:
            raise LegTableError("ngspice did not finish within 300 s") from None

    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise LegTableError(f"ngspice exited with {done.returncode}:\n{log}")
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        raise LegTableError("ngspice reported errors:\n" + "\n".join(errors))
    return log


def resistances(log):
    currents = {}
    for line in log.splitlines():
        match = re.match(r"\s*vrd_(\w+)#branch\s*=\s*(\S+)\s*$", line)
        if match:
            currents[match.group(1)] = match.group(2)

    values = {}
    for key, cell, high, read, drop in ELEMENTS:
        if key not in currents:
            raise LegTableError(f"no current for {key} in the ngspice output")
        try:
            current = float(currents[key])
        except ValueError:
            raise LegTableError(f"current for {key} is not a number: {currents[key]!r}") from None
        if not math.isfinite(current) or current <= 0:
            raise LegTableError(f"current for {key} is {current!r}, expected a positive value")
        values[key] = drop / current
    return values


def legs_module(values):
    lines = [
        "# Generated by tools/leg_table.py from ngspice at tt and 27 C, do not edit by hand.",
        '"""Resistances of the PTAT trim network between node b and the Q2 array, in ohms."""',
        "",
        "LEGS = {",
    ]
    for key, *_ in ELEMENTS:
        if key in GROUPS:
            lines.append(f"    # {GROUPS[key]}")
        lines.append(f'    "{key}": {float(f"{values[key]:.6g}")!r},')
    lines.append("}")
    return "\n".join(lines) + "\n"


def main():
    try:
        values = resistances(run_ngspice(deck()))
    except LegTableError as error:
        print(f"leg_table: {error}", file=sys.stderr)
        return 1

    OUTPUT.write_text(legs_module(values))
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
