#!/usr/bin/env python3
"""Run the whole arnbg reference at one corner: settled VREF and supply current, or every code over temperature."""

import argparse
import csv
import io
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from arnbg import deck as reference, ngspice, sweep, trim  # noqa: E402
from arnbg.measure import box_tc_ppm  # noqa: E402
from arnbg.vgs import read_raw_last  # noqa: E402

NETLISTS = list(reference.NETLISTS)
VDD_RANGE = (2.5, 3.6)
TEMP_RANGE = (-55.0, 125.0)
DEFAULT_VDD = 3.3
DEFAULT_TEMP = 27.0

TRIM_TEMP = 27.0
SWEEP_TEMPS = (-40, 105, 5)
CSV_HEADER = ["code", "temp_c", "vref_v"]
FIGURE_SIZE_IN = (6.4, 4.0)
FIGURE_DPI = 100


class SimError(Exception):
    pass


def number(text, name, low, high):
    try:
        value = float(text)
    except ValueError:
        raise SimError(f"{name} {text!r} is not a number") from None
    if not low <= value <= high:
        raise SimError(f"{name} {value:g} is outside {low:g} to {high:g}")
    return value


# Netlists

def drawn_cells(config=reference.CONFIG):
    try:
        return reference.drawn_cells(config)
    except ValueError as error:
        raise SimError(str(error)) from None


def cells(netlist):
    try:
        return reference.netlist_cells(netlist)[0]
    except (FileNotFoundError, ValueError) as error:
        raise SimError(str(error)) from None


def options(netlist):
    return reference.EXTRACTED_OPTIONS if netlist == "extracted" else reference.OPTIONS


def header(process, res, cap, hbt, temp, netlist):
    """The corner sections, options, temperature and every cell of the reference."""
    return "\n".join([
        reference.corner_libs(process, res, cap, hbt),
        f".option {options(netlist)}",
        f".temp {temp:g}",
        cells(netlist),
    ])


def netlist_label(netlist):
    return "extracted core cells" if netlist == "extracted" else "schematic"


def run_name(args):
    return f"{args.corner}_res-{args.res}_cap-{args.cap}_hbt-{args.hbt}_{args.vdd:g}V_{args.netlist}"


def output_folder(folder):
    """Make a run folder, or stop with one line where it cannot be written."""
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise SimError(f"cannot make the run folder {folder}: {error.strerror}") from None
    if not os.access(folder, os.W_OK):
        raise SimError(f"cannot write to the run folder {folder}")
    return folder


def run_deck(folder, name, text):
    try:
        output = ngspice.run(folder, name, text)
    except ngspice.NgspiceError as error:
        raise SimError(str(error)) from None
    return output, Path(folder) / f"{name}.log"


# Settled operating point at one code

# At 120 us VREF still creeps by about 0.1 mV (tt and ss, 27 C, code 32), so the figures
# come from an operating point that starts from every node's state at the transient's end.
SETTLED_TOLERANCE_V = 1e-3
RIPPLE_MAX_V = 1e-3

SETTLED = """tran 20n 120u 115u
set filetype=ascii
write settled.raw
meas tran vref_avg avg v(vref) from=115u to=120u
meas tran vref_pp pp v(vref) from=115u to=120u
meas tran idd_avg avg i(vsup) from=115u to=120u
let dvbe = v(xdut.b) - v(xdut.b2)
meas tran dvbe_avg avg dvbe from=115u to=120u
let idd_ua = -idd_avg * 1e6
echo result $&vref_avg $&vref_pp $&idd_ua $&dvbe_avg"""


def settled_deck(args):
    supply = f"dc {args.vdd} pwl(0 0 10u {args.vdd})"
    return f"""arnbg at {args.corner}, {args.temp:g} C, {args.vdd:g} V, code {args.trim}
{header(args.process, args.res, args.cap, args.hbt, args.temp, args.netlist)}

{reference.harness(supply, reference.code_pins(args.trim))}

.control
set num_threads=1
{SETTLED}
.endc
.end
"""


def final_nodes(path):
    """Every circuit node's voltage at the last point of a raw file; device-internal nodes are left out."""
    try:
        vectors = read_raw_last(path)
    except (OSError, ValueError, KeyError) as error:
        raise SimError(f"cannot read the run's end state: {error}") from None
    nodes = {name[2:-1]: value for name, value in vectors.items()
             if name.startswith("v(") and name.endswith(")") and "#" not in name}
    if "vref" not in nodes:
        raise SimError(f"{path}: no vref node")
    return nodes


