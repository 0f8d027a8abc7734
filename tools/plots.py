#!/usr/bin/env python3
"""Datasheet plots of the arnbg reference from their own ngspice runs, into doc/plots/."""

import argparse
import csv
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import sim  # noqa: E402
from arnbg import deck as reference, ngspice, trim  # noqa: E402
from arnbg.measure import parse_figures, read_wrdata, trim_steps  # noqa: E402
from arnbg.startup import RAMP_END_S, settle_us  # noqa: E402

PLOTS = ["vref_trimmed", "trim_law", "psrr", "startup", "noise"]
LIMITS = ROOT / "signoff" / "arnbg.limits.toml"
OUT = ROOT / "doc" / "plots"
DATA = ROOT / "build" / "plots"
NETLIST = "extracted"
TRIM_VDD = 3.3
WORKERS = 2

# PSRR at typical and at the worst point of the psrr_10k row, start-up at the slowest point
# of the startup row, as (corner, temp, vdd) with None for the corner's own value
PSRR_POINTS = [("tt", None, None), ("slow_cold", 105.0, 3.0)]
STARTUP_POINT = ("slow_cold_crossed", -40.0, 3.3)

NOISE_HEADER = ["freq_hz", "density_v_rthz"]
PSRR_SPAN_HZ = (1.0, 100e6)
STARTUP_SPAN_S = 50e-6


class PlotError(Exception):
    pass


# Corners of the limits file

Corner = reference.Corner


def read_corners(path=LIMITS):
    """The [[corner]] tables of a limits file, in order, as {name: Corner}."""
    try:
        return reference.read_corners(path)
    except ValueError as error:
        raise PlotError(str(error)) from None


def pick(corners, name):
    if name not in corners:
        raise PlotError(f"no corner {name!r} in {LIMITS.relative_to(ROOT)} (corners: {', '.join(corners)})")
    return corners[name]


# Decks built from the benches' own circuits

def bench_deck(path, corner, temp, vdd, control):
    """A bench deck with {vdd} filled, the corner, temperature and cells in front, and control
    lines added at the end of its .control block."""
    try:
        text = reference.bench_text(path, vdd, top="")
    except ValueError as error:
        raise PlotError(str(error)) from None
    if len(re.findall(r"^\.endc\b", text, re.M | re.I)) != 1:
        raise PlotError(f"{path}: expected one .endc")

    title, _, rest = text.partition("\n")
    rest = re.sub(r"^\.endc\b", lambda _: f"{control}\n.endc", rest, flags=re.M | re.I)
    header = sim.header(corner.process, corner.res, corner.cap, corner.hbt, temp, NETLIST)
    return f"{title}\n{header}\n{rest}"


def point(corners, name, temp, vdd):
    corner = pick(corners, name)
    return corner, corner.temp if temp is None else temp, corner.vdd if vdd is None else vdd


def point_label(corner, temp, vdd):
    return f"{corner.name}, {temp:g} C, {vdd:.1f} V"


# Runs

def run_sweep(corner):
    folder = DATA / f"sweep_{corner.name}"
    text = sim.sweep_deck(corner.process, corner.res, corner.cap, corner.hbt, TRIM_VDD, NETLIST)
    output, log = sim.run_deck(folder, "sweep_tc", text)
    points = sim.sweep_points(output, log)
    sim.write_csv(folder / "sweep_tc.csv", points)
    return points


PSRR_CONTROL = f"""set wr_singlescale
set wr_vecnames
ac dec 20 {PSRR_SPAN_HZ[0]:g} {PSRR_SPAN_HZ[1]:g}
let rejection_db = -db(v(vref))
wrdata psrr_curve.txt rejection_db"""


def fresh(folder, *names):
    """Remove a folder's output files from an earlier run, so that a file the run did not write is missed."""
    for name in names:
        (folder / name).unlink(missing_ok=True)


def run_psrr(corner, temp, vdd):
    folder = DATA / f"psrr_{corner.name}_{temp:g}C_{vdd:g}V"
    fresh(folder, "psrr_curve.txt")
    text = bench_deck(ROOT / "benches" / "psrr.sp", corner, temp, vdd, PSRR_CONTROL)
    output, log = sim.run_deck(folder, "psrr", text)
    return read_psrr(output, folder / "psrr_curve.txt", log)


