from pathlib import Path

import numpy
import pytest

from arnbg import vgs

CASE = Path(__file__).resolve().parent / "cases" / "vgs"

# The repository ignores *.raw, so the case keeps its raw files as final.txt and final.bin,
# the same five points written as ascii and as binary
RAW = CASE / "final.txt"
BINARY = CASE / "final.bin"
CASE_DEVICES = [
    ("xdut.xa.xn", 1, "xdut.xa.mid", "ga", "0", "0"),
    ("xdut.xa.xp", -1, "xdut.xa.mid", "ga", "vdd", "vdd"),
    ("xdut.xb.xn", 1, "xdut.xb.mid", "gb", "0", "0"),
    ("xdut.xb.xp", -1, "xdut.xb.mid", "gb", "vdd", "vdd"),
    ("xc.xn", 1, "sc", "gc", "sc", "0"),
]

# v(gb) and v(ga) at the last point, as written
GB_LAST = "3.999999999999977e-01"
GA_LAST = "2.499999999999988e+00"


def make_run(folder, raw=None, cells=None, run=None, ramp=None):
    (folder / "final.raw").write_text(RAW.read_text() if raw is None else raw)
    (folder / "cells.spice").write_text((CASE / "cells.spice").read_text() if cells is None else cells)
    (folder / "run.sp").write_text((CASE / "run.sp").read_text() if run is None else run)
    (folder / "ramp.raw").write_bytes(BINARY.read_bytes() if ramp is None else ramp)
    return folder


def drop_last_line(text):
    return text.rstrip("\n").rsplit("\n", 1)[0] + "\n"


def points(**nets):
    """Names and a one-point array of node voltages, for vgs_max."""
    names = [f"v({net})" for net in nets]
    return names, numpy.array([list(nets.values())], dtype=float)


# Raw reader

def test_read_raw_last_takes_the_last_point():
    values = vgs.read_raw_last(RAW)

    assert len(values) == 15
    assert values["time"] == pytest.approx(1e-6, rel=1e-9)
    assert values["v(vdd)"] == pytest.approx(3.3, abs=1e-9)
    assert values["v(ga)"] == pytest.approx(2.5, abs=1e-9)
    assert values["v(gb)"] == pytest.approx(0.4, abs=1e-9)
    assert values["v(gc)"] == pytest.approx(2.0, abs=1e-9)
    assert values["v(xdut.xa.mid)"] == pytest.approx(1.2, abs=1e-9)


def test_read_raw_binary_matches_ascii():
    names, values = vgs.read_raw(BINARY)
    ascii_names, ascii_values = vgs.read_raw(RAW)

    assert names == ascii_names
    assert values.shape == (5, 15)
    assert values == pytest.approx(ascii_values, abs=1e-12)
    assert values[2, names.index("v(gc)")] == pytest.approx(3.45, abs=1e-9)
    assert values[:, names.index("time")] == pytest.approx([0, 0.25e-6, 0.5e-6, 0.75e-6, 1e-6], abs=1e-15)


@pytest.mark.parametrize("edit", [
    drop_last_line,
    lambda text: text.replace("No. Points: 5", "No. Points: 6"),
    lambda text: text.replace("No. Points: 5", "No. Points: 0"),
    lambda text: text.replace("No. Points: 5\n", ""),
    lambda text: text.replace("No. Variables: 15", "No. Variables: 16"),
    lambda text: text.replace("No. Variables: 15", "No. Variables: 14"),
    lambda text: text.replace(GB_LAST, "abc"),
    lambda text: text.replace("Flags: real", "Flags: complex"),
    lambda text: text.split("Values:")[0],
    lambda text: "",
], ids=["truncated", "points_over", "points_zero", "points_missing", "variables_over",
        "variables_under", "bad_token", "complex", "no_values", "empty"])
def test_main_rejects_garbled_raw(tmp_path, capsys, edit):
    text = RAW.read_text()
    assert text.count(GB_LAST) == 1
    make_run(tmp_path, raw=edit(text))

    assert vgs.main([str(tmp_path)]) == 1
    assert "vgs_max_v" not in capsys.readouterr().out


@pytest.mark.parametrize("edit", [
    lambda data: data[:-8],
    lambda data: data + b"\0" * 8,
    lambda data: data.replace(b"No. Points: 5", b"No. Points: 6"),
    lambda data: data.replace(b"Binary:", b"Binar"),
], ids=["short", "long", "points_over", "no_section"])
def test_main_rejects_garbled_binary_ramp(tmp_path, capsys, edit):
    make_run(tmp_path, ramp=edit(BINARY.read_bytes()))

    assert vgs.main([str(tmp_path), "--ramp", "ramp.raw"]) == 1
    assert "vgs_max_v" not in capsys.readouterr().out


