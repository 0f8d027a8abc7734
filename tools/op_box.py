#!/usr/bin/env python3
"""Region and gate stress of every MOS device in the reference over the whole box.

Solves the settled operating point of the whole reference at each trim code asked for
(code 32 unless told) and each MOS corner with both passive sets, at -40, 27 and 105 C
and at 3.0 and 3.6 V, with the sign-off's rshunt, and prints, for each
device, its least saturation margin |vds| - |vdsat| and its largest gate-source or
gate-drain voltage (the gate rating's measure), each with the point where it occurs. Devices whose
design intent is triode (switches, resistor-connected devices) are named in TRIODE and
printed apart. Outside CI; a point whose core is not running stops the script.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from arnbg import deck as reference, ngspice, sweep  # noqa: E402

CELLS = reference.CELLS
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
TOP_PORTS = ("vdd", "vss", "vref", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5")

# Passive sets as in signoff/arnbg.limits.toml: (rppd, cap, npn)
PASSIVES = {"lowr": ("bcs", "wcs", "wcs"), "highr": ("wcs", "bcs", "bcs"), "typ": ("typ", "typ", "typ")}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Devices meant to run out of saturation: trim switches (on or off), the start-up's
# released pulls, injection and steering pair, which rest off, its release devices, its
# bootstrap diode and po's pull-up, and the amplifier's hold switches with the sink and
# pull-up of hold.
TRIODE = re.compile(r"^xsw\.|^xs\.xn(p_|b$|vcp$|o_|oc$|rel_|d$)|^xs\.xp(o|s[ab]$)|^xa\.xn(hin|ho|hs)$|^xa\.xphu$")


def subckts():
    """Port list and device lines of every cell."""
    cells = {}
    for cell in CELLS:
        ports, lines = [], []
        for line in (ROOT / "design" / f"{cell}.spice").read_text().splitlines():
            words = line.split()
            if words[:1] == [".subckt"]:
                ports = words[2:]
            elif words and words[0].lower().startswith("x"):
                lines.append(words)
        cells[cell] = (ports, lines)
    return cells


def devices():
    """(label, ngspice device path, {terminal: top-level node}) of every MOS device."""
    cells = subckts()
    found = []
    for words in cells["arnbg"][1]:
        if words[-1] not in cells:
            continue  # a kit device in the top cell, such as the output filter's MIM units
        instance, nets, cell = words[0], words[1:-1], words[-1]
        ports, lines = cells[cell]
        outside = dict(zip(ports, nets))

        def node(name, instance=instance, outside=outside):
            if name in outside:
                net = outside[name]
                return net if net in TOP_PORTS else f"xdut.{net}"
            return f"xdut.{instance}.{name}"

        for dev in lines:
            if len(dev) > 5 and dev[5] in MOS:
                terminals = dict(zip("dgsb", (node(n) for n in dev[1:5])))
                found.append((f"{instance}.{dev[0]}", f"n.xdut.{instance}.{dev[0]}.n{dev[5]}", terminals))
    return found


def deck(process, passives, temp, vdd, code=32):
    res, cap, hbt = PASSIVES[passives]
    probes = []
    for index, (label, path, terminals) in enumerate(devices()):
        probes.append(f"let p{index}_vds = @{path}[vds]")
        probes.append(f"let p{index}_vdss = @{path}[vdss]")
        probes.append(f"let p{index}_ids = @{path}[ids]")
        probes.append(f"let p{index}_gm = @{path}[gm]")
        nodes = " ".join(f"$&v({terminals[t]})" if terminals[t] not in ("vss",) else "0" for t in "dgsb")
        probes.append(f"echo device {label} $&p{index}_vds $&p{index}_vdss $&p{index}_ids $&p{index}_gm {nodes}")
    return f"""arnbg operating point, {process} {passives}, {temp:g} C, {vdd:g} V, code {code}
{reference.corner_libs(process, res, cap, hbt)}
.option {reference.EXTRACTED_OPTIONS}
.temp {temp}
{reference.cells()}

