"""Deck text shared by the project's own ngspice runs of the whole reference."""

import math
import os
import re
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from arnbg import ngspice, sweep

ROOT = Path(__file__).resolve().parents[1]

CELLS = ["arnbg_qarray", "arnbg_rnet", "arnbg_trimsw", "arnbg_mirror", "arnbg_amp",
         "arnbg_startup", "arnbg_squarer", "arnbg_curv", "arnbg"]

# Start the operating point with the core running and the start-up released.
NODESET = ".nodeset v(xdut.a)=0.7 v(xdut.b)=0.7 v(xdut.xs.gs)=0.05 v(xdut.xa.hold)=0"
# The start-up's steering tail and replica at their released levels, for the model bench
STARTUP_NODESET = " v(xdut.xs.st)=1.1 v(xdut.xs.vr)=0.5"


def corner_libs(process, res, cap, hbt, mismatch=False):
    """The kit's corner sections for one MOS corner and passive set."""
    models = ngspice.kit_folder() / "models"
    tail = "_mismatch" if mismatch else ""
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}{tail}",
        f".lib {models}/cornerMOShv.lib mos_{process}{tail}",
        f".lib {models}/cornerRES.lib res_{res}{tail}",
        f".lib {models}/cornerCAP.lib cap_{cap}{tail}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}{tail}",
        f".lib {models}/cornerDIO.lib dio_tt",
    ])


NETLISTS = ("schematic", "extracted")
CONFIG = ROOT / "signoff" / "arnbg.toml"
LIMITS = ROOT / "signoff" / "arnbg.limits.toml"
OPTIONS = "reltol=1e-4 method=gear"

# The extracted ring of shorted dummy npn13G2 stopped cold sweeps without a shunt on every
# node, so the extracted runs take the same rshunt as signoff/arnbg.toml's [spice].
EXTRACTED_OPTIONS = f"{OPTIONS} rshunt=1e13"


# Corners

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")

# A MOS corner name takes the passives of the sign-off corner that pairs with it. The
# sign-off has no corner with sf or fs, so those two run typical passives.
PAIRED = {"tt": "tt", "ss": "slow_cold", "ff": "fast_hot"}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float | None
    temp: float | None
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def read_corners(path=LIMITS):
    """The [[corner]] tables of a limits file, in order, as {name: Corner}."""
    try:
        with open(path, "rb") as handle:
            tables = tomllib.load(handle).get("corner", [])
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    if not tables:
        raise ValueError(f"{path} has no [[corner]] table")

    corners = {}
    for table in tables:
        name = table.get("name")
        if not isinstance(name, str) or not name:
            raise ValueError(f"{path}: a [[corner]] has no name")
        if name in corners:
            raise ValueError(f"{path}: corner {name} is given twice")
        if table.get("process") not in PROCESSES:
            raise ValueError(f"{path}: corner {name} has process {table.get('process')!r}, "
                             f"not one of {', '.join(PROCESSES)}")
        passives = {}
        for key in ("res", "cap", "hbt"):
            passives[key] = table.get(key, "typ")
            if passives[key] not in PASSIVES:
                raise ValueError(f"{path}: corner {name} has {key} {passives[key]!r}, "
                                 f"not one of {', '.join(PASSIVES)}")
        numbers = {}
        for key in ("vdd", "temp"):
            value = table.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{path}: corner {name} has no number for {key}")
            numbers[key] = float(value)
        corners[name] = Corner(name, table["process"], numbers["vdd"], numbers["temp"], **passives)
    return corners


def corner_names(path=LIMITS):
    """Every name a user may give: the MOS corners, then the sign-off's own."""
    return list(PROCESSES) + [name for name in read_corners(path) if name not in PROCESSES]