def operating_deck(args, nodes):
    """The operating point at the run's settings, every node set to where the transient ended."""
    nodeset = "\n".join(f".nodeset v({node})={volts:.9g}" for node, volts in sorted(nodes.items()))
    return f"""arnbg at {args.corner}, {args.temp:g} C, {args.vdd:g} V, code {args.trim}, from the transient's end
{header(args.process, args.res, args.cap, args.hbt, args.temp, args.netlist)}

{reference.harness(f"dc {args.vdd}", reference.code_pins(args.trim), nodeset)}

.control
set num_threads=1
op
let vref_op = v(vref)
let idd_ua = -i(vsup) * 1e6
let dvbe = v(xdut.b) - v(xdut.b2)
echo result $&vref_op $&idd_ua $&dvbe
.endc
.end
"""


def line_values(text, key, log):
    found = [line.split()[1:] for line in text.splitlines() if line.split()[:1] == [key]]
    if len(found) != 1:
        raise SimError(f"{log}: expected one '{key}' line, found {len(found)}")
    try:
        return [float(word) for word in found[0]]
    except ValueError:
        raise SimError(f"{log}: unreadable '{key}' line") from None


def settled(args):
    folder = output_folder(ROOT / "build" / "sim" / f"{run_name(args)}_{args.temp:g}C_code{args.trim}")
    text, log = run_deck(folder, "settled", settled_deck(args))
    values = line_values(text, "result", log)
    if len(values) != 4:
        raise SimError(f"{log}: expected four values on the result line")
    vref, ripple, idd, running = values
    if running < sweep.RUNNING_MIN_V:
        raise SimError(f"core not running: {running * 1e3:.1f} mV across G2, VREF {vref:.4f} V")
    if ripple > RIPPLE_MAX_V:
        raise SimError(f"VREF has not settled, {ripple * 1e3:.2f} mV peak to peak at the end")

    nodes = final_nodes(folder / "settled.raw")
    text, log = run_deck(folder, "settled_op", operating_deck(args, nodes))
    values = line_values(text, "result", log)
    if len(values) != 3:
        raise SimError(f"{log}: expected three values on the result line")
    vref, idd, running = values
    if running < sweep.RUNNING_MIN_V:
        raise SimError(f"{log}: core not running at the operating point, {running * 1e3:.1f} mV across G2")
    drift = vref - nodes["vref"]
    if abs(drift) > SETTLED_TOLERANCE_V:
        raise SimError(f"{log}: VREF has not settled, the operating point is {drift * 1e3:+.2f} mV from "
                       f"the transient's end, more than {SETTLED_TOLERANCE_V * 1e3:g} mV")
    print(f"VREF = {vref:.5f} V")
    print(f"IDD = {idd:.2f} uA")
    print(f"operating point from the state at 120 us, {drift * 1e3:+.3f} mV from the transient's end")


# Every code over temperature

def temp_legs():
    """The grid below 27 C, falling, and the grid above it, rising."""
    start, stop, step = SWEEP_TEMPS
    grid = [float(temp) for temp in range(start, stop + 1, step)]
    return [temp for temp in grid[::-1] if temp < TRIM_TEMP], [temp for temp in grid if temp > TRIM_TEMP]


def sweep_temps():
    below, above = temp_legs()
    return [TRIM_TEMP] + below + above


def code_sweeps(code):
    # One sweep from -40 to 105 C lost the core at 0 C at code 8 (tt, schematic), and the next
    # code's operating point started from that wrong state. Each sweep therefore leaves
    # from the working point at 27 C, down to -40 C and up to 105 C.
    step = SWEEP_TEMPS[2]
    below, above = temp_legs()
    return "\n".join([
        sweep.commands(code, f"{TRIM_TEMP:g}", f"{TRIM_TEMP:g}", 1),
        sweep.commands(code, f"{below[0]:g}", f"{below[-1]:g}", -step),
        sweep.commands(code, f"{above[0]:g}", f"{above[-1]:g}", step),
    ])


