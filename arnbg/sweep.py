"""Temperature sweeps of the whole reference in ngspice, and the echo lines they print."""

import math

# Q2's share of the G2 drop is VT ln 8, 42 mV at -40 C and none with the bipolars off,
# so 20 mV tells a conducting core from a stuck one.
RUNNING_MIN_V = 0.020

KEYS = ("temp", "vref", "running")


def commands(code, start, stop, step):
    """ngspice control lines: a dc temperature sweep and its three echo lines, tagged with code."""
    return f"""dc temp {start} {stop} {step}
let sweep = "temp-sweep"
let output = v(vref)
let running = v(xdut.b) - v(xdut.b2)
echo temp {code} $&sweep
echo vref {code} $&output
echo running {code} $&running"""


def read(text):
    """(code, temp, vref, running) from the echo lines of a run, in order."""
    lines = {key: [] for key in KEYS}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in lines:
            try:
                code = int(words[1])
                values = [float(word) for word in words[2:]]
            except (IndexError, ValueError):
                raise ValueError(f"unreadable line {line!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"value is not finite in {line!r}")
            lines[words[0]].append((code, values))

    counts = {key: len(value) for key, value in lines.items()}
    if not any(counts.values()):
        raise ValueError("no temp, vref or running line")
    if len(set(counts.values())) != 1:
        raise ValueError(f"unequal numbers of temp, vref and running lines {counts}")
    points = []
    for (code, temps), (code_v, vrefs), (code_r, running) in zip(*lines.values()):
        if not code == code_v == code_r or not len(temps) == len(vrefs) == len(running) > 0:
            raise ValueError(f"temp, vref and running lines of code {code} do not match")
        points += [(code, *values) for values in zip(temps, vrefs, running)]
    return points


def stuck(points):
    """The (code, temp, running) of every point whose core is not conducting."""
    return [(code, temp, running) for code, temp, _, running in points if running < RUNNING_MIN_V]
