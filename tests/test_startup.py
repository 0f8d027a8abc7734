import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from arnbg import startup

CASES = Path(__file__).resolve().parent / "cases"
RAMP_END_S = 10e-6
TAU_S = 2e-6
RUNNING_V = 0.042


def write_run(path, time, vref, final=0.6, running=RUNNING_V):
    """Six columns in the bench's wrdata order: time, vref, time, vfinal, time, running."""
    time = np.asarray(time, dtype=float)
    constant = np.ones_like(time)
    np.savetxt(path, np.column_stack([time, vref, time, final * constant, time, running * constant]),
               fmt="%.12e")
    return path


def corners(times_us, volts, step_us=0.05):
    time = np.arange(0, times_us[-1] + step_us / 2, step_us) * 1e-6
    return time, np.interp(time, np.array(times_us) * 1e-6, volts)


def exponential(final=0.6, tau=TAU_S):
    time = np.linspace(0, 60e-6, 6001)
    after = np.clip(time - RAMP_END_S, 0, None)
    return time, final * (1 - np.exp(-after / tau))


# Known answers

def test_settle_us_of_ngspice_overshoot():
    # Falls from 0.66 V at 12 us to 0.6 V at 20 us, through 0.606 V at 19.2 us
    assert startup.settle_us(CASES / "startup_overshoot.txt") == pytest.approx(9.2, abs=1e-3)


def test_settle_us_of_exponential_rise(tmp_path):
    path = write_run(tmp_path / "startup.txt", *exponential())
    assert startup.settle_us(path) == pytest.approx(TAU_S * math.log(100) * 1e6, abs=1e-3)


def test_settle_us_band_follows_final_value(tmp_path):
    path = write_run(tmp_path / "startup.txt", *exponential(final=0.3), final=0.3)
    assert startup.settle_us(path) == pytest.approx(TAU_S * math.log(100) * 1e6, abs=1e-3)


def test_settle_us_inside_band_before_ramp_end(tmp_path):
    path = write_run(tmp_path / "startup.txt", *corners([0, 4, 8, 30], [0, 0, 0.6, 0.6]))
    assert startup.settle_us(path) == 0.0


@pytest.mark.parametrize("volts, expected_us", [
    ([0, 0, 0.70, 0.60, 0.59, 0.60, 0.60], 9.2),
    ([0, 0, 0.612, 0.60, 0.50, 0.60, 0.60], 10.82),
], ids=["large_then_small", "small_then_large"])
def test_settle_us_counts_the_last_exit(tmp_path, volts, expected_us):
    # Overshoot at 12 us, dip at 18 us, back at 0.6 V by 21 us
    time, vref = corners([0, 10, 12, 15, 18, 21, 30], volts)
    path = write_run(tmp_path / "startup.txt", time, vref)
    assert startup.settle_us(path) == pytest.approx(expected_us, abs=1e-6)


# Stuck or unsettled core

@pytest.mark.parametrize("running", [0.0, 0.005, 0.0199, -0.042])
def test_settle_us_rejects_core_at_part_current(tmp_path, running):
    path = write_run(tmp_path / "startup.txt", *exponential(), running=running)
    with pytest.raises(ValueError, match="bipolars off"):
        startup.settle_us(path)


def test_settle_us_accepts_core_just_running(tmp_path):
    path = write_run(tmp_path / "startup.txt", *exponential(), running=0.0201)
    assert startup.settle_us(path) == pytest.approx(TAU_S * math.log(100) * 1e6, abs=1e-3)


@pytest.mark.parametrize("times_us, volts", [
    ([0, 10, 12, 60], [0, 0, 0.3, 0.3]),
    ([0, 10, 12, 60], [0, 0, 0.62, 0.62]),
    ([0, 10, 12, 40, 60], [0, 0, 0.6, 0.6, 0.62]),
    ([0, 10, 12, 40, 60], [0, 0, 0.6, 0.6, 0.58]),
], ids=["stuck_low", "stuck_high", "drifts_up", "drifts_down"])
def test_settle_us_rejects_unsettled_waveform(tmp_path, times_us, volts):
    path = write_run(tmp_path / "startup.txt", *corners(times_us, volts))
    with pytest.raises(ValueError):
        startup.settle_us(path)


# Garbled or missing file

def test_settle_us_rejects_wrong_columns(tmp_path):
    time, vref = exponential()
    path = tmp_path / "startup.txt"
    np.savetxt(path, np.column_stack([time, vref, time, 0.6 * np.ones_like(time)]))
    with pytest.raises(ValueError):
        startup.settle_us(path)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("6.60000000e-01", "abc", 1),
    lambda text: text.replace("4.20000000e-02 \n", "nan \n", 1),
    lambda text: "\n".join(line.rsplit(None, 1)[0] if number == 30 else line
                           for number, line in enumerate(text.splitlines())),
    lambda text: "",
], ids=["bad_token", "nan", "short_row", "empty"])
def test_settle_us_rejects_garbled_file(tmp_path, edit):
    path = tmp_path / "startup.txt"
    path.write_text(edit((CASES / "startup_overshoot.txt").read_text()))
    with pytest.raises(ValueError):
        startup.settle_us(path)


def test_peak_is_the_highest_output_of_the_run(tmp_path):
    path = write_run(tmp_path / "startup.txt", *corners([0, 10, 12, 20, 40], [0, 0.3, 0.91, 0.6, 0.6]))
    assert startup.figures(path)[1] == pytest.approx(0.91, abs=1e-9)


def test_settle_us_rejects_missing_file(tmp_path):
    with pytest.raises(OSError):
        startup.settle_us(tmp_path / "startup.txt")


# Command line

def test_main_prints_settle_time(tmp_path, capsys):
    shutil.copy(CASES / "startup_overshoot.txt", tmp_path / "startup.txt")

    assert startup.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "settle_us = 9.200" in out
    assert "peak_v = 0.66" in out


def test_main_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    shutil.copy(CASES / "startup_overshoot.txt", tmp_path / "startup.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert startup.main([]) == 0
    assert "settle_us = 9.200" in capsys.readouterr().out


def test_main_fails_on_stuck_core_and_missing_file(tmp_path, capsys):
    write_run(tmp_path / "startup.txt", *exponential(), running=0.002)
    assert startup.main([str(tmp_path)]) == 1

    (tmp_path / "startup.txt").unlink()
    assert startup.main([str(tmp_path)]) == 1
    assert "settle_us" not in capsys.readouterr().out
