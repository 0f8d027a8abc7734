"""Output noise of a .noise run, summed from its noise generators."""

import math
import sys
from bisect import bisect_left
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arnbg.measure import run_folder

SCALE = "frequency"
SPECTRA = ("inoise_spectrum", "onoise_spectrum")
OUTPUT = "onoise_"
SQUARED_TYPES = ("voltage^2-density", "current^2-density")

BLOCKS = ["xdut.xa", "xdut.xm", "xdut.xr", "xdut.xq", "xdut.xsq", "xdut.xc", "xdut.xs", "xdut.xsw"]
BANDS = {"lf": (0.1, 10.0), "hf": (10.0, 1e5)}
SPOTS_HZ = [0.1, 10.0, 1e3, 1e4, 1e5]
TOP_DEVICES = 10

# A band edge may sit this far outside the analysed range, since ngspice's last
# log-grid point lands a few ulp off the stop frequency.
EDGE_TOLERANCE = 1e-9


@dataclass(frozen=True)
class NoiseData:
    """Every vector of a noise spectral density plot, in file order."""

    frequency: np.ndarray
    names: tuple[str, ...]
    values: np.ndarray


@dataclass(frozen=True)
class Generators:
    """Noise generators at the output in V^2/Hz, one row each, with their device."""

    frequency: np.ndarray
    devices: tuple[str, ...]
    kinds: tuple[str, ...]
    values: np.ndarray


# Reading the raw file

def _header_number(header, key, path):
    try:
        return int(header[key])
    except KeyError:
        raise ValueError(f"{path}: no '{key}' line") from None
    except ValueError:
        raise ValueError(f"{path}: '{key}' is not a count: {header[key]!r}") from None


