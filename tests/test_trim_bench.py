from pathlib import Path

import pytest

from arnbg import deck, sweep

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LOG = (CASES / "trim_echo.log").read_text()
SWEEP_TEMPS = list(range(-40, 110, 5))


def divider(supply, temp):
    """VREF of the case deck: 2k below 1k with tc1 = 1e-3."""
    return supply * 2 / (3 + 1e-3 * (temp - 27))


def replace_once(old, new):
    def edit(text):
        assert text.count(old) == 1
        return text.replace(old, new)
    return edit


# Echo lines of an ngspice log

def test_sweep_read_of_ngspice_log():
    points = sweep.read(LOG)

    assert [point[:2] for point in points] == (
        [(0, 27.0), (32, 27.0), (63, 27.0), (32, 27.0)] + [(32, float(temp)) for temp in SWEEP_TEMPS])

    for code, temp, vref, running in points:
        supply = 1 + code / 100
        assert vref == pytest.approx(divider(supply, temp), abs=5e-6)
        assert running == pytest.approx(supply - divider(supply, temp), abs=5e-6)


def test_sweep_read_keeps_vref_and_running_apart():
    text = "temp 5 -40 27 105\nvref 5 0.601 0.600 0.599\nrunning 5 0.031 0.042 0.055\n"
    assert sweep.read(text) == [
        (5, -40.0, 0.601, 0.031),
        (5, 27.0, 0.600, 0.042),
        (5, 105.0, 0.599, 0.055),
    ]


def test_sweep_read_ignores_other_lines():
    text = "Circuit: arnbg trim bench\ntemperature 1 2\nvref_v = 0.6\ntemp 7 27\nvref 7 0.6\nrunning 7 0.04\n"
    assert sweep.read(text) == [(7, 27.0, 0.6, 0.04)]


@pytest.mark.parametrize("edit", [
    replace_once("vref 63 1.08667", "vref 62 1.08667"),
    replace_once("running 0 0.333333", "running 1 0.333333"),
    lambda text: text.replace("running 63 0.543333\n", ""),
    lambda text: text + "temp 32 27\n",
    replace_once(" 0.8577\n", "\n"),
    replace_once("temp 0 27", "temp 0 27 32"),
    replace_once("vref 0 0.666667", "vref 0 abc"),
    replace_once("running 32 0.419898", "running 32 0.419898V"),
    replace_once("temp 0 27", "temp zero 27"),
    replace_once("temp 0 27", "temp 0.5 27"),
    replace_once("temp 0 27", "temp"),
    lambda text: "temp 9\nvref 9\nrunning 9\n",
], ids=["code_vref", "code_running", "missing_line", "extra_line", "short_vref", "long_temp",
        "word", "unit", "word_code", "fraction_code", "bare_keyword", "no_values"])
def test_sweep_read_rejects_garbled_log(edit):
    with pytest.raises(ValueError):
        sweep.read(edit(LOG))


@pytest.mark.parametrize("text", ["", "Circuit: arnbg trim bench\nngspice-45 done\n"], ids=["empty", "no_echo"])
def test_sweep_read_rejects_log_without_points(text):
    with pytest.raises(ValueError):
        sweep.read(text)


@pytest.mark.parametrize("word", ["nan", "inf"])
def test_sweep_read_rejects_non_finite(word):
    with pytest.raises(ValueError):
        sweep.read(LOG.replace("running 0 0.333333", f"running 0 {word}"))


# Trim pin levels

def pin_levels(text):
    levels = {}
    for line in text.splitlines():
        command, source, dc, equals, value = line.split()
        assert (command, dc, equals) == ("alter", "dc", "=")
        assert source not in levels
        levels[source] = float(value)
    assert sorted(levels) == [f"vpin{bit}" for bit in range(6)]
    return levels


@pytest.mark.parametrize("code, high_bits", [
    (0, []),
    (1, [0]),
    (2, [1]),
    (32, [5]),
    (22, [1, 2, 4]),
    (63, [0, 1, 2, 3, 4, 5]),
])
def test_set_code_bit_order(code, high_bits):
    levels = pin_levels(deck.set_code(code, 1.8))
    assert levels == {f"vpin{bit}": 1.8 if bit in high_bits else 0.0 for bit in range(6)}


# A stuck core, told by the drop across G2

def test_stuck_names_only_points_below_the_running_limit():
    points = [(32, -40.0, 0.30, 0.0001), (32, 27.0, 0.60, 0.042), (32, 105.0, 0.60, 0.019)]

    assert sweep.stuck(points) == [(32, -40.0, 0.0001), (32, 105.0, 0.019)]
    assert sweep.stuck(list(reversed(points))) == [(32, 105.0, 0.019), (32, -40.0, 0.0001)]


def test_sweep_commands_tag_every_echo_line_with_the_code():
    lines = sweep.commands(17, -40, 105, 5).splitlines()

    assert lines[0] == "dc temp -40 105 5"
    assert [line.split()[:2] for line in lines if line.startswith("echo")] == [
        ["echo", "temp"], ["echo", "vref"], ["echo", "running"]]
    assert all(line.split()[2] == "17" for line in lines if line.startswith("echo"))
