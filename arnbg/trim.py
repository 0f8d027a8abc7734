"""Trim-code choice for the arnbg reference from VREF readings at one temperature."""

import argparse
import math
import operator
import re
import sys
from dataclasses import dataclass

import numpy as np

from arnbg import legs

CODE_BITS = 6
CODE_COUNT = 1 << CODE_BITS
NOMINAL_CODE = 32
T_REF_K = 300.15
T_MIN_C = -40.0
T_MAX_C = 105.0


@dataclass(frozen=True)
class Design:
    vp_v: float
    vq_v: float
    target_temps_c: tuple[float, ...]
    target_vref_v: tuple[float, ...]


# Design values from the tc sweeps at tt, codes 0, 32 and 63. vp_v is the PTAT part of VREF
# at g = 1 and 27 C, and vq_v its curvature in g there. Over -40 to 105 C the g^2 coefficient
# goes closely as T^2, so the model scales it that way. The targets are the trimmed design's
# own output, which bows by a few tenths of a mV over temperature.
DESIGN = Design(
    vp_v=0.2647,
    vq_v=-0.0034,
    target_temps_c=(-40.0, 27.0, 105.0),
    target_vref_v=(0.59990, 0.600, 0.60023),
)


@dataclass(frozen=True)
class TrimResult:
    code: int
    trim: str
    residual_mv: float
    vc_v: float
    vp_v: float


# Input checks

def check_code(code):
    if isinstance(code, bool):
        raise ValueError(f"trim code must be an integer, got {code!r}")
    try:
        code = operator.index(code)
    except TypeError:
        raise ValueError(f"trim code must be an integer, got {code!r}") from None
    if not 0 <= code < CODE_COUNT:
        raise ValueError(f"trim code {code} is outside 0 to {CODE_COUNT - 1}")
    return code


def check_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not a finite number: {value!r}")
    return number


def check_temp(temp_c):
    temp_c = check_number(temp_c, "temperature")
    if not T_MIN_C <= temp_c <= T_MAX_C:
        raise ValueError(f"temperature {temp_c:g} C is outside {T_MIN_C:g} to {T_MAX_C:g} C")
    return temp_c


# Trim network

def g2(code):
    """PTAT conductance between b and b2 in siemens at a trim code."""
    code = check_code(code)
    table = legs.LEGS

    resistance = table["r_fixed"]
    for bit in range(3):
        segment = table[f"seg{bit}"]
        switch = table[f"rsw{bit}"]
        if code >> bit & 1:
            resistance += segment * switch / (segment + switch)
        else:
            resistance += segment
    conductance = 1.0 / resistance

    for bit in range(3, CODE_BITS):
        if code >> bit & 1:
            conductance += 1.0 / (table[f"leg{bit}"] + table[f"rsw{bit}"])
    return conductance


def g(code):
    """G2 at a code relative to G2 at the nominal code."""
    return g2(code) / g2(NOMINAL_CODE)


def g_table():
    return np.array([g(code) for code in range(CODE_COUNT)])


def trim_bits(code):
    """trim[5:0] as a string, bit 5 first."""
    return format(check_code(code), f"0{CODE_BITS}b")


# Trim law

def tau(temp_c):
    return (temp_c + 273.15) / T_REF_K


def target(temp_c):
    """The design's trimmed VREF at a temperature."""
    return float(np.interp(temp_c, DESIGN.target_temps_c, DESIGN.target_vref_v))


def design_vc(temp_c):
    t = tau(temp_c)
    return target(temp_c) - DESIGN.vp_v * t - DESIGN.vq_v * t**2


def model_vref(gain, temp_c, vc_v, vp_v):
    t = tau(temp_c)
    return vc_v + vp_v * t * gain + DESIGN.vq_v * t**2 * gain**2


def fit_readings(readings, temp_c):
    """Fit Vc and, given two or more distinct codes, Vp. Returns (vc_v, vp_v)."""
    codes = np.array([code for code, _ in readings])
    vrefs = np.array([vref for _, vref in readings])
    ptat = tau(temp_c) * g_table()[codes]
    rest = vrefs - DESIGN.vq_v * ptat**2

    if len(set(codes.tolist())) == 1:
        vp_v = DESIGN.vp_v
        vc_v = float(np.mean(rest - vp_v * ptat))
    else:
        matrix = np.column_stack([np.ones_like(ptat), ptat])
        (vc_v, vp_v), *_ = np.linalg.lstsq(matrix, rest, rcond=None)

    # A falling slope would send the trim the wrong way, so the readings are rejected.
    if vp_v <= 0:
        raise ValueError(f"readings fall with code (fitted Vp {vp_v:.4f} V), check the codes")
    return float(vc_v), float(vp_v)


