import pytest

from arnbg import deck


def write(tmp_path, text):
    path = tmp_path / "bench.sp"
    path.write_text(text)
    return path


def test_bench_text_fills_the_supply_and_offsets_from_it(tmp_path):
    path = write(tmp_path, "title\nvsup sup 0 {vdd}\n.nodeset v(vg)={vdd-1.3} v(x)={vdd + 0.2}\n")
    text = deck.bench_text(path, 3.6)
    assert "vsup sup 0 3.6\n" in text
    assert "v(vg)=2.3 v(x)=3.8" in text


def test_bench_text_replaces_or_drops_the_top_include(tmp_path):
    path = write(tmp_path, "title\n.include ../design/arnbg.spice\nxdut vdd vss arnbg\n")
    assert deck.bench_text(path, 3.3, top=".include /top.spice").splitlines()[1] == ".include /top.spice"
    assert ".include" not in deck.bench_text(path, 3.3, top="")


def test_bench_text_fills_the_trim_code(tmp_path):
    path = write(tmp_path, "title\n.param code = {code}\n")
    assert ".param code = 32\n" in deck.bench_text(path, 3.3)
    assert ".param code = 0\n" in deck.bench_text(path, 3.3, code=0)


@pytest.mark.parametrize("code", [64, -1, 31.5, "32"])
def test_bench_text_refuses_a_code_outside_the_field(tmp_path, code):
    with pytest.raises(ValueError, match="trim code"):
        deck.bench_text(write(tmp_path, "title\n"), 3.3, code=code)


@pytest.mark.parametrize("text, top, words", [
    ("title\nv1 a 0 {vdd} {temp}\n", None, "other than"),
    ("title\n.include ../design/arnbg.spice\n", None, "cells come from the run"),
    ("title\nv1 a 0 {vdd}\n", "", "expected one .include"),
    ("title\n.include design/arnbg.spice\n.include design/arnbg.spice\n", "", "expected one .include"),
], ids=["unknown_parameter", "include_not_wanted", "no_include", "two_includes"])
def test_bench_text_refuses_a_deck_it_cannot_fill(tmp_path, text, top, words):
    with pytest.raises(ValueError, match=words):
        deck.bench_text(write(tmp_path, text), 3.3, top)


def test_bench_text_of_a_missing_deck_fails(tmp_path):
    with pytest.raises(OSError):
        deck.bench_text(tmp_path / "absent.sp", 3.3)


def test_bench_text_leaves_expressions_and_own_parameters_to_ngspice(tmp_path):
    path = write(tmp_path, "title\n.param code = {code}\n.param half = 0.5\n"
                           "et0 pin0 vss sup vss {floor(code/1) - 2*floor(code/2)}\nr1 a b {half}\n")
    text = deck.bench_text(path, 3.3, code=5)
    assert "{floor(code/1) - 2*floor(code/2)}" in text
    assert "r1 a b {half}" in text


# Corners

CORNERS = deck.ROOT / "tests" / "cases" / "corners_limits.toml"


@pytest.mark.parametrize("name, signoff, passives", [
    ("ss", "slow_cold", ("bcs", "wcs", "wcs")),
    ("ff", "fast_hot", ("wcs", "bcs", "bcs")),
])
def test_mos_corner_takes_the_passives_the_signoff_pairs_with_it(name, signoff, passives):
    corner, source = deck.pick_corner(name)
    assert (corner.process, corner.res, corner.cap, corner.hbt) == (name, *passives)
    assert corner.vdd is None and corner.temp is None
    assert signoff in source and "arnbg.limits.toml" in source


def test_mos_corner_follows_the_limits_file():
    corner, source = deck.pick_corner("ss", path=CORNERS)
    assert (corner.res, corner.cap, corner.hbt) == ("wcs", "bcs", "typ")
    assert "slow_cold" in source


def test_mos_corner_without_a_pair_in_the_file_fails():
    with pytest.raises(ValueError, match="no corner fast_hot"):
        deck.pick_corner("ff", path=CORNERS)


@pytest.mark.parametrize("name", ["tt", "sf", "fs"])
def test_other_mos_corners_run_typical_passives(name):
    corner, _ = deck.pick_corner(name)
    assert (corner.process, corner.res, corner.cap, corner.hbt) == (name, "typ", "typ", "typ")


def test_signoff_corner_brings_its_supply_temperature_and_passives():
    corner, source = deck.pick_corner("slow_cold_crossed")
    assert corner == deck.Corner("slow_cold_crossed", "ss", 3.0, -40.0, "wcs", "wcs", "bcs")
    assert "slow_cold_crossed" in source
    assert deck.corner_label(corner) == "slow_cold_crossed (ss, res wcs, cap wcs, hbt bcs)"


def test_given_passives_override_the_corner():
    corner, source = deck.pick_corner("ss", res="typ", hbt="bcs")
    assert (corner.res, corner.cap, corner.hbt) == ("typ", "wcs", "bcs")
    assert "res typ and hbt bcs as given" in source


@pytest.mark.parametrize("name, given, words", [
    ("nokit", {}, "unknown corner 'nokit'"),
    ("ss", {"cap": "max"}, "unknown cap corner 'max'"),
])
def test_unknown_corners_fail(name, given, words):
    with pytest.raises(ValueError, match=words):
        deck.pick_corner(name, **given)


def test_corner_names_hold_the_mos_corners_and_the_signoffs():
    names = deck.corner_names()
    assert names[:5] == ["tt", "ss", "ff", "sf", "fs"]
    assert {"slow_cold", "fast_hot", "slow_cold_crossed", "fast_hot_crossed"} <= set(names)
    assert names.count("tt") == 1
