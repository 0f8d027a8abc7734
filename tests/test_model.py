import math

import numpy as np
import pytest

from arnbg import blocks, model
from arnbg.model import IB_SHARE, SINK_SHARE, Model, ModelError, Tables

ROOT = blocks.ROOT
CASES = ROOT / "tests" / "cases"

VT = 0.025852
IS1 = 1e-16
R1 = 280e3
R3 = 150e3
G2 = 27e-6


def ideal_tables(r1b=R1, offset=0.0, curvature=False, i2b_ratio=0.5, error=0.0):
    """Tables of ideal parts at 27 C alone: exponential diodes, linear resistors."""
    temps = np.array([27.0])
    ln_current = np.linspace(math.log(5e-8), math.log(8e-6), 81)
    q1_v = VT * (ln_current - math.log(IS1))[None, :]
    q2_v = VT * (ln_current - math.log(8 * IS1))[None, :]
    volts = np.linspace(0.2, 1.2, 51)
    tables = Tables(
        temps=temps, ln_current=ln_current, q1_v=q1_v, q2_v=q2_v,
        r_volts=volts, r1a=(volts / R1)[None, :], r1b=(volts / r1b)[None, :], r3=(volts / R3)[None, :],
        g2_volts=volts, g2=np.full((64, 1, volts.size), G2), offset=np.array([offset]))
    if curvature:
        tables.q3_volts = volts
        tables.ic3 = (IS1 * np.exp(volts / VT))[None, :]
        tables.ib3 = np.zeros((1, volts.size))
        tables.k_in = np.linspace(1e-8, 3e-6, 60)
        tables.k_out = 0.2 * tables.k_in[None, :]
        tables.mirror = {"b": np.ones(1), "v": np.ones(1), "ib": np.full(1, 0.25), "i2b": np.full(1, i2b_ratio)}
        core = 3.9e-6
        ib = IB_SHARE * 0.25 * core
        tables.squarer_ib = np.array([0.25 * core])
        tables.squarer_i2b = np.array([i2b_ratio * core])
        tables.squarer_in = np.linspace(0, 4 * ib, 101)
        ideal = 2 * ib + tables.squarer_in**2 / (8 * ib) - SINK_SHARE * i2b_ratio * core
        tables.squarer_out = (ideal + error * 2 * ib)[None, :]
    return tables


def banba_equal_resistors():
    """With R1B = R1A and no offset, Q1 and Q2 carry equal currents and VA - VB2 = VT ln 8."""
    collector = G2 * VT * math.log(8)
    va = VT * math.log(collector / IS1)
    current = va / R1 + collector
    return va, current


# Core and output against closed forms

def test_core_of_ideal_parts_has_the_banba_solution():
    va, current = banba_equal_resistors()
    point = Model(ideal_tables(), curvature=False).solve(27.0, 32)

    assert point.va == pytest.approx(va, abs=1e-6)
    assert point.va - point.vb2 == pytest.approx(VT * math.log(8), abs=1e-6)
    assert point.current == pytest.approx(current, rel=1e-5)
    assert point.vref == pytest.approx(R3 * current, rel=1e-5)


def test_offset_moves_vb_below_va_by_the_offset():
    point = Model(ideal_tables(r1b=0.95 * R1, offset=1e-3), curvature=False).solve(27.0, 32)
    assert point.va - point.vb == pytest.approx(1e-3, abs=1e-9)


def test_current_into_vref_raises_the_output_by_r3():
    plain = Model(ideal_tables(), curvature=False)
    base = plain.solve(27.0, 32).vref
    assert plain.solve(27.0, 32, vref=1e-9).vref - base == pytest.approx(R3 * 1e-9, rel=1e-3)
    assert plain.solve(27.0, 32, vref=-1e-9).vref - base == pytest.approx(-R3 * 1e-9, rel=1e-3)


def curvature_term(point, i2b_ratio):
    ib = IB_SHARE * 0.25 * point.current
    isq = 2 * ib + point.iin**2 / (8 * ib) - SINK_SHARE * i2b_ratio * point.current
    return 0.2 * isq


def test_squarer_term_follows_its_law_into_r3():
    point = Model(ideal_tables(curvature=True)).solve(27.0, 32)
    iin = IS1 * math.exp(point.va / VT)

    assert point.iin == pytest.approx(iin, rel=1e-4)
    assert point.ik == pytest.approx(curvature_term(point, 0.5), rel=1e-4)
    assert point.vref == pytest.approx(R3 * (point.current + point.ik), rel=1e-5)


def test_i2b_at_one_ib_leaves_ib_in_the_output():
    right = Model(ideal_tables(curvature=True)).solve(27.0, 32)
    wrong = Model(ideal_tables(curvature=True, i2b_ratio=0.25)).solve(27.0, 32)

    step = R3 * 0.2 * SINK_SHARE * 0.25 * right.current
    assert wrong.vref - right.vref == pytest.approx(step, rel=2e-3)
    assert step > 0.015


def test_squarer_error_adds_its_share_of_2ib():
    clean = Model(ideal_tables(curvature=True)).solve(27.0, 32)
    bowed = Model(ideal_tables(curvature=True, error=0.01)).solve(27.0, 32)
    assert bowed.isq - clean.isq == pytest.approx(0.01 * 2 * clean.ib, rel=1e-3)


def test_unknown_perturbation_and_missing_temperature_fail():
    plain = Model(ideal_tables(), curvature=False)
    with pytest.raises(ModelError):
        plain.solve(27.0, 32, r9=1e-9)
    with pytest.raises(ModelError):
        plain.solve(85.0, 32)


