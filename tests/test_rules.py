import math

import klayout.db as db
import pytest

from arnbg import rules

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def write_gds(path, shapes):
    """shapes: (layer, x1, y1, x2, y2) in um, all in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x, y):
    """A contacted 1 um substrate tie with its lower left corner at (x, y)."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def latchup(path):
    layout, top = rules.read_top(path)
    return rules.latchup_distance(layout, top)


def spaces(path, name, rule_index=0):
    layout, top = rules.read_top(path)
    layer, metal_rules = rules.METAL_RULES[name]
    return rules.wide_space(layout, top, layer, metal_rules[rule_index], 8.0)


# LU.b

def test_latchup_distance_is_the_farthest_corner(tmp_path):
    # N+ from x = 0 to 2, tie from x = 12: the far corners lie 12 um away
    path = write_gds(tmp_path / "a.gds", [(ACTIV, 0, 0, 2, 1)] + tie(12, 0))
    assert latchup(path) == pytest.approx(12.0, abs=0.03)
    assert rules.main([str(path)]) == 0


def test_latchup_diagonal_distance_is_euclidean(tmp_path):
    # the far N+ corner (0, 0) lies 16 um and 16 um off the tie's corner (16, 16):
    # 22.6 um, over the limit, where a square grown tie would have covered it
    path = write_gds(tmp_path / "a.gds", [(ACTIV, 0, 0, 1, 1)] + tie(16, 16))
    assert latchup(path) == pytest.approx(16 * math.sqrt(2), abs=0.05)
    assert rules.main([str(path)]) == 1


def test_latchup_fails_past_20um(tmp_path):
    path = write_gds(tmp_path / "a.gds", [(ACTIV, 0, 0, 1, 1)] + tie(22, 0))
    assert latchup(path) == pytest.approx(22.0, abs=0.03)
    assert rules.main([str(path)]) == 1


@pytest.mark.parametrize("near_first", [True, False])
def test_latchup_takes_the_worst_area(tmp_path, near_first):
    near = (ACTIV, 5, 0, 6, 1)
    far = (ACTIV, -15, 0, -14, 1)
    areas = [near, far] if near_first else [far, near]
    path = write_gds(tmp_path / "a.gds", areas + tie(0, 0))
    assert latchup(path) == pytest.approx(15.0, abs=0.03)


def test_latchup_ignores_nplus_in_nwell_and_needs_a_contact(tmp_path):
    in_well = [(ACTIV, 0, 0, 1, 1), (NWELL, -1, -1, 2, 2)]
    uncontacted = [(ACTIV, 30, 0, 31, 1), (PSD, 29.9, -0.1, 31.1, 1.1)]
    path = write_gds(tmp_path / "a.gds", in_well + tie(40, 0))
    assert latchup(path) is None
    path = write_gds(tmp_path / "b.gds", [(ACTIV, 0, 0, 1, 1)] + uncontacted)
    assert latchup(path) == math.inf
    assert rules.main([str(path)]) == 1


# space beside a wide line

def test_metal1_wide_line_space(tmp_path):
    wide = (METAL1, 0, 0, 0.5, 5)
    passing = write_gds(tmp_path / "pass.gds", [wide, (METAL1, 0.74, 0, 0.9, 5)])
    failing = write_gds(tmp_path / "fail.gds", [wide, (METAL1, 0.70, 0, 0.86, 5)])
    assert min(spaces(passing, "Metal1")) == pytest.approx(0.24)
    assert min(spaces(failing, "Metal1")) == pytest.approx(0.20)
    assert rules.main([str(passing)]) == 0
    assert rules.main([str(failing)]) == 1


def test_metal1_short_run_and_narrow_lines_are_not_wide(tmp_path):
    short_run = [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.7, 0, 0.86, 0.9)]
    narrow = [(METAL1, 10, 0, 10.3, 5), (METAL1, 10.5, 0, 10.66, 5)]
    path = write_gds(tmp_path / "a.gds", short_run + narrow)
    assert spaces(path, "Metal1") == []
    assert rules.main([str(path)]) == 0


def test_metal2_wide_line_space(tmp_path):
    wide = (METAL2, 0, 0, 0.4, 5)
    passing = write_gds(tmp_path / "pass.gds", [wide, (METAL2, 0.65, 0, 0.85, 5)])
    failing = write_gds(tmp_path / "fail.gds", [wide, (METAL2, 0.62, 0, 0.82, 5)])
    assert rules.main([str(passing)]) == 0
    assert rules.main([str(failing)]) == 1


def test_metal2_very_wide_line_needs_0_6um(tmp_path):
    wide = (METAL2, 0, 0, 12, 12)
    passing = write_gds(tmp_path / "pass.gds", [wide, (METAL2, 12.6, 0, 12.8, 12)])
    failing = write_gds(tmp_path / "fail.gds", [wide, (METAL2, 12.5, 0, 12.7, 12)])
    assert min(spaces(failing, "Metal2", 1)) == pytest.approx(0.5)
    assert rules.main([str(passing)]) == 0
    assert rules.main([str(failing)]) == 1


def test_topmetal2_wide_line_space(tmp_path):
    wide = (TOPMETAL2, 0, 0, 6, 60)
    passing = write_gds(tmp_path / "pass.gds", [wide, (TOPMETAL2, 11, 0, 13, 60)])
    failing = write_gds(tmp_path / "fail.gds", [wide, (TOPMETAL2, 10, 0, 12, 60)])
    assert min(spaces(failing, "TopMetal2")) == pytest.approx(4.0)
    assert rules.main([str(passing)]) == 0
    assert rules.main([str(failing)]) == 1


@pytest.mark.parametrize("near_left", [True, False])
def test_smallest_space_in_either_order(tmp_path, near_left):
    left_gap, right_gap = (0.3, 0.5) if near_left else (0.5, 0.3)
    shapes = [(METAL1, 0, 0, 0.5, 5),
              (METAL1, -left_gap - 0.2, 0, -left_gap, 5),
              (METAL1, 0.5 + right_gap, 0, 0.7 + right_gap, 5)]
    path = write_gds(tmp_path / "a.gds", shapes)
    assert min(spaces(path, "Metal1")) == pytest.approx(0.3)


# inputs that cannot be read

def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "missing.gds")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n")
    assert rules.main([str(path)]) == 1


def test_one_bad_file_among_good_ones_fails(tmp_path):
    good = write_gds(tmp_path / "good.gds", [(METAL1, 0, 0, 1, 1)])
    assert rules.main([str(good)]) == 0
    assert rules.main([str(good), str(tmp_path / "missing.gds")]) == 1
