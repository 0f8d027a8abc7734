"""Block simulations behind the arnbg model: their decks, runs and tables."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arnbg import deck, ngspice
from arnbg.measure import read_wrdata

ROOT = Path(__file__).resolve().parents[1]

CODE_COUNT = 64
TRIM_TEMP = 27.0

# The trim bench's sweep, -40 to 105 C in 5 C steps; every table also has 27 C
SWEEP = "-40 105 5"

# 27 C is reached from -40 C, whose second point it is. A run started at 27 C stopped
# at its operating point in the extracted array (self-heating of the dummies), one
# started at -40 C did not.
TRIM_PAIR = f"-40 {TRIM_TEMP:g} {TRIM_TEMP + 40:g}"

# Diode currents of the array, log spaced, 63 nA to 6.3 uA
DIODE_LOG = (-7.2, -5.2, 0.05)

# Resistor and G2 network voltages, Q3 base voltages, k mirror input currents (Isq
# is 0.28 to 0.79 uA over the box, and the table reaches 2 uA so that a squarer
# subtracting too little still reads)
RESISTOR_V = (0.3, 1.0, 0.05)
G2_V = (0.3, 0.9, 0.05)
G2_DROP_V = 0.054
Q3_V = (0.35, 0.95, 0.01)
K_INPUT = (100e-9, 2.0e-6, 50e-9)

# Uncascoded mirror outputs the model does not use, held near their voltages in
# the reference at tt: the amplifier's tail above node a, the start-up's sense diode
TAIL_ABOVE_A_V = 0.70
SENSE_V = 0.92


class BlockError(Exception):
    pass


def temperatures():
    """Table temperatures in C, in the order of a sweep file followed by the 27 C file."""
    start, stop, step = (float(word) for word in SWEEP.split())
    return np.arange(start, stop + step / 2, step)


def points(start, stop, step):
    return np.arange(start, stop + step / 2, step)


def pwl(temps, values):
    """A B-source expression that follows values against temper."""
    pairs = ", ".join(f"{temp:g}, {value:.10g}" for temp, value in zip(temps, values))
    return f"pwl(temper, {pairs})"


@dataclass
class Deck:
    name: str
    circuit: str
    control: str


def text(deck, header):
    return f"""arnbg model block {deck.name}
{header}

{deck.circuit}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
{deck.control}
.endc
.end
"""


def run_text(folder, name, deck_text, init):
    """Run a deck as NAME.sp in folder. init writes the folder's .spiceinit (outside signoff).

    A run whose log reports an error fails even where ngspice exits 0.
    """
    try:
        stdout = ngspice.run(folder, name, deck_text, init=init)
    except ngspice.NgspiceError as error:
        raise BlockError(f"block {name}: {error}") from None
    log = Path(folder) / f"{name}.log"
    if re.search(r"^\s*Error\b|simulation\(s\) aborted|Timestep too small", log.read_text(),
                 re.MULTILINE | re.IGNORECASE):
        raise BlockError(f"block {name}: ngspice reported an error, see {log}")
    return stdout


def run(folder, deck, header, init):
    return run_text(folder, deck.name, text(deck, header), init)


def columns(folder, filename, names, count):
    """Named columns of a wrdata file, each of count points."""
    path = Path(folder) / filename
    try:
        data = read_wrdata(path)
        found = {name: np.asarray(data[name]) for name in names}
    except (OSError, ValueError, KeyError) as error:
        raise BlockError(f"{path}: {error}") from None
    for name, column in found.items():
        if column.size != count:
            raise BlockError(f"{path}: column {name} has {column.size} points, expected {count}")
    return found


def swept(control_lines, outer, files, vectors):
    """dc temp sweeps, inner, against an outer source sweep, at the sweep and at 27 C."""
    source, start, stop, step = outer
    lines = []
    for temps, filename in ((SWEEP, files[0]), (TRIM_PAIR, files[1])):
        lines.append("reset")
        lines += control_lines
        lines.append(f"dc temp {temps} {source} {start:.6g} {stop:.6g} {step:.6g}")
        lines.append(f"wrdata {filename} {' '.join(vectors)}")
    return "\n".join(lines)


def merge(sweep, trim, outer_count):
    """Arrays of (temperature, outer point) with 27 C sorted into place.

    Returns the temperatures and a dict of 2-D arrays.
    """
    temps = temperatures()
    order = np.argsort(np.append(temps, TRIM_TEMP), kind="stable")
    merged = {}
    for name in sweep:
        grid = sweep[name].reshape(outer_count, temps.size).T
        point = trim[name].reshape(outer_count, 1).T
        merged[name] = np.vstack([grid, point])[order]
    return np.append(temps, TRIM_TEMP)[order], merged


def read_swept(folder, name, vectors, outer_count):
    temps = temperatures()
    sweep = columns(folder, f"{name}_sweep.txt", vectors, temps.size * outer_count)
    pair = columns(folder, f"{name}_trim.txt", vectors, 2 * outer_count)
    trim = {name: column.reshape(outer_count, 2)[:, 1] for name, column in pair.items()}
    return merge(sweep, trim, outer_count)


# Bipolar array: VBE of Q1 (node a) and Q2 (node b2) against diode current

def qarray_deck():
    circuit = """* the same current into each diode-connected group, log spaced
