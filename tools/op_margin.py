#!/usr/bin/env python3
"""Saturation margin of every amplifier and mirror device at a settled operating point."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from arnbg import ngspice, sweep  # noqa: E402

CELLS = ["arnbg_qarray", "arnbg_rnet", "arnbg_trimsw", "arnbg_mirror", "arnbg_amp",
         "arnbg_startup", "arnbg_squarer", "arnbg_curv", "arnbg"]
BLOCKS = {"arnbg_amp": "xa", "arnbg_mirror": "xm"}
QUANTITIES = ("ids", "vds", "vdss", "vgs", "vth", "gm", "cgg")

# process, rppd, cap, npn as in signoff/arnbg.limits.toml
CORNERS = {
    "tt": ("tt", "typ", "typ", "typ"),
    "slow_cold": ("ss", "bcs", "wcs", "wcs"),
    "fast_hot": ("ff", "wcs", "bcs", "bcs"),
    "slow_cold_crossed": ("ss", "wcs", "wcs", "bcs"),
    "fast_hot_crossed": ("ff", "bcs", "bcs", "wcs"),
}


def devices():
    """(path, label) of every MOS device in the amplifier and the mirror."""
    found = []
    for cell, instance in BLOCKS.items():
        for line in (ROOT / "design" / f"{cell}.spice").read_text().splitlines():
            words = line.split()
            if len(words) > 5 and words[5] in ("sg13_hv_nmos", "sg13_hv_pmos"):
                kind = words[5]
                found.append((f"n.xdut.{instance}.{words[0]}.n{kind}", f"{instance}.{words[0]}"))
    return found


def deck(corner, temp, vdd):
    models = ngspice.kit_folder() / "models"
    mos, res, cap, hbt = CORNERS[corner]
    cells = "\n".join((ROOT / "design" / f"{cell}.spice").read_text() for cell in CELLS)
    pins = "\n".join(f"rt{bit} trim{bit} {'sup' if bit == 5 else 'vss'} 1k" for bit in range(6))
    probes = []
    for index, (path, label) in enumerate(devices()):
        values = []
        for quantity in QUANTITIES:
            probes.append(f"let p{index}_{quantity} = @{path}[{quantity}]")
            values.append(f"$&p{index}_{quantity}")
        probes.append(f"echo device {label} {' '.join(values)}")
    return f"""arnbg operating point, {corner}, {temp:g} C, {vdd:g} V
.lib {models}/cornerMOSlv.lib mos_{mos}
.lib {models}/cornerMOShv.lib mos_{mos}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.lib {models}/cornerHBT.lib hbt_{hbt}
.lib {models}/cornerDIO.lib dio_tt
.option reltol=1e-4 method=gear
.temp {temp}
{cells}

vsup sup 0 dc {vdd}
rsup sup sl 1
lsup sl vdd 10n
vgnd vss 0 0
{pins}
xdut vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5 arnbg
cload vref vss 2p
.nodeset v(xdut.a)=0.7 v(xdut.b)=0.7

.control
set num_threads=1
set numdgt=6
op
let running = v(xdut.b) - v(xdut.b2)
let vref_op = v(vref)
echo running $&running
echo vref $&vref_op
{chr(10).join(probes)}
.endc
.end
"""


def run(corner, temp, vdd, folder):
    name = f"{corner}_{temp:g}C_{vdd:g}V"
    text = ngspice.run(folder, name, deck(corner, temp, vdd))
    running = float(re.search(r"^running (\S+)", text, re.M).group(1))
    vref = float(re.search(r"^vref (\S+)", text, re.M).group(1))
    if running < sweep.RUNNING_MIN_V:
        raise ngspice.NgspiceError(f"{name}: core not running")
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["device"]:
            rows[words[1]] = dict(zip(QUANTITIES, map(float, words[2:])))
    return vref, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--temps", nargs="*", type=float, default=[-40.0, 105.0])
    parser.add_argument("--vdds", nargs="*", type=float, default=[3.0, 3.6])
    parser.add_argument("--out", default=str(ROOT / "build" / "op_margin"))
    parser.add_argument("--all", action="store_true", help="print every device at every point")
    args = parser.parse_args(argv)

    worst = {}
    for corner in args.corners:
        for temp in args.temps:
            for vdd in args.vdds:
                vref, rows = run(corner, temp, vdd, Path(args.out))
                print(f"{corner} {temp:g} C {vdd:g} V: vref {vref:.5f}")
                for label, row in rows.items():
                    margin = row["vds"] - row["vdss"]
                    if args.all:
                        print(f"  {label:10s} ids {row['ids'] * 1e6:7.3f} uA  vds {row['vds']:6.3f}  "
                              f"vdss {row['vdss']:6.3f}  margin {margin:6.3f}  vgs {row['vgs']:6.3f}  "
                              f"vth {row['vth']:6.3f}  gm {row['gm'] * 1e6:6.2f} uS  cgg {row['cgg'] * 1e15:7.1f} fF")
                    if label not in worst or margin < worst[label][0]:
                        worst[label] = (margin, f"{corner} {temp:g} C {vdd:g} V", row)
    print("least saturation margin (vds - vdsat) of each device:")
    for label, (margin, where, row) in sorted(worst.items(), key=lambda item: item[1][0]):
        print(f"  {label:10s} {margin * 1e3:7.0f} mV  at {where}  (vds {row['vds']:.3f}, vdsat {row['vdss']:.3f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