def read_psrr(output, curve, log):
    """(frequencies, rejection in dB, the bench's own 10 kHz figure) of a run that kept the core running."""
    if "core not running" in output:
        raise PlotError(f"{log}: core not running at the operating point")
    try:
        figures = parse_figures(output)
        data = read_wrdata(curve)
    except (OSError, ValueError) as error:
        raise PlotError(f"{log}: {error}") from None
    if "psrr_10k_db" not in figures:
        raise PlotError(f"{log}: no psrr_10k_db line")
    if len(data) != 2:
        raise PlotError(f"{curve}: expected frequency and rejection columns, got {len(data)}")
    freqs, rejection = data[0], data[1]
    if freqs[0] > PSRR_SPAN_HZ[0] * 1.001 or freqs[-1] < PSRR_SPAN_HZ[1] * 0.999:
        raise PlotError(f"{curve}: frequencies {freqs[0]:g} to {freqs[-1]:g} Hz do not span the plot")
    return freqs, rejection, figures["psrr_10k_db"]


# These lines go after the bench's own wrdata, whose six columns wr_singlescale would change
STARTUP_CONTROL = """set wr_singlescale
set wr_vecnames
wrdata startup_supply.txt v(vref) v(vdd)"""


def run_startup(corner, temp, vdd):
    folder = DATA / f"startup_{corner.name}_{temp:g}C_{vdd:g}V"
    fresh(folder, "startup.txt", "startup_supply.txt")
    text = bench_deck(ROOT / "benches" / "startup.sp", corner, temp, vdd, STARTUP_CONTROL)
    _, log = sim.run_deck(folder, "startup", text)
    try:
        settle = settle_us(folder / "startup.txt")
        data = read_wrdata(folder / "startup_supply.txt")
    except (OSError, ValueError) as error:
        raise PlotError(f"{log}: {error}") from None
    if len(data) != 3:
        raise PlotError(f"{folder / 'startup_supply.txt'}: expected time, vref and vdd columns")
    return data[0], data[1], data[2], settle


# Noise from the noise bench

