"""Largest voltage across the gate oxide of any hv MOS, settled and through a supply ramp."""

import argparse
import os
import sys
from pathlib import Path

import numpy

# polarity: +1 for NMOS, -1 for PMOS
MOS_MODELS = {"sg13_hv_nmos": 1, "sg13_hv_pmos": -1}

# A device counts as inverted, with the body screened from its gate, only once its gate
# is this far past its source or drain. Below that the gate-body voltage is counted too.
# It lies above the kit's hv thresholds at every corner, so a weakly inverted device is
# never taken as screened.
CHANNEL_V = 1.2


def read_raw(path):
    """Vector names and every point of an ngspice raw file (ascii or binary), as a 2-D array."""
    data = Path(path).read_bytes()

    header = {}
    names = []
    position = 0
    body = None
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            end = len(data)
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header["No. Variables"])
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise ValueError(f"{path}: variable list ends early")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3 or not fields[0].isdigit():
                    raise ValueError(f"{path}: unreadable variable line {' '.join(fields)!r}")
                names.append(fields[1])
        elif line.startswith("Values:") or line.startswith("Binary:"):
            body = line.split(":")[0]
            break
        elif ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    if body is None:
        raise ValueError(f"{path}: no Values or Binary section")

    if "complex" in header.get("Flags", ""):
        raise ValueError(f"{path}: complex data, expected a transient or operating point")
    if len(names) != int(header.get("No. Variables", -1)):
        raise ValueError(f"{path}: variable list does not match its count")
    if "No. Points" not in header:
        raise ValueError(f"{path}: no point count")
    points = int(header["No. Points"])
    if points < 1:
        raise ValueError(f"{path}: no points")
    width = len(names)

    if body == "Binary":
        size = points * width * 8
        if len(data) - position != size:
            raise ValueError(f"{path}: {len(data) - position} bytes of data for {points} points of {width} vectors")
        values = numpy.frombuffer(data, dtype="<f8", count=points * width, offset=position)
    else:
        numbers = []
        for line in data[position:].decode("latin-1").splitlines():
            fields = line.split()
            numbers.extend(fields[-1:] if len(fields) < 2 else fields[1:])
        if len(numbers) != points * width:
            raise ValueError(f"{path}: {len(numbers)} values for {points} points of {width} vectors")
        try:
            values = numpy.array([float(number) for number in numbers])
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None

    values = values.reshape(points, width)
    bad = [name for name, column in zip(names, values.T) if not numpy.all(numpy.isfinite(column))]
    if bad:
        raise ValueError(f"{path}: not a finite value in {', '.join(bad[:5])}")
    return names, values


def read_raw_last(path):
    """Every vector of a raw file at its last point, as a dict."""
    names, values = read_raw(path)
    return {name: float(value) for name, value in zip(names, values[-1])}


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
    """(instance path, polarity, drain, gate, source, body) of every hv MOS, flattened."""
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
                devices.append((path, MOS_MODELS[model], *mapped))
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(mapped):
                    raise ValueError(f"{path}: {len(mapped)} nets for {len(ports)} ports of {model}")
                expand(body, path + ".", dict(zip(ports, mapped)))

    expand(top, "", {})
    return devices


def oxide_stress(polarity, drain, gate, source, body):
    """(volts, terminal) of the largest voltage across one device's gate oxide.

    Each argument may be a number or an array of points; volts and terminal are then arrays.
    """
    gate_source = numpy.abs(numpy.subtract(gate, source))
    gate_drain = numpy.abs(numpy.subtract(gate, drain))
    inverted = numpy.maximum(polarity * numpy.subtract(gate, source), polarity * numpy.subtract(gate, drain))
    gate_body = numpy.where(inverted >= CHANNEL_V, 0.0, numpy.abs(numpy.subtract(gate, body)))

    stack = numpy.stack(numpy.broadcast_arrays(gate_source, gate_drain, gate_body))
    worst = numpy.argmax(stack, axis=0)
    return numpy.max(stack, axis=0), numpy.array(["source", "drain", "body"])[worst]


def vgs_max(devices, names, values):
    """Largest gate oxide voltage of the devices over every point of a raw file.

    Returns (volts, instance, terminal, point index).
    """
    if not devices:
        raise ValueError("no hv MOS devices found")
    columns = {name: index for index, name in enumerate(names)}
    zero = numpy.zeros(len(values))

    def volts(net):
        if net in ("0", "gnd"):
            return zero
        try:
            return values[:, columns[f"v({net})"]]
        except KeyError:
            raise ValueError(f"net {net} is not in the raw file") from None

    worst = None
    for path, polarity, drain, gate, source, body in devices:
        stress, terminal = oxide_stress(polarity, volts(drain), volts(gate), volts(source), volts(body))
        point = int(numpy.argmax(stress))
        if worst is None or stress[point] > worst[0]:
            worst = (float(stress[point]), path, str(terminal[point]), point)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--ramp", help="raw file of a supply ramp in the run folder, read at every point")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("arnbg.vgs: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder)

    try:
        devices = mos_devices(*read_netlist([folder / "cells.spice", folder / "run.sp"]))
        settled = read_raw(folder / "final.raw")
        names, values = settled
        results = {"settled": vgs_max(devices, names, values[-1:])}
        if args.ramp:
            names, values = read_raw(folder / args.ramp)
            if "time" not in names:
                raise ValueError(f"{args.ramp}: no time vector, expected a transient")
            results["ramp"] = vgs_max(devices, names, values)
            ramp_time = values[results["ramp"][3], names.index("time")]
    except (OSError, ValueError, KeyError) as error:
        print(f"arnbg.vgs: {error}", file=sys.stderr)
        return 1

    for case, (volts, device, terminal, _) in results.items():
        where = f" at {ramp_time * 1e6:.2f} us" if case == "ramp" else ""
        print(f"vgs_{case}_device: {device}, gate to {terminal}{where}")
        print(f"vgs_{case}_v = {volts:.4f}")
    case = max(results, key=lambda name: results[name][0])
    volts, device, terminal, _ = results[case]
    print(f"vgs_max_device: {device}, gate to {terminal}, {case}")
    print(f"vgs_max_v = {volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
