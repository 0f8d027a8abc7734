"""Deck text shared by the project's own ngspice runs of the whole reference."""

from pathlib import Path

from arnbg import ngspice

ROOT = Path(__file__).resolve().parents[1]

CELLS = ["arnbg_qarray", "arnbg_rnet", "arnbg_trimsw", "arnbg_mirror", "arnbg_amp",
         "arnbg_startup", "arnbg_squarer", "arnbg_curv", "arnbg"]

# Start the operating point with the core running and the start-up released.
NODESET = ".nodeset v(xdut.a)=0.7 v(xdut.b)=0.7 v(xdut.xs.gs)=0.05"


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
