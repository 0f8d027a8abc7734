import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from arnbg import ngspice, trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import plots  # noqa: E402
import sim  # noqa: E402

TT = plots.Corner("tt", "tt", 3.3, 27.0)
SLOW = plots.Corner("slow_cold", "ss", 3.0, -40.0, "bcs", "wcs", "wcs")


def law_points(slope, vref27):
    return [(code, temp, vref27(code) + slope(code) * (temp - 27))
            for code in range(trim.CODE_COUNT) for temp in sim.sweep_temps()]


def law_readings(chosen):
    """VREF at 27 C of a part on the design's trim law whose right code is chosen."""
    t = trim.tau(27.0)
    gain = trim.g(chosen)
    vc = trim.target(27.0) - trim.DESIGN.vp_v * t * gain - trim.DESIGN.vq_v * t**2 * gain**2
    return lambda code: trim.model_vref(trim.g(code), 27.0, vc, trim.DESIGN.vp_v)


def fake_header(process, res, cap, hbt, temp, netlist):
    return f"* header {process} {res} {cap} {hbt} {temp:g} {netlist}"


def check_png(path):
    assert Image.open(path).size == (640, 400)
    assert path.stat().st_size < 80e3


# Corners of the limits file

def test_read_corners_of_a_limits_file():
    corners = plots.read_corners(CASES / "plots_limits.toml")
    assert corners == {"tt": TT, "slow_cold": SLOW}
    assert list(corners) == ["tt", "slow_cold"]


def test_read_corners_of_the_locked_limits():
    corners = plots.read_corners()
    assert list(corners) == ["tt", "slow_cold", "fast_hot", "slow_cold_crossed", "fast_hot_crossed"]
    assert corners["slow_cold_crossed"] == plots.Corner("slow_cold_crossed", "ss", 3.0, -40.0, "wcs", "wcs", "bcs")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('process = "ss"', 'process = "nokit"'), "process 'nokit'"),
    (lambda text: text.replace('res = "bcs"', 'res = "nokit"'), "res 'nokit'"),
    (lambda text: text.replace("vdd = 3.0\n", ""), "no number for vdd"),
    (lambda text: text.replace("temp = 27", 'temp = "27"'), "no number for temp"),
    (lambda text: text.replace('name = "slow_cold"', 'name = "tt"'), "given twice"),
    (lambda text: text.replace('name = "slow_cold"\n', ""), "has no name"),
    (lambda text: text.replace("[[corner]]", "[[mode]]"), "no \\[\\[corner\\]\\]"),
    (lambda text: text.replace("vdd = 3.3", "vdd = "), "plots_limits.toml"),
], ids=["process", "passive", "no_vdd", "text_temp", "repeated", "no_name", "no_corner", "garbled"])
def test_read_corners_refuses_a_bad_file(tmp_path, edit, message):
    path = tmp_path / "plots_limits.toml"
    path.write_text(edit((CASES / "plots_limits.toml").read_text()))
    with pytest.raises(plots.PlotError, match=message):
        plots.read_corners(path)


def test_read_corners_refuses_a_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_corners(tmp_path / "missing.toml")


def test_pick_refuses_an_unknown_corner():
    corners = plots.read_corners(CASES / "plots_limits.toml")
    assert plots.pick(corners, "slow_cold") == SLOW
    with pytest.raises(plots.PlotError, match="no corner 'nokit'.*tt, slow_cold"):
        plots.pick(corners, "nokit")


def test_point_takes_the_corner_values_unless_given():
    corners = {"tt": TT, "slow_cold": SLOW}
    assert plots.point(corners, "slow_cold", None, None) == (SLOW, -40.0, 3.0)
    assert plots.point(corners, "slow_cold", 105.0, 3.3) == (SLOW, 105.0, 3.3)
    assert plots.point_label(SLOW, 105.0, 3.0) == "slow_cold, 105 C, 3.0 V"


# Decks built from the benches

