"""Measurements shared by the arnbg benches."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from arnbg.trim import CODE_COUNT


def _finite_array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be a one-dimensional sequence")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains nan or inf")
    return array


def _finite_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not a finite number: {value!r}")
    return number


def settle_time(t, v, final, band=0.01):
    """Time after which v stays within band*|final| of final until its end."""
    time = _finite_array(t, "time")
    wave = _finite_array(v, "waveform")
    if time.size == 0:
        raise ValueError("waveform is empty")
    if time.size != wave.size:
        raise ValueError(f"time has {time.size} samples but the waveform {wave.size}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    final = _finite_number(final, "final value")
    band = _finite_number(band, "band")
    tolerance = band * abs(final)
    if tolerance <= 0:
        raise ValueError("settling band is empty (zero final value or band)")

    outside = np.abs(wave - final) > tolerance
    if outside.all():
        raise ValueError("waveform never enters the settling band")
    if outside[-1]:
        raise ValueError("waveform is outside the settling band at its end")
    if not outside.any():
        return float(time[0])

    # Interpolate to the band edge on the side of the last sample outside
    last = int(np.flatnonzero(outside)[-1])
    edge = final + math.copysign(tolerance, wave[last] - final)
    fraction = (wave[last] - edge) / (wave[last] - wave[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def box_tc_ppm(temps, values):
    """Box temperature coefficient in ppm/C, normalized to the value at 27 C."""
    temps = _finite_array(temps, "temperatures")
    values = _finite_array(values, "values")
    if temps.size != values.size:
        raise ValueError(f"{temps.size} temperatures but {values.size} values")
    if temps.size < 3:
        raise ValueError("box TC needs at least three points")

    order = np.argsort(temps)
    temps = temps[order]
    values = values[order]
    if np.any(np.diff(temps) == 0):
        raise ValueError("a temperature is repeated")
    if not temps[0] <= 27.0 <= temps[-1]:
        raise ValueError(f"temperatures {temps[0]:g} to {temps[-1]:g} C do not span 27 C")

    v27 = float(np.interp(27.0, temps, values))
    if v27 == 0:
        raise ValueError("value at 27 C is zero")
    spread = values.max() - values.min()
    return float(spread / (abs(v27) * (temps[-1] - temps[0])) * 1e6)


@dataclass(frozen=True)
class WrData:
    names: tuple[str, ...]
    columns: np.ndarray

    def __getitem__(self, key):
        if isinstance(key, str):
            if key not in self.names:
                raise KeyError(f"no column {key!r} in {self.names}")
            # Complex vectors repeat their name on the real and imaginary columns, so such
            # a name is refused and the caller must pick the column by position.
            if self.names.count(key) > 1:
                raise KeyError(f"column name {key!r} is repeated, index it by position")
            key = self.names.index(key)
        return self.columns[key]

    def __len__(self):
        return len(self.columns)


def _numbers(words):
    try:
        return [float(word) for word in words]
    except ValueError:
        return None


def read_wrdata(path):
    """Read an ngspice wrdata file. Columns are indexed by position or header name."""
    names = ()
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            values = _numbers(words)
            if values is None:
                if rows or names or any(_numbers([word]) for word in words):
                    raise ValueError(f"{path}:{number}: not a line of numbers: {line.strip()!r}")
                names = tuple(words)
                continue
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: value is not finite: {line.strip()!r}")
            if rows and len(values) != len(rows[0]):
                raise ValueError(f"{path}:{number}: {len(values)} columns, expected {len(rows[0])}")
            rows.append(values)

    if not rows:
        raise ValueError(f"{path}: no data")
    if names and len(names) != len(rows[0]):
        raise ValueError(f"{path}: header has {len(names)} names for {len(rows[0])} columns")
    return WrData(names, np.array(rows).T)


_FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S*)")


def parse_figures(text):
    """Collect 'name = number' lines. A later line wins over an earlier one of the same name."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = _FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"line {number}: {name} has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"line {number}: {name} is not finite: {line.strip()!r}")
        figures[name] = value
    return figures


class TrimSteps(NamedTuple):
    largest_step_mv: float
    monotonic: bool


def trim_steps(codes, vrefs):
    """Largest VREF step between neighbouring codes in mV, and whether VREF rises with code."""
    codes = _finite_array(codes, "codes")
    vrefs = _finite_array(vrefs, "vrefs")
    if codes.size != vrefs.size:
        raise ValueError(f"{codes.size} codes but {vrefs.size} readings")
    if np.any(codes != np.round(codes)):
        raise ValueError("codes must be integers")

    present = codes.astype(int)
    missing = sorted(set(range(CODE_COUNT)) - set(present.tolist()))
    if missing:
        raise ValueError(f"codes missing: {missing}")
    if present.size != CODE_COUNT:
        raise ValueError(f"expected codes 0 to {CODE_COUNT - 1} once each, got {present.size} readings")

    steps = np.diff(vrefs[np.argsort(present)])
    return TrimSteps(float(np.max(np.abs(steps)) * 1e3), bool(np.all(steps > 0)))


def worst(values):
    """The (name, value) entry of largest magnitude."""
    if not values:
        raise ValueError("no values given")
    checked = {name: _finite_number(value, name) for name, value in values.items()}
    name = max(checked, key=lambda key: abs(checked[key]))
    return name, checked[name]


def run_folder(argv):
    """A post script's run folder: its argument, or else SIGNOFF_DIR. None if neither is given."""
    if argv:
        return Path(argv[0])
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    return None