def pick_corner(name, res=None, cap=None, hbt=None, path=LIMITS):
    """The corner a name stands for, with any passive given here in place of its own.

    A sign-off corner brings its supply and temperature. A MOS corner brings its paired
    passives and leaves supply and temperature None. Also returns a line that says where
    the passives came from.
    """
    corners = read_corners(path)
    where = shown(path)
    given = {key: value for key, value in (("res", res), ("cap", cap), ("hbt", hbt)) if value is not None}
    for key, value in given.items():
        if value not in PASSIVES:
            raise ValueError(f"unknown {key} corner {value!r}, expected one of {', '.join(PASSIVES)}")

    if name in corners:
        corner = corners[name]
        source = f"process and passives of {name} in {where}"
    elif name in PAIRED:
        if PAIRED[name] not in corners:
            raise ValueError(f"{where}: no corner {PAIRED[name]}, whose passives {name} takes")
        paired = corners[PAIRED[name]]
        corner = Corner(name, name, None, None, paired.res, paired.cap, paired.hbt)
        source = f"passives of {paired.name} in {where}"
    elif name in PROCESSES:
        corner = Corner(name, name, None, None)
        source = f"typical passives, since the sign-off pairs none with {name}"
    else:
        raise ValueError(f"unknown corner {name!r}, expected one of {', '.join(corner_names(path))}")

    if given:
        corner = replace(corner, **given)
        source += ", " + " and ".join(f"{key} {value}" for key, value in given.items()) + " as given"
    return corner, source


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def corner_label(corner):
    """The corner's name, its process where that differs, and its passives."""
    process = "" if corner.process == corner.name else f"{corner.process}, "
    return f"{corner.name} ({process}res {corner.res}, cap {corner.cap}, hbt {corner.hbt})"


# Netlists

def drawn_cells(config=CONFIG):
    """The cells with a layout in the sign-off configuration, whose extracted netlists are simulated."""
    try:
        with open(config, "rb") as handle:
            entries = tomllib.load(handle).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read the drawn cells from {config}: {error}") from None
    names = [entry.get("name") for entry in entries if entry.get("layout")]
    if not names or not all(names):
        raise ValueError(f"{config} names no drawn cell with a layout")
    return names


def netlist_cells(netlist):
    """Every cell for a schematic or an extracted run, and the options that go with it."""
    if netlist not in NETLISTS:
        raise ValueError(f"netlist {netlist!r} is neither schematic nor extracted")
    if netlist == "extracted":
        return cells(drawn_cells()), EXTRACTED_OPTIONS
    return cells(), OPTIONS


def cells(extracted=()):
    """Every cell of the reference, top level last.

    The cells named in extracted come from build/extracted/CELL.spice, which make layout
    writes, and the others from their schematics in design/.
    """
    unknown = sorted(set(extracted) - set(CELLS))
    if unknown:
        raise ValueError(f"no cell {', '.join(unknown)} in the reference")
    texts = []
    for cell in CELLS:
        path = ROOT / "design" / f"{cell}.spice"
        if cell in extracted:
            path = ROOT / "build" / "extracted" / f"{cell}.spice"
            if not path.is_file():
                raise FileNotFoundError(f"{path.relative_to(ROOT)} is missing, run make layout")
        texts.append(path.read_text())
    return "\n".join(texts)


def code_pins(code):
    """Trim pins tied to the supply or to vss through 1 kohm, for one code."""
    return "\n".join(f"rt{bit} trim{bit} {'sup' if code >> bit & 1 else 'vss'} 1k" for bit in range(6))


def harness(supply, pins, nodeset=NODESET):
    """The reference with the benches' supply path and output load.

    supply is the source value of vsup, pins the six trim pin lines.
    """
    return f"""* supply through the package, trim pins through the pad resistance
vsup sup 0 {supply}
rsup sup sl 1
lsup sl vdd 10n
vgnd vss 0 0
{pins}

xdut vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5 arnbg
cload vref vss 2p
{nodeset}"""


# Command benches: the reference through signoff's header and netlist, codes set by alter