def test_bench_deck_puts_the_corner_in_front_and_the_control_at_the_end(monkeypatch):
    monkeypatch.setattr(sim, "header", fake_header)
    lines = plots.bench_deck(CASES / "bench_case.sp", SLOW, 105.0, 3.0, "echo added").splitlines()

    assert lines[0] == "arnbg bench case: the plots' deck builder"
    assert lines[1] == "* header ss bcs wcs wcs 105 extracted"
    assert "vsup sup 0 dc 3 ac 1" in lines
    assert not [line for line in lines if ".include" in line or "{" in line]
    assert lines.index("echo figure = 1") < lines.index("echo added") == lines.index(".endc") - 1


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".include ../design/arnbg.spice\n", ""), "one .include"),
    (lambda text: text.replace(".include ../design/arnbg.spice\n", ".include ../design/arnbg.spice\n" * 2), "one .include"),
    (lambda text: text.replace(".endc\n", ""), "one .endc"),
    (lambda text: text.replace(".endc\n", ".endc\n.control\n.endc\n"), "one .endc"),
    (lambda text: text.replace("{vdd} ac", "{vdd} {temp} ac"), "other than"),
], ids=["no_include", "two_includes", "no_endc", "two_endc", "unknown_parameter"])
def test_bench_deck_refuses_a_deck_it_cannot_fill(tmp_path, monkeypatch, edit, message):
    monkeypatch.setattr(sim, "header", fake_header)
    path = tmp_path / "bench.sp"
    path.write_text(edit((CASES / "bench_case.sp").read_text()))
    with pytest.raises(plots.PlotError, match=message):
        plots.bench_deck(path, TT, 27.0, 3.3, "echo added")


def test_psrr_deck_keeps_the_bench_circuit_and_adds_the_curve(monkeypatch):
    monkeypatch.setattr(sim, "header", fake_header)
    text = plots.bench_deck(ROOT / "benches" / "psrr.sp", SLOW, 105.0, 3.0, plots.PSRR_CONTROL)

    assert text.startswith("arnbg psrr: supply rejection at a trim code\n* header ss bcs wcs wcs 105 extracted\n")
    assert "vsup sup 0 dc 3 ac 1\n" in text
    assert "echo psrr_10k_db = $&rej_10k" in text
    assert text.index("echo psrr_10k_db") < text.index("ac dec 20 1 1e+08") < text.index(".endc")


def test_startup_deck_writes_the_bench_file_before_its_own(monkeypatch):
    monkeypatch.setattr(sim, "header", fake_header)
    text = plots.bench_deck(ROOT / "benches" / "startup.sp", SLOW, -40.0, 3.3, plots.STARTUP_CONTROL)

    # wr_singlescale would change startup.txt's six columns, so it must come after it
    assert text.index("wrdata startup.txt") < text.index("set wr_singlescale") < text.index("wrdata startup_supply.txt")
    assert "vsup sup 0 dc 3.3 pwl(0 0 10u 3.3)" in text


# Supply rejection of a run

PSRR_LOG = "vref_op = 0.6\npsrr_10k_db = 45.9\npsrr_10m_db = 55.3\n"


def write_curve(path, start=1.0, stop=1e8):
    freqs = np.logspace(np.log10(start), np.log10(stop), 161)
    rejection = 70 - 10 * np.log10(1 + freqs / 1e3)
    lines = [" frequency      rejection_db"] + [f" {f:.7e}  {r:.7e}" for f, r in zip(freqs, rejection)]
    path.write_text("\n".join(lines) + "\n")
    return freqs, rejection


def test_read_psrr_returns_the_curve_and_the_bench_figure(tmp_path):
    freqs, rejection = write_curve(tmp_path / "curve.txt")
    found, values, at_10k = plots.read_psrr(PSRR_LOG, tmp_path / "curve.txt", "psrr.log")

    assert at_10k == 45.9
    assert found == pytest.approx(freqs, rel=1e-7)
    assert values == pytest.approx(rejection, rel=1e-7)


@pytest.mark.parametrize("log, span, message", [
    ("vref_op = 0.3\ncore not running\n", (1, 1e8), "core not running"),
    ("vref_op = 0.6\npsrr_10m_db = 55.3\n", (1, 1e8), "no psrr_10k_db"),
    ("psrr_10k_db = nan\n", (1, 1e8), "not finite"),
    (PSRR_LOG, (100, 1e8), "do not span"),
    (PSRR_LOG, (1, 1e7), "do not span"),
], ids=["stuck", "no_figure", "nan", "short_low", "short_high"])
def test_read_psrr_refuses_a_bad_run(tmp_path, log, span, message):
    write_curve(tmp_path / "curve.txt", *span)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_psrr(log, tmp_path / "curve.txt", "psrr.log")


