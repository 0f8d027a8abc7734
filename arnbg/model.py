"""The arnbg reference composed from its blocks' simulations at one corner."""

import argparse
import math
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from arnbg import blocks, deck, ngspice, trim
from arnbg import noise as noise_data
from arnbg.measure import box_tc_ppm

# Squarer ratios as drawn: the loop bias is 3 of the 4 ib units, and the 2IB sink is
# 3 units, each 0.19 % wider than the 4 diode units on i2b.
IB_SHARE = 0.75
SINK_SHARE = 0.75 * 8.015 / 8.0

# Q3's collector copies Q1's until the model has its own table; used only to set the
# currents of the mirror and squarer runs.
BETA_GUESS = 100.0

# Perturbations the noise and sensitivity figures use; every one is zero in the model itself
DELTAS = ("vos", "a", "b", "g2", "b2", "mb", "mv", "ib", "i2b", "iin", "sq", "k", "vref")


class ModelError(Exception):
    pass


def spline(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError(f"{name}: table is not finite")
    if np.any(np.diff(x) <= 0):
        raise ModelError(f"{name}: table does not rise monotonically")
    return CubicSpline(x, y, extrapolate=False)


def at(function, value, name):
    result = float(function(value))
    if not math.isfinite(result):
        raise ModelError(f"{name}: {value:.6g} is outside its table")
    return result


@dataclass
class Tables:
    """Block tables at one corner, each row one temperature of temps."""
    temps: np.ndarray
    ln_current: np.ndarray
    q1_v: np.ndarray
    q2_v: np.ndarray
    r_volts: np.ndarray
    r1a: np.ndarray
    r1b: np.ndarray
    r3: np.ndarray
    g2_volts: np.ndarray
    g2: np.ndarray
    offset: np.ndarray
    q3_volts: np.ndarray = None
    ic3: np.ndarray = None
    ib3: np.ndarray = None
    k_in: np.ndarray = None
    k_out: np.ndarray = None
    mirror: dict = None
    mirror_a: np.ndarray = None
    mirror_master: np.ndarray = None
    mirror_tail: np.ndarray = None
    mirror_volts: dict = None
    squarer_in: np.ndarray = None
    squarer_out: np.ndarray = None
    squarer_ib: np.ndarray = None
    squarer_i2b: np.ndarray = None


@dataclass
class Point:
    """One solution of the model at a temperature and code."""
    temp: float
    code: int
    vref: float
    va: float
    vb: float
    vb2: float
    current: float
    iin: float
    ib: float
    isq: float
    ik: float


# The core is solved as the circuit has it: the mirror puts I into node a and m_b I into
# node b, the amplifier holds VA - VB at its offset, R1A, Q1 and Q3's bases share I, and
# R1B and G2 share m_b I, the part through G2 feeding Q2. The output is
#
#     VREF = R3 (m_v I + k Isq),   Isq = 2IB + Iin^2/(8IB) + e 2IB - I2B,
#
# with IB = 3/4 of the mirror's ib copy, Iin Q3's collector current, e the squarer's
# measured error and I2B the 2IB sink's share of the mirror's i2b copy. Every term is a
# table from a block simulation at the same corner, read at the table's own temperatures.

class Model:
    def __init__(self, tables, curvature=True):
        self.t = tables
        self.curvature = curvature
        count = tables.temps.size
        self.q1 = [spline(tables.q1_v[j], tables.ln_current, "Q1 VBE") for j in range(count)]
        self.q2 = [spline(tables.ln_current, tables.q2_v[j], "Q2 VBE") for j in range(count)]
        self.r1a = [spline(tables.r_volts, tables.r1a[j], "R1A") for j in range(count)]
        self.r1b = [spline(tables.r_volts, tables.r1b[j], "R1B") for j in range(count)]
        self.r3 = [spline(tables.r3[j], tables.r_volts, "R3") for j in range(count)]
        self.g2 = {}
        if tables.ic3 is not None:
            self.ic3 = [spline(tables.q3_volts, np.log(tables.ic3[j]), "Q3 collector") for j in range(count)]
            # The base current turns negative below about 0.5 V when cold (leakage), so its
            # table is read as a current, not on a log scale.
            self.ib3 = [spline(tables.q3_volts, tables.ib3[j], "Q3 base") for j in range(count)]
            self.k = [spline(tables.k_in, tables.k_out[j], "k mirror") for j in range(count)]
            self.error = [self._squarer_error(j) for j in range(count)]
        self.ratio = {}
        for name, column in (tables.mirror or {}).items():
            self.ratio[name] = np.asarray(column)

    def index(self, temp):
        found = np.flatnonzero(np.abs(self.t.temps - temp) < 1e-6)
        if found.size != 1:
            raise ModelError(f"no block table at {temp:g} C")
        return int(found[0])

    def _g2(self, code, j):
        key = (code, j)
        if key not in self.g2:
            self.g2[key] = spline(self.t.g2_volts, self.t.g2[code, j], f"G2 at code {code}")
        return self.g2[key]

    def _squarer_error(self, j):
        """The squarer's error e against x = Iin/IB, as a share of 2IB."""
        ib = IB_SHARE * self.t.squarer_ib[j]
        sink = SINK_SHARE * self.t.squarer_i2b[j]
        iin = self.t.squarer_in
        ideal = 2 * ib + iin**2 / (8 * ib) - sink
        return spline(iin / ib, (self.t.squarer_out[j] - ideal) / (2 * ib), "squarer error")

    def mirror(self, name, j):
        if name not in self.ratio:
            return 1.0
        return float(self.ratio[name][j])

    # Core loop

    def _branch_a(self, j, va, delta):
        current = math.exp(at(self.q1[j], va, "Q1 VBE")) + at(self.r1a[j], va, "R1A")
        if self.t.ic3 is not None:
            current += at(self.ib3[j], va, "Q3 base")
        return current + delta["a"]

    def _residual(self, j, code, va, delta):
        """What G2 passes at VB - VB2 less what node b leaves for it, for a trial VA."""
        vb = va - self.t.offset[j] - delta["vos"]
        current = self._branch_a(j, va, delta)
        to_g2 = (self.mirror("b", j) + delta["mb"]) * current - at(self.r1b[j], vb, "R1B") - delta["b"]
        into_q2 = to_g2 - delta["b2"]
        if into_q2 <= 0:
            return None
        ln_q2 = math.log(into_q2)
        if not self.t.ln_current[0] <= ln_q2 <= self.t.ln_current[-1]:
            return None
        vb2 = at(self.q2[j], ln_q2, "Q2 VBE")
        g2 = at(self._g2(code, j), vb2, f"G2 at code {code}")
        return g2 * (vb - vb2) + delta["g2"] - to_g2, vb, vb2, current

    def core(self, j, code, delta):
        """(VA, VB, VB2, I) where the core loop closes."""
        low, high = self.t.q1_v[j][0], self.t.q1_v[j][-1]
        trial = np.linspace(low, high, 161)
        values = []
        for va in trial:
            try:
                found = self._residual(j, code, va, delta)
            except ModelError:
                found = None
            values.append(np.nan if found is None else found[0])
        values = np.array(values)
        signs = [i for i in range(len(trial) - 1)
                 if np.isfinite(values[i]) and np.isfinite(values[i + 1]) and values[i] * values[i + 1] < 0]
        if len(signs) != 1:
            raise ModelError(f"core at {self.t.temps[j]:g} C, code {code}: {len(signs)} solutions in the tables")
        i = signs[0]
        va = brentq(lambda v: self._residual(j, code, v, delta)[0], trial[i], trial[i + 1], xtol=1e-12)
        _, vb, vb2, current = self._residual(j, code, va, delta)
        return va, vb, vb2, current

    # Output

    def solve(self, temp, code, **changes):
        unknown = set(changes) - set(DELTAS)
        if unknown:
            raise ModelError(f"unknown perturbation {', '.join(sorted(unknown))}")
        delta = {name: 0.0 for name in DELTAS} | changes
        code = trim.check_code(code)
        j = self.index(temp)
        va, vb, vb2, current = self.core(j, code, delta)

        iin = ib = isq = ik = 0.0
        output = (self.mirror("v", j) + delta["mv"]) * current
        if self.curvature:
            iin = math.exp(at(self.ic3[j], va, "Q3 collector")) + delta["iin"]
            ib = IB_SHARE * (self.mirror("ib", j) * current + delta["ib"])
            sink = SINK_SHARE * (self.mirror("i2b", j) * current + delta["i2b"])
            error = at(self.error[j], iin / ib, "squarer error")
            isq = 2 * ib + iin**2 / (8 * ib) + error * 2 * ib - sink + delta["sq"]
            ik = at(self.k[j], isq, "k mirror") + delta["k"]
            output += ik
        vref = at(self.r3[j], output + delta["vref"], "R3")
        return Point(float(temp), code, vref, va, vb, vb2, current, iin, ib, isq, ik)

    def vref(self, temp, code):
        return self.solve(temp, code).vref

    def sweep(self, code):
        return [self.solve(temp, code) for temp in self.t.temps]

    def own_trim(self):
        """The production procedure on the model's own readings at 27 C."""
        return trim.production_trim(lambda code: self.vref(blocks.TRIM_TEMP, code), blocks.TRIM_TEMP)

    def tc_ppm(self, code):
        return box_tc_ppm(self.t.temps, [point.vref for point in self.sweep(code)])


# Noise

# The benches' output load and the top cell's filter: with R3 they set the output pole,
# which every source sees, since each reaches VREF as a current into the vref node.
LOAD_F = 2e-12

# The kit's typical MIM density and edge term, as its cornerCAP.lib and cmim_core give them;
# the noise rows hold at tt.
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_EDGE_F_PER_UM = 40e-18


def output_filter_f(netlist=None):
    """The MIM capacitance from vref to vss in the top cell's netlist."""
    path = Path(netlist) if netlist else deck.ROOT / "design" / "arnbg.spice"
    total = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("x") or words[3] != "cap_cmim":
            continue
        if words[1:3] != ["vref", "vss"]:
            raise ModelError(f"{path}: {words[0]} is a MIM capacitor off the output")
        size = dict(word.split("=", 1) for word in words[4:])
        try:
            w, l = (float(size[key].rstrip("u")) for key in ("w", "l"))
        except (KeyError, ValueError):
            raise ModelError(f"{path}: {words[0]} has no w and l in um") from None
        total += MIM_AREA_F_PER_UM2 * w * l + MIM_EDGE_F_PER_UM * 2 * (w + l)
    return total

# Sensitivity steps: a current small against the core's 4 uA, an offset against 1 mV
STEP_A = 1e-10
STEP_V = 1e-5

# Each perturbation of the model and the block noise runs that feed it. The mirror's
# master is left out: the loop holds vg, so its noise moves every output together and
# the amplifier takes it out. Every other generator of a block's run counts.
SOURCES = {
    "vos": [("amp", "vg")],
    "a": [("rnet", "r1a"), ("qarray", "q1"), ("mirror", "a")],
    "b": [("rnet", "r1b"), ("mirror", "b")],
    "g2": [("g2", "g2")],
    "b2": [("qarray", "q2")],
    "vref": [("rnet", "r3"), ("mirror", "vref")],
    "ib": [("mirror", "ib")],
    "i2b": [("mirror", "i2b")],
    "iin": [("curv", "iin")],
    "sq": [("squarer", "sq")],
    "k": [("curv", "k")],
}
MASTER = "xm.xm0_"


def sensitivities(model, code, temp):
    """dVREF/d(perturbation) by central differences."""
    gains = {}
    for name in SOURCES:
        step = STEP_V if name == "vos" else STEP_A
        high = model.solve(temp, code, **{name: step}).vref
        low = model.solve(temp, code, **{name: -step}).vref
        gains[name] = (high - low) / (2 * step)
    return gains


def block_density(path, leave_out=None, input_referred=False):
    """A block run's density from its generators, and its frequencies.

    input_referred divides by the run's gain squared, the ratio of ngspice's output
    and input spectra.
    """
    data = noise_data.read_noise(path)
    generators = noise_data.pick_generators(data)
    kept = [row for row, device in enumerate(generators.devices)
            if leave_out is None or not device.startswith(leave_out)]
    if not kept:
        raise ModelError(f"{path}: no noise generator")
    density = generators.values[kept].sum(axis=0)
    if input_referred:
        spectra = dict(zip(data.names, data.values))
        gain = spectra["onoise_spectrum"] / spectra["inoise_spectrum"]
        if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
            raise ModelError(f"{path}: no gain from the input to the output")
        density = density / gain
    return generators.frequency, density


@dataclass
class NoiseResult:
    frequency: np.ndarray
    density: np.ndarray
    by_source: dict
    gains: dict

    def band_uv(self, low, high, density=None):
        return noise_data.band_rms(self.frequency, self.density if density is None else density, low, high) * 1e6


def noise(model, runner, code, temp=blocks.TRIM_TEMP):
    """Output noise density at a temperature and code, from .noise of every block."""
    t = model.t
    j = model.index(temp)
    point = model.solve(temp, code)
    level = point.current / t.mirror_a[j]
    volts = t.mirror_volts
    mirror_volts = {"a": point.va, "b": point.vb, "vref": point.vref, "ib": volts["ib"][j],
                    "i2b": volts["i2b"][j], "tail": point.va + blocks.TAIL_ABOVE_A_V, "sense": blocks.SENSE_V}
    decks = [
        blocks.amp_noise(runner.vdd, point.va, point.vb, volts["vg"][j], volts["vcn"][j], t.mirror_tail[j] * level),
        blocks.mirror_noise(runner.vdd, t.mirror_master[j] * level, mirror_volts),
        blocks.rnet_noise(point.va, point.vb, point.vref),
        blocks.g2_noise(runner.vdd, code, point.vb, point.vb2),
        blocks.qarray_noise(point.va, point.vb2),
        blocks.squarer_noise(runner.vdd, model.mirror("ib", j) * point.current,
                             model.mirror("i2b", j) * point.current, point.iin, volts["isq"][j]),
        blocks.curv_noise(runner.vdd, volts["vg"][j], point.va, volts["iin"][j], point.isq, point.vref),
    ]
    files = {}
    for block in decks:
        files[block.name] = blocks.run_noise(runner.folder, block, runner.header, runner.init, temp)

    gains = sensitivities(model, code, temp)
    frequency = None
    by_source = {}
    for name, parts in SOURCES.items():
        total = 0.0
        for block, label in parts:
            found, density = block_density(files[block][label], leave_out=MASTER if block == "mirror" else None,
                                           input_referred=block == "amp")
            if frequency is None:
                frequency = found
            elif found.shape != frequency.shape or not np.allclose(found, frequency, rtol=1e-9):
                raise ModelError(f"noise run {block} {label}: frequencies differ from the other runs")
            total = total + density
        by_source[name] = gains[name] ** 2 * total

    pole = 1.0 / (2 * math.pi * abs(gains["vref"]) * (LOAD_F + output_filter_f()))
    shape = 1.0 / (1.0 + (frequency / pole) ** 2)
    by_source = {name: density * shape for name, density in by_source.items()}
    return NoiseResult(frequency, sum(by_source.values()), by_source, gains)


# Block runs

@dataclass
class Runner:
    """Where and how the block decks run: the folder, the models and cells, and the supply."""
    folder: Path
    header: str
    vdd: float
    init: bool = True

    def run(self, block):
        blocks.run(self.folder, block, self.header, self.init)


def characterise(runner):
    """Run every block at the corner and return the model built from their tables."""
    folder = runner.folder
    for block in (blocks.qarray_deck(), blocks.rnet_deck(), blocks.g2_deck(runner.vdd),
                  blocks.offset_deck(runner.vdd)):
        runner.run(block)

    temps, ln_current, q1_v, q2_v = blocks.qarray_tables(folder)
    _, r_volts, r1a, r1b, r3 = blocks.rnet_tables(folder)
    _, g2_volts, g2 = blocks.g2_tables(folder)
    offset_temps, offset, running = blocks.offset_table(folder)
    if not np.allclose(offset_temps, temps):
        raise ModelError("offset bench temperatures differ from the other tables")
    if np.any(running < 0.020):
        raise ModelError("core not running in the offset bench at "
                         + ", ".join(f"{t:g}" for t in temps[running < 0.020]) + " C")
    tables = Tables(temps, ln_current, q1_v, q2_v, r_volts, r1a, r1b, r3, g2_volts, g2, offset)

    # First pass: the core at code 32 with unit mirror ratios sets the other blocks' currents
    first = Model(tables, curvature=False)
    points = [first.solve(temp, trim.NOMINAL_CODE) for temp in temps]
    current = np.array([p.current for p in points])
    va = np.array([p.va for p in points])
    vb = np.array([p.vb for p in points])
    q1 = np.array([math.exp(at(first.q1[j], p.va, "Q1 VBE")) for j, p in enumerate(points)])
    iin = q1 * BETA_GUESS / (BETA_GUESS + 1)

    runner.run(blocks.mirror_deck(runner.vdd, temps, current, va, vb, iin))
    _, mirror = blocks.mirror_table(folder)
    out_a = mirror["i(vma)"]
    if np.any(out_a <= 0):
        raise ModelError("mirror run: no current into node a")
    tables.mirror = {"b": mirror["i(vmb)"] / out_a, "v": mirror["i(vmv)"] / out_a,
                     "ib": mirror["i(vmib)"] / out_a, "i2b": mirror["i(vmi2b)"] / out_a}
    tables.mirror_a = out_a
    tables.mirror_master = current
    tables.mirror_tail = mirror["i(vmt)"]
    tables.mirror_volts = {"vg": mirror["v(vg)"], "vcn": mirror["v(vcn)"], "iin": mirror["v(iinx)"],
                           "ib": mirror["v(ibx)"], "i2b": mirror["v(i2bx)"], "isq": mirror["v(isq)"]}

    runner.run(blocks.curv_deck(runner.vdd, temps, mirror["v(vg)"], mirror["v(iinx)"]))
    _, tables.q3_volts, tables.ic3, tables.ib3, tables.k_in, tables.k_out = blocks.curv_tables(folder)
    if np.any(tables.ic3 <= 0):
        raise ModelError("curvature block run: Q3's collector current is not positive")

    # Squarer fed the mirror's ib and i2b currents at the core's level, Iin up to 4IB
    scale = current / out_a
    squarer_ib = mirror["i(vmib)"] * scale
    squarer_i2b = mirror["i(vmi2b)"] * scale
    iin_max = 4 * IB_SHARE * float(np.max(squarer_ib))
    steps = 100
    runner.run(blocks.squarer_deck(runner.vdd, temps, squarer_ib, squarer_i2b, iin_max, iin_max / steps))
    _, squarer = blocks.squarer_table(folder, steps + 1)
    tables.squarer_in = blocks.points(0.0, iin_max, iin_max / steps)
    tables.squarer_out = squarer["i(vmeas)"]
    tables.squarer_ib = squarer_ib
    tables.squarer_i2b = squarer_i2b
    return Model(tables)


# Parameters, as the model uses them, for the printout

def parameters(model, code):
    t = model.t
    j27 = model.index(blocks.TRIM_TEMP)
    hot, cold = model.index(105.0), model.index(-40.0)

    def resistance(table, volts):
        return np.array([volts / float(CubicSpline(t.r_volts, table[j])(volts)) for j in range(t.temps.size)])

    def tc(values):
        """First- and second-order coefficients about 27 C, in ppm/C and ppm/C2."""
        fit = np.polyfit(t.temps - 27.0, values / values[j27] - 1, 2)
        return fit[1] * 1e6, fit[0] * 1e6

    r1a = resistance(t.r1a, 0.6)
    r1b = resistance(t.r1b, 0.6)
    r3 = resistance(t.r3, 0.6)
    point = model.solve(blocks.TRIM_TEMP, code)
    near = int(np.argmin(np.abs(t.g2_volts - point.vb2)))
    rows = [
        ("R1A at 27 C", f"{r1a[j27] / 1e3:.2f} kohm", "TC1 {:.0f} ppm/C, TC2 {:.2f} ppm/C2".format(*tc(r1a))),
        ("R1B / R1A", f"{r1b[j27] / r1a[j27]:.5f}", ""),
        ("R3 / R1A", f"{r3[j27] / r1a[j27]:.5f}", ""),
        (f"G2 at code {code}", f"{t.g2[code, j27, near] * 1e6:.3f} uS", f"at VB2 {t.g2_volts[near]:.2f} V"),
        ("amplifier offset VA - VB", f"{t.offset[j27] * 1e3:+.3f} mV",
         f"{t.offset[cold] * 1e3:+.3f} mV at -40 C, {t.offset[hot] * 1e3:+.3f} mV at 105 C"),
        ("mirror b / a", f"{model.mirror('b', j27):.5f}", ""),
        ("mirror vref / a", f"{model.mirror('v', j27):.5f}", ""),
        ("mirror ib / a, i2b / a", f"{model.mirror('ib', j27):.5f}, {model.mirror('i2b', j27):.5f}", ""),
        ("core current I", f"{point.current * 1e6:.4f} uA", f"VA {point.va:.4f} V, VB2 {point.vb2:.4f} V"),
        ("Iin / IB", f"{point.iin / point.ib:.3f}", f"IB {point.ib * 1e9:.1f} nA"),
        ("k Isq", f"{point.ik * 1e9:.2f} nA", f"k = {point.ik / point.isq:.4f}, Isq {point.isq * 1e9:.1f} nA"),
    ]
    return rows


# Command line

def header(process, res, cap, hbt, netlist):
    cells, options = deck.netlist_cells(netlist)
    return "\n".join([deck.corner_libs(process, res, cap, hbt), f".option {options}", cells])


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def out_folder(path):
    """Make the --out folder, or say in one line why it cannot be written."""
    try:
        path.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise ModelError(f"cannot make --out {path}: {error.strerror}") from None
    if not os.access(path, os.W_OK):
        raise ModelError(f"cannot write to --out {path}")
    return path


def main(argv=None):
    parser = _Parser(prog="arnbg.model", allow_abbrev=False,
                     description="TC and noise of the arnbg reference from block simulations at one corner.")
    parser.add_argument("--corner", default="tt", help=f"MOS corner ({', '.join(deck.PROCESSES)}) with the "
                        "passives the sign-off pairs with it, or a sign-off corner such as slow_cold")
    parser.add_argument("--res", help=f"rppd and rhigh corner, one of {', '.join(deck.PASSIVES)}, "
                        "in place of the corner's")
    parser.add_argument("--cap", help="capacitor corner, in place of the corner's")
    parser.add_argument("--hbt", help="npn13G2 corner, in place of the corner's")
    parser.add_argument("--vdd", help="supply in V, 3.0 to 3.6 (default: the sign-off corner's, or 3.3)")
    parser.add_argument("--temp", help="temperature of the noise figures in C, -40 to 105 in 5 C steps, "
                        "or 27 (default: the sign-off corner's, or 27)")
    parser.add_argument("--netlist", default="schematic", help="schematic, or extracted for the drawn "
                        "cells' netlists from make layout")
    parser.add_argument("--out", default=None, help="folder for the block runs (default: a temporary one)")
    args = parser.parse_args(argv)

    try:
        corner, source = deck.pick_corner(args.corner, args.res, args.cap, args.hbt)
    except ValueError as error:
        parser.error(str(error))
    vdd_text = args.vdd if args.vdd is not None else f"{3.3 if corner.vdd is None else corner.vdd:g}"
    temp_text = args.temp if args.temp is not None else f"{blocks.TRIM_TEMP if corner.temp is None else corner.temp:g}"
    try:
        vdd = float(vdd_text)
    except ValueError:
        parser.error(f"--vdd {vdd_text!r} is not a number")
    if not 3.0 <= vdd <= 3.6:
        parser.error(f"--vdd {vdd:g} is outside 3.0 to 3.6 V")
    if args.netlist not in deck.NETLISTS:
        parser.error(f"unknown netlist {args.netlist!r}, expected schematic or extracted")
    try:
        temp = float(temp_text)
    except ValueError:
        parser.error(f"--temp {temp_text!r} is not a number")
    if not any(abs(temp - t) < 1e-9 for t in list(blocks.temperatures()) + [blocks.TRIM_TEMP]):
        parser.error(f"--temp {temp:g} is not one of the tables' temperatures, -40 to 105 C in 5 C steps, or 27")

    try:
        with tempfile.TemporaryDirectory(prefix="arnbg-model-") as scratch:
            folder = out_folder(Path(args.out)) if args.out else Path(scratch)
            runner = Runner(folder, header(corner.process, corner.res, corner.cap, corner.hbt, args.netlist), vdd)
            model = characterise(runner)
            netlist = "extracted core cells" if args.netlist == "extracted" else "schematic"
            report(model, runner, temp, f"{deck.corner_label(corner)}, {vdd:g} V, {netlist}", source)
    except (ModelError, blocks.BlockError, ngspice.NgspiceError, ValueError) as error:
        print(f"arnbg.model: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"arnbg.model: {where}{error.strerror or error}", file=sys.stderr)
        return 1
    return 0


NOISE_NAMES = {
    "vos": "amplifier, input-referred", "a": "node a: R1A, Q1, mirror a", "b": "node b: R1B, mirror b",
    "g2": "G2 legs and switches", "b2": "Q2", "vref": "R3, mirror vref", "ib": "mirror ib", "i2b": "mirror i2b",
    "iin": "Q3 and its cascode", "sq": "squarer", "k": "k mirror",
}


def noise_lines(result):
    lines = [f"  {'source':30s} {'gain':>12s} {'0.1-10 Hz':>10s} {'10 Hz-100 kHz':>14s}"]
    order = sorted(result.by_source, key=lambda name: -result.band_uv(10, 1e5, result.by_source[name]))
    for name in order:
        density = result.by_source[name]
        unit = "V/V" if name == "vos" else "V/uA"
        gain = result.gains[name] * (1 if name == "vos" else 1e-6)
        lines.append(f"  {NOISE_NAMES[name]:30s} {gain:8.3f} {unit:4s} {result.band_uv(0.1, 10, density):8.2f} uV "
                     f"{result.band_uv(10, 1e5, density):10.2f} uV")
    return lines


def report(model, runner, temp, where, source=None):
    result, readings = model.own_trim()
    code = result.code
    sweep = model.sweep(code)
    noise_result = noise(model, runner, code, temp)
    print(f"arnbg model at {where}")
    if source:
        print(source)
    print(f"trim at 27 C from codes {', '.join(str(c) for c, _ in readings)}: code {code} ({result.trim})")
    print()
    for name, value, note in parameters(model, code):
        print(f"  {name:28s} {value:>18s}  {note}")
    print()
    print("temp_c  vref_v")
    for point in sweep:
        print(f"{point.temp:6.1f}  {point.vref:.6f}")
    print()
    print(f"output noise at {temp:g} C and the model's code, by source")
    print("\n".join(noise_lines(noise_result)))
    print()
    print(f"tc_ppm = {box_tc_ppm(model.t.temps, [p.vref for p in sweep]):.3f}")
    print(f"noise_lf_uv = {noise_result.band_uv(0.1, 10):.3f}")
    print(f"noise_hf_uv = {noise_result.band_uv(10, 1e5):.3f}")


if __name__ == "__main__":
    sys.exit(main())