vsw sw 0 0
bq1 0 a i = pow(10, v(sw))
bq2 0 b2 i = pow(10, v(sw))
xq a b2 0 arnbg_qarray"""
    control = swept([], ("vsw", *DIODE_LOG), ("qarray_sweep.txt", "qarray_trim.txt"), ["v(a)", "v(b2)"])
    return Deck("qarray", circuit, control)


def qarray_tables(folder):
    log_current = points(*DIODE_LOG)
    temps, data = read_swept(folder, "qarray", ["v(a)", "v(b2)"], log_current.size)
    return temps, np.log(10.0) * log_current, data["v(a)"], data["v(b2)"]


# Resistors to vss: R1A from a, R1B from b, R3 from vref

def rnet_deck():
    circuit = """* Every G2 node sits on b, so the legs carry nothing and vmb reads R1B alone.
vsw sw 0 0.6
vma sw a 0
vmb sw b 0
vmr sw vref 0
xr a b b b b b b b b vref 0 arnbg_rnet"""
    control = swept([], ("vsw", *RESISTOR_V), ("rnet_sweep.txt", "rnet_trim.txt"),
                    ["i(vma)", "i(vmb)", "i(vmr)"])
    return Deck("rnet", circuit, control)


def rnet_tables(folder):
    volts = points(*RESISTOR_V)
    temps, data = read_swept(folder, "rnet", ["i(vma)", "i(vmb)", "i(vmr)"], volts.size)
    return temps, volts, data["i(vma)"], data["i(vmb)"], data["i(vmr)"]


# G2 network with its trim switches, every code

def g2_deck(vdd):
    circuit = f"""vdd vdd 0 {vdd:g}
{deck.pin_sources()}

* b held {G2_DROP_V * 1e3:g} mV above b2; vmb2 reads what the network passes into b2
vsw b2x 0 0.6
vmb2 b2x b2 0
ebx bx 0 b2 0 1
vdrop b bx {G2_DROP_V:g}
va a 0 0.6
vr vref 0 0.6
xr a b b2 s0 s1 s2 l3 l4 l5 vref 0 arnbg_rnet
xsw vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 s0 s1 s2 b2 l3 l4 l5 arnbg_trimsw"""
    lines = []
    for code in range(CODE_COUNT):
        lines.append(swept([deck.set_code(code, vdd)], ("vsw", *G2_V),
                           (f"g2_{code}_sweep.txt", f"g2_{code}_trim.txt"), ["i(vmb2)"]))
    return Deck("g2", circuit, "\n".join(lines))


def g2_tables(folder):
    """G2 in siemens, shape (code, temperature, b2 voltage)."""
    volts = points(*G2_V)
    tables = []
    for code in range(CODE_COUNT):
        temps, data = read_swept(folder, f"g2_{code}", ["i(vmb2)"], volts.size)
        tables.append(-data["i(vmb2)"] / G2_DROP_V)
    return temps, volts, np.array(tables)


# Amplifier offset in the core loop, from the amplifier's offset bench

def bench_circuit(path, vdd):
    """A bench deck's circuit: its title and control block left out, {vdd} filled in."""
    try:
        lines = deck.bench_text(path, vdd).splitlines()
    except ValueError as error:
        raise BlockError(str(error)) from None
    body = []
    inside = False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and word != ".end":
            body.append(line)
    if inside:
        raise BlockError(f"{path}: .control without .endc")
    return "\n".join(body)