def test_read_psrr_refuses_a_missing_curve(tmp_path):
    with pytest.raises(plots.PlotError, match="psrr.log"):
        plots.read_psrr(PSRR_LOG, tmp_path / "curve.txt", "psrr.log")


# Noise table

def test_read_noise_of_a_table():
    freqs, densities = plots.read_noise(CASES / "noise_density.csv")

    assert freqs == pytest.approx(10.0 ** np.arange(8))
    assert densities == pytest.approx(100e-9 * np.sqrt(1 + 100 / freqs), rel=1e-6)


@pytest.mark.parametrize("edit", [
    lambda lines: ["freq,density"] + lines[1:],
    lambda lines: lines[:1] + ["10,abc"] + lines[2:],
    lambda lines: lines[:1] + ["10,nan"] + lines[2:],
    lambda lines: lines[:1] + ["10,0"] + lines[2:],
    lambda lines: lines[:1] + ["-10,1e-7"] + lines[2:],
    lambda lines: lines[:1] + ["10,1e-7,3"] + lines[2:],
    lambda lines: lines[:2],
    lambda lines: lines[:1] + lines[1:][::-1],
    lambda lines: [],
], ids=["header", "word", "nan", "zero", "negative_frequency", "three_columns", "one_row", "falling", "empty"])
def test_read_noise_refuses_a_garbled_table(tmp_path, edit):
    path = tmp_path / "noise_density.csv"
    path.write_text("\n".join(edit((CASES / "noise_density.csv").read_text().splitlines())) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_noise(path)


def test_read_noise_refuses_a_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read the noise table"):
        plots.read_noise(tmp_path / "noise_density.csv")


# Trimmed code, trim law

def test_trimmed_takes_each_corner_its_own_code_and_box_tc():
    sweeps = {"tt": law_points(lambda code: 2e-6 * (code + 1), law_readings(33)),
              "slow_cold": law_points(lambda code: -3e-6 * (code + 1), law_readings(26))}
    result = plots.trimmed(sweeps)

    assert {name: value[0] for name, value in result.items()} == {"tt": 33, "slow_cold": 26}
    assert result["tt"][3] == pytest.approx(2e-6 * 34 / 0.6 * 1e6, rel=1e-6)
    assert result["slow_cold"][3] == pytest.approx(3e-6 * 27 / 0.6 * 1e6, rel=1e-6)
    assert result["tt"][1] == sim.by_code(sweeps["tt"])[33][0]


@pytest.mark.parametrize("kink", [5, 50])
def test_trim_law_gives_the_largest_step(kink):
    points = law_points(lambda code: 0.0, lambda code: 0.55 + 0.002 * code + (0.001 if code >= kink else 0))
    codes, vrefs, step = plots.trim_law(points)

    assert codes == list(range(trim.CODE_COUNT))
    assert vrefs[kink] - vrefs[kink - 1] == pytest.approx(0.003)
    assert step == pytest.approx(3.0, rel=1e-6)


# Figures

def test_every_figure_is_small(tmp_path):
    sweeps = {"tt": law_points(lambda code: 2e-6 * (code - 20), law_readings(32)),
              "slow_cold": law_points(lambda code: 1e-6 * (code - 30), law_readings(30))}
    freqs = np.logspace(0, 8, 161)
    times = np.linspace(0, 100e-6, 5001)
    vref = 0.6 * (1 - np.exp(-np.clip(times - 10e-6, 0, None) / 2e-6))
    vdd = np.clip(times / 10e-6, 0, 1) * 3.3

    plots.draw_trimmed(sweeps, tmp_path / "vref_trimmed.png")
    plots.draw_trim_law(sweeps, tmp_path / "trim_law.png")
    plots.draw_psrr({"tt, 27 C, 3.3 V": (freqs, 70 - np.log10(freqs), 66.0)}, tmp_path / "psrr.png")
    plots.draw_startup("tt, 27 C, 3.3 V", (times, vref, vdd, 9.2), tmp_path / "startup.png")
    plots.draw_noise(*plots.read_noise(CASES / "noise_density.csv"), "tests/cases/noise_density.csv",
                     tmp_path / "noise.png")
    for name in ("vref_trimmed", "trim_law", "psrr", "startup", "noise"):
        check_png(tmp_path / f"{name}.png")


# Command line

def no_run(*args, **kwargs):
    raise AssertionError("ngspice must not run")


@pytest.fixture
def offline(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "kit_folder", lambda: tmp_path)
    monkeypatch.setattr(sim, "run_deck", no_run)
    monkeypatch.setattr(plots, "OUT", tmp_path / "plots")
    monkeypatch.setattr(plots, "DATA", tmp_path / "data")
    return tmp_path


def test_unknown_corner_is_refused_before_any_run(offline, capsys):
    assert plots.main(["--corner", "nokit", "vref_trimmed"]) == 1
    assert "no corner 'nokit'" in capsys.readouterr().err
    assert not (offline / "plots").exists()


def test_repeated_corner_is_refused(offline, capsys):
    assert plots.main(["--corner", "tt", "--corner", "tt", "trim_law"]) == 1
    assert "corner tt is given twice" in capsys.readouterr().err


def test_noise_plot_needs_a_table(offline, capsys):
    assert plots.main([]) == 1
    assert "needs --noise FILE" in capsys.readouterr().err
    assert plots.main(["--noise", str(offline / "missing.csv")]) == 1
    assert "cannot read the noise table" in capsys.readouterr().err


def test_unknown_plot_is_refused(offline):
    with pytest.raises(SystemExit) as stop:
        plots.main(["nokit"])
    assert stop.value.code != 0


def fake_runs(monkeypatch, fail=None):
    """Runs that return made-up data, counting how many run at once."""
    state = {"running": 0, "most": 0, "calls": []}
    lock = threading.Lock()

    def counted(kind, value):
        def run(corner, *point):
            with lock:
                state["running"] += 1
                state["most"] = max(state["most"], state["running"])
                state["calls"].append((kind, corner.name, *point))
            time.sleep(0.05)
            with lock:
                state["running"] -= 1
            if (kind, corner.name) == fail:
                raise sim.SimError(f"{kind}.log: core not running (code 32 at -40 C)")
            return value
        return run

    freqs = np.logspace(0, 8, 161)
    times = np.linspace(0, 100e-6, 2001)
    sweep = law_points(lambda code: 1e-6 * (code - 20), law_readings(35))
    monkeypatch.setattr(plots, "run_sweep", counted("sweep", sweep))
    monkeypatch.setattr(plots, "run_psrr", counted("psrr", (freqs, 70 - np.log10(freqs), 60.0)))
    monkeypatch.setattr(plots, "run_startup", counted("startup", (times, 0.6 + 0 * times, 3.3 + 0 * times, 5.0)))
    return state


def test_main_runs_two_at_a_time_and_makes_every_plot(offline, monkeypatch, capsys):
    state = fake_runs(monkeypatch)
    assert plots.main(["--noise", str(CASES / "noise_density.csv")]) == 0

    assert state["most"] == plots.WORKERS == 2
    corners = ["tt", "slow_cold", "fast_hot", "slow_cold_crossed", "fast_hot_crossed"]
    assert sorted(state["calls"]) == sorted(
        [("sweep", name) for name in corners]
        + [("psrr", "tt", 27.0, 3.3), ("psrr", "slow_cold", 105.0, 3.0), ("startup", "slow_cold_crossed", -40.0, 3.3)])
    for name in plots.PLOTS:
        check_png(offline / "plots" / f"{name}.png")
    assert "trimmed tt: code 35" in capsys.readouterr().out


def test_main_fails_when_a_run_fails_and_makes_the_other_plots(offline, monkeypatch, capsys):
    fake_runs(monkeypatch, fail=("psrr", "slow_cold"))
    assert plots.main(["psrr", "startup"]) == 1

    assert "psrr slow_cold, 105 C, 3.0 V: psrr.log: core not running" in capsys.readouterr().err
    assert not (offline / "plots" / "psrr.png").exists()
    check_png(offline / "plots" / "startup.png")


def test_fresh_removes_the_files_of_an_earlier_run(tmp_path):
    (tmp_path / "startup.txt").write_text("old")
    (tmp_path / "startup.sp").write_text("deck")
    plots.fresh(tmp_path, "startup.txt", "startup_supply.txt")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["startup.sp"]