def command_environment():
    """What signoff gives a command bench: header, netlist, run folder, supply and temperature."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise ValueError(f"{missing} is not set, run this bench through signoff") from None


def pin_sources():
    """Trim pins fed from sources through the pad resistance, so a run can alter the code."""
    return "\n".join(f"vpin{bit} pin{bit} 0 dc 0\nrpin{bit} pin{bit} trim{bit} 1k" for bit in range(6))


def set_code(code, high):
    return "\n".join(f"alter vpin{bit} dc = {high if code >> bit & 1 else 0}" for bit in range(6))


def command_nodeset(vdd, extra=""):
    # In one mismatch sample of 30 a nodeset on a and b alone let a code's sweep
    # leave the working solution, so vg and o1 start near their working values too.
    return f"{NODESET}{extra} v(xdut.vg)={vdd - 1.3:.2f} v(xdut.o1)=1.1"


def command_deck(title, header, netlist, vdd, body, nodeset_extra=""):
    """A deck of the whole reference at supply vdd, with body as its control lines."""
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT / 'design' / 'arnbg.spice'}

{harness(f"dc {vdd}", pin_sources(), command_nodeset(vdd, nodeset_extra))}

.control
set num_threads=1
set numdgt=10
save vref xdut.b xdut.b2
{body}
.endc
.end
"""


def run_sweeps(folder, name, text):
    """Run a deck of arnbg.sweep commands; (code, temp, vref) of its points, in order.

    Raises ngspice.NgspiceError when ngspice fails and ValueError for an unreadable
    run or a point whose core is not running.
    """
    stdout = ngspice.run(folder, name, text, init=False)
    try:
        points = sweep.read(stdout)
    except ValueError as error:
        raise ValueError(f"{name}.log: {error}") from None
    stuck = sweep.stuck(points)
    if stuck:
        code, temp, running = stuck[0]
        raise ValueError(f"{name}: core not running at code {code}, {temp:g} C "
                         f"({running * 1e3:.1f} mV across G2)")
    return [(code, temp, vref) for code, temp, vref, _ in points]


# Bench decks run outside signoff, by the model, the model bench and make plots

TOP_INCLUDE = re.compile(r"^\.include\s+\S*design/arnbg\.spice\s*$", re.M | re.I)
SUPPLY = re.compile(r"\{vdd\s*(?:([-+])\s*([0-9.]+))?\}")
PLACEHOLDER = re.compile(r"\{\s*([A-Za-z_]\w*)\s*\}")
PARAM = re.compile(r"^\.param\s+([A-Za-z_]\w*)\s*=", re.M | re.I)


def bench_text(path, vdd, top=None, code=32):
    """A bench deck's text with {vdd}, {vdd-X} and {code} filled in.

    top replaces the deck's one include of design/arnbg.spice (an empty string drops it);
    with top None the deck must have no such include. Any other parameter left in braces
    is an error, since nothing here would fill it. A brace that holds an expression, or names
    one of the deck's own .param, is left for ngspice.
    """
    text = Path(path).read_text()
    found = len(TOP_INCLUDE.findall(text))
    if top is None and found:
        raise ValueError(f"{path}: includes design/arnbg.spice, but its cells come from the run")
    if top is not None:
        if found != 1:
            raise ValueError(f"{path}: expected one .include of design/arnbg.spice, found {found}")
        text = TOP_INCLUDE.sub(lambda _: top, text)

    def supply(match):
        sign, offset = match.groups()
        value = vdd if sign is None else vdd + float(f"{sign}{offset}")
        return f"{value:g}"

    if not isinstance(code, int) or not 0 <= code <= 63:
        raise ValueError(f"trim code {code!r} is not an integer from 0 to 63")
    text = SUPPLY.sub(supply, text)
    text = re.sub(r"\{code\}", str(code), text)
    own = {name.lower() for name in PARAM.findall(text)}
    if any(word.lower() not in own for word in PLACEHOLDER.findall(text)):
        raise ValueError(f"{path}: a parameter other than {{vdd}} and {{code}} is left to fill")
    return text