def offset_deck(vdd):
    circuit = bench_circuit(ROOT / "benches" / "amp_offset.sp", vdd)
    vectors = "v(a) v(b) v(b2)"
    # Each sweep starts next to 27 C and steps 5 C, so each point starts from its
    # neighbour's running state, as in the offset bench.
    control = f"""dc temp {TRIM_TEMP:g} {TRIM_TEMP:g} 1
wrdata offset_trim.txt {vectors}
dc temp 25 -40 -5
wrdata offset_cold.txt {vectors}
dc temp 25 105 5
wrdata offset_hot.txt {vectors}"""
    return Deck("offset", circuit, control)


def offset_table(folder):
    """(temps, v(a) - v(b), v(b) - v(b2)) of the closed core loop."""
    names = ["v(a)", "v(b)", "v(b2)"]
    trim = columns(folder, "offset_trim.txt", names, 1)
    cold = columns(folder, "offset_cold.txt", names, 14)
    hot = columns(folder, "offset_hot.txt", names, 17)
    temps = np.concatenate([np.arange(25, -41, -5)[::-1], [TRIM_TEMP], np.arange(30, 106, 5)])
    joined = {name: np.concatenate([cold[name][::-1], trim[name], hot[name][1:]]) for name in names}
    return temps.astype(float), joined["v(a)"] - joined["v(b)"], joined["v(b)"] - joined["v(b2)"]


# Mirror ratios, outputs held at the core's voltages, ib and i2b loaded by the squarer

MIRROR_VECTORS = ["i(vma)", "i(vmb)", "i(vmv)", "i(vmib)", "i(vmi2b)", "i(vmt)", "v(vg)", "v(vcn)",
                  "v(iinx)", "v(ibx)", "v(i2bx)", "v(isq)"]


def mirror_deck(vdd, temps, master, va, vb, iin):
    circuit = f"""vdd vdd 0 {vdd:g}

* the amplifier's second stage sinks the master current
bsink vg 0 i = {pwl(temps, master)}

* core outputs at the core's voltages, vref at its target
bva ax 0 v = {pwl(temps, va)}
bvb bx 0 v = {pwl(temps, vb)}
vma a ax 0
vmb b bx 0
vvref vrefx 0 0.6
vmv vref vrefx 0

* {TAIL_ABOVE_A_V:g} V above a for the tail, a fixed voltage for the sense diode
btail tailx 0 v = {pwl(temps, np.asarray(va) + TAIL_ABOVE_A_V)}
vmt tail tailx 0
vsense sense 0 {SENSE_V:g}

* ib and i2b into the squarer, with Iin at its value in the core
vmib ib ibx 0
vmi2b i2b i2bx 0
biin iinx 0 i = {pwl(temps, iin)}
xsq vdd 0 ibx iinx i2bx isq arnbg_squarer
vmeas isq isql 0
xnl_1 isql isql 0 0 sg13_hv_nmos w=2u l=10u
xnl_2 isql isql 0 0 sg13_hv_nmos w=2u l=10u
xnl_3 isql isql 0 0 sg13_hv_nmos w=2u l=10u
xnl_4 isql isql 0 0 sg13_hv_nmos w=2u l=10u
xnl_5 isql isql 0 0 sg13_hv_nmos w=2u l=10u

xm vdd 0 vg a b vref ib i2b tail sense vcn vc arnbg_mirror"""
    vectors = " ".join(MIRROR_VECTORS)
    control = f"""dc temp {SWEEP}
wrdata mirror_sweep.txt {vectors}
dc temp {TRIM_PAIR}
wrdata mirror_trim.txt {vectors}"""
    return Deck("mirror", circuit, control)


def mirror_table(folder):
    temps, data = read_swept(folder, "mirror", MIRROR_VECTORS, 1)
    return temps, {name: column[:, 0] for name, column in data.items()}


