import math
from pathlib import Path

import numpy as np
import pytest

from arnbg import noise

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23
KELVIN_27C = 300.15


# Band integral

def log_grid(start, stop, per_decade):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def test_white_band_is_exact_between_grid_points():
    frequency = log_grid(0.1, 1e5, 20)
    density = np.full(frequency.size, 4e-14)

    assert noise.band_power(frequency, density, 0.1, 10) == pytest.approx(4e-14 * 9.9, rel=1e-12)
    assert noise.band_power(frequency, density, 13.7, 4.2e4) == pytest.approx(4e-14 * (4.2e4 - 13.7), rel=1e-12)


def test_flicker_band_is_exact_between_grid_points():
    frequency = log_grid(0.1, 1e5, 20)
    density = 3e-12 / frequency

    assert noise.band_power(frequency, density, 0.1, 10) == pytest.approx(3e-12 * math.log(100), rel=1e-12)
    assert noise.band_power(frequency, density, 0.37, 2.9e3) == pytest.approx(3e-12 * math.log(2.9e3 / 0.37),
                                                                              rel=1e-12)


def test_white_and_flicker_band():
    # 1/f corner at 1 kHz: the low band is flicker, the high band mostly white
    frequency = log_grid(0.1, 1e5, 20)
    white, corner = 1e-14, 1e3
    density = white * (1 + corner / frequency)

    def exact(low, high):
        return white * ((high - low) + corner * math.log(high / low))

    assert noise.band_power(frequency, density, 0.1, 10) == pytest.approx(exact(0.1, 10), rel=1e-4)
    assert noise.band_power(frequency, density, 10, 1e5) == pytest.approx(exact(10, 1e5), rel=1e-4)
    assert noise.band_rms(frequency, density, 10, 1e5) == pytest.approx(math.sqrt(exact(10, 1e5)), rel=1e-4)


def test_rc_band_from_ngspice():
    # Two 10 kohm resistors in parallel with 1 nF: 4kT R/(1 + (f/fc)^2) with R = 5 kohm
    generators = noise.pick_generators(noise.read_noise(CASES / "noise_rc.txt"))
    total = noise.total_density(generators)
    resistance, capacitance = 5e3, 1e-9
    corner = 1 / (2 * math.pi * resistance * capacitance)

    def exact(low, high):
        return 4 * BOLTZMANN * KELVIN_27C * resistance * corner * (math.atan(high / corner) - math.atan(low / corner))

    assert noise.band_power(generators.frequency, total, 1, 1e7) == pytest.approx(exact(1, 1e7), rel=1e-3)
    assert noise.band_power(generators.frequency, total, 1e3, 1e5) == pytest.approx(exact(1e3, 1e5), rel=1e-3)
    assert noise.spot_density(generators.frequency, total, 10) == pytest.approx(
        4 * BOLTZMANN * KELVIN_27C * resistance, rel=1e-3)


@pytest.mark.parametrize("low, high", [(0.05, 10), (10, 2e5), (1e6, 2e6), (10, 10), (10, 1), (0, 10)])
def test_band_outside_the_data_fails(low, high):
    frequency = log_grid(0.1, 1e5, 20)
    with pytest.raises(ValueError, match="outside the data|empty"):
        noise.band_power(frequency, np.full(frequency.size, 1e-14), low, high)


@pytest.mark.parametrize("frequency, density", [
    ([1.0, 10.0, 100.0], [1e-14, float("nan"), 1e-14]),
    ([1.0, 10.0, 100.0], [1e-14, -1e-14, 1e-14]),
    ([1.0, 100.0, 10.0], [1e-14, 1e-14, 1e-14]),
    ([1.0, 10.0], [1e-14, 1e-14, 1e-14]),
    ([10.0], [1e-14]),
])
def test_bad_spectrum_fails(frequency, density):
    with pytest.raises(ValueError):
        noise.band_power(frequency, density, 1, 10)


# Generators against totals

def test_generators_are_picked_and_totals_left_out():
    generators = noise.pick_generators(noise.read_noise(CASES / "noise_totals.txt"))

    assert list(zip(generators.devices, generators.kinds)) == [
        ("xdut.xa.xm1.nsg13_hv_nmos", "flicker"),
        ("xdut.xa.xm1.nsg13_hv_nmos", "flicker"),
        ("xdut.xa.xm1.nsg13_hv_nmos", "idid"),
        ("xdut.xr.x0.nr1", "body 1/f noise"),
        ("xdut.xr.x0.nr1", "body thermal noise"),
        ("rt0", "1overf"),
        ("rt0", "thermal"),
    ]
    frequency = np.array([1.0, 10.0, 100.0])
    mos = 3e-12 / frequency + 1e-14
    rppd = 4e-13 / frequency + 3e-15
    np.testing.assert_allclose(noise.total_density(generators), mos + rppd + 5e-17, rtol=1e-12)

    devices = noise.sum_by_device(generators)
    assert set(devices) == {"xdut.xa.xm1.nsg13_hv_nmos", "xdut.xr.x0.nr1", "rt0"}
    np.testing.assert_allclose(devices["xdut.xa.xm1.nsg13_hv_nmos"], mos, rtol=1e-12)
    np.testing.assert_allclose(devices["xdut.xr.x0.nr1"], rppd, rtol=1e-12)
    np.testing.assert_allclose(devices["rt0"], 5e-17, rtol=1e-12)


