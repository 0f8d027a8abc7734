from pathlib import Path

import pytest

from arnbg import vgs

CASE = Path(__file__).resolve().parent / "cases" / "vgs"

# The repository ignores *.raw, so the case keeps its raw file as final.txt
RAW = CASE / "final.txt"
CASE_DEVICES = [
    ("xdut.xa.xn", "xdut.xa.mid", "ga", "0"),
    ("xdut.xa.xp", "xdut.xa.mid", "ga", "vdd"),
    ("xdut.xb.xn", "xdut.xb.mid", "gb", "0"),
    ("xdut.xb.xp", "xdut.xb.mid", "gb", "vdd"),
]


def make_run(folder, raw=None, cells=None, run=None):
    (folder / "final.raw").write_text(RAW.read_text() if raw is None else raw)
    (folder / "cells.spice").write_text((CASE / "cells.spice").read_text() if cells is None else cells)
    (folder / "run.sp").write_text((CASE / "run.sp").read_text() if run is None else run)
    return folder


def drop_last_line(text):
    return text.rstrip("\n").rsplit("\n", 1)[0] + "\n"


# Raw reader

def test_read_raw_last_takes_the_last_point():
    values = vgs.read_raw_last(RAW)

    assert len(values) == 11
    assert values["time"] == pytest.approx(1e-6, rel=1e-9)
    assert values["v(vdd)"] == pytest.approx(3.3, abs=1e-9)
    assert values["v(ga)"] == pytest.approx(2.5, abs=1e-9)
    assert values["v(gb)"] == pytest.approx(0.4, abs=1e-9)
    assert values["v(xdut.xa.mid)"] == pytest.approx(1.2, abs=1e-9)
    assert values["i(vsup)"] == pytest.approx(-4.2037e-6, rel=1e-6)


@pytest.mark.parametrize("edit", [
    drop_last_line,
    lambda text: text.replace("No. Points: 5", "No. Points: 6"),
    lambda text: text.replace("No. Points: 5", "No. Points: 0"),
    lambda text: text.replace("No. Points: 5\n", ""),
    lambda text: text.replace("No. Variables: 11", "No. Variables: 12"),
    lambda text: text.replace("No. Variables: 11", "No. Variables: 10"),
    lambda text: text.replace("4.000000000000026e-01", "abc"),
    lambda text: text.replace("Values:", "Binary:"),
    lambda text: text.replace("Flags: real", "Flags: complex"),
    lambda text: text.split("Values:")[0],
    lambda text: "",
], ids=["truncated", "points_over", "points_zero", "points_missing", "variables_over",
        "variables_under", "bad_token", "binary", "complex", "no_values", "empty"])
def test_main_rejects_garbled_raw(tmp_path, capsys, edit):
    make_run(tmp_path, raw=edit(RAW.read_text()))

    assert vgs.main([str(tmp_path)]) == 1
    assert "vgs_max_v" not in capsys.readouterr().out


def test_main_rejects_nan_in_raw(tmp_path, capsys):
    make_run(tmp_path, raw=RAW.read_text().replace("4.000000000000026e-01", "nan"))

    assert vgs.main([str(tmp_path)]) == 1
    assert "vgs_max_v" not in capsys.readouterr().out


# Netlist

def test_mos_devices_of_case_hierarchy():
    devices = vgs.mos_devices(*vgs.read_netlist([CASE / "cells.spice", CASE / "run.sp"]))
    assert devices == CASE_DEVICES


def test_mos_devices_top_level_and_other_models(tmp_path):
    netlist = tmp_path / "top.sp"
    netlist.write_text(
        "* top level devices\n"
        "XM1 Out In 0 0 sg13_hv_nmos w=1u l=1u\n"
        "xm2 out in 0 0 sg13_lv_nmos w=1u l=0.13u\n"
        "xr1 out in rppd w=1u l=10u\n"
        "xm3 out in vdd vdd sg13_hv_pmos\n"
        "+ w=2u\n"
        "+ l=1u\n"
    )
    subckts, top = vgs.read_netlist([netlist])

    assert vgs.mos_devices(subckts, top) == [("xm1", "out", "in", "0"), ("xm3", "out", "in", "vdd")]


def test_mos_devices_ground_inside_subckt(tmp_path):
    netlist = tmp_path / "ground.sp"
    netlist.write_text(
        ".subckt leaf a b\nxm1 a b 0 0 sg13_hv_nmos\nxm2 a b mid mid sg13_hv_nmos\n.ends leaf\n"
        ".subckt branch p q\nxl q p leaf\n.ends branch\n"
        "x1 out in branch\n"
    )
    devices = vgs.mos_devices(*vgs.read_netlist([netlist]))

    assert devices == [("x1.xl.xm1", "in", "out", "0"), ("x1.xl.xm2", "in", "out", "x1.xl.mid")]


