import math
from pathlib import Path

import numpy as np
import pytest

from arnbg import measure
from arnbg.trim import CODE_COUNT

CASES = Path(__file__).resolve().parent / "cases"
TAU_S = 1e-6
STEP_S = 1e-6


# Settling time

def test_settle_time_of_rc_step_rising():
    data = measure.read_wrdata(CASES / "rc_step.txt")

    settled = measure.settle_time(data["time"], data["v(out)"], 0.6)
    assert settled - STEP_S == pytest.approx(TAU_S * math.log(100), abs=5e-9)

    wide = measure.settle_time(data["time"], data["v(out)"], 0.6, band=0.02)
    assert wide - STEP_S == pytest.approx(TAU_S * math.log(50), abs=5e-9)


def test_settle_time_of_falling_exponential():
    time = np.linspace(0, 10e-6, 4001)
    wave = 0.3 + 0.3 * np.exp(-time / TAU_S)

    settled = measure.settle_time(time, wave, 0.3)
    assert settled == pytest.approx(TAU_S * math.log(100), abs=5e-9)


def test_settle_time_takes_the_last_exit_from_the_band():
    # Overshoot above the band, then a dip below it, then inside
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    wave = [0.0, 1.2, 0.95, 1.005, 1.0, 1.0]
    assert measure.settle_time(time, wave, 1.0) == pytest.approx(2 + 0.04 / 0.055)

    # Same, with the dip and the overshoot swapped
    wave = [2.0, 0.8, 1.05, 0.995, 1.0, 1.0]
    assert measure.settle_time(time, wave, 1.0) == pytest.approx(2 + 0.04 / 0.055)


def test_settle_time_inside_from_the_start():
    assert measure.settle_time([1.0, 2.0, 3.0], [0.601, 0.6, 0.5995], 0.6) == 1.0


@pytest.mark.parametrize("time, wave, final", [
    ([], [], 0.6),
    ([0.0, 1.0, 2.0], [0.0, 0.6], 0.6),
    ([0.0, 2.0, 1.0], [0.0, 0.6, 0.6], 0.6),
    ([0.0, 1.0, 1.0], [0.0, 0.6, 0.6], 0.6),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.6], 0.6),
    ([0.0, 1.0, 2.0], [0.0, 0.6, 0.6], 0.0),
    ([0.0, 1.0, 2.0], [0.0, 0.6, 0.6], "abc"),
    ([0.0, 1.0, 2.0], [0.0, 0.1, 0.2], 0.6),
    ([0.0, 1.0, 2.0], [0.0, 0.6, 0.5], 0.6),
])
def test_settle_time_rejects_bad_input(time, wave, final):
    with pytest.raises(ValueError):
        measure.settle_time(time, wave, final)


# Box temperature coefficient

def test_box_tc_of_straight_line():
    temps = np.array([-40.0, 27.0, 105.0])
    values = 0.6 * (1 + 50e-6 * (temps - 27.0))
    assert measure.box_tc_ppm(temps, values) == pytest.approx(50.0, rel=1e-9)
    assert measure.box_tc_ppm(temps, -values) == pytest.approx(50.0, rel=1e-9)


def test_box_tc_of_bow():
    ppm = measure.box_tc_ppm([-40.0, 27.0, 105.0], [0.5994, 0.6, 0.5997])
    assert ppm == pytest.approx(0.0006 / (0.6 * 145) * 1e6, rel=1e-9)


def test_box_tc_interpolates_27c_in_any_order():
    temps = [105.0, -40.0, 0.0, 60.0]
    values = [0.603, 0.600, 0.600, 0.606]
    v27 = 0.600 + 0.006 * 27 / 60
    expected = 0.006 / (v27 * 145) * 1e6

    assert measure.box_tc_ppm(temps, values) == pytest.approx(expected, rel=1e-9)
    assert measure.box_tc_ppm(temps[::-1], values[::-1]) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("temps, values", [
    ([-40.0, 105.0], [0.6, 0.6]),
    ([-40.0, 27.0, 105.0], [0.6, 0.6]),
    ([30.0, 60.0, 105.0], [0.6, 0.6, 0.6]),
    ([-40.0, -10.0, 20.0], [0.6, 0.6, 0.6]),
    ([-40.0, 27.0, 27.0, 105.0], [0.6, 0.6, 0.6, 0.6]),
    ([-40.0, 27.0, 105.0], [0.6, float("nan"), 0.6]),
    ([-40.0, 27.0, 105.0], [0.1, 0.0, 0.1]),
    ([-40.0, "warm", 105.0], [0.6, 0.6, 0.6]),
])
def test_box_tc_rejects_bad_input(temps, values):
    with pytest.raises(ValueError):
        measure.box_tc_ppm(temps, values)


# wrdata reader

def test_read_wrdata_rc_step():
    data = measure.read_wrdata(CASES / "rc_step.txt")

    assert data.names == ("time", "v(out)")
    assert len(data) == 2
    assert data[0].size == 481
    assert data["time"][-1] == pytest.approx(12e-6)
    assert data["v(out)"][-1] == pytest.approx(0.59998997)
    assert np.array_equal(data["v(out)"], data[1])

    inside = data["time"] > STEP_S
    rise = 0.6 * (1 - np.exp(-(data["time"][inside] - STEP_S) / TAU_S))
    assert np.max(np.abs(data["v(out)"][inside] - rise)) < 1e-3


