import argparse
import csv
import shutil
import sys
from pathlib import Path

import pytest

from arnbg import deck as reference
from arnbg import ngspice, trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import sim  # noqa: E402

ECHO = (CASES / "sweep_tc_echo.log").read_text()
DRAWN = ["arnbg_qarray", "arnbg_rnet", "arnbg_squarer"]


def divider(code, temp):
    """VREF of the echo case: 2k below 1k with tc1 = 1e-3, from 1 V plus 10 mV a code."""
    return (1 + code / 100) * 2 / (3 + 1e-3 * (temp - 27))


def law_points(slope=lambda code: 1e-4 * (code - 40), vref27=lambda code: 0.55 + 0.002 * code):
    """Every code over the sweep's temperatures, straight lines through VREF at 27 C."""
    return [(code, temp, vref27(code) + slope(code) * (temp - 27))
            for code in range(trim.CODE_COUNT) for temp in sim.sweep_temps()]


def fake_tree(root):
    for cell in reference.CELLS:
        (root / "design").mkdir(parents=True, exist_ok=True)
        (root / "design" / f"{cell}.spice").write_text(f"* schematic {cell}\n")
    (root / "build" / "extracted").mkdir(parents=True)
    for cell in DRAWN:
        (root / "build" / "extracted" / f"{cell}.spice").write_text(f"* extracted {cell}\n")


# Cells from the schematics or the extracted netlists

def test_cells_take_the_named_cells_from_build_extracted(tmp_path, monkeypatch):
    fake_tree(tmp_path)
    monkeypatch.setattr(reference, "ROOT", tmp_path)

    lines = [line for line in reference.cells(DRAWN).splitlines() if line]
    assert lines == [f"* {'extracted' if cell in DRAWN else 'schematic'} {cell}" for cell in reference.CELLS]
    assert [line for line in reference.cells().splitlines() if line] == [
        f"* schematic {cell}" for cell in reference.CELLS]
    assert lines[-1] == "* schematic arnbg"


def test_cells_refuse_a_missing_extracted_netlist(tmp_path, monkeypatch):
    fake_tree(tmp_path)
    (tmp_path / "build" / "extracted" / "arnbg_rnet.spice").unlink()
    monkeypatch.setattr(reference, "ROOT", tmp_path)

    with pytest.raises(FileNotFoundError, match=r"build/extracted/arnbg_rnet\.spice is missing, run make layout"):
        reference.cells(DRAWN)


def test_cells_refuse_an_unknown_cell():
    with pytest.raises(ValueError, match="nokit_cell"):
        reference.cells(["arnbg_rnet", "nokit_cell"])


def test_drawn_cells_are_those_with_a_layout_in_the_configuration(tmp_path):
    assert sim.drawn_cells() == DRAWN

    config = tmp_path / "drawn.toml"
    config.write_text('[[cell]]\nname = "arnbg_rnet"\n')
    with pytest.raises(sim.SimError, match="no drawn cell"):
        sim.drawn_cells(config)
    with pytest.raises(sim.SimError, match="cannot read"):
        sim.drawn_cells(tmp_path / "missing.toml")


def test_only_extracted_runs_take_rshunt():
    assert "rshunt=1e13" in sim.options("extracted")
    assert "rshunt" not in sim.options("schematic")
    assert "method=gear" in sim.options("schematic")


# Deck of every code

def test_sweep_temps_start_at_27_and_leave_it_both_ways():
    temps = sim.sweep_temps()
    assert temps[0] == 27.0
    assert sorted(temps[1:]) == [float(temp) for temp in range(-40, 110, 5)]
    below, above = sim.temp_legs()
    assert below == [float(temp) for temp in range(25, -45, -5)]
    assert above == [float(temp) for temp in range(30, 110, 5)]


def test_code_sweeps_run_from_27_down_then_up():
    sweeps = [line for line in sim.code_sweeps(9).splitlines() if line.startswith("dc ")]
    assert sweeps == ["dc temp 27 27 1", "dc temp 25 -40 -5", "dc temp 30 105 5"]