def test_main_rejects_nan_in_raw(tmp_path, capsys):
    make_run(tmp_path, raw=RAW.read_text().replace(GB_LAST, "nan"))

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
        "XM1 Out In 0 Sub sg13_hv_nmos w=1u l=1u\n"
        "xm2 out in 0 0 sg13_lv_nmos w=1u l=0.13u\n"
        "xr1 out in rppd w=1u l=10u\n"
        "xm3 out in vdd well sg13_hv_pmos\n"
        "+ w=2u\n"
        "+ l=1u\n"
    )
    subckts, top = vgs.read_netlist([netlist])

    assert vgs.mos_devices(subckts, top) == [
        ("xm1", 1, "out", "in", "0", "sub"), ("xm3", -1, "out", "in", "vdd", "well")]


def test_mos_devices_ground_inside_subckt(tmp_path):
    netlist = tmp_path / "ground.sp"
    netlist.write_text(
        ".subckt leaf a b\nxm1 a b 0 0 sg13_hv_nmos\nxm2 a b mid 0 sg13_hv_nmos\n.ends leaf\n"
        ".subckt branch p q\nxl q p leaf\n.ends branch\n"
        "x1 out in branch\n"
    )
    devices = vgs.mos_devices(*vgs.read_netlist([netlist]))

    assert devices == [("x1.xl.xm1", 1, "in", "out", "0", "0"), ("x1.xl.xm2", 1, "in", "out", "x1.xl.mid", "0")]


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


# Oxide voltage of one device

@pytest.mark.parametrize("polarity, drain, gate, source, body, expected", [
    (1, 1.9, 2.7, 0.2, 0.0, (2.5, "source")),
    (-1, 1.6, 0.5, 3.3, 3.3, (2.8, "source")),
    (1, 3.1, 0.4, 0.0, 0.0, (2.7, "drain")),
    (-1, 0.3, 3.3, 3.3, 3.3, (3.0, "drain")),
    (1, 3.0, 3.4, 3.0, 0.0, (3.4, "body")),
    (-1, 1.0, 0.2, 1.0, 3.6, (3.4, "body")),
    (1, 0.6, 3.2, 0.6, 0.0, (2.6, "source")),
    (-1, 2.0, 0.2, 2.0, 3.6, (1.8, "source")),
], ids=["nmos_source", "pmos_source", "nmos_drain", "pmos_drain", "nmos_off_body",
        "pmos_off_body", "nmos_channel_screens_body", "pmos_channel_screens_body"])
def test_oxide_stress(polarity, drain, gate, source, body, expected):
    volts, terminal = vgs.oxide_stress(polarity, drain, gate, source, body)
    assert (float(volts), str(terminal)) == (pytest.approx(expected[0], abs=1e-12), expected[1])


def test_oxide_stress_channel_at_either_end():
    # A channel at the lower terminal screens the body whichever one is named source
    assert vgs.oxide_stress(1, 0.5, 2.5, 2.4, 0.0)[1] == "drain"
    assert vgs.oxide_stress(1, 2.4, 2.5, 0.5, 0.0)[1] == "source"
    assert vgs.oxide_stress(1, 2.4, 2.5, 2.3, 0.0)[1] == "body"


def test_oxide_stress_channel_threshold():
    below = vgs.CHANNEL_V - 0.01
    above = vgs.CHANNEL_V + 0.01
    assert vgs.oxide_stress(1, 2.0, 2.0 + below, 2.0, 0.0)[1] == "body"
    assert vgs.oxide_stress(1, 2.0, 2.0 + above, 2.0, 0.0)[1] == "source"
    assert vgs.oxide_stress(-1, 1.0, 1.0 - below, 1.0, 3.6)[1] == "body"
    assert vgs.oxide_stress(-1, 1.0, 1.0 - above, 1.0, 3.6)[1] == "source"


# Largest over devices and points

def test_vgs_max_of_case_settled():
    names, values = vgs.read_raw(RAW)
    assert vgs.vgs_max(CASE_DEVICES, names, values[-1:]) == (pytest.approx(2.9, abs=1e-9), "xdut.xb.xp", "source", 0)


def test_vgs_max_of_case_ramp():
    names, values = vgs.read_raw(BINARY)
    assert vgs.vgs_max(CASE_DEVICES, names, values) == (pytest.approx(3.45, abs=1e-9), "xc.xn", "body", 2)
    assert vgs.vgs_max(CASE_DEVICES[:4], names, values) == (pytest.approx(3.3, abs=1e-9), "xdut.xb.xn", "source", 0)


