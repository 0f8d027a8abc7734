"""Largest gate-source or gate-drain voltage of the hv MOS devices at the end of a run."""

import math
import sys
from pathlib import Path

from arnbg.measure import run_folder

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}


def read_raw_last(path):
    """Every vector of an ascii raw file at its last point, as a dict."""
    lines = Path(path).read_text().splitlines()

    header = {}
    names = []
    row = 0
    while row < len(lines):
        line = lines[row]
        row += 1
        if line.startswith("Variables:"):
            count = int(header["No. Variables"])
            for entry in lines[row:row + count]:
                fields = entry.split()
                if len(fields) < 3 or not fields[0].isdigit():
                    raise ValueError(f"{path}: unreadable variable line {entry!r}")
                names.append(fields[1])
            row += count
        elif line.startswith("Values:"):
            break
        elif line.startswith("Binary:"):
            raise ValueError(f"{path}: binary raw file, write it with filetype=ascii")
        elif ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    else:
        raise ValueError(f"{path}: no Values section")

    if "complex" in header.get("Flags", ""):
        raise ValueError(f"{path}: complex data, expected a transient or operating point")
    if len(names) != int(header.get("No. Variables", -1)):
        raise ValueError(f"{path}: variable list does not match its count")
    points = int(header["No. Points"])
    if points < 1:
        raise ValueError(f"{path}: no points")

    numbers = []
    for line in lines[row:]:
        fields = line.split()
        numbers.extend(fields[-1:] if len(fields) < 2 else fields[1:])
    if len(numbers) != points * len(names):
        raise ValueError(f"{path}: {len(numbers)} values for {points} points of {len(names)} vectors")
    last = numbers[-len(names):]
    try:
        values = {name: float(value) for name, value in zip(names, last)}
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"{path}: not a finite value at the last point: {', '.join(bad)}")
    return values


def read_netlist(paths):
    """Subcircuits and top-level element lines of SPICE files, continuations joined."""
    subckts = {}
    top = []
    current = None
    for path in paths:
        logical = []
        for line in Path(path).read_text().splitlines():
            stripped = line.strip()
            if stripped.startswith("+") and logical:
                logical[-1] += " " + stripped[1:]
            elif stripped and not stripped.startswith("*"):
                logical.append(stripped)
        for line in logical:
            words = line.lower().split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = subckts[words[1]] = (ports, [])
            elif words[0] == ".ends":
                current = None
            elif words[0].startswith("x"):
                (current[1] if current else top).append(words)
    return subckts, top


def mos_devices(subckts, top):
    """(instance path, drain, gate, source) nets of every hv MOS, flattened."""
    devices = []

    def expand(lines, prefix, nets):
        for words in lines:
            nodes = [word for word in words[1:] if "=" not in word]
            model, nodes = nodes[-1], nodes[:-1]
            path = prefix + words[0]
            mapped = [nets.get(node, node if node == "0" else prefix + node) for node in nodes]
            if model in MOS_MODELS:
                if len(mapped) != 4:
                    raise ValueError(f"{path}: {len(mapped)} terminals on {model}")
                devices.append((path, *mapped[:3]))
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(mapped):
                    raise ValueError(f"{path}: {len(mapped)} nets for {len(ports)} ports of {model}")
                expand(body, path + ".", dict(zip(ports, mapped)))

    expand(top, "", {})
    return devices


def vgs_max(devices, values):
    """(volts, instance) for the largest |Vg - Vs| or |Vg - Vd| of the devices."""
    if not devices:
        raise ValueError("no hv MOS devices found")

    def volts(net):
        if net in ("0", "gnd"):
            return 0.0
        try:
            return values[f"v({net})"]
        except KeyError:
            raise ValueError(f"net {net} is not in the raw file") from None

    worst = None
    for path, drain, gate, source in devices:
        stress = max(abs(volts(gate) - volts(source)), abs(volts(gate) - volts(drain)))
        if worst is None or stress > worst[0]:
            worst = (stress, path)
    return worst


def main(argv=None):
    folder = run_folder(sys.argv[1:] if argv is None else argv)
    if folder is None:
        print("arnbg.vgs: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        devices = mos_devices(*read_netlist([folder / "cells.spice", folder / "run.sp"]))
        volts, device = vgs_max(devices, read_raw_last(folder / "final.raw"))
    except (OSError, ValueError, KeyError) as error:
        print(f"arnbg.vgs: {error}", file=sys.stderr)
        return 1
    print(f"vgs_max_device: {device}")
    print(f"vgs_max_v = {volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