def test_ngspice_totals_and_generators():
    data = noise.read_noise(CASES / "noise_rc.txt")
    generators = noise.pick_generators(data)

    assert sorted(zip(generators.devices, generators.kinds)) == [
        ("r1", "1overf"), ("r1", "thermal"), ("r2", "1overf"), ("r2", "thermal")]
    assert len(data.names) == 8


def test_sum_by_prefix_keeps_the_rest_apart():
    generators = noise.pick_generators(noise.read_noise(CASES / "noise_totals.txt"))
    sums, rest = noise.sum_by_prefix(generators, ["xdut.xa", "xdut.xr"])

    frequency = np.array([1.0, 10.0, 100.0])
    np.testing.assert_allclose(sums["xdut.xa"], 3e-12 / frequency + 1e-14, rtol=1e-12)
    np.testing.assert_allclose(sums["xdut.xr"], 4e-13 / frequency + 3e-15, rtol=1e-12)
    np.testing.assert_allclose(rest, 5e-17, rtol=1e-12)


def test_prefix_stops_at_an_instance_boundary():
    generators = noise.Generators(np.array([1.0, 10.0]), ("xdut.xs.xnd", "xdut.xsq.xpa"), ("idid", "idid"),
                                  np.array([[1e-14, 1e-14], [2e-14, 2e-14]]))
    sums, rest = noise.sum_by_prefix(generators, ["xdut.xs", "xdut.xsq"])

    np.testing.assert_allclose(sums["xdut.xs"], 1e-14)
    np.testing.assert_allclose(sums["xdut.xsq"], 2e-14)
    np.testing.assert_allclose(rest, 0)


def test_prefix_without_generators_fails():
    generators = noise.pick_generators(noise.read_noise(CASES / "noise_totals.txt"))
    with pytest.raises(ValueError, match="no noise generator under xdut.xq"):
        noise.sum_by_prefix(generators, ["xdut.xa", "xdut.xq"])


def test_overlapping_prefixes_fail():
    generators = noise.pick_generators(noise.read_noise(CASES / "noise_totals.txt"))
    with pytest.raises(ValueError, match="more than one prefix"):
        noise.sum_by_prefix(generators, ["xdut", "xdut.xa"])


def test_ranked_puts_the_largest_first_in_either_order():
    frequency = np.array([1.0, 10.0])
    small, large = np.full(2, 1e-14), np.full(2, 4e-14)

    first = noise.ranked(frequency, {"a": small, "b": large}, 1, 10)
    second = noise.ranked(frequency, {"b": large, "a": small}, 1, 10)

    assert [name for name, _ in first] == ["b", "a"]
    assert [name for name, _ in second] == ["b", "a"]
    assert first[0][1] == pytest.approx(4e-14 * 9)


# Bad input

@pytest.mark.parametrize("case, message", [
    ("noise_garbled.txt", "not a number"),
    ("noise_nan.txt", "not finite"),
    ("noise_missing_vector.txt", "unreadable variable line"),
    ("noise_missing_value.txt", "point 1 has 12 of 13 values"),
    ("noise_sqrt.txt", "set sqrnoise"),
    ("noise_ac.txt", "not a noise spectral density"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(ValueError, match=message):
        noise.read_noise(CASES / case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        noise.read_noise(tmp_path / "noise.raw")


def test_negative_generator_fails():
    data = noise.read_noise(CASES / "noise_negative.txt")
    with pytest.raises(ValueError, match="negative noise generator xdut.xr.x0.nr1 body thermal noise"):
        noise.pick_generators(data)


def test_unknown_vector_fails():
    data = noise.read_noise(CASES / "noise_totals.txt")
    renamed = noise.NoiseData(data.frequency, ("v(vref)",) + data.names[1:], data.values)
    with pytest.raises(ValueError, match="v\\(vref\\)"):
        noise.pick_generators(renamed)


# The bench's post script

def test_main_prints_both_bands_and_writes_the_density(tmp_path, capsys):
    (tmp_path / "noise.raw").write_text((CASES / "noise_blocks.txt").read_text())

    assert noise.main([str(tmp_path)]) == 0

    density = 9e-14 + 4e-14 + 2e-14 + 1e-14 + 5e-15 + 3e-15 + 2e-15 + 1e-15 + 6e-15
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["noise_lf_uv"]) == pytest.approx(math.sqrt(density * 9.9) * 1e6, abs=1e-3)
    assert float(figures["noise_hf_uv"]) == pytest.approx(math.sqrt(density * (1e5 - 10)) * 1e6, abs=1e-3)
    assert out.index("  xdut.xa ") < out.index("  xdut.xm ") < out.index("  xdut.xsw ")

    lines = (tmp_path / "noise_density.csv").read_text().splitlines()
    assert lines[0] == "freq_hz,density_v_rthz"
    assert len(lines) == 6
    hertz, value = map(float, lines[3].split(","))
    assert hertz == pytest.approx(1e3)
    assert value == pytest.approx(math.sqrt(density), rel=1e-6)


def test_main_fails_without_the_file(tmp_path, capsys):
    assert noise.main([str(tmp_path)]) == 1
    assert "noise.raw" in capsys.readouterr().err


def test_main_fails_when_a_block_is_missing(tmp_path, capsys):
    (tmp_path / "noise.raw").write_text((CASES / "noise_totals.txt").read_text())
    assert noise.main([str(tmp_path)]) == 1
    assert "no noise generator under" in capsys.readouterr().err
    assert not (tmp_path / "noise_density.csv").exists()