def test_sweep_deck_sets_every_code_before_its_sweeps(monkeypatch):
    monkeypatch.setattr(sim, "header", lambda *args: "* header")
    lines = sim.sweep_deck("tt", "typ", "typ", "typ", 3.0, "schematic").splitlines()

    alters = [line for line in lines if line.startswith("alter vpin")]
    assert len(alters) == 6 * trim.CODE_COUNT
    assert alters[:6] == [f"alter vpin{bit} dc = 0" for bit in range(6)]
    assert alters[6 * 37:6 * 38] == [f"alter vpin{bit} dc = {3.0 if 37 >> bit & 1 else 0}" for bit in range(6)]
    codes = [int(line.split()[2]) for line in lines if line.startswith("echo temp")]
    assert codes == [code for code in range(trim.CODE_COUNT) for _ in range(3)]
    assert "set num_threads=1" in lines


# Echo lines of a sweep run

def test_sweep_points_of_ngspice_log():
    points = sim.sweep_points(ECHO, "sweep_tc_echo.log")

    assert len(points) == trim.CODE_COUNT * 31
    assert points == sorted(points)
    for code, temp, vref in points:
        assert vref == pytest.approx(divider(code, temp), rel=5e-6)
    assert {temp for code, temp, _ in points if code == 5} == set(sim.sweep_temps())


def test_sweep_points_name_a_stuck_core():
    stuck = ECHO.replace("running 9 0.3", "running 9 0.0001", 1)
    assert stuck != ECHO
    with pytest.raises(sim.SimError, match=r"core not running \(code 9 at 27 C\)"):
        sim.sweep_points(stuck, "run.log")


@pytest.mark.parametrize("edit", [
    lambda text: text[:text.index("temp 63 ")],
    lambda text: text.replace("temp 7 27", "temp 7 28", 1),
    lambda text: text.replace("temp 7 27", "temp 6 27", 1).replace("vref 7 ", "vref 6 ", 1)
    .replace("running 7 ", "running 6 ", 1),
    lambda text: text.replace("vref 3 ", "vref 3 nan ", 1),
    lambda text: "",
], ids=["code_missing", "wrong_temperature", "code_twice", "not_finite", "empty"])
def test_sweep_points_refuse_a_garbled_log(edit):
    with pytest.raises(sim.SimError):
        sim.sweep_points(edit(ECHO), "run.log")


# Sweep table

def test_csv_holds_every_point_in_code_and_temperature_order(tmp_path):
    points = law_points()
    sim.write_csv(tmp_path / "sweep.csv", reversed(points))

    with open(tmp_path / "sweep.csv", newline="") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["code", "temp_c", "vref_v"]
    assert [(int(code), float(temp)) for code, temp, _ in rows[1:]] == [point[:2] for point in sorted(points)]
    assert [float(vref) for _, _, vref in rows[1:]] == pytest.approx([point[2] for point in sorted(points)], abs=1e-7)


@pytest.mark.parametrize("drop", [lambda code, temp: code == 63, lambda code, temp: (code, temp) == (12, -40.0),
                                  lambda code, temp: temp == 27.0 and code == 0],
                         ids=["code_missing", "temperature_missing", "no_27_c"])
def test_by_code_refuses_an_incomplete_sweep(drop):
    points = [point for point in law_points() if not drop(*point[:2])]
    with pytest.raises(sim.SimError):
        sim.by_code(points)


def test_by_code_refuses_a_repeated_point():
    points = law_points()
    with pytest.raises(sim.SimError, match="twice"):
        sim.by_code(points + points[5:6])


# Box TC of every code, and the code that the production trim takes

def test_summary_gives_vref_at_27_and_box_tc_of_each_code():
    table = sim.summary(law_points())

    # a straight line over 145 C gives its slope over VREF at 27 C, whichever its sign
    for code in (0, 10, 40, 63):
        vref27 = 0.55 + 0.002 * code
        assert table[code][0] == pytest.approx(vref27, abs=1e-12)
        assert table[code][1] == pytest.approx(abs(1e-4 * (code - 40)) / vref27 * 1e6, rel=1e-9)
    assert table[30][1] == pytest.approx(table[50][1] * (0.55 + 0.1) / (0.55 + 0.06), rel=1e-9)


def law_readings(chosen):
    """VREF at 27 C of a part on the design's trim law whose right code is chosen."""
    t = trim.tau(27.0)
    gain = trim.g(chosen)
    vc = trim.target(27.0) - trim.DESIGN.vp_v * t * gain - trim.DESIGN.vq_v * t**2 * gain**2
    return lambda code: trim.model_vref(trim.g(code), 27.0, vc, trim.DESIGN.vp_v)


