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


def settle_time(time, errors, tolerance=TOLERANCE_V, final_window=FINAL_WINDOW_S):
    """Last time at which any error lies outside the tolerance, which it must not leave again."""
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