def test_vgs_max_ground_nets():
    names, values = points(g=2.2, d=1.0)
    assert vgs.vgs_max([("xm", 1, "d", "g", "0", "0")], names, values)[:2] == (pytest.approx(2.2), "xm")
    assert vgs.vgs_max([("xm", 1, "d", "g", "gnd", "gnd")], names, values)[:2] == (pytest.approx(2.2), "xm")


def test_vgs_max_worst_first_or_last():
    names, values = points(d1=1.2, g1=3.1, d2=1.2, g2=2.6)
    devices = [("xa", 1, "d1", "g1", "0", "0"), ("xb", 1, "d2", "g2", "0", "0")]

    assert vgs.vgs_max(devices, names, values)[:2] == (pytest.approx(3.1), "xa")
    assert vgs.vgs_max(devices[::-1], names, values)[:2] == (pytest.approx(3.1), "xa")


def test_vgs_max_worst_point_first_or_last():
    names = ["v(d)", "v(g)"]
    rising = numpy.array([[0.5, 1.0], [0.5, 2.0], [0.5, 3.2]])
    device = [("xm", 1, "d", "g", "0", "0")]

    assert vgs.vgs_max(device, names, rising) == (pytest.approx(3.2), "xm", "source", 2)
    assert vgs.vgs_max(device, names, rising[::-1]) == (pytest.approx(3.2), "xm", "source", 0)


def test_vgs_max_rejects_missing_net_and_no_devices():
    names, values = points(d=1.0, g=2.0)
    with pytest.raises(ValueError):
        vgs.vgs_max([("xm", 1, "d", "g", "s", "0")], names, values)
    with pytest.raises(ValueError):
        vgs.vgs_max([], names, values)


# Command line

def test_main_prints_worst_device(tmp_path, capsys):
    make_run(tmp_path)

    assert vgs.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "vgs_settled_device: xdut.xb.xp, gate to source" in out
    assert "vgs_max_v = 2.9000" in out
    assert "vgs_ramp" not in out


def test_main_reads_the_ramp(tmp_path, capsys):
    make_run(tmp_path)

    assert vgs.main([str(tmp_path), "--ramp", "ramp.raw"]) == 0
    out = capsys.readouterr().out
    assert "vgs_settled_v = 2.9000" in out
    assert "vgs_ramp_device: xc.xn, gate to body at 0.50 us" in out
    assert "vgs_ramp_v = 3.4500" in out
    assert "vgs_max_v = 3.4500" in out


def test_main_takes_the_settled_point_when_higher(tmp_path, capsys):
    text = RAW.read_text()
    assert text.count(GA_LAST) == 1
    make_run(tmp_path, raw=text.replace(GA_LAST, "3.600000000000000e+00"))
    names, values = vgs.read_raw(tmp_path / "final.raw")
    assert values[-1, names.index("v(ga)")] == pytest.approx(3.6)

    assert vgs.main([str(tmp_path), "--ramp", "ramp.raw"]) == 0
    out = capsys.readouterr().out
    assert "vgs_ramp_v = 3.4500" in out
    assert "vgs_max_v = 3.6000" in out


def test_main_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(make_run(tmp_path)))

    assert vgs.main(["--ramp", "ramp.raw"]) == 0
    assert "vgs_max_v = 3.4500" in capsys.readouterr().out


def test_main_without_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert vgs.main([]) == 2
    assert "vgs_max_v" not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["final.raw", "cells.spice", "run.sp", "ramp.raw"])
def test_main_rejects_missing_file(tmp_path, capsys, name):
    make_run(tmp_path)
    (tmp_path / name).unlink()

    assert vgs.main([str(tmp_path), "--ramp", "ramp.raw"]) == 1
    assert "vgs_max_v" not in capsys.readouterr().out


def test_main_rejects_ramp_without_time(tmp_path, capsys):
    make_run(tmp_path, ramp=RAW.read_bytes().replace(b"\ttime\ttime", b"\tstep\tnotype"))

    assert vgs.main([str(tmp_path), "--ramp", "ramp.raw"]) == 1
    assert "vgs_max_v" not in capsys.readouterr().out


@pytest.mark.parametrize("cells", [
    (CASE / "cells.spice").read_text().replace("xn mid g vss", "xn mid gate vss"),
    "* no hv devices\n.subckt stage vdd vss g\n.ends stage\n.subckt pair vdd vss ga gb\n.ends pair\n"
    ".subckt moscap vss g s\n.ends moscap\n",
], ids=["unsaved_net", "no_devices"])
def test_main_rejects_netlist_not_matching_raw(tmp_path, capsys, cells):
    make_run(tmp_path, cells=cells)

    assert vgs.main([str(tmp_path), "--ramp", "ramp.raw"]) == 1
    assert "vgs_max_v" not in capsys.readouterr().out
