"""Write the synthetic ngspice noise raw files of test_noise.py, every noise_*.txt other than noise_rc.txt."""

from pathlib import Path

FOLDER = Path(__file__).resolve().parent
DATE = "written for the tests by noise_cases.py"
NOISE_PLOT = "Noise Spectral Density Curves - (V^2 or A^2)/Hz"
SQUARED = "voltage^2-density"
UNSQUARED = "voltage-density"

# Device totals and the two spectra hold marker values (1, 5, 7, 9) that no sum
# of generators gives, so a reader that adds any of them in is caught.
# The NMOS has two generators named flicker, as ngspice writes them for PSP.
FREQUENCY = [1.0, 10.0, 100.0]
DEVICES = [
    ("inoise_spectrum", 1.0, 0.0),
    ("onoise_n.xdut.xa.xm1.nsg13_hv_nmos", 1.0, 0.0),
    ("onoise_n.xdut.xa.xm1.nsg13_hv_nmos_flicker", 0.0, 1e-12),
    ("onoise_n.xdut.xa.xm1.nsg13_hv_nmos_flicker", 0.0, 2e-12),
    ("onoise_n.xdut.xa.xm1.nsg13_hv_nmos_idid", 1e-14, 0.0),
    ("onoise_n.xdut.xr.x0.nr1", 5.0, 0.0),
    ("onoise_n.xdut.xr.x0.nr1_body 1/f noise", 0.0, 4e-13),
    ("onoise_n.xdut.xr.x0.nr1_body thermal noise", 3e-15, 0.0),
    ("onoise_rt0", 9.0, 0.0),
    ("onoise_rt0_1overf", 0.0, 0.0),
    ("onoise_rt0_thermal", 5e-17, 0.0),
    ("onoise_spectrum", 7.0, 0.0),
]

# One white generator under each block of arnbg.noise.BLOCKS, and one in the bench
BLOCK_FREQUENCY = [0.1, 10.0, 1e3, 1e4, 1e5]
BLOCK_DENSITY = {
    "xa": 9e-14, "xm": 4e-14, "xr": 2e-14, "xq": 1e-14,
    "xsq": 5e-15, "xc": 3e-15, "xs": 2e-15, "xsw": 1e-15,
}
BENCH_DENSITY = 6e-15


def spectrum(frequency, vectors, kind=SQUARED):
    """Variable lines and point values of vectors given as (name, white, flicker at 1 Hz)."""
    variables = [(0, "frequency", "frequency grid=3")]
    variables += [(index, name, kind) for index, (name, _, _) in enumerate(vectors, 1)]
    points = [[f"{hertz:.15e}"] + [f"{white + flicker / hertz:.15e}" for _, white, flicker in vectors]
              for hertz in frequency]
    return variables, points


def write(name, title, variables, points, plot=NOISE_PLOT):
    lines = [
        f"Title: {title}",
        f"Date: {DATE}",
        f"Plotname: {plot}",
        "Flags: real",
        f"No. Variables: {len(points[0])}",
        f"No. Points: {len(points)}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{vector}\t{kind}" for index, vector, kind in variables]
    lines.append("Values:")
    for index, values in enumerate(points):
        lines.append(f" {index}\t{values[0]}")
        lines += [f"\t{value}" for value in values[1:]]
        lines.append("")
    (FOLDER / name).write_text("\n".join(lines) + "\n")


def changed(points, point, vector, value):
    copy = [list(values) for values in points]
    if value is None:
        del copy[point][vector]
    else:
        copy[point][vector] = value
    return copy


def main():
    variables, points = spectrum(FREQUENCY, DEVICES)
    names = [vector for _, vector, _ in variables]
    idid = names.index("onoise_n.xdut.xa.xm1.nsg13_hv_nmos_idid")
    body_flicker = names.index("onoise_n.xdut.xr.x0.nr1_body 1/f noise")
    body_thermal = names.index("onoise_n.xdut.xr.x0.nr1_body thermal noise")

    # Good files
    write("noise_totals.txt", "noise_totals: device totals and spectrum deliberately wrong", variables, points)

    block_vectors = [("inoise_spectrum", 1.0, 0.0)]
    for block, density in BLOCK_DENSITY.items():
        device = f"onoise_n.xdut.{block}.xd.nsg13_hv_nmos"
        block_vectors += [(device, 1.0, 0.0), (f"{device}_idid", density, 0.0)]
    block_vectors += [
        ("onoise_rsup", 1.0, 0.0),
        ("onoise_rsup_thermal", BENCH_DENSITY, 0.0),
        ("onoise_spectrum", 1.0, 0.0),
    ]
    write("noise_blocks.txt", "noise_blocks: one white generator a block",
          *spectrum(BLOCK_FREQUENCY, block_vectors))

    # Broken copies of noise_totals, one defect each
    write("noise_ac.txt", "noise_ac: not a noise plot", variables, points, plot="AC Analysis")
    write("noise_sqrt.txt", "noise_sqrt: written without sqrnoise", *spectrum(FREQUENCY, DEVICES, UNSQUARED))
    write("noise_missing_vector.txt", "noise_missing_vector: a vector left out of the variable list",
          [line for line in variables if line[0] != body_thermal], points)
    write("noise_missing_value.txt", "noise_missing_value: a value left out of one point",
          variables, changed(points, 1, idid, None))
    write("noise_garbled.txt", "noise_garbled: a garbled value",
          variables, changed(points, 1, idid, "1.0e-14x3"))
    write("noise_nan.txt", "noise_nan: a value that is not finite",
          variables, changed(points, 2, body_flicker, "nan"))
    write("noise_negative.txt", "noise_negative: a negative generator",
          variables, changed(points, 1, body_thermal, f"{-3e-15:.15e}"))


if __name__ == "__main__":
    main()