@pytest.mark.parametrize("chosen", [21, 44])
def test_production_code_takes_the_code_of_the_law_and_its_box_tc(chosen):
    readings = law_readings(chosen)
    points = law_points(slope=lambda code: 2e-6 * (code + 1), vref27=readings)
    code, (vref, tc) = sim.production_code(points)

    assert code == chosen
    assert vref == pytest.approx(trim.target(27.0), abs=1e-9)
    assert tc == pytest.approx(2e-6 * (chosen + 1) / vref * 1e6, rel=1e-9)


def test_production_code_refuses_a_law_that_falls_with_code():
    points = law_points(vref27=lambda code: 0.7 - 0.002 * code)
    with pytest.raises(sim.SimError, match="production trim"):
        sim.production_code(points)


# Sweep picture

def test_draw_sweep_writes_a_small_png(tmp_path):
    from PIL import Image

    path = tmp_path / "sweep.png"
    sim.draw_sweep(law_points(), path, "make sweep-tc, test case")
    assert Image.open(path).size == (640, 400)
    assert path.stat().st_size < 80e3


# Command line

def test_unknown_corner_is_refused(capsys):
    with pytest.raises(SystemExit) as stop:
        sim.main(["--corner", "nokit", "--sweep-tc"])
    assert stop.value.code != 0
    assert "invalid choice: 'nokit'" in capsys.readouterr().err


def no_run(*args, **kwargs):
    raise AssertionError("ngspice must not run")


def test_missing_extracted_netlist_stops_before_ngspice(tmp_path, monkeypatch, capsys):
    fake_tree(tmp_path)
    (tmp_path / "build" / "extracted" / "arnbg_squarer.spice").unlink()
    monkeypatch.setattr(reference, "ROOT", tmp_path)
    monkeypatch.setattr(reference, "corner_libs", lambda *args: "* corner")
    monkeypatch.setattr(ngspice, "kit_folder", lambda: tmp_path)
    monkeypatch.setattr(ngspice, "run", no_run)

    assert sim.main(["--netlist", "extracted", "--sweep-tc"]) == 1
    assert "arnbg_squarer.spice is missing, run make layout" in capsys.readouterr().err


def test_stuck_sweep_exits_non_zero(tmp_path, monkeypatch, capsys):
    stuck = ECHO.replace("running 40 0.4", "running 40 0.001", 1)
    assert stuck != ECHO
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    monkeypatch.setattr(sim, "header", lambda *args: "* header")
    monkeypatch.setattr(ngspice, "kit_folder", lambda: tmp_path)
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: stuck)

    assert sim.main(["--sweep-tc"]) == 1
    assert "core not running (code 40 at 27 C)" in capsys.readouterr().err
    assert not list(tmp_path.rglob("*.csv"))