def test_core_outside_its_tables_fails():
    tables = ideal_tables()
    tables.g2 = np.full_like(tables.g2, 1e-9)
    with pytest.raises(ModelError):
        Model(tables, curvature=False).solve(27.0, 32)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_table_fails(bad):
    tables = ideal_tables()
    tables.r1a[0, 10] = bad
    with pytest.raises(ModelError):
        Model(tables, curvature=False)


# Tables from block runs

def test_merge_puts_27_c_in_place():
    temps = blocks.temperatures()
    outer = 3
    sweep = {"x": np.array([[temp + 1000 * row for temp in temps] for row in range(outer)]).ravel()}
    trim = {"x": np.array([27.0 + 1000 * row for row in range(outer)])}
    merged_temps, merged = blocks.merge(sweep, trim, outer)

    assert list(merged_temps) == sorted(list(temps) + [27.0])
    assert merged["x"].shape == (temps.size + 1, outer)
    assert np.allclose(merged["x"][:, 2] - 2000, merged_temps)


def test_columns_reads_a_wrdata_file():
    found = blocks.columns(CASES, "model_block.txt", ["i(vma)", "i(vmb)"], 3)
    assert list(found["i(vmb)"]) == [2e-6, 2.5e-6, 3e-6]


@pytest.mark.parametrize("name, columns, count", [
    ("model_block.txt", ["i(vmr)"], 3),
    ("model_block.txt", ["i(vma)"], 4),
    ("model_block_garbled.txt", ["i(vma)"], 3),
    ("model_block_nan.txt", ["i(vma)"], 3),
    ("model_block_absent.txt", ["i(vma)"], 3),
], ids=["missing_column", "wrong_count", "garbled", "nan", "missing_file"])
def test_columns_fails_on_bad_files(name, columns, count):
    with pytest.raises(blocks.BlockError):
        blocks.columns(CASES, name, columns, count)


def test_bench_circuit_drops_title_and_control():
    circuit = blocks.bench_circuit(ROOT / "benches" / "amp_offset.sp", 3.3)
    assert ".control" not in circuit and "echo" not in circuit and "{vdd" not in circuit
    assert "vsup sup 0 dc 3.3" in circuit
    assert "v(vg)=2" in circuit


# The command line

@pytest.mark.parametrize("argv, words", [
    (["--corner", "nokit"], "unknown corner 'nokit'"),
    (["--res", "nokit"], "unknown res corner"),
    (["--vdd", "abc"], "not a number"),
    (["--vdd", "5"], "outside 3.0 to 3.6"),
    (["--temp", "26"], "not one of the tables' temperatures"),
    (["--temp", "hot"], "not a number"),
    (["--netlist", "nokit"], "unknown netlist"),
])
def test_bad_arguments_stop_with_a_clear_error(argv, words, capsys):
    with pytest.raises(SystemExit) as stop:
        model.main(argv)
    assert stop.value.code == 2
    assert words in capsys.readouterr().err


def test_failing_block_run_stops_the_model(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").mkdir(parents=True)
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / "none.osdi").write_text("")
    runner = model.Runner(tmp_path / "run", "* no models", 3.3)
    with pytest.raises(blocks.BlockError):
        model.characterise(runner)


def caught_model(monkeypatch):
    """What main hands the block runs and the report, with neither run."""
    seen = {}

    def header(*args):
        seen["header"] = args
        return "* header"

    def report(characterised, runner, temp, where, source):
        seen.update(vdd=runner.vdd, temp=temp, where=where, source=source)

    monkeypatch.setattr(model, "header", header)
    monkeypatch.setattr(model, "characterise", lambda runner: None)
    monkeypatch.setattr(model, "report", report)
    return seen


@pytest.mark.parametrize("argv, passives, temp, vdd, words", [
    (["--corner", "ff"], ("ff", "wcs", "bcs", "bcs"), 27.0, 3.3, "passives of fast_hot"),
    (["--corner", "ss"], ("ss", "bcs", "wcs", "wcs"), 27.0, 3.3, "passives of slow_cold"),
    (["--corner", "fast_hot_crossed"], ("ff", "bcs", "bcs", "wcs"), 105.0, 3.6, "of fast_hot_crossed"),
    (["--corner", "ff", "--res", "typ", "--temp", "-40", "--vdd", "3.0"], ("ff", "typ", "bcs", "bcs"), -40.0,
     3.0, "res typ as given"),
], ids=["ff", "ss", "signoff_corner", "overrides"])
def test_corner_name_brings_its_passives_and_says_so(argv, passives, temp, vdd, words, monkeypatch):
    seen = caught_model(monkeypatch)
    assert model.main(argv) == 0
    assert seen["header"][:4] == passives
    assert (seen["temp"], seen["vdd"]) == (temp, vdd)
    assert words in seen["source"]
    assert seen["where"].startswith(f"{argv[1]} (")


def test_unwritable_out_folder_stops_with_one_line(tmp_path, capsys):
    (tmp_path / "build").write_text("a file where the folder goes\n")
    assert model.main(["--out", str(tmp_path / "build" / "model")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("arnbg.model: cannot make --out ")
    assert error.count("\n") == 1


def test_missing_extracted_netlist_stops_with_one_line(tmp_path, monkeypatch, capsys):
    (tmp_path / "design").mkdir()
    for cell in model.deck.CELLS:
        (tmp_path / "design" / f"{cell}.spice").write_text(f"* schematic {cell}\n")
    monkeypatch.setattr(model.deck, "ROOT", tmp_path)
    assert model.main(["--netlist", "extracted"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("arnbg.model: build/extracted/")
    assert error.endswith("is missing, run make layout\n")
    assert error.count("\n") == 1
