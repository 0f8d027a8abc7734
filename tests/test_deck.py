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