def test_sweep_tc_refuses_a_trim_code(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(ngspice, "kit_folder", lambda: tmp_path)
    monkeypatch.setattr(ngspice, "run", no_run)
    assert sim.main(["--sweep-tc", "--trim", "32"]) == 1
    assert "leave out --trim" in capsys.readouterr().err


# Corners

def caught_run(monkeypatch, tmp_path):
    """The arguments that would reach the settled run or the sweep, which do not run."""
    seen = {}
    monkeypatch.setattr(ngspice, "kit_folder", lambda: tmp_path)
    monkeypatch.setattr(sim, "settled", lambda args: seen.update(vars(args)))
    monkeypatch.setattr(sim, "sweep_tc", lambda args: seen.update(vars(args)))
    return seen


@pytest.mark.parametrize("argv, expected, words", [
    (["--corner", "ss"], ("ss", "bcs", "wcs", "wcs", 27.0, 3.3, "schematic"), "passives of slow_cold"),
    (["--corner", "ff", "--sweep-tc"], ("ff", "wcs", "bcs", "bcs", 27.0, 3.3, "schematic"), "passives of fast_hot"),
    (["--corner", "fs"], ("fs", "typ", "typ", "typ", 27.0, 3.3, "schematic"), "typical passives"),
    (["--corner", "slow_cold_crossed"], ("ss", "wcs", "wcs", "bcs", -40.0, 3.0, "schematic"),
     "process and passives of slow_cold_crossed"),
    (["--corner", "ss", "--res", "typ", "--cap", "typ", "--hbt", "bcs", "--temp", "105", "--vdd", "3.6",
      "--netlist", "extracted"], ("ss", "typ", "typ", "bcs", 105.0, 3.6, "extracted"), "as given"),
], ids=["ss", "ff", "fs", "signoff_corner", "overrides"])
def test_corner_name_brings_its_passives_and_says_so(argv, expected, words, monkeypatch, tmp_path, capsys):
    seen = caught_run(monkeypatch, tmp_path)
    assert sim.main(argv) == 0
    assert tuple(seen[key] for key in ("process", "res", "cap", "hbt", "temp", "vdd", "netlist")) == expected
    assert words in capsys.readouterr().out


# Settled point

END = CASES / "settled_end.txt"
TRANSIENT = "result 0.60012 0.00002 31.3 0.058"


def settled_args(**given):
    values = dict(corner="tt", process="tt", res="typ", cap="typ", hbt="typ", vdd=3.3, temp=27.0,
                  netlist="schematic", trim=32)
    values.update(given)
    return argparse.Namespace(**values)


def fake_settled_runs(monkeypatch, tmp_path, operating):
    """Runs that write the case's transient end and answer with the given operating point."""
    decks = {}

    def run(folder, name, text):
        decks[name] = text
        if name == "settled":
            shutil.copy(END, Path(folder) / "settled.raw")
            return TRANSIENT, Path(folder) / "settled.log"
        return operating, Path(folder) / "settled_op.log"

    monkeypatch.setattr(sim, "ROOT", tmp_path)
    monkeypatch.setattr(sim, "header", lambda *args: "* header")
    monkeypatch.setattr(sim, "run_deck", run)
    return decks


def test_settled_vref_is_the_operating_point_from_the_transients_end(monkeypatch, tmp_path, capsys):
    decks = fake_settled_runs(monkeypatch, tmp_path, "result 0.60000 31.2 0.058")
    sim.settled(settled_args())

    out = capsys.readouterr().out
    assert "VREF = 0.60000 V\n" in out
    assert "IDD = 31.20 uA\n" in out
    assert "-0.120 mV from the transient's end" in out

    lines = decks["settled_op"].splitlines()
    assert ".nodeset v(vref)=0.60012" in lines
    assert ".nodeset v(xdut.b)=0.6127" in lines
    assert ".nodeset v(xdut.b2)=0.5543" in lines
    assert "#" not in decks["settled_op"]
    assert "op" in lines
    assert "vsup sup 0 dc 3.3" in lines


@pytest.mark.parametrize("operating, words", [
    ("result 0.5733 31.2 0.058", "VREF has not settled"),
    ("result 0.60000 0.01 0.001", "core not running at the operating point"),
    ("result 0.60000 31.2", "three values"),
])
def test_settled_point_far_from_the_transient_or_off_fails(operating, words, monkeypatch, tmp_path):
    fake_settled_runs(monkeypatch, tmp_path, operating)
    with pytest.raises(sim.SimError, match=words):
        sim.settled(settled_args())


def test_final_nodes_leave_out_device_internal_nodes():
    assert sim.final_nodes(END) == {"vref": 0.60012, "xdut.b": 0.6127, "xdut.b2": 0.5543}


def test_final_nodes_of_a_missing_file_fail(tmp_path):
    with pytest.raises(sim.SimError, match="cannot read the run's end state"):
        sim.final_nodes(tmp_path / "settled.raw")


# Output folder

@pytest.mark.parametrize("argv", [[], ["--sweep-tc"]], ids=["sim", "sweep_tc"])
def test_unwritable_run_folder_stops_with_one_line(argv, monkeypatch, tmp_path, capsys):
    (tmp_path / "build").write_text("a file where the build folder goes\n")
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    monkeypatch.setattr(sim, "header", lambda *args: "* header")
    monkeypatch.setattr(ngspice, "kit_folder", lambda: tmp_path)
    monkeypatch.setattr(ngspice, "run", no_run)

    assert sim.main(argv) == 1
    error = capsys.readouterr().err
    assert error.startswith("sim: cannot make the run folder ")
    assert error.count("\n") == 1
