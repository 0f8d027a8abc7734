#!/usr/bin/env python3
"""Share of each matched group in the spread of VREF, one group mismatched at a time."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from arnbg import deck as reference, ngspice, sweep  # noqa: E402

CELLS = reference.CELLS
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "npn13G2", "rppd", "rhigh")
TEMPS = (-40.0, 27.0, 105.0)
TRIM_KELVIN = 300.15
BOX_C = 145.0
VREF_NOMINAL = 0.600

# Matched groups as (cell, instance pattern)
GROUPS = {
    "q1": [("arnbg_qarray", r"xq1_")],
    "q2": [("arnbg_qarray", r"xq2_")],
    "q3": [("arnbg_curv", r"xq3_")],
    "amp_pair": [("arnbg_amp", r"xpin[pn]$")],
    "amp_loads": [("arnbg_amp", r"xnl[12]$")],
    "amp_second": [("arnbg_amp", r"xn2_|xnc$")],
    "mirror_a": [("arnbg_mirror", r"xma_")],
    "mirror_b": [("arnbg_mirror", r"xmb_")],
    "mirror_vref": [("arnbg_mirror", r"xmv_")],
    "mirror_other": [("arnbg_mirror", r"xm0_|xmi$|xm2_|xmt_|xms$|xmbias$")],
    "cascodes": [("arnbg_mirror", r"xc[abvi2]|xnbias|xnvc$|xpvc")],
    "squarer": [("arnbg_squarer", r"xnib_|xnbias_|xp[cdab]$|xpcopy$|xpcas$"),
                ("arnbg_curv", r"xncas$|xpbias$|xnvcas$|xnlow_")],
    "sink_2ib": [("arnbg_squarer", r"xni2b_|xnsink_")],
    "k_mirror": [("arnbg_curv", r"xnk|xpk")],
    "resistors": [("arnbg_rnet", r"xr")],
    "startup": [("arnbg_startup", r"x")],
    "trim_switches": [("arnbg_trimsw", r"x")],
    "all": [(cell, r"x") for cell in CELLS],
}

CORNERS = {
    "tt": ("tt", "typ", "typ", "typ"),
    "slow_cold": ("ss", "bcs", "wcs", "wcs"),
    "fast_hot": ("ff", "wcs", "bcs", "bcs"),
}


def netlist(group):
    """The cells with every device outside the group set to its nominal (mm_ok=0)."""
    keep = GROUPS.get(group, [])
    lines = []
    for cell in CELLS:
        for line in (ROOT / "design" / f"{cell}.spice").read_text().splitlines():
            words = line.split()
            if words and words[0].lower().startswith("x") and any(d in words for d in DEVICES):
                if not any(cell == c and re.match(p, words[0]) for c, p in keep):
                    line += " mm_ok=0"
            lines.append(line)
    return "\n".join(lines)


def deck(group, seed, corner, vdd, nodeset=""):
    return f"""arnbg group {group}, seed {seed}
{reference.corner_libs(*CORNERS[corner], mismatch=True)}
.option seed={seed} reltol=1e-4 method=gear
{netlist(group)}

{reference.harness(f"dc {vdd}", reference.code_pins(32), nodeset or reference.NODESET)}

.control
set num_threads=1
set numdgt=10
{"" if nodeset else "op" + chr(10) + "print all"}
{sweep.commands(32, 27, 27, 1)}
{sweep.commands(32, TEMPS[0], TEMPS[2], 5)}
.endc
.end
"""


def nodesets(text):
    """.nodeset lines from the nominal operating point, so that every sample starts near it."""
    found = re.findall(r"^(xdut\.[\w.#]+) = (\S+)$", text, re.M)
    return "\n".join(f".nodeset v({node})={value}" for node, value in found if "#" not in node)


def one_run(folder, group, seed, corner, vdd, nodeset=""):
    name = f"{group}_{seed}"
    text = ngspice.run(folder, name, deck(group, seed, corner, vdd, nodeset), init=False)
    if not nodeset:
        return text
    points = sweep.read(text)
    if sweep.stuck(points) or len(points) != 31:
        return None

    # The sweep goes in 5 C steps, since one step from -40 to 105 C can fail to converge.
    # A sweep that jumps to another solution on the way is dropped: the 27 C point must
    # sit between its neighbours at 25 and 30 C, and every point must be near 0.6 V.
    at_trim = points[0][2]
    curve = {temp: value for _, temp, value, _ in points[1:]}
    if not all(0.5 < value < 0.7 for value in curve.values()):
        return None
    if abs(at_trim - (curve[25.0] + curve[30.0]) / 2) > 1e-3:
        return None
    return [curve[TEMPS[0]], at_trim, curve[TEMPS[2]]]


def decompose(deviation):
    """PTAT and flat parts (a, b) of d(T) = a T/T0 + b, and the slope left after a PTAT trim at 27 C."""
    tau = (np.array(TEMPS) + 273.15) / TRIM_KELVIN
    basis = np.vstack([tau, np.ones_like(tau)]).T
    (ptat, flat), *_ = np.linalg.lstsq(basis, deviation, rcond=None)
    trimmed = deviation - deviation[1] * tau
    slope_ppm = (trimmed[2] - trimmed[0]) / BOX_C / VREF_NOMINAL * 1e6
    return ptat, flat, slope_ppm


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("groups", nargs="*", default=list(GROUPS))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--corner", default="tt", choices=list(CORNERS))
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=str(ROOT / "build" / "mismatch"))
    args = parser.parse_args(argv)
    folder = Path(args.out)

    # one init file for the folder, written before the runs start side by side
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(ngspice.spiceinit())

    start = nodesets(one_run(folder, "nominal", 1, args.corner, args.vdd))
    nominal = np.array(one_run(folder, "nominal", 1, args.corner, args.vdd, start))
    print(f"nominal VREF at {', '.join(f'{t:g}' for t in TEMPS)} C: "
          + ", ".join(f"{v:.6f}" for v in nominal))
    print(f"{'group':14s} {'sigma27_mv':>10s} {'ptat_mv':>8s} {'flat_mv':>8s} {'slope_ppm':>9s} {'dropped':>7s}")
    rows = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for group in args.groups:
            jobs = [pool.submit(one_run, folder, group, seed, args.corner, args.vdd, start)
                    for seed in range(1, args.samples + 1)]
            results = [job.result() for job in jobs]
            dropped = sum(result is None for result in results)
            runs = np.array([result for result in results if result is not None]) - nominal
            parts = np.array([decompose(d) for d in runs])
            sigma27 = runs[:, 1].std(ddof=1) * 1e3
            ptat, flat = parts[:, 0].std(ddof=1) * 1e3, parts[:, 1].std(ddof=1) * 1e3
            slope = parts[:, 2].std(ddof=1)
            rows.append((group, sigma27, ptat, flat, slope))
            print(f"{group:14s} {sigma27:10.3f} {ptat:8.3f} {flat:8.3f} {slope:9.2f} {dropped:7d}", flush=True)
            np.savetxt(folder / f"{group}.csv", np.hstack([runs, parts]), delimiter=",",
                       header="d_m40,d_27,d_105,ptat,flat,slope_ppm", comments="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
