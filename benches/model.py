#!/usr/bin/env python3
"""arnbg model bench: block simulations, the model, and the trimmed transistors beside it."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from arnbg import blocks, deck as reference, model as arnbg_model, ngspice, sweep, trim  # noqa: E402
from arnbg import noise as noise_data  # noqa: E402
from arnbg.measure import box_tc_ppm  # noqa: E402

TEMPS = blocks.SWEEP.split()


class BenchError(Exception):
    pass


class Transistors:
    """The whole reference at the corner's supply, one run a code."""

    def __init__(self, header, netlist, folder, vdd):
        self.header, self.netlist, self.folder, self.vdd = header, netlist, folder, vdd
        self.readings = {}

    def run(self, name, body):
        # the model's trimmed sweep at slow_cold lost its -40 C operating point
        # without the start-up's released levels in the nodeset
        text = reference.command_deck("arnbg model bench", self.header, self.netlist, self.vdd, body,
                                      reference.STARTUP_NODESET)
        try:
            return reference.run_sweeps(self.folder, name, text)
        except (ngspice.NgspiceError, ValueError) as error:
            raise BenchError(str(error)) from None

    def read(self, code):
        if code not in self.readings:
            body = "\n".join([reference.set_code(code, self.vdd),
                              sweep.commands(code, blocks.TRIM_TEMP, blocks.TRIM_TEMP, 1)])
            points = self.run(f"code{code}", body)
            if len(points) != 1:
                raise BenchError(f"code {code}: expected one reading, got {len(points)}")
            self.readings[code] = points[0][2]
        return self.readings[code]

    def trimmed(self, code, temps):
        body = "\n".join([reference.set_code(code, self.vdd),
                          sweep.commands(code, blocks.TRIM_TEMP, blocks.TRIM_TEMP, 1),
                          sweep.commands(code, *TEMPS)])
        points = self.run("trimmed", body)
        found = {temp: vref for _, temp, vref in points}
        missing = [temp for temp in temps if not any(abs(temp - t) < 1e-6 for t in found)]
        if missing or len(points) != len(temps):
            raise BenchError(f"trimmed run: expected {len(temps)} points, got {len(points)}")
        return [next(vref for t, vref in found.items() if abs(t - temp) < 1e-6) for temp in temps]


def reference_noise(header, netlist, folder, vdd):
    """The noise bench's own deck on the whole reference: (lf, hf) in uV rms."""
    try:
        title, _, rest = reference.bench_text(ROOT / "benches" / "noise.sp", vdd,
                                              f".include {ROOT / 'design' / 'arnbg.spice'}").partition("\n")
        text = "\n".join([title, f".include {header}", f".include {netlist}", rest])
        ngspice.run(folder, "reference_noise", text, init=False)
        generators = noise_data.pick_generators(noise_data.read_noise(folder / "noise.raw"))
        figures, _, _ = noise_data.report(generators)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None
    except (OSError, ValueError) as error:
        raise BenchError(f"noise of the whole reference: {error}") from None
    return figures["noise_lf_uv"], figures["noise_hf_uv"]


def main():
    header, netlist, folder, vdd, corner_temp = reference.command_environment()

    # Blocks, then the model
    runner = arnbg_model.Runner(folder, f".include {header}\n.include {netlist}", vdd, init=False)
    model = arnbg_model.characterise(runner)
    temps = list(model.t.temps)

    # Transistors: the production trim at 27 C, then the trimmed part over temperature
    transistors = Transistors(header, netlist, folder, vdd)
    result, readings = trim.production_trim(transistors.read, blocks.TRIM_TEMP)
    code = result.code
    measured = transistors.trimmed(code, temps)

    # The model at the transistors' code, and on its own trim
    predicted = [point.vref for point in model.sweep(code)]
    own, own_readings = model.own_trim()
    own_sweep = [point.vref for point in model.sweep(own.code)]
    errors = [abs(p - m) for p, m in zip(predicted, measured)]
    worst = max(range(len(errors)), key=errors.__getitem__)

    print(f"model: transistors trimmed from codes {', '.join(str(c) for c, _ in readings)} to code {code}; "
          f"the model's own trim chose code {own.code}")
    for name, value, note in arnbg_model.parameters(model, code):
        print(f"model: {name:28s} {value:>18s}  {note}")
    print("model: temp_c  transistors_v  model_v  difference_uv")
    for temp, m, p in zip(temps, measured, predicted):
        print(f"model: {temp:6.1f}  {m:.6f}  {p:.6f}  {(p - m) * 1e6:+.1f}")

    # Noise at the corner's temperature and the transistors' code: the model from .noise
    # of its blocks, and the whole reference's noise bench beside it
    noise = arnbg_model.noise(model, runner, code, corner_temp)
    model_lf, model_hf = noise.band_uv(0.1, 10), noise.band_uv(10, 1e5)
    reference_lf, reference_hf = reference_noise(header, netlist, folder, vdd)
    print(f"model: output noise at {corner_temp:g} C, by source")
    for line in arnbg_model.noise_lines(noise):
        print(f"model: {line}")

    print(f"code = {code}")
    print(f"own_code = {own.code}")
    print(f"err_mv = {errors[worst] * 1e3:.4f}")
    print(f"err_temp_c = {temps[worst]:g}")
    print(f"tc_ppm = {box_tc_ppm(temps, own_sweep):.3f}")
    print(f"tc_at_code_ppm = {box_tc_ppm(temps, predicted):.3f}")
    print(f"transistors_tc_ppm = {box_tc_ppm(temps, measured):.3f}")
    print(f"noise_lf_uv = {model_lf:.3f}")
    print(f"noise_hf_uv = {model_hf:.3f}")
    print(f"reference_noise_lf_uv = {reference_lf:.3f}")
    print(f"reference_noise_hf_uv = {reference_hf:.3f}")
    print(f"noise_lf_err_pct = {(model_lf / reference_lf - 1) * 100:.2f}")
    print(f"noise_hf_err_pct = {(model_hf / reference_hf - 1) * 100:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, arnbg_model.ModelError, blocks.BlockError, ngspice.NgspiceError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
