"""Settling time of the Gm and TIA common modes after the supply ramp."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from tinsel_iq.measure import MeasurementError, check_run_log, default_log, read_wrdata

COLUMNS = ("tia_i", "tia_q", "gm_i", "gm_q")
CASES = ("running", "stopped")
TOLERANCE_V = 0.02
FINAL_WINDOW_S = 20e-9
# one LO period of the bench's 1.4 GHz 2fLO: the switches put LO-rate ripple on the Gm outputs,
# which is not a common-mode settling error, so each error is averaged over this window
RIPPLE_WINDOW_S = 2 / 1.4e9


def running_mean(time, values, window):
    """Mean of values over the window that ends at each time (shorter at the start)."""
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    start = np.maximum(time - window, time[0])
    area_start = np.interp(start, time, area)
    span = time - start
    mean = np.array(values, dtype=float)
    late = span > 0
    mean[late] = (area[late] - area_start[late]) / span[late]
    return mean


def settle_time(time, errors, tolerance=TOLERANCE_V, final_window=FINAL_WINDOW_S,
                ripple_window=RIPPLE_WINDOW_S):
    """Last time at which any error, averaged over one LO period, lies outside the tolerance."""
    errors = {name: running_mean(time, values, ripple_window) for name, values in errors.items()}
    worst = np.max(np.abs(np.vstack(list(errors.values()))), axis=0)
    if time[-1] - time[0] <= final_window:
        raise MeasurementError("run shorter than the final window")
    if np.any(worst[time >= time[-1] - final_window] > tolerance):
        late = max(errors, key=lambda name: np.max(np.abs(errors[name][time >= time[-1] - final_window])))
        raise MeasurementError(f"{late} still outside {tolerance * 1e3:g} mV at the end of the run")
    outside = np.nonzero(worst > tolerance)[0]
    return float(time[outside[-1] + 1]) if outside.size else float(time[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--log", default=default_log(), help="ngspice log to check (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    try:
        if args.log:
            check_run_log(args.log)
        times = {}
        for case in CASES:
            time, errors = read_wrdata(Path(args.folder) / f"powerup_{case}.txt", COLUMNS)
            times[case] = settle_time(time, errors)
    except MeasurementError as error:
        print(f"powerup_post: {error}", file=sys.stderr)
        return 2

    for case in CASES:
        print(f"settle_{case}_ns = {times[case] * 1e9:.6g}")
    print(f"settle_ns = {max(times.values()) * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
