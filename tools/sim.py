#!/usr/bin/env python3
"""Run the whole arnbg reference at one corner: settled VREF and supply current, or a TC sweep."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from arnbg import deck as reference, ngspice, sweep, trim  # noqa: E402
from arnbg.measure import box_tc_ppm  # noqa: E402

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
PASSIVES = ["typ", "bcs", "wcs"]
VDD_RANGE = (2.5, 3.6)
TEMP_RANGE = (-55.0, 125.0)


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


def header(args):
    return "\n".join([
        reference.corner_libs(args.corner, args.res, args.cap, args.hbt),
        ".option reltol=1e-4 method=gear",
        f".temp {args.temp}",
    ])


def deck(args, analysis):
    return f"""arnbg at {args.corner}, {args.temp:g} C, {args.vdd:g} V, code {args.trim}
{header(args)}
{reference.cells()}

{reference.harness(f"dc {args.vdd} pwl(0 0 10u {args.vdd})", reference.code_pins(args.trim))}

.control
set num_threads=1
{analysis}
.endc
.end
"""


SETTLED = """tran 20n 120u 115u
meas tran vref_avg avg v(vref) from=115u to=120u
meas tran vref_pp pp v(vref) from=115u to=120u
meas tran idd_avg avg i(vsup) from=115u to=120u
let dvbe = v(xdut.b) - v(xdut.b2)
meas tran dvbe_avg avg dvbe from=115u to=120u
let idd_ua = -idd_avg * 1e6
echo result $&vref_avg $&vref_pp $&idd_ua $&dvbe_avg"""


def run(args, name, analysis):
    folder = ROOT / "build" / "sim" / f"{args.corner}_{args.temp:g}C_{args.vdd:g}V_code{args.trim}"
    try:
        text = ngspice.run(folder, name, deck(args, analysis))
    except ngspice.NgspiceError as error:
        raise SimError(str(error)) from None
    return text, folder / f"{name}.log"


def line_values(text, key, log):
    found = [line.split()[1:] for line in text.splitlines() if line.split()[:1] == [key]]
    if len(found) != 1:
        raise SimError(f"{log}: expected one '{key}' line, found {len(found)}")
    try:
        return [float(word) for word in found[0]]
    except ValueError:
        raise SimError(f"{log}: unreadable '{key}' line") from None


def settled(args):
    text, log = run(args, "settled", SETTLED)
    values = line_values(text, "result", log)
    if len(values) != 4:
        raise SimError(f"{log}: expected four values on the result line")
    vref, ripple, idd, running = values
    if running < sweep.RUNNING_MIN_V:
        raise SimError(f"core not running: {running * 1e3:.1f} mV across G2, VREF {vref:.4f} V")
    if ripple > 1e-3:
        raise SimError(f"VREF has not settled, {ripple * 1e3:.2f} mV peak to peak at the end")
    print(f"VREF = {vref:.5f} V")
    print(f"IDD = {idd:.2f} uA")


def sweep_tc(args):
    text, log = run(args, "sweep_tc", sweep.commands(args.trim, -40, 105, 5))
    try:
        points = sweep.read(text)
    except ValueError as error:
        raise SimError(f"{log}: {error}") from None
    if len(points) != 30:
        raise SimError(f"{log}: expected 30 temperature points, got {len(points)}")
    stuck = sweep.stuck(points)
    if stuck:
        raise SimError(f"core not running at {', '.join(f'{temp:g}' for _, temp, _ in stuck)} C")

    temps = [temp for _, temp, _, _ in points]
    vrefs = [vref for _, _, vref, _ in points]
    print("temp_c  vref_v")
    for temp, vref in zip(temps, vrefs):
        print(f"{temp:6.1f}  {vref:.6f}")
    print(f"box TC = {box_tc_ppm(temps, vrefs):.2f} ppm/C")
    table = log.with_suffix(".csv")
    table.write_text("temp_c,vref_v\n" + "".join(f"{t:g},{v:.6f}\n" for t, v in zip(temps, vrefs)))
    print(f"table in {table}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sim.py", description=__doc__, allow_abbrev=False)
    parser.add_argument("--corner", default="tt", choices=PROCESSES, help="MOS process corner")
    parser.add_argument("--temp", default="27", help="temperature in C")
    parser.add_argument("--vdd", default="3.3", help="supply in V")
    parser.add_argument("--trim", default="32", help="trim code, 0 to 63")
    parser.add_argument("--res", default="typ", choices=PASSIVES, help="rppd and rhigh corner")
    parser.add_argument("--cap", default="typ", choices=PASSIVES, help="capacitor corner")
    parser.add_argument("--hbt", default="typ", choices=PASSIVES, help="npn13G2 corner")
    parser.add_argument("--sweep-tc", action="store_true", help="sweep -40 to 105 C instead")
    args = parser.parse_args(argv)

    try:
        ngspice.kit_folder()
        args.temp = number(args.temp, "temperature", *TEMP_RANGE)
        args.vdd = number(args.vdd, "supply", *VDD_RANGE)
        try:
            args.trim = trim.check_code(int(args.trim))
        except ValueError:
            raise SimError(f"trim code {args.trim!r} is not an integer from 0 to 63") from None

        print(f"arnbg at {args.corner} (res {args.res}, cap {args.cap}, hbt {args.hbt}), "
              f"{args.vdd:g} V, code {args.trim} (trim[5:0] = {trim.trim_bits(args.trim)})")
        if args.sweep_tc:
            sweep_tc(args)
        else:
            print(f"temperature {args.temp:g} C")
            settled(args)
    except (SimError, ngspice.NgspiceError) as error:
        print(f"sim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