def read_noise(path):
    """Frequencies and output noise density in V/rtHz from the noise bench's CSV."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise PlotError(f"cannot read the noise table {path}: {error.strerror}") from None
    if not rows or [word.strip() for word in rows[0]] != NOISE_HEADER:
        raise PlotError(f"{path}: header must be {','.join(NOISE_HEADER)}")

    values = []
    for number, row in enumerate(rows[1:], 2):
        try:
            freq, density = (float(word) for word in row)
        except ValueError:
            raise PlotError(f"{path}:{number}: unreadable row {','.join(row)!r}") from None
        if not (math.isfinite(freq) and math.isfinite(density)):
            raise PlotError(f"{path}:{number}: value is not finite")
        if freq <= 0 or density <= 0:
            raise PlotError(f"{path}:{number}: frequency and density must be positive")
        values.append((freq, density))
    if len(values) < 2:
        raise PlotError(f"{path}: needs at least two rows")
    freqs, densities = np.array(values).T
    if np.any(np.diff(freqs) <= 0):
        raise PlotError(f"{path}: frequencies do not rise")
    return freqs, densities


# Figures

def trimmed(sweeps):
    """{corner name: (code, temps, vrefs, box TC)} at the code that the production trim takes."""
    result = {}
    for name, points in sweeps.items():
        code, (_, tc) = sim.production_code(points)
        temps, vrefs = sim.by_code(points)[code]
        result[name] = (code, temps, vrefs, tc)
    return result


def draw_trimmed(sweeps, path):
    figure, axes = sim.new_figure()
    for name, (code, temps, vrefs, tc) in trimmed(sweeps).items():
        axes.plot(temps, np.array(vrefs) * 1e3, marker=".", markersize=3, linewidth=1.2,
                  label=f"{name}, code {code}, {tc:.1f} ppm/C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title(f"Trimmed VREF, production trim at 27 C, {TRIM_VDD:g} V", fontsize=10)

    # room below the curves for the legend
    low, high = axes.get_ylim()
    axes.set_ylim(low - 0.55 * (high - low), high)
    axes.legend(fontsize=8, ncol=2, loc="lower center", title="corner, code, box TC", title_fontsize=8)
    sim.save_figure(figure, path, f"make plots, {sim.netlist_label(NETLIST)}, "
                    f"{', '.join(sweeps)}, {TRIM_VDD:g} V")


def trim_law(points):
    """Codes, VREF at 27 C, and the largest step in mV."""
    table = sim.summary(points)
    codes = list(table)
    vrefs = [table[code][0] for code in codes]
    return codes, vrefs, trim_steps(codes, vrefs).largest_step_mv


def draw_trim_law(sweeps, path):
    figure, axes = sim.new_figure()
    main = "tt" if "tt" in sweeps else next(iter(sweeps))
    for name, points in sweeps.items():
        codes, vrefs, step = trim_law(points)
        if name == main:
            axes.plot(codes, vrefs, color="C0", marker=".", markersize=4, linewidth=1.4, zorder=3,
                      label=f"{name}, largest step {step:.2f} mV")
        else:
            axes.plot(codes, vrefs, color="0.6", linewidth=0.7, alpha=0.7)
    if len(sweeps) > 1:
        axes.plot([], [], color="0.6", linewidth=0.7, label="the other corners")
    axes.set_xlabel("trim code")
    axes.set_ylabel("VREF at 27 C (V)")
    axes.set_xlim(0, trim.CODE_COUNT - 1)
    axes.set_title(f"Trim law at 27 C and {TRIM_VDD:g} V", fontsize=10)
    axes.legend(fontsize=8)
    sim.save_figure(figure, path, f"make plots, {sim.netlist_label(NETLIST)}, "
                    f"{', '.join(sweeps)}, {TRIM_VDD:g} V, 27 C")


def draw_psrr(curves, path):
    figure, axes = sim.new_figure()
    for label, (freqs, rejection, at_10k) in curves.items():
        line, = axes.semilogx(freqs, rejection, linewidth=1.2, label=f"{label}, {at_10k:.1f} dB at 10 kHz")
        axes.plot([1e4], [at_10k], marker="o", markersize=4, color=line.get_color())
    axes.set_xlim(*PSRR_SPAN_HZ)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection at code 32", fontsize=10)
    axes.legend(fontsize=8)
    sim.save_figure(figure, path, f"make plots, {sim.netlist_label(NETLIST)}, {'; '.join(curves)}")


def draw_startup(label, run, path):
    times, vref, vdd, settle = run
    shown = times <= STARTUP_SPAN_S
    settled_us = (RAMP_END_S + settle * 1e-6) * 1e6
    figure, axes = sim.new_figure()
    axes.plot(times[shown] * 1e6, vref[shown], color="C0", linewidth=1.2, label="VREF")
    axes.axvline(settled_us, color="C0", linestyle=":", linewidth=1,
                 label=f"VREF within 1 % from {settled_us:.1f} us")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VREF (V)", color="C0")
    axes.set_xlim(0, STARTUP_SPAN_S * 1e6)
    axes.set_ylim(0, 1.1 * max(vref[shown].max(), 0.6))

    # vdd sits below the top of the frame so that it stays clear of the VREF overshoot
    supply = axes.twinx()
    supply.plot(times[shown] * 1e6, vdd[shown], color="C1", linewidth=1.2, label="vdd")
    supply.set_ylabel("vdd (V)", color="C1")
    supply.set_ylim(0, 1.3 * vdd[shown].max())
    axes.set_title(f"Start-up after a 10 us supply ramp, settled {settle:.1f} us after the ramp", fontsize=10)
    lines = axes.get_lines() + supply.get_lines()
    axes.legend(lines, [line.get_label() for line in lines], fontsize=8, loc="lower right")
    sim.save_figure(figure, path, f"make plots, {sim.netlist_label(NETLIST)}, {label}, code 32")


def draw_noise(freqs, densities, source, path):
    figure, axes = sim.new_figure()
    axes.loglog(freqs, densities * 1e9, color="C0", linewidth=1.2)
    axes.grid(True, which="minor", color="0.93", linewidth=0.4)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title("Output noise density", fontsize=10)
    sim.save_figure(figure, path, f"make plots, noise bench table {source}")


# Command line

def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def plan(args):
    """Checks every input before any run: the corners, the bench points and the noise table."""
    corners = read_corners()
    names = args.corner or list(corners)
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise PlotError(f"corner {', '.join(repeated)} is given twice")
    sweep_corners = [pick(corners, name) for name in names]
    psrr = [point(corners, *entry) for entry in PSRR_POINTS] if "psrr" in args.plots else []
    startup = point(corners, *STARTUP_POINT) if "startup" in args.plots else None
    noise = None
    if "noise" in args.plots:
        if args.noise is None:
            raise PlotError("the noise plot needs --noise FILE, the noise bench's noise_density.csv, "
                            "or name the other plots alone")
        noise = read_noise(args.noise)
    return sweep_corners, psrr, startup, noise


def timed(function, *arguments):
    start = time.monotonic()
    return function(*arguments), time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py", description=__doc__, allow_abbrev=False)
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"plots to make (default all): {', '.join(PLOTS)}")
    parser.add_argument("--corner", action="append",
                        help="corner of the trim plots, repeat for more (default every corner)")
    parser.add_argument("--noise", help="the noise bench's noise_density.csv")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)} (plots: {', '.join(PLOTS)})")
    args.plots = args.plots or PLOTS

    try:
        ngspice.kit_folder()
        sweep_corners, psrr, startup, noise = plan(args)
        OUT.mkdir(parents=True, exist_ok=True)

        jobs = {}
        if {"vref_trimmed", "trim_law"} & set(args.plots):
            jobs.update({("sweep", corner.name): (run_sweep, corner) for corner in sweep_corners})
        for entry in psrr:
            jobs[("psrr", point_label(*entry))] = (run_psrr, *entry)
        if startup:
            jobs[("startup", point_label(*startup))] = (run_startup, *startup)

        print(f"{len(jobs)} ngspice runs, {WORKERS} at a time, into {relative(DATA)}/")
        results, failures = {}, []
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {key: pool.submit(timed, *job) for key, job in jobs.items()}
            for (kind, label), future in futures.items():
                try:
                    results[(kind, label)], seconds = future.result()
                    print(f"  {kind} {label}: {seconds:.0f} s")
                except (PlotError, sim.SimError, ngspice.NgspiceError) as error:
                    failures.append(f"{kind} {label}: {error}")

        sweeps = {label: value for (kind, label), value in results.items() if kind == "sweep"}
        made = []
        if "vref_trimmed" in args.plots and len(sweeps) == len(sweep_corners):
            draw_trimmed(sweeps, OUT / "vref_trimmed.png")
            made.append("vref_trimmed.png")
            for name, (code, _, _, tc) in trimmed(sweeps).items():
                print(f"  trimmed {name}: code {code} ({trim.trim_bits(code)}), box TC {tc:.2f} ppm/C")
        if "trim_law" in args.plots and len(sweeps) == len(sweep_corners):
            draw_trim_law(sweeps, OUT / "trim_law.png")
            made.append("trim_law.png")
        curves = {label: value for (kind, label), value in results.items() if kind == "psrr"}
        if psrr and len(curves) == len(psrr):
            draw_psrr(curves, OUT / "psrr.png")
            made.append("psrr.png")
            for label, (_, _, at_10k) in curves.items():
                print(f"  psrr {label}: {at_10k:.2f} dB at 10 kHz")
        if startup and ("startup", point_label(*startup)) in results:
            run = results[("startup", point_label(*startup))]
            draw_startup(point_label(*startup), run, OUT / "startup.png")
            made.append("startup.png")
            print(f"  startup {point_label(*startup)}: within 1 % {run[3]:.2f} us after the ramp")
        if noise is not None:
            draw_noise(*noise, relative(args.noise), OUT / "noise.png")
            made.append("noise.png")

        for name in made:
            print(f"{relative(OUT / name)}: {(OUT / name).stat().st_size / 1e3:.1f} kB")
        if failures:
            raise PlotError("runs failed, their plots are not made:\n  " + "\n  ".join(failures))
    except (PlotError, sim.SimError, ngspice.NgspiceError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