# Squarer transfer from the squarer bench, bias currents from the mirror

def squarer_deck(vdd, temps, ib, i2b, iin_max, iin_step):
    circuit = bench_circuit(ROOT / "benches" / "squarer.sp", vdd)
    replaced = []
    for line in circuit.splitlines():
        word = line.split()[:1]
        if word == ["iib"]:
            line = f"biib vport ib i = {pwl(temps, ib)}"
        elif word == ["ii2b"]:
            line = f"bii2b vport i2b i = {pwl(temps, i2b)}"
        replaced.append(line)
    if not any(line.startswith("biib ") for line in replaced) or not any(line.startswith("bii2b ") for line in replaced):
        raise BlockError("squarer bench has no iib or ii2b line to feed from the mirror")
    control = swept([], ("iin", 0.0, iin_max, iin_step), ("squarer_sweep.txt", "squarer_trim.txt"),
                    ["i(vmeas)"])
    return Deck("squarer", "\n".join(replaced), control)


def squarer_table(folder, count):
    return read_swept(folder, "squarer", ["i(vmeas)"], count)


# Curvature block: Q3's collector and base currents against node a, and the k mirror

def curv_deck(vdd, temps, vg, viin):
    circuit = f"""vdd vdd 0 {vdd:g}
bvg vg 0 v = {pwl(temps, vg)}
bviin iinx 0 v = {pwl(temps, viin)}
vmin iinx iin 0
vsa a 0 0.6
iisq vdd isq dc 100n
vout vref 0 0.6
xc vdd 0 vg a iin isq vref arnbg_curv"""
    control = "\n".join([
        swept([], ("vsa", *Q3_V), ("q3_sweep.txt", "q3_trim.txt"), ["i(vmin)", "i(vsa)"]),
        swept([], ("iisq", *K_INPUT), ("k_sweep.txt", "k_trim.txt"), ["i(vout)"]),
    ])
    return Deck("curv", circuit, control)


def curv_tables(folder):
    volts = points(*Q3_V)
    temps, q3 = read_swept(folder, "q3", ["i(vmin)", "i(vsa)"], volts.size)
    inputs = points(*K_INPUT)
    _, k = read_swept(folder, "k", ["i(vout)"], inputs.size)
    return temps, volts, q3["i(vmin)"], -q3["i(vsa)"], inputs, k["i(vout)"]


# Noise of each block at the model's operating point. Currents are read as
# voltages across noiseless 1 V/A transresistances, so densities are in A^2/Hz.

NOISE_START_HZ = 0.1
NOISE_STOP_HZ = 1e5
NOISE_POINTS = 20


@dataclass
class Noise:
    """A block's noise deck: its circuit and, for each run, the output and the input source."""
    name: str
    circuit: str
    runs: list


def noise_text(noise, header, temp):
    lines = [f"option temp={temp:g}", "op"]
    for number, (label, output, source) in enumerate(noise.runs):
        lines += [
            f"noise v({output}) {source} dec {NOISE_POINTS} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g} 1",
            f"setplot noise{2 * number + 1}",
            f"write {noise.name}_{label}.raw",
        ]
    control = "\n".join(["set sqrnoise", "set filetype=ascii"] + lines)
    # KLU gives wrong .noise results, so the Sparse solver is pinned
    return text(Deck(f"noise_{noise.name}", noise.circuit + "\n.options sparse", control), header)


def run_noise(folder, noise, header, init, temp):
    run_text(folder, f"noise_{noise.name}", noise_text(noise, header, temp), init)
    return {label: Path(folder) / f"{noise.name}_{label}.raw" for label, _, _ in noise.runs}


def amp_noise(vdd, va, vb, vg, vcn, tail):
    """Input pair at the core's voltages, tail and cascode bias ideal, vg held."""
    circuit = f"""vdd vdd 0 {vdd:.6g}
vinp inp 0 dc {va:.9g} ac 1
vinn inn 0 dc {vb:.9g}
itail vdd tail dc {tail:.6g}
vvcn vcn 0 dc {vcn:.6g}
vvg vgx 0 dc {vg:.6g}
vmg vgx vg 0
hout out 0 vmg 1
xa vdd 0 inp inn vg tail vcn o1 arnbg_amp"""
    return Noise("amp", circuit, [("vg", "out", "vinp")])