def choose_code(readings, temp_c=27.0):
    """Choose the trim code from (code, VREF) readings taken at temp_c."""
    temp_c = check_temp(temp_c)

    checked = []
    for reading in readings:
        try:
            code, vref = reading
        except (TypeError, ValueError):
            raise ValueError(f"a reading must be a (code, vref) pair, got {reading!r}") from None
        checked.append((check_code(code), check_number(vref, "vref")))
    if not checked:
        raise ValueError("no readings given")

    vc_v, vp_v = fit_readings(checked, temp_c)
    errors = model_vref(g_table(), temp_c, vc_v, vp_v) - target(temp_c)
    code = int(np.argmin(np.abs(errors)))

    # Refer the error to 27 C as a PTAT error
    residual_mv = float(errors[code]) * 1e3 / tau(temp_c)
    return TrimResult(code, trim_bits(code), residual_mv, vc_v, vp_v)


def check_reach(result, temp_c=27.0):
    """Refuse a result whose code still leaves the target more than one trim step away.

    Such readings lie beyond the trim range, or are not in volts. The benches keep the
    nearest code, so only the command line refuses them.
    """
    vrefs = model_vref(g_table(), temp_c, result.vc_v, result.vp_v)
    steps = np.abs(np.diff(vrefs))
    step = float(max(steps[max(result.code - 1, 0)], steps[min(result.code, CODE_COUNT - 2)]))
    error = float(vrefs[result.code]) - target(temp_c)
    if not abs(error) <= step:
        side = "above" if error > 0 else "below"
        raise ValueError(f"no code brings VREF to {target(temp_c):.4f} V from these readings, the nearest "
                         f"(code {result.code}) leaves it at {vrefs[result.code]:.4f} V, more than a trim step "
                         f"({step * 1e3:.2f} mV) {side}. Readings are in volts.")
    return result


def production_trim(read, temp_c=27.0, checks=2):
    """The production procedure: readings at codes 32 and 0, then a check at the chosen code.

    read(code) returns VREF at that code. Where the readings so far choose another code, that
    code is read and checked in turn, up to checks times. Returns the result and the readings.
    """
    readings = [(NOMINAL_CODE, read(NOMINAL_CODE)), (0, read(0))]
    result = choose_code(readings, temp_c)
    for _ in range(checks):
        readings.append((result.code, read(result.code)))
        again = choose_code(readings, temp_c)
        if again.code == result.code:
            break
        result = again
    return result, readings


# Command line

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def _parse_code(text):
    if not re.fullmatch(r"\s*[+-]?\d+\s*", text):
        raise ValueError(f"--code {text!r} is not an integer")
    return check_code(int(text))


def main(argv=None):
    parser = _Parser(
        prog="arnbg.trim",
        allow_abbrev=False,
        description="Choose the arnbg trim code from VREF readings at one temperature.",
    )
    parser.add_argument("--vref", action="append", required=True, metavar="VOLTS",
                        help="VREF reading, repeat for more readings")
    parser.add_argument("--code", action="append", metavar="CODE",
                        help="trim code of each reading in order, 0 to 63 (32 for a single reading)")
    parser.add_argument("--temp", default="27", metavar="CELSIUS",
                        help="temperature of the readings, -40 to 105 (default 27)")
    args = parser.parse_args(argv)

    try:
        vrefs = [check_number(text, "--vref") for text in args.vref]
        if args.code is None:
            if len(vrefs) != 1:
                raise ValueError(f"{len(vrefs)} --vref readings need one --code each")
            codes = [NOMINAL_CODE]
        else:
            codes = [_parse_code(text) for text in args.code]
            if len(codes) != len(vrefs):
                raise ValueError(f"{len(vrefs)} --vref but {len(codes)} --code, the counts must match")
        temp_c = check_number(args.temp, "--temp")
        result = check_reach(choose_code(zip(codes, vrefs), temp_c), temp_c)
    except ValueError as error:
        parser.error(str(error))

    print(f"code = {result.code}")
    print(f"trim = {result.trim}")
    print(f"residual_mv = {result.residual_mv:.2f}")
    print(f"vc_v = {result.vc_v:.6f}")
    print(f"vp_v = {result.vp_v:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
