#!/usr/bin/env python3
"""arnbg trim bench: production trim at 3.3 V and 27 C, then the trimmed part over temperature."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from arnbg import deck as reference, ngspice  # noqa: E402
from arnbg import sweep as sweep_run  # noqa: E402
from arnbg import trim  # noqa: E402
from arnbg.measure import box_tc_ppm, trim_steps  # noqa: E402

TRIM_VDD = 3.3
TRIM_TEMP = 27.0
TEMPS = (-40, 105, 5)


class BenchError(Exception):
    pass


def environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set, run this bench through signoff") from None


# In one mismatch sample of 30 a nodeset on a and b alone let a code's sweep
# leave the working solution, so vg and o1 start near their working values too.
NODESET = f"{reference.NODESET} v(xdut.vg)={TRIM_VDD - 1.3:.2f} v(xdut.o1)=1.1"


def deck(header, netlist, body):
    pins = "\n".join(f"vpin{bit} pin{bit} 0 dc 0\nrpin{bit} pin{bit} trim{bit} 1k" for bit in range(6))
    return f"""arnbg trim bench
.include {header}
.include {netlist}
.include {ROOT / 'design' / 'arnbg.spice'}

{reference.harness(f"dc {TRIM_VDD}", pins, NODESET)}

.control
set num_threads=1
set numdgt=10
save vref xdut.b xdut.b2
{body}
.endc
.end
"""


def set_code(code, high):
    return "\n".join(f"alter vpin{bit} dc = {high if code >> bit & 1 else 0}" for bit in range(6))


def sweep(code, temps):
    return sweep_run.commands(code, *temps)


def read_points(name, text):
    """(code, temp, vref, running) from the echo lines of one run, in order."""
    try:
        return sweep_run.read(text)
    except ValueError as error:
        raise BenchError(f"{name}.log: {error}") from None


def run(folder, name, text):
    # signoff gives the run its .spiceinit
    try:
        stdout = ngspice.run(folder, name, text, init=False)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None

    points = read_points(name, stdout)
    stuck = sweep_run.stuck(points)
    if stuck:
        code, temp, running = stuck[0]
        raise BenchError(f"{name}: core not running at code {code}, {temp:g} C "
                         f"({running * 1e3:.1f} mV across G2)")
    return [(code, temp, vref) for code, temp, vref, _ in points]


def main():
    header, netlist, folder, vdd = environment()

    # Every code at the trim supply and temperature
    body = []
    for code in range(trim.CODE_COUNT):
        body += [set_code(code, TRIM_VDD), sweep(code, (TRIM_TEMP, TRIM_TEMP, 1))]
    points = run(folder, "codes", deck(header, netlist, "\n".join(body)))
    table = {code: vref for code, _, vref in points}
    if sorted(table) != list(range(trim.CODE_COUNT)) or len(points) != trim.CODE_COUNT:
        raise BenchError(f"codes run: expected one reading of each code, got {len(points)}")

    steps = trim_steps(list(table), list(table.values()))
    if not steps.monotonic:
        raise BenchError("VREF does not rise with the code at every step")
    nominal = table[trim.NOMINAL_CODE]

    # Production trim from codes 32 and 0, then the check at the chosen code. Where the
    # three readings choose another code, that code is taken and checked in turn.
    first = trim.choose_code([(trim.NOMINAL_CODE, nominal), (0, table[0])], TRIM_TEMP)
    miss = max(abs(trim.model_vref(trim.g(c), TRIM_TEMP, first.vc_v, first.vp_v) - v)
               for c, v in table.items())
    print(f"trim: the law fitted to codes 32 and 0 misses the 64-code table by at most {miss * 1e3:.3f} mV")
    result, readings = trim.production_trim(table.__getitem__, TRIM_TEMP)
    code = result.code
    print(f"trim: code {code} ({result.trim}) from {len(readings)} readings, "
          f"check {table[code]:.6f} V at {TRIM_VDD} V")

    # The trimmed part at this row's supply over temperature
    body = [set_code(code, vdd), f"alter vsup dc = {vdd}",
            sweep(code, (TRIM_TEMP, TRIM_TEMP, 1)), sweep(code, TEMPS)]
    points = run(folder, "trimmed", deck(header, netlist, "\n".join(body)))
    start, stop, step = TEMPS
    if len(points) != (stop - start) // step + 2:
        raise BenchError(f"trimmed run: expected {(stop - start) // step + 2} points, got {len(points)}")
    temps = [temp for _, temp, _ in points]
    vrefs = [vref for _, _, vref in points]
    at_trim = [vref for _, temp, vref in points if abs(temp - TRIM_TEMP) < 1e-6]
    if len(at_trim) != 1:
        raise BenchError("trimmed run has no point at 27 C")

    print(f"code = {code}")
    print(f"vref_err_pct = {(at_trim[0] / 0.600 - 1) * 100:.4f}")
    print(f"tc_ppm = {box_tc_ppm(temps, vrefs):.3f}")
    print(f"range_down_pct = {(1 - table[0] / nominal) * 100:.3f}")
    print(f"range_up_pct = {(table[trim.CODE_COUNT - 1] / nominal - 1) * 100:.3f}")
    print(f"step_max_mv = {steps.largest_step_mv:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
