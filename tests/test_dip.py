import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from arnbg import dip

CASES = Path(__file__).resolve().parent / "cases"
RUNNING_V = 0.042
TAU_S = 2e-6


def supply(time, vdd=3.3, start=10e-6, level=1.5):
    """The bench's supply waveform, with a dip that the tests can move or make shallower."""
    return np.interp(time, [0, start, start + 1e-6, start + 11e-6, start + 12e-6, 1],
                     [vdd, vdd, level, level, vdd, vdd])


def write_run(path, time, vref, running=RUNNING_V, sup=None):
    """Six columns in the bench's wrdata order: time, sup, time, vref, time, running."""
    time = np.asarray(time, dtype=float)
    sup = supply(time) if sup is None else sup
    running = np.broadcast_to(running, time.shape)
    np.savetxt(path, np.column_stack([time, sup, time, vref, time, running]), fmt="%.12e")
    return path


def corners(times_us, volts, step_us=0.05, stop_us=100):
    time = np.arange(0, stop_us + step_us / 2, step_us) * 1e-6
    return time, np.interp(time, np.array(times_us) * 1e-6, volts)


def sag_and_decay(final=0.6, kick=0.5, tau=TAU_S):
    """Sags in the dip, jumps to final * (1 + kick) on the return edge, then decays."""
    time, vref = corners([0, 10, 12, 21, 100], [final, final, 0.8 * final, 0.8 * final, final])
    after = time >= dip.RETURN_START_S
    vref[after] = final * (1 + kick * np.exp(-(time[after] - dip.RETURN_START_S) / tau))
    return time, vref


def figures_of(tmp_path, time, vref, **options):
    return dip.figures(write_run(tmp_path / "dip.txt", time, vref, **options))


# Known answers

def test_figures_of_ngspice_dip():
    # Sags to 0.48 V at 12 us, peaks at 0.9 V at 22.5 us, falls to 0.57 V at 28 us and
    # rises to 0.6 V at 34 us, through 0.594 V at 32.8 us
    values = dip.figures(CASES / "dip_recovery.txt")
    assert values["peak_v"] == pytest.approx(0.9, abs=1e-6)
    assert values["overshoot_mv"] == pytest.approx(300.0, abs=1e-3)
    assert values["low_v"] == pytest.approx(0.48, abs=1e-6)
    assert values["recovery_us"] == pytest.approx(11.8, abs=1e-3)
    assert values["final_v"] == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("final", [0.6, 0.3])
def test_recovery_of_exponential_decay(tmp_path, final):
    values = figures_of(tmp_path, *sag_and_decay(final=final))
    assert values["recovery_us"] == pytest.approx(TAU_S * math.log(50) * 1e6, abs=2e-3)
    assert values["peak_v"] == pytest.approx(1.5 * final, abs=1e-6)
    assert values["overshoot_mv"] == pytest.approx(500 * final, abs=1e-3)
    assert values["low_v"] == pytest.approx(0.8 * final, abs=1e-6)


def test_figures_of_undershoot_on_return(tmp_path):
    values = figures_of(tmp_path, *sag_and_decay(kick=-0.5))
    assert values["recovery_us"] == pytest.approx(TAU_S * math.log(50) * 1e6, abs=2e-3)
    assert values["overshoot_mv"] == pytest.approx(0.0, abs=1e-6)
    # the dip runs to the end of the return edge, where VREF is still 0.3 V and rising
    assert values["low_v"] == pytest.approx(0.3, abs=1e-6)


def test_recovery_zero_when_back_in_band_at_the_return_edge(tmp_path):
    values = figures_of(tmp_path, *corners([0, 10, 12, 20, 21, 100], [0.6, 0.6, 0.5, 0.5, 0.598, 0.6]))
    assert values["recovery_us"] == 0.0