@pytest.mark.parametrize("text", [
    "xm1 out in 0 sg13_hv_nmos w=1u l=1u\n",
    "xm1 out in 0 0 0 sg13_hv_pmos w=1u l=1u\n",
    ".subckt cell a b\nxm1 a b 0 0 sg13_hv_nmos\n.ends\nx1 a cell\n",
    ".subckt cell a b\nxm1 a b 0 0 sg13_hv_nmos\n.ends\nx1 a b c cell\n",
])
def test_mos_devices_rejects_wrong_terminal_count(tmp_path, text):
    netlist = tmp_path / "bad.sp"
    netlist.write_text(text)
    with pytest.raises(ValueError):
        vgs.mos_devices(*vgs.read_netlist([netlist]))


# Largest gate voltage

def test_vgs_max_of_case():
    volts, device = vgs.vgs_max(CASE_DEVICES, vgs.read_raw_last(RAW))

    assert device == "xdut.xb.xp"
    assert volts == pytest.approx(2.9, abs=1e-9)


@pytest.mark.parametrize("drain, gate, source, expected", [
    (1.9, 2.7, 0.2, 2.5),
    (1.6, 0.5, 3.3, 2.8),
    (3.1, 0.4, 0.0, 2.7),
    (0.3, 3.3, 3.3, 3.0),
], ids=["nmos_source", "pmos_source", "nmos_drain", "pmos_drain"])
def test_vgs_max_gate_to_source_or_drain(drain, gate, source, expected):
    values = {"v(d)": drain, "v(g)": gate, "v(s)": source}
    assert vgs.vgs_max([("xm", "d", "g", "s")], values) == (pytest.approx(expected, abs=1e-12), "xm")


def test_vgs_max_ground_nets():
    values = {"v(g)": 2.2, "v(d)": 1.0}
    assert vgs.vgs_max([("xm", "d", "g", "0")], values) == (pytest.approx(2.2), "xm")
    assert vgs.vgs_max([("xm", "d", "g", "gnd")], values) == (pytest.approx(2.2), "xm")


def test_vgs_max_worst_first_or_last():
    values = {"v(d1)": 1.2, "v(g1)": 3.1, "v(d2)": 1.2, "v(g2)": 2.6}
    devices = [("xa", "d1", "g1", "0"), ("xb", "d2", "g2", "0")]

    assert vgs.vgs_max(devices, values) == (pytest.approx(3.1), "xa")
    assert vgs.vgs_max(devices[::-1], values) == (pytest.approx(3.1), "xa")


def test_vgs_max_rejects_missing_net_and_no_devices():
    with pytest.raises(ValueError):
        vgs.vgs_max([("xm", "d", "g", "s")], {"v(d)": 1.0, "v(g)": 2.0})
    with pytest.raises(ValueError):
        vgs.vgs_max([], {"v(d)": 1.0})


# Command line

def test_main_prints_worst_device(tmp_path, capsys):
    make_run(tmp_path)

    assert vgs.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "vgs_max_device: xdut.xb.xp" in out
    assert "vgs_max_v = 2.9000" in out


def test_main_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(make_run(tmp_path)))

    assert vgs.main([]) == 0
    assert "vgs_max_v = 2.9000" in capsys.readouterr().out


def test_main_without_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert vgs.main([]) == 2
    assert "vgs_max_v" not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["final.raw", "cells.spice", "run.sp"])
def test_main_rejects_missing_file(tmp_path, capsys, name):
    make_run(tmp_path)
    (tmp_path / name).unlink()

    assert vgs.main([str(tmp_path)]) == 1
    assert "vgs_max_v" not in capsys.readouterr().out


@pytest.mark.parametrize("cells", [
    (CASE / "cells.spice").read_text().replace("xn mid g vss", "xn mid gate vss"),
    "* no hv devices\n.subckt stage vdd vss g\n.ends stage\n.subckt pair vdd vss ga gb\n.ends pair\n",
], ids=["unsaved_net", "no_devices"])
def test_main_rejects_netlist_not_matching_raw(tmp_path, capsys, cells):
    make_run(tmp_path, cells=cells)

    assert vgs.main([str(tmp_path)]) == 1
    assert "vgs_max_v" not in capsys.readouterr().out