def read_noise(path):
    """Read the noise1 plot that ngspice wrote with set sqrnoise and filetype=ascii."""
    path = Path(path)
    with open(path) as handle:
        lines = handle.read().splitlines()

    header = {}
    row = 0
    while row < len(lines) and not lines[row].startswith("Variables:"):
        line = lines[row]
        if line.startswith("Binary:"):
            raise ValueError(f"{path}: binary raw file, write it with filetype=ascii")
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
        row += 1
    if row == len(lines):
        raise ValueError(f"{path}: no Variables section")
    if "Noise Spectral Density" not in header.get("Plotname", ""):
        raise ValueError(f"{path}: plot {header.get('Plotname')!r} is not a noise spectral density")
    if header.get("Flags", "").split()[:1] != ["real"]:
        raise ValueError(f"{path}: flags {header.get('Flags')!r}, expected real data")
    count = _header_number(header, "No. Variables", path)
    points = _header_number(header, "No. Points", path)
    if count < 2 or points < 2:
        raise ValueError(f"{path}: {count} vectors of {points} points, too few for a spectrum")

    # Names hold spaces (the r3_cmc generators), so the fields are split on tabs
    names = []
    row += 1
    for line in lines[row:row + count]:
        fields = line.split("\t")
        if len(fields) < 4 or fields[0] or fields[1] != str(len(names)):
            raise ValueError(f"{path}:{row + len(names) + 1}: unreadable variable line {line!r}")
        name, kind = fields[2], (fields[3].split() or [""])[0]
        if not names:
            if name != SCALE:
                raise ValueError(f"{path}: the first vector is {name!r}, expected {SCALE}")
        elif kind not in SQUARED_TYPES:
            raise ValueError(f"{path}: {name} is {kind!r}, not a squared density: set sqrnoise before noise")
        names.append(name)
    row += count
    if row >= len(lines) or lines[row].strip() != "Values:":
        raise ValueError(f"{path}: the variable list does not end in Values: after {count} vectors")

    numbers = []
    point = -1
    for number, line in enumerate(lines[row + 1:], row + 2):
        if not line.strip():
            continue
        fields = line.split()
        if not line.startswith("\t"):
            if point >= 0 and len(numbers) != (point + 1) * count:
                raise ValueError(f"{path}:{number}: point {point} has {len(numbers) - point * count} "
                                 f"of {count} values")
            point += 1
            if len(fields) != 2 or fields[0] != str(point):
                raise ValueError(f"{path}:{number}: expected the start of point {point}: {line!r}")
            fields = fields[1:]
        elif len(fields) != 1:
            raise ValueError(f"{path}:{number}: expected one value: {line!r}")
        try:
            value = float(fields[0])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: value is not finite: {line.strip()!r}")
        numbers.append(value)
    if point + 1 != points or len(numbers) != points * count:
        raise ValueError(f"{path}: {len(numbers)} values in {point + 1} points, "
                         f"expected {points} points of {count} vectors")

    table = np.array(numbers).reshape(points, count).T
    frequency = table[0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency is not positive and increasing")
    return NoiseData(frequency, tuple(names[1:]), table[1:])


# Generators and totals

def device_name(vector):
    """Device of a total: xdut.xa.xnl1.nsg13_hv_nmos for onoise_n.xdut.xa.xnl1.nsg13_hv_nmos."""
    name = vector[len(OUTPUT):]
    if len(name) > 2 and name[1] == "." and name[0].isalpha():
        name = name[2:]
    return name


def pick_generators(data):
    """The generators of a noise plot, each with its device; totals are dropped.

    ngspice names a device's total onoise_DEVICE and its generators
    onoise_DEVICE_GENERATOR. So a vector that another name extends by an
    underscore is a total, and one that no name extends is a generator, which
    belongs to the longest total that it extends. Totals and onoise_spectrum are
    never summed. PSP names two generators flicker, so rows go by position.
    """
    for name in data.names:
        if name not in SPECTRA and not name.startswith(OUTPUT):
            raise ValueError(f"vector {name!r} is neither a spectrum nor an output noise vector")
    candidates = sorted({name for name in data.names if name.startswith(OUTPUT)})

    def extended(name):
        place = bisect_left(candidates, name + "_")
        return place < len(candidates) and candidates[place].startswith(name + "_")

    totals = {name for name in candidates if extended(name)}

    rows, devices, kinds = [], [], []
    for row, name in enumerate(data.names):
        if name in SPECTRA or name in totals:
            continue
        cuts = [place for place, char in enumerate(name) if char == "_" and name[:place] in totals]
        if cuts:
            devices.append(device_name(name[:cuts[-1]]))
            kinds.append(name[cuts[-1] + 1:])
        else:
            devices.append(device_name(name))
            kinds.append("")
        rows.append(row)
    if not rows:
        raise ValueError("no noise generators in the plot: run noise with a points-per-summary of 1")

    values = data.values[rows]
    low = values.min(axis=1)
    if np.any(low < 0):
        worst = int(np.argmin(low))
        at = data.frequency[int(np.argmin(values[worst]))]
        raise ValueError(f"negative noise generator {devices[worst]} {kinds[worst]}: "
                         f"{low[worst]:.3e} V^2/Hz at {at:.4g} Hz")
    return Generators(data.frequency, tuple(devices), tuple(kinds), values)


def total_density(generators):
    """Output noise density in V^2/Hz, the sum of every generator."""
    return generators.values.sum(axis=0)


def sum_by_device(generators):
    """Density in V^2/Hz of each device, summed over its generators."""
    sums = {}
    for device, values in zip(generators.devices, generators.values):
        sums[device] = sums.get(device, 0.0) + values
    return sums


def _under(device, prefix):
    return device == prefix or device.startswith(prefix + ".")


def sum_by_prefix(generators, prefixes):
    """Density in V^2/Hz under each instance prefix (xdut.xa takes xdut.xa.*).

    The prefixes must not overlap, and each must hold at least one generator. The
    generators under none of them are returned as the rest.
    """
    sums = {prefix: np.zeros_like(generators.frequency) for prefix in prefixes}
    rest = np.zeros_like(generators.frequency)
    for device, values in zip(generators.devices, generators.values):
        owners = [prefix for prefix in prefixes if _under(device, prefix)]
        if len(owners) > 1:
            raise ValueError(f"{device} is under more than one prefix: {', '.join(owners)}")
        if owners:
            sums[owners[0]] = sums[owners[0]] + values
        else:
            rest = rest + values
    empty = [prefix for prefix in prefixes if not any(_under(device, prefix) for device in generators.devices)]
    if empty:
        raise ValueError(f"no noise generator under {', '.join(empty)}")
    return sums, rest


# Integration

def _checked(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise ValueError("frequency and density must be one-dimensional and of one length")
    if frequency.size < 2:
        raise ValueError("a spectrum needs at least two frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("frequency or density is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency is not positive and increasing")
    if np.any(density < 0):
        raise ValueError("density is negative")
    return frequency, density


def _clamped(frequency, low, high):
    if low < frequency[0] * (1 - EDGE_TOLERANCE) or high > frequency[-1] * (1 + EDGE_TOLERANCE):
        raise ValueError(f"{low:g} to {high:g} Hz is outside the data, "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    return max(low, frequency[0]), min(high, frequency[-1])


def _segment(f1, f2, s1, s2):
    """Integral of a density that runs as a power of f from (f1, s1) to (f2, s2)."""
    if s1 <= 0 or s2 <= 0:
        return 0.5 * (s1 + s2) * (f2 - f1)
    ratio = f2 / f1
    slope = math.log(s2 / s1) / math.log(ratio)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(ratio)
    return s1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)


def _at(frequency, density, target):
    """Density at target on the same power-law segments."""
    place = int(np.clip(np.searchsorted(frequency, target), 1, frequency.size - 1))
    f1, f2, s1, s2 = frequency[place - 1], frequency[place], density[place - 1], density[place]
    if s1 <= 0 or s2 <= 0:
        return s1 + (s2 - s1) * (target - f1) / (f2 - f1)
    return s1 * (s2 / s1) ** (math.log(target / f1) / math.log(f2 / f1))


def band_power(frequency, density, low, high):
    """Integral of a density in V^2/Hz from low to high, in V^2.

    Between two points the density is taken as a power of frequency, which is
    exact for white and 1/f noise on any grid.
    """
    frequency, density = _checked(frequency, density)
    if not 0 < low < high:
        raise ValueError(f"band {low:g} to {high:g} Hz is empty")
    low, high = _clamped(frequency, low, high)
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([_at(frequency, density, low)], density[inside], [_at(frequency, density, high)]))
    return float(sum(_segment(grid[k], grid[k + 1], values[k], values[k + 1]) for k in range(grid.size - 1)))


def band_rms(frequency, density, low, high):
    """Rms value in V of a density in V^2/Hz over a band."""
    return math.sqrt(band_power(frequency, density, low, high))


def spot_density(frequency, density, target):
    """Density in V^2/Hz at one frequency, interpolated as a power of frequency."""
    frequency, density = _checked(frequency, density)
    target, _ = _clamped(frequency, target, target)
    return float(_at(frequency, density, min(target, frequency[-1])))


def ranked(frequency, densities, low, high):
    """(name, power in V^2) of each density over a band, largest first."""
    powers = [(name, band_power(frequency, density, low, high)) for name, density in densities.items()]
    return sorted(powers, key=lambda entry: entry[1], reverse=True)


# The reference's noise bench

def _hertz(value):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def _table(title, rows, total):
    lines = [title, f"  {'':40s} {'uV rms':>9s} {'share':>7s}"]
    for name, power in rows:
        lines.append(f"  {name:40s} {math.sqrt(power) * 1e6:9.2f} {power / total * 100:6.1f}%")
    return lines


def report(generators):
    """Figures and the run.log lines of the whole reference's noise run."""
    frequency = generators.frequency
    total = total_density(generators)
    blocks, rest = sum_by_prefix(generators, BLOCKS)
    if band_power(frequency, blocks["xdut.xr"], frequency[0], frequency[-1]) <= 0:
        raise ValueError("the rppd resistors of xdut.xr make no noise")
    blocks["other (bench)"] = rest
    devices = sum_by_device(generators)

    figures = {}
    lines = ["Output noise density, sum of the generators:"]
    for spot in SPOTS_HZ:
        lines.append(f"  {_hertz(spot):>9s}  {math.sqrt(spot_density(frequency, total, spot)) * 1e9:9.2f} nV/rtHz")
    for band, (low, high) in BANDS.items():
        power = band_power(frequency, total, low, high)
        figures[f"noise_{band}_uv"] = math.sqrt(power) * 1e6
        name = f"{_hertz(low)} to {_hertz(high)}"
        lines.append("")
        lines += _table(f"By block, {name}: {math.sqrt(power) * 1e6:.2f} uV rms",
                        ranked(frequency, blocks, low, high), power)
        lines += _table(f"Largest devices, {name}", ranked(frequency, devices, low, high)[:TOP_DEVICES], power)
    return figures, lines, total


def write_density(path, frequency, density):
    with open(path, "w") as handle:
        handle.write("freq_hz,density_v_rthz\n")
        for hertz, value in zip(frequency, density):
            handle.write(f"{hertz:.6e},{math.sqrt(value):.6e}\n")


def main(argv=None):
    folder = run_folder(sys.argv[1:] if argv is None else argv)
    if folder is None:
        print("arnbg.noise: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        generators = pick_generators(read_noise(folder / "noise.raw"))
        figures, lines, total = report(generators)
        write_density(folder / "noise_density.csv", generators.frequency, total)
    except (OSError, ValueError) as error:
        print(f"arnbg.noise: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print()
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