{reference.harness(f"dc {vdd}", reference.code_pins(code), reference.command_nodeset(vdd))}

.control
set num_threads=1
set numdgt=6
op
let running = v(xdut.b) - v(xdut.b2)
let vref_op = v(vref)
let idd = -i(vsup)
echo running $&running
echo vref $&vref_op
echo idd $&idd
{chr(10).join(probes)}
.endc
.end
"""


def run(point, folder):
    process, passives, temp, vdd, code = point
    name = f"{process}_{passives}_{temp:g}C_{vdd:g}V_code{code}"
    text = ngspice.run(Path(folder) / name, name, deck(process, passives, temp, vdd, code))
    found = {key: float(re.search(rf"^{key} (\S+)", text, re.M).group(1)) for key in ("running", "vref", "idd")}
    if found["running"] < sweep.RUNNING_MIN_V:
        raise ngspice.NgspiceError(f"{name}: core not running")
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["device"]:
            vds, vdss, ids, gm, vd, vg, vs, vb = map(float, words[2:])
            rows[words[1]] = {
                "margin": abs(vds) - abs(vdss), "vds": abs(vds), "vdss": abs(vdss), "ids": abs(ids), "gm": abs(gm),
                "vgs": abs(vg - vs), "vgd": abs(vg - vd), "vgb": abs(vg - vb)}
    return name, found, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--processes", nargs="*", default=list(PROCESSES))
    parser.add_argument("--passives", nargs="*", default=["lowr", "highr"])
    parser.add_argument("--temps", nargs="*", type=float, default=[-40.0, 27.0, 105.0])
    parser.add_argument("--vdds", nargs="*", type=float, default=[3.0, 3.6])
    parser.add_argument("--codes", nargs="*", type=int, default=[32])
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    parser.add_argument("--out", default=str(ROOT / "build" / "op_box"))
    parser.add_argument("--match", default="", help="print every point of the devices matching this pattern")
    args = parser.parse_args(argv)

    points = [(p, s, t, v, c) for p in args.processes for s in args.passives for t in args.temps for v in args.vdds
              for c in args.codes]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda point: run(point, Path(args.out)), points))

    least, stress = {}, {}
    for name, found, rows in results:
        print(f"{name}: vref {found['vref']:.5f} V, supply {found['idd'] * 1e6:.2f} uA")
        for label, row in rows.items():
            if args.match and re.search(args.match, label):
                print(f"  {label:12s} ids {row['ids'] * 1e9:10.2f} nA  vds {row['vds']:6.3f}  vdsat {row['vdss']:6.3f}  "
                      f"margin {row['margin']:7.3f}  vgs {row['vgs']:6.3f}  vgd {row['vgd']:6.3f}  gm {row['gm'] * 1e6:6.2f} uS")
            if label not in least or row["margin"] < least[label][0]:
                least[label] = (row["margin"], name, row)
            top = max(row["vgs"], row["vgd"])
            if label not in stress or top > stress[label][0]:
                stress[label] = (top, name, row)

    print("least saturation margin |vds| - |vdsat|, devices meant to saturate:")
    for label, (margin, where, row) in sorted(least.items(), key=lambda item: item[1][0]):
        if not TRIODE.search(label):
            print(f"  {label:12s} {margin * 1e3:7.0f} mV  at {where}  (vds {row['vds']:.3f}, vdsat {row['vdss']:.3f}, "
                  f"ids {row['ids'] * 1e9:.1f} nA)")
    print("largest gate-source or gate-drain voltage, ten highest:")
    for label, (top, where, row) in sorted(stress.items(), key=lambda item: -item[1][0])[:10]:
        print(f"  {label:12s} {top:6.3f} V  at {where}  (vgs {row['vgs']:.3f}, vgd {row['vgd']:.3f}, vgb {row['vgb']:.3f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