def test_overshoot_zero_without_a_peak(tmp_path):
    # The peak window holds the final one, so a rise from below gives no overshoot, never a negative one
    values = figures_of(tmp_path, *corners([0, 10, 12, 21, 24, 40, 100], [0.6, 0.6, 0.5, 0.5, 0.58, 0.6, 0.6]))
    assert values["peak_v"] == pytest.approx(0.6, abs=1e-9)
    assert values["overshoot_mv"] == pytest.approx(0.0, abs=1e-6)
    assert values["recovery_us"] == pytest.approx(3.0 + 16 * 0.014 / 0.02, abs=1e-6)


# The worst of several excursions, in both orders

@pytest.mark.parametrize("volts, expected", [
    ([0.80, 0.60, 0.70], 0.80),
    ([0.70, 0.60, 0.80], 0.80),
], ids=["larger_first", "larger_second"])
def test_peak_is_the_highest_bump(tmp_path, volts, expected):
    time, vref = corners([0, 10, 12, 21, 23, 26, 29, 40, 100],
                         [0.6, 0.6, 0.5, 0.5, volts[0], volts[1], volts[2], 0.6, 0.6])
    assert figures_of(tmp_path, time, vref)["peak_v"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("volts, expected", [
    ([0.40, 0.50, 0.45], 0.40),
    ([0.45, 0.50, 0.40], 0.40),
], ids=["deeper_first", "deeper_second"])
def test_low_is_the_deepest_sag(tmp_path, volts, expected):
    time, vref = corners([0, 10, 12, 16, 20, 22, 30, 100],
                         [0.6, 0.6, volts[0], volts[1], volts[2], 0.6, 0.6, 0.6])
    assert figures_of(tmp_path, time, vref)["low_v"] == pytest.approx(expected, abs=1e-6)


def test_low_is_taken_in_the_dip_alone(tmp_path):
    # An undershoot after the return edge is deeper than the sag, and is not the dip's low
    time, vref = corners([0, 10, 12, 21, 22, 26, 34, 100], [0.6, 0.6, 0.5, 0.5, 0.6, 0.4, 0.6, 0.6])
    assert figures_of(tmp_path, time, vref)["low_v"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("volts, expected_us", [
    ([0.70, 0.60, 0.59, 0.60], 9.2),
    ([0.612, 0.60, 0.50, 0.60], 10.82),
], ids=["large_then_small", "small_then_large"])
def test_recovery_counts_the_last_exit(tmp_path, volts, expected_us):
    # Overshoot at 23 us, dip at 29 us, back at 0.6 V by 32 us
    time, vref = corners([0, 10, 12, 21, 23, 26, 29, 32, 100],
                         [0.6, 0.6, 0.5, 0.5, *volts, 0.6])
    assert figures_of(tmp_path, time, vref)["recovery_us"] == pytest.approx(expected_us, abs=1e-6)


# Stuck, unsettled or another waveform

@pytest.mark.parametrize("running", [0.0, 0.005, 0.0199, -0.042])
def test_rejects_core_off_at_the_operating_point(tmp_path, running):
    time, vref = sag_and_decay()
    levels = np.where(time < 1e-6, running, RUNNING_V)
    with pytest.raises(ValueError, match="bipolars off"):
        figures_of(tmp_path, time, vref, running=levels)


@pytest.mark.parametrize("running", [0.0, 0.005, 0.0199])
def test_rejects_core_stopped_at_the_end(tmp_path, running):
    time, vref = sag_and_decay()
    levels = np.where(time < 30e-6, RUNNING_V, running)
    with pytest.raises(ValueError, match="core not running"):
        figures_of(tmp_path, time, vref, running=levels)


def test_accepts_core_just_running(tmp_path):
    values = figures_of(tmp_path, *sag_and_decay(), running=0.0201)
    assert values["recovery_us"] == pytest.approx(TAU_S * math.log(50) * 1e6, abs=2e-3)


@pytest.mark.parametrize("times_us, volts", [
    ([0, 10, 12, 21, 30, 100], [0.6, 0.6, 0.5, 0.5, 0.6, 0.62]),
    ([0, 10, 12, 21, 30, 100], [0.6, 0.6, 0.5, 0.5, 0.6, 0.58]),
], ids=["drifts_up", "drifts_down"])
def test_rejects_drift_at_the_end(tmp_path, times_us, volts):
    with pytest.raises(ValueError, match="not settled"):
        figures_of(tmp_path, *corners(times_us, volts))


def test_rejects_ripple_at_the_end(tmp_path):
    time, vref = sag_and_decay()
    vref = vref + 0.0006 * np.sin(2 * np.pi * time / 1e-6)
    with pytest.raises(ValueError, match="not settled"):
        figures_of(tmp_path, time, vref)


def test_rejects_movement_before_the_dip(tmp_path):
    with pytest.raises(ValueError, match="before the dip"):
        figures_of(tmp_path, *corners([0, 10, 12, 21, 30, 100], [0.58, 0.6, 0.5, 0.5, 0.6, 0.6]))


@pytest.mark.parametrize("sup", [
    lambda time: supply(time, start=20e-6),
    lambda time: supply(time, level=1.8),
    lambda time: supply(time, vdd=1.5),
    lambda time: np.where(time < 22e-6, supply(time), 3.0),
], ids=["later_dip", "shallower_dip", "no_dip", "returns_elsewhere"])
def test_rejects_another_supply_waveform(tmp_path, sup):
    time, vref = sag_and_decay()
    with pytest.raises(ValueError, match="supply"):
        figures_of(tmp_path, time, vref, sup=sup(time))


def test_rejects_short_run(tmp_path):
    time, vref = corners([0, 10, 12, 21, 25], [0.6, 0.6, 0.5, 0.5, 0.6], stop_us=25)
    with pytest.raises(ValueError, match="does not span"):
        figures_of(tmp_path, time, vref)


# Garbled or missing file

def test_rejects_wrong_columns(tmp_path):
    time, vref = sag_and_decay()
    path = tmp_path / "dip.txt"
    np.savetxt(path, np.column_stack([time, supply(time), time, vref]))
    with pytest.raises(ValueError, match="columns"):
        dip.figures(path)


def test_rejects_unequal_time_columns(tmp_path):
    time, vref = sag_and_decay()
    path = tmp_path / "dip.txt"
    np.savetxt(path, np.column_stack([time, supply(time), time * 2, vref, time, RUNNING_V + 0 * time]))
    with pytest.raises(ValueError, match="time columns"):
        dip.figures(path)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("9.00000000e-01", "abc", 1),
    lambda text: text.replace("4.20000000e-02 \n", "nan \n", 1),
    lambda text: "\n".join(line.rsplit(None, 1)[0] if number == 30 else line
                           for number, line in enumerate(text.splitlines())),
    lambda text: "",
], ids=["bad_token", "nan", "short_row", "empty"])
def test_rejects_garbled_file(tmp_path, edit):
    source = (CASES / "dip_recovery.txt").read_text()
    edited = edit(source)
    assert edited != source
    path = tmp_path / "dip.txt"
    path.write_text(edited)
    with pytest.raises(ValueError):
        dip.figures(path)


def test_rejects_missing_file(tmp_path):
    with pytest.raises(OSError):
        dip.figures(tmp_path / "dip.txt")


# Command line

def test_main_prints_figures(tmp_path, capsys):
    shutil.copy(CASES / "dip_recovery.txt", tmp_path / "dip.txt")

    assert dip.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    for line in ["peak_v = 0.90000", "overshoot_mv = 300.00", "low_v = 0.48000",
                 "recovery_us = 11.800", "final_v = 0.60000"]:
        assert line in out


def test_main_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    shutil.copy(CASES / "dip_recovery.txt", tmp_path / "dip.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert dip.main([]) == 0
    assert "recovery_us = 11.800" in capsys.readouterr().out


def test_main_prints_no_figure_on_failure(tmp_path, capsys):
    time, vref = sag_and_decay()
    write_run(tmp_path / "dip.txt", time, vref, running=np.where(time < 30e-6, RUNNING_V, 0.002))
    assert dip.main([str(tmp_path)]) == 1

    (tmp_path / "dip.txt").unlink()
    assert dip.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "arnbg.dip:" in captured.err