def sweep_deck(process, res, cap, hbt, vdd, netlist):
    """One run: for every code, a point at 27 C and the sweeps from there to -40 and 105 C."""
    body = []
    for code in range(trim.CODE_COUNT):
        body += [reference.set_code(code, vdd), code_sweeps(code)]
    return f"""arnbg, every trim code over temperature, {process}, {vdd:g} V, {netlist}
{header(process, res, cap, hbt, TRIM_TEMP, netlist)}

{reference.harness(f"dc {vdd}", reference.pin_sources(), reference.command_nodeset(vdd))}

.control
set num_threads=1
set numdgt=10
save vref xdut.b xdut.b2
{chr(10).join(body)}
.endc
.end
"""


def sweep_points(text, log):
    """(code, temp_c, vref_v) of every code at every temperature, from a run's echo lines."""
    try:
        points = sweep.read(text)
    except ValueError as error:
        raise SimError(f"{log}: {error}") from None

    stuck = sweep.stuck(points)
    if stuck:
        shown = ", ".join(f"code {code} at {temp:g} C" for code, temp, _ in stuck[:5])
        more = f" and {len(stuck) - 5} more points" if len(stuck) > 5 else ""
        raise SimError(f"{log}: core not running ({shown}{more})")

    # ngspice steps the sweep by adding, so its temperatures are compared to the millikelvin
    points = [(code, round(temp, 3), vref, running) for code, temp, vref, running in points]
    temps = sweep_temps()
    expected = [(code, temp) for code in range(trim.CODE_COUNT) for temp in temps]
    found = [(code, temp) for code, temp, _, _ in points]
    if found != expected:
        raise SimError(f"{log}: expected codes 0 to {trim.CODE_COUNT - 1} at {len(temps)} temperatures "
                       f"each, got {len(points)} points that do not match")
    return sorted((code, temp, vref) for code, temp, vref, _ in points)


def write_csv(path, points):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_HEADER)
        for code, temp, vref in sorted(points):
            writer.writerow([code, f"{temp:g}", f"{vref:.7f}"])


def by_code(points, source="sweep"):
    """{code: (temps, vrefs)} sorted by temperature, checking that every code has the same temperatures."""
    table = {}
    for code, temp, vref in points:
        table.setdefault(code, {})
        if temp in table[code]:
            raise SimError(f"{source}: code {code} has {temp:g} C twice")
        table[code][temp] = vref
    missing = sorted(set(range(trim.CODE_COUNT)) - set(table))
    if missing:
        raise SimError(f"{source}: codes missing: {missing}")
    temps = sorted(table[0])
    if TRIM_TEMP not in temps or len(temps) < 3:
        raise SimError(f"{source}: needs {TRIM_TEMP:g} C and at least three temperatures a code")
    for code, readings in table.items():
        if sorted(readings) != temps:
            raise SimError(f"{source}: code {code} is not at the temperatures of code 0")
    return {code: (temps, [table[code][temp] for temp in temps]) for code, _ in sorted(table.items())}


def summary(points):
    """{code: (VREF at 27 C, box TC in ppm/C)}."""
    return {code: (vrefs[temps.index(TRIM_TEMP)], box_tc_ppm(temps, vrefs))
            for code, (temps, vrefs) in by_code(points).items()}


def production_code(points):
    """The code that the production trim takes from the 27 C readings, and its (VREF, box TC)."""
    table = summary(points)
    try:
        result, _ = trim.production_trim(lambda code: table[code][0], TRIM_TEMP)
    except ValueError as error:
        raise SimError(f"production trim: {error}") from None
    return result.code, table[result.code]


# Figures

def new_figure():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE_IN, dpi=FIGURE_DPI)
    axes.grid(True, which="major", color="0.85", linewidth=0.6)
    return figure, axes


def save_figure(figure, path, run):
    """Write the figure with the line naming its run at the bottom."""
    from matplotlib import pyplot
    from PIL import Image

    figure.text(0.01, 0.01, run, fontsize=7, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=FIGURE_DPI)
    pyplot.close(figure)

    # A palette of 256 colours keeps the antialiased lines and a third of the size
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(path, optimize=True)


def draw_sweep(points, path, run):
    import matplotlib

    table = by_code(points)
    tcs = summary(points)
    figure, axes = new_figure()
    colours = matplotlib.colormaps["viridis"]
    for code, (temps, vrefs) in table.items():
        axes.plot(temps, vrefs, color=colours(code / (trim.CODE_COUNT - 1)), linewidth=0.7)
    low = min(tc for _, tc in tcs.values())
    high = max(tc for _, tc in tcs.values())
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (V)")
    axes.set_title(f"VREF of every trim code 0 to 63, box TC {low:.1f} to {high:.1f} ppm/C", fontsize=10)
    mappable = matplotlib.cm.ScalarMappable(cmap=colours, norm=matplotlib.colors.Normalize(0, trim.CODE_COUNT - 1))
    figure.colorbar(mappable, ax=axes, label="trim code", pad=0.02)
    save_figure(figure, path, run)


