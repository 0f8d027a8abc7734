#!/usr/bin/env python3
"""arnbg trim bench: production trim at 3.3 V and 27 C, then the trimmed part over temperature."""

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


def deck(header, netlist, body):
    return reference.command_deck("arnbg trim bench", header, netlist, TRIM_VDD, body)


def run(folder, name, text):
    # signoff gives the run its .spiceinit
    try:
        return reference.run_sweeps(folder, name, text)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None
    except ValueError as error:
        raise BenchError(str(error)) from None


def main():
    header, netlist, folder, vdd, _ = reference.command_environment()

    # Every code at the trim supply and temperature
    body = []
    for code in range(trim.CODE_COUNT):
        body += [reference.set_code(code, TRIM_VDD), sweep_run.commands(code, TRIM_TEMP, TRIM_TEMP, 1)]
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
    body = [reference.set_code(code, vdd), f"alter vsup dc = {vdd}",
            sweep_run.commands(code, TRIM_TEMP, TRIM_TEMP, 1), sweep_run.commands(code, *TEMPS)]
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