def mirror_noise(vdd, master, volts):
    """Every output held at its voltage; the master fed from a noiseless source."""
    lines = [f"vdd vdd 0 dc {vdd:.6g} ac 1", f"isink vg 0 dc {master:.6g}"]
    runs = []
    for node in ("a", "b", "vref", "ib", "i2b", "tail", "sense"):
        lines += [f"v{node}x {node}x 0 dc {volts[node]:.6g}", f"vm{node} {node} {node}x 0",
                  f"h{node} out{node} 0 vm{node} 1"]
        if node in ("a", "b", "vref", "ib", "i2b"):
            runs.append((node, f"out{node}", "vdd"))
    lines.append("xm vdd 0 vg a b vref ib i2b tail sense vcn vc arnbg_mirror")
    return Noise("mirror", "\n".join(lines), runs)


def rnet_noise(va, vb, vref):
    circuit = f"""vxa xa 0 dc {va:.6g} ac 1
vxb xb 0 dc {vb:.6g}
vxr xr 0 dc {vref:.6g}
vma xa a 0
vmb xb b 0
vmr xr vref 0
ha outa 0 vma 1
hb outb 0 vmb 1
hr outr 0 vmr 1
xr a b b b b b b b b vref 0 arnbg_rnet"""
    return Noise("rnet", circuit, [("r1a", "outa", "vxa"), ("r1b", "outb", "vxa"), ("r3", "outr", "vxa")])


def g2_noise(vdd, code, vb, vb2):
    pins = "\n".join(f"rt{bit} trim{bit} {'vdd' if code >> bit & 1 else '0'} 1k" for bit in range(6))
    circuit = f"""vdd vdd 0 dc {vdd:.6g} ac 1
{pins}
vxb b 0 dc {vb:.9g}
vxb2 xb2 0 dc {vb2:.9g}
vmb2 xb2 b2 0
hout out 0 vmb2 1
va a 0 0.6
vr vref 0 0.6
xr a b b2 s0 s1 s2 l3 l4 l5 vref 0 arnbg_rnet
xsw vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 s0 s1 s2 b2 l3 l4 l5 arnbg_trimsw"""
    return Noise("g2", circuit, [("g2", "out", "vdd")])


def qarray_noise(va, vb2):
    circuit = f"""vxa xa 0 dc {va:.9g} ac 1
vxb2 xb2 0 dc {vb2:.9g}
vma xa a 0
vmb2 xb2 b2 0
ha outa 0 vma 1
hb outb 0 vmb2 1
xq a b2 0 arnbg_qarray"""
    return Noise("qarray", circuit, [("q1", "outa", "vxa"), ("q2", "outb", "vxa")])


def squarer_noise(vdd, ib, i2b, iin, visq):
    """The squarer on noiseless bias and input currents, its output held."""
    circuit = f"""vdd vdd 0 dc {vdd:.6g} ac 1
iib vdd ib dc {ib:.6g}
ii2b vdd i2b dc {i2b:.6g}
iin iin 0 dc {iin:.6g}
vxsq xsq 0 dc {visq:.6g}
vmsq isq xsq 0
hout out 0 vmsq 1
xsq vdd 0 ib iin i2b isq arnbg_squarer"""
    return Noise("squarer", circuit, [("sq", "out", "vdd")])


def curv_noise(vdd, vg, va, viin, isq, vref):
    """Q3 with its cascode into a held iin, and the k mirror from a noiseless Isq."""
    circuit = f"""vdd vdd 0 dc {vdd:.6g} ac 1
vvg vg 0 dc {vg:.6g}
vsa a 0 dc {va:.9g}
vxin xin 0 dc {viin:.6g}
vmin xin iin 0
hin outin 0 vmin 1
iisq vdd isq dc {isq:.6g}
vxr xr 0 dc {vref:.6g}
vmr vref xr 0
hr outr 0 vmr 1
xc vdd 0 vg a iin isq vref arnbg_curv"""
    return Noise("curv", circuit, [("iin", "outin", "vdd"), ("k", "outr", "vdd")])
