"""Settling time and peak output of the startup bench, from its wrdata file."""

import sys

from arnbg.measure import read_wrdata, run_folder, settle_time
from arnbg.sweep import RUNNING_MIN_V

RAMP_END_S = 10e-6
BAND = 0.01


def figures(path):
    """Settling time after the ramp in us, and the highest VREF of the run in V."""
    data = read_wrdata(path)
    if len(data) != 6:
        raise ValueError(f"{path}: expected time, vref, final and running columns")
    time, vref, final, running = data[0], data[1], data[3], data[5]
    if running[0] < RUNNING_MIN_V:
        raise ValueError(f"operating point has the bipolars off ({running[0] * 1e3:.1f} mV across G2)")
    settled = settle_time(time, vref, final[0], BAND)
    return max(0.0, settled - RAMP_END_S) * 1e6, max(vref)


def settle_us(path):
    return figures(path)[0]


def main(argv=None):
    folder = run_folder(sys.argv[1:] if argv is None else argv)
    if folder is None:
        print("arnbg.startup: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        settle, peak = figures(folder / "startup.txt")
    except (OSError, ValueError) as error:
        print(f"arnbg.startup: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {settle:.3f}")
    print(f"peak_v = {peak:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
