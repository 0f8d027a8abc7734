import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from arnbg import legs, trim

ROOT = Path(__file__).resolve().parents[1]
CODES = np.arange(trim.CODE_COUNT)


def run_cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "arnbg.trim", *args],
        cwd=ROOT, capture_output=True, text=True,
    )


def cli_values(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    return {name: value for name, value in pairs}


def part_vref(code, temp_c, vp_v):
    """A part that follows the trim law with its own Vp and the design's Vc."""
    t = trim.tau(temp_c)
    gain = trim.g(code)
    return trim.design_vc(temp_c) + vp_v * t * gain + trim.DESIGN.vq_v * t**2 * gain**2


def ideal_code(vp_v, temp_c):
    errors = [abs(part_vref(code, temp_c, vp_v) - trim.target(temp_c)) for code in CODES]
    return int(np.argmin(errors))


def reading_for_code(code, temp_c=27.0):
    """Reading at code 32 for which the design's own law picks the given code."""
    gain = trim.g(code)
    t = trim.tau(temp_c)
    vc_v = trim.target(temp_c) - trim.DESIGN.vp_v * t * gain - trim.DESIGN.vq_v * t**2 * gain**2
    return vc_v + trim.DESIGN.vp_v * t + trim.DESIGN.vq_v * t**2


# Trim network

def test_g2_matches_network():
    table = legs.LEGS
    for code in CODES:
        fixed = table["r_fixed"]
        for bit in range(3):
            segment, switch = table[f"seg{bit}"], table[f"rsw{bit}"]
            fixed += 1 / (1 / segment + 1 / switch) if code & (1 << bit) else segment
        expected = 1 / fixed
        for bit in range(3, 6):
            if code & (1 << bit):
                expected += 1 / (table[f"leg{bit}"] + table[f"rsw{bit}"])
        assert trim.g2(code) == pytest.approx(expected, rel=1e-12)
    assert trim.g(32) == 1.0


def test_g_rises_in_near_even_steps():
    table = trim.g_table()
    steps = np.diff(table) / ((table[-1] - table[0]) / 63)
    assert np.all(steps > 0.8)
    assert np.all(steps < 1.1)


# Choice of code

@pytest.mark.parametrize("temp_c", [27.0, 85.0])
@pytest.mark.parametrize("codes", [(32,), (32, 0)])
def test_part_with_high_vp_gets_known_code(codes, temp_c):
    vp_part = 1.04 * trim.DESIGN.vp_v
    readings = [(code, part_vref(code, temp_c, vp_part)) for code in codes]

    result = trim.choose_code(readings, temp_c)

    known = ideal_code(vp_part, 27.0)
    assert known < 30
    assert result.code == known
    if len(codes) == 2:
        assert result.vp_v == pytest.approx(vp_part, rel=1e-9)
        error_v = part_vref(known, temp_c, vp_part) - trim.target(temp_c)
        assert result.residual_mv == pytest.approx(error_v * 1e3 * 300.15 / (temp_c + 273.15))


def test_high_reading_lowers_code_and_low_raises_it():
    assert trim.choose_code([(32, trim.target(27.0))]).code == 32
    assert trim.choose_code([(32, trim.target(27.0) + 0.010)]).code < 32
    assert trim.choose_code([(32, trim.target(27.0) - 0.010)]).code > 32


def test_bit_order():
    assert trim.trim_bits(1) == "000001"
    assert trim.trim_bits(32) == "100000"

    low = run_cli("--vref", repr(reading_for_code(1)))
    assert cli_values(low.stdout)["code"] == "1"
    assert cli_values(low.stdout)["trim"] == "000001"

    nominal = run_cli("--vref", repr(trim.target(27.0)))
    assert cli_values(nominal.stdout)["trim"] == "100000"


def test_reading_order_does_not_matter():
    vp_part = 1.04 * trim.DESIGN.vp_v
    readings = [(code, part_vref(code, 85.0, vp_part)) for code in (0, 32, 63)]

    forward = trim.choose_code(readings, 85.0)
    backward = trim.choose_code(readings[::-1], 85.0)
    assert forward.code == backward.code
    assert forward.vp_v == pytest.approx(backward.vp_v, rel=1e-12)

    args = []
    for code, vref in readings:
        args += ["--code", str(code), "--vref", repr(vref)]
    reverse = []
    for code, vref in readings[::-1]:
        reverse += ["--code", str(code), "--vref", repr(vref)]
    assert run_cli(*args, "--temp", "85").stdout == run_cli(*reverse, "--temp", "85").stdout


def test_part_24mv_high_read_at_85c_matches_27c_reading():
    vp_part = trim.DESIGN.vp_v + 0.024
    high_27 = part_vref(32, 27.0, vp_part)
    high_85 = part_vref(32, 85.0, vp_part)
    assert high_27 - trim.target(27.0) == pytest.approx(0.024)
    assert high_85 - trim.target(85.0) == pytest.approx(0.0286, abs=0.1e-3)

    assert trim.choose_code([(32, high_85)], 85.0).code == trim.choose_code([(32, high_27)], 27.0).code


def test_cli_prints_the_api_result():
    done = run_cli("--vref", "0.6127", "--temp", "27")
    assert done.returncode == 0
    assert done.stderr == ""

    values = cli_values(done.stdout)
    assert list(values) == ["code", "trim", "residual_mv", "vc_v", "vp_v"]
    result = trim.choose_code([(32, 0.6127)], 27.0)
    assert int(values["code"]) == result.code
    assert values["trim"] == format(result.code, "06b")
    assert float(values["residual_mv"]) == pytest.approx(result.residual_mv, abs=0.005)
    assert float(values["vp_v"]) == pytest.approx(trim.DESIGN.vp_v)


@pytest.mark.parametrize("args", [
    ["--vref", "612.7", "--temp", "27"],
    ["--code", "32", "--vref", "612.7", "--code", "0", "--vref", "544.5"],
    ["--vref", "0.67"],
    ["--vref", "0.52"],
], ids=["millivolts", "millivolts_two_codes", "above_code_0", "below_code_63"])
def test_cli_refuses_a_reading_no_code_can_trim(args):
    done = run_cli(*args)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "no code brings VREF to 0.6000 V" in done.stderr
    assert "Readings are in volts" in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("code", [0, 63])
def test_part_that_an_end_code_trims_is_kept(code):
    vref = part_vref(code, 27.0, trim.DESIGN.vp_v)
    step = abs(part_vref(32, 27.0, trim.DESIGN.vp_v) - part_vref(33, 27.0, trim.DESIGN.vp_v))
    offset = trim.target(27.0) - vref + (0.6 * step if code == 0 else -0.6 * step)
    reading = part_vref(32, 27.0, trim.DESIGN.vp_v) + offset
    result = trim.check_reach(trim.choose_code([(32, reading)], 27.0), 27.0)
    assert result.code == code


# Bad input

@pytest.mark.parametrize("args", [
    [],
    ["--vref"],
    ["--vref", ""],
    ["--vref", "abc"],
    ["--vref", "nan"],
    ["--vref", "inf"],
    ["--vref", "-inf"],
    ["--vref", "0.6", "--code"],
    ["--vref", "0.6", "--code", "64"],
    ["--vref", "0.6", "--code", "-1"],
    ["--vref", "0.6", "--code", "1.5"],
    ["--vref", "0.6", "--code", "x"],
    ["--vref", "0.6", "--vref", "0.61"],
    ["--vref", "0.6", "--code", "32", "--code", "0"],
    ["--vref", "0.6", "--vref", "0.61", "--code", "32"],
    ["--vref", "0.6", "--temp"],
    ["--vref", "0.6", "--temp", "105.5"],
    ["--vref", "0.6", "--temp", "-41"],
    ["--vref", "0.6", "--temp", "nan"],
    ["--vref", "0.6", "--temp", "hot"],
])
def test_cli_rejects_bad_input(args):
    done = run_cli(*args)
    assert done.returncode == 2
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("readings, temp_c", [
    ([], 27.0),
    ([(32, float("nan"))], 27.0),
    ([(32, float("inf"))], 27.0),
    ([(32, "abc")], 27.0),
    ([(32, None)], 27.0),
    ([(64, 0.6)], 27.0),
    ([(-1, 0.6)], 27.0),
    ([(1.5, 0.6)], 27.0),
    ([("32", 0.6)], 27.0),
    ([(32,)], 27.0),
    ([(32, 0.6, 0.7)], 27.0),
    ([(32, 0.6)], 105.5),
    ([(32, 0.6)], -41.0),
    ([(32, 0.6)], float("nan")),
    ([(32, 0.6)], "hot"),
])
def test_api_rejects_bad_input(readings, temp_c):
    with pytest.raises(ValueError):
        trim.choose_code(readings, temp_c)


def test_readings_falling_with_code_are_rejected():
    with pytest.raises(ValueError):
        trim.choose_code([(0, 0.62), (63, 0.58)], 27.0)


@pytest.mark.parametrize("code", [-1, 64, 2.0, True])
def test_helpers_reject_bad_codes(code):
    with pytest.raises(ValueError):
        trim.g2(code)
    with pytest.raises(ValueError):
        trim.trim_bits(code)


def test_production_trim_reads_32_0_then_the_chosen_code():
    offset = 0.004
    table = {code: trim.model_vref(trim.g(code), 27.0, trim.design_vc(27.0) + offset, trim.DESIGN.vp_v)
             for code in range(trim.CODE_COUNT)}
    result, readings = trim.production_trim(table.__getitem__)
    assert [code for code, _ in readings[:2]] == [32, 0]
    assert readings[2][0] == result.code
    assert result.code < 32
    assert abs(table[result.code] - trim.target(27.0)) < 1.5e-3
