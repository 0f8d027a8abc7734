"""Peak, dip low and recovery time of the supply-dip bench, from its wrdata file."""

import sys

import numpy as np

from arnbg.measure import read_wrdata, run_folder, settle_time
from arnbg.sweep import RUNNING_MIN_V

# supply waveform of benches/dip.sp
DIP_START_S = 10e-6
DIP_LOW_S = 11e-6
RETURN_START_S = 21e-6
RETURN_END_S = 22e-6
DIP_LEVEL_V = 1.5
SUPPLY_TOLERANCE_V = 1e-3

BAND = 0.01
FINAL_WINDOW_S = 5e-6
FINAL_SAMPLES_MIN = 10
RIPPLE_MAX_V = 1e-3


def _supply_matches(time, supply):
    """Raise unless the supply column follows the bench's dip."""
    vdd = supply[0]
    steady = (time <= DIP_START_S) | (time >= RETURN_END_S)
    low = (time >= DIP_LOW_S) & (time <= RETURN_START_S)
    if not low.any() or vdd < DIP_LEVEL_V + 1.0:
        raise ValueError(f"supply starts at {vdd:.3f} V, no dip to {DIP_LEVEL_V} V from it")
    if np.max(np.abs(supply[steady] - vdd)) > SUPPLY_TOLERANCE_V:
        raise ValueError(f"supply leaves {vdd:.3f} V outside the dip, not the dip bench's waveform")
    if np.max(np.abs(supply[low] - DIP_LEVEL_V)) > SUPPLY_TOLERANCE_V:
        raise ValueError(f"supply is not at {DIP_LEVEL_V} V from {DIP_LOW_S * 1e6:g} to "
                         f"{RETURN_START_S * 1e6:g} us, not the dip bench's waveform")


def figures(path):
    """peak_v, overshoot_mv, low_v, recovery_us and final_v of one dip run."""
    data = read_wrdata(path)
    if len(data) != 6:
        raise ValueError(f"{path}: expected time, supply, vref and running columns")
    time, supply, vref, running = data[0], data[1], data[3], data[5]
    if not (np.array_equal(time, data[2]) and np.array_equal(time, data[4])):
        raise ValueError(f"{path}: the three time columns differ")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    if time[0] != 0 or time[-1] - FINAL_WINDOW_S < RETURN_END_S:
        raise ValueError(f"{path}: run from {time[0] * 1e6:g} to {time[-1] * 1e6:g} us does not "
                         f"span the dip and {FINAL_WINDOW_S * 1e6:g} us after it")
    _supply_matches(time, supply)

    # settled before the dip, with the core conducting
    if running[0] < RUNNING_MIN_V:
        raise ValueError(f"operating point has the bipolars off ({running[0] * 1e3:.1f} mV across G2)")
    before = time <= DIP_START_S
    if np.ptp(vref[before]) > RIPPLE_MAX_V:
        raise ValueError(f"VREF moves {np.ptp(vref[before]) * 1e3:.2f} mV before the dip, "
                         "the operating point is not settled")

    # Settled at the end: the final value counts only from a running core with
    # no ripple left, so a core parked at part current gives no figure.
    end = time >= time[-1] - FINAL_WINDOW_S
    if np.count_nonzero(end) < FINAL_SAMPLES_MIN:
        raise ValueError(f"{path}: fewer than {FINAL_SAMPLES_MIN} samples in the last "
                         f"{FINAL_WINDOW_S * 1e6:g} us")
    final = float(np.mean(vref[end]))
    ripple = float(np.ptp(vref[end]))
    running_end = float(np.mean(running[end]))
    if running_end < RUNNING_MIN_V:
        raise ValueError(f"core not running at the end ({running_end * 1e3:.1f} mV across G2)")
    if ripple > RIPPLE_MAX_V:
        raise ValueError(f"VREF has not settled, {ripple * 1e3:.2f} mV peak to peak at the end")

    after = time >= DIP_START_S
    dip = after & (time <= RETURN_END_S)
    peak = float(np.max(vref[after]))
    low = float(np.min(vref[dip]))

    # from the last sample at or before the return edge
    first = int(np.flatnonzero(time <= RETURN_START_S)[-1])
    settled = settle_time(time[first:], vref[first:], final, BAND)
    return {
        "peak_v": peak,
        "overshoot_mv": (peak - final) * 1e3,
        "low_v": low,
        "recovery_us": max(0.0, settled - RETURN_START_S) * 1e6,
        "final_v": final,
    }


def main(argv=None):
    folder = run_folder(sys.argv[1:] if argv is None else argv)
    if folder is None:
        print("arnbg.dip: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(folder / "dip.txt")
    except (OSError, ValueError) as error:
        print(f"arnbg.dip: {error}", file=sys.stderr)
        return 1
    print(f"peak_v = {values['peak_v']:.5f}")
    print(f"overshoot_mv = {values['overshoot_mv']:.2f}")
    print(f"low_v = {values['low_v']:.5f}")
    print(f"recovery_us = {values['recovery_us']:.3f}")
    print(f"final_v = {values['final_v']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