def sweep_tc(args):
    folder = output_folder(ROOT / "build" / "sweep-tc" / run_name(args))
    text = sweep_deck(args.process, args.res, args.cap, args.hbt, args.vdd, args.netlist)
    output, log = run_deck(folder, "sweep_tc", text)
    points = sweep_points(output, log)

    table = folder / "sweep_tc.csv"
    write_csv(table, points)
    picture = folder / "sweep_tc.png"
    draw_sweep(points, picture, f"make sweep-tc, {netlist_label(args.netlist)}, {args.label}, {args.vdd:g} V")

    print("code  vref_27c_v  box_tc_ppm")
    for code, (vref, tc) in summary(points).items():
        print(f"{code:4d}  {vref:10.6f}  {tc:10.2f}")
    code, (vref, tc) = production_code(points)
    print(f"production trim from codes 32 and 0: code {code}, VREF {vref:.6f} V at 27 C, box TC {tc:.2f} ppm/C")
    print(f"table in {table.relative_to(ROOT)}")
    print(f"plot in {picture.relative_to(ROOT)}")


def main(argv=None):
    try:
        corners = reference.corner_names()
    except ValueError as error:
        print(f"sim: {error}", file=sys.stderr)
        return 1

    parser = argparse.ArgumentParser(prog="sim.py", description=__doc__, allow_abbrev=False)
    parser.add_argument("--corner", default="tt", choices=corners,
                        help="MOS corner, with the passives the sign-off pairs with it, or a sign-off corner")
    parser.add_argument("--temp", help="temperature in C (default: the sign-off corner's, or 27)")
    parser.add_argument("--vdd", help="supply in V (default: the sign-off corner's, or 3.3)")
    parser.add_argument("--trim", help="trim code, 0 to 63 (default 32); the TC sweep runs every code")
    parser.add_argument("--res", choices=reference.PASSIVES, help="rppd and rhigh corner, in place of the corner's")
    parser.add_argument("--cap", choices=reference.PASSIVES, help="capacitor corner, in place of the corner's")
    parser.add_argument("--hbt", choices=reference.PASSIVES, help="npn13G2 corner, in place of the corner's")
    parser.add_argument("--netlist", default="schematic", choices=NETLISTS,
                        help="drawn cells from their schematics or from build/extracted")
    parser.add_argument("--sweep-tc", action="store_true", help="every code from -40 to 105 C instead")
    args = parser.parse_args(argv)

    try:
        ngspice.kit_folder()
        try:
            corner, source = reference.pick_corner(args.corner, args.res, args.cap, args.hbt)
        except ValueError as error:
            raise SimError(str(error)) from None
        args.process, args.res, args.cap, args.hbt = corner.process, corner.res, corner.cap, corner.hbt
        args.label = reference.corner_label(corner)
        temp = DEFAULT_TEMP if corner.temp is None else corner.temp
        vdd = DEFAULT_VDD if corner.vdd is None else corner.vdd
        args.temp = number(temp if args.temp is None else args.temp, "temperature", *TEMP_RANGE)
        args.vdd = number(vdd if args.vdd is None else args.vdd, "supply", *VDD_RANGE)
        if args.sweep_tc:
            if args.trim is not None:
                raise SimError("--sweep-tc runs every trim code, leave out --trim")
            print(f"arnbg at {args.label}, {args.vdd:g} V, {netlist_label(args.netlist)}, codes 0 to 63")
            print(source)
            sweep_tc(args)
        else:
            try:
                args.trim = trim.check_code(int(args.trim or trim.NOMINAL_CODE))
            except ValueError:
                raise SimError(f"trim code {args.trim!r} is not an integer from 0 to 63") from None
            print(f"arnbg at {args.label}, {args.vdd:g} V, {netlist_label(args.netlist)}, "
                  f"code {args.trim} (trim[5:0] = {trim.trim_bits(args.trim)})")
            print(source)
            print(f"temperature {args.temp:g} C")
            settled(args)
    except (SimError, ngspice.NgspiceError) as error:
        print(f"sim: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"sim: {where}{error.strerror or error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