def test_read_wrdata_complex_columns_by_position():
    data = measure.read_wrdata(CASES / "rc_ac.txt")

    assert data.names == ("frequency", "v(out)", "v(out)")
    omega_tau = 2 * math.pi * data["frequency"] * 1e3 * 1e-9
    assert data[1] == pytest.approx(1 / (1 + omega_tau**2), rel=1e-6)
    assert data[2] == pytest.approx(-omega_tau / (1 + omega_tau**2), rel=1e-6)

    with pytest.raises(KeyError):
        data["v(out)"]


def test_read_wrdata_unknown_column():
    data = measure.read_wrdata(CASES / "rc_step.txt")
    with pytest.raises(KeyError):
        data["v(in)"]


@pytest.mark.parametrize("name", [
    "wr_bad_token.txt",
    "wr_short_row.txt",
    "wr_header_only.txt",
    "wr_header_mismatch.txt",
    "wr_nan.txt",
    "wr_second_header.txt",
    "wr_bad_first_row.txt",
])
def test_read_wrdata_rejects_garbled_file(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name)


def test_read_wrdata_rejects_empty_and_missing_file(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(empty)
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(CASES / "no_such_file.txt")


# Figure parser

def test_parse_figures_of_ngspice_log():
    figures = measure.parse_figures((CASES / "rc_meas.log").read_text())

    assert figures == {
        "vavg": pytest.approx(0.599968),
        "t90": pytest.approx(3.303081e-6),
        "t90_us": pytest.approx(3.30308),
    }
    settled = 0.6 - 0.3 * (math.exp(-9) - math.exp(-11))
    assert figures["vavg"] == pytest.approx(settled, abs=1e-6)
    assert figures["t90"] == pytest.approx(STEP_S + TAU_S * math.log(10), abs=2e-9)


def test_parse_figures_signs_and_repeats():
    text = "a = -1.5e-3\nb=2\n  c =  +4 V\nnote: d = 7\na = 3\n"
    assert measure.parse_figures(text) == {"a": 3.0, "b": 2.0, "c": 4.0}
    assert measure.parse_figures("a = 3\na = -1.5e-3\n") == {"a": -1.5e-3}


def test_parse_figures_rejects_failed_measure():
    with pytest.raises(ValueError, match="t90_us"):
        measure.parse_figures((CASES / "rc_meas_failed.log").read_text())


@pytest.mark.parametrize("text", ["a = abc\n", "a =\n", "a = nan\n", "a = inf\n", "a = 1.2.3\n"])
def test_parse_figures_rejects_bad_value(text):
    with pytest.raises(ValueError):
        measure.parse_figures(text)


# Trim steps

CODES = np.arange(CODE_COUNT)


def test_trim_steps_of_even_ramp_in_any_order():
    vrefs = 0.55 + 2e-3 * CODES
    assert measure.trim_steps(CODES, vrefs) == (pytest.approx(2.0), True)
    assert measure.trim_steps(CODES[::-1], vrefs[::-1]) == (pytest.approx(2.0), True)
    assert measure.trim_steps(CODES, vrefs[::-1]) == (pytest.approx(2.0), False)


@pytest.mark.parametrize("rise_mv, fall_mv, largest_mv", [(5.0, -3.0, 5.0), (3.0, -7.0, 7.0)])
def test_trim_steps_largest_step_up_or_down(rise_mv, fall_mv, largest_mv):
    steps = np.full(CODE_COUNT - 1, 2e-3)
    steps[40] = rise_mv * 1e-3
    steps[10] = fall_mv * 1e-3
    vrefs = 0.55 + np.concatenate([[0.0], np.cumsum(steps)])

    assert measure.trim_steps(CODES, vrefs) == (pytest.approx(largest_mv), False)
    assert measure.trim_steps(CODES[::-1], vrefs[::-1]) == (pytest.approx(largest_mv), False)


def test_trim_steps_flat_step_is_not_monotonic():
    vrefs = 0.55 + 2e-3 * CODES
    vrefs[33] = vrefs[32]
    assert measure.trim_steps(CODES, vrefs).monotonic is False


@pytest.mark.parametrize("codes, vrefs", [
    (CODES[:-1], np.zeros(CODE_COUNT - 1)),
    (np.append(CODES, 5), np.zeros(CODE_COUNT + 1)),
    (np.append(CODES, CODE_COUNT), np.zeros(CODE_COUNT + 1)),
    (np.append(CODES[:-1], -1), np.zeros(CODE_COUNT)),
    (np.where(CODES == 7, 7.5, CODES), np.zeros(CODE_COUNT)),
    (CODES, np.zeros(CODE_COUNT - 1)),
    (CODES, np.where(CODES == 3, np.nan, 0.6)),
])
def test_trim_steps_rejects_bad_input(codes, vrefs):
    with pytest.raises(ValueError):
        measure.trim_steps(codes, vrefs)


# Worst entry

def test_worst_keeps_sign_in_any_order():
    assert measure.worst({"x": 2.0, "y": -5.0}) == ("y", -5.0)
    assert measure.worst({"y": -5.0, "x": 2.0}) == ("y", -5.0)
    assert measure.worst({"x": 5.0, "y": -2.0}) == ("x", 5.0)
    assert measure.worst({"y": -2.0, "x": 5.0}) == ("x", 5.0)
    assert measure.worst({"only": "-0.25"}) == ("only", -0.25)


@pytest.mark.parametrize("values", [{}, {"x": 1.0, "y": float("nan")}, {"x": "abc"}, {"x": None}])
def test_worst_rejects_bad_input(values):
    with pytest.raises(ValueError):
        measure.worst(values)
