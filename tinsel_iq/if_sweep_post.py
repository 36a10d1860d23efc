"""Conversion gain of I and Q at each IF of the if_sweep bench's multitone run."""

import argparse
import os
import sys
from pathlib import Path

from tinsel_iq.measure import MeasurementError, check_run_log, default_log, iq_figures, read_wrdata

IFS_HZ = (1e6, 2e6, 5e6, 10e6, 20e6, 50e6, 100e6, 200e6)
WINDOW_S = (50e-9, 1050e-9)
COLUMNS = ("rf", "out_i", "out_q")


def label(if_hz):
    return f"{if_hz / 1e6:g}mhz"


def if_gains(time, waves, flo):
    """Gain of I, of Q and the lower of the two at every IF, by name."""
    figures = {}
    for if_hz in IFS_HZ:
        one = iq_figures(time, waves["rf"], waves["out_i"], waves["out_q"], flo + if_hz, if_hz, *WINDOW_S)
        for name in ("gain_db", "gain_i_db", "gain_q_db"):
            figures[f"{name}_{label(if_hz)}"] = one[name]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/if_sweep.txt)")
    parser.add_argument("--flo", type=float, default=None, help="LO frequency in Hz (default: $SIGNOFF_FLO)")
    parser.add_argument("--log", default=default_log(), help="ngspice log to check (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    try:
        path = args.waveforms or Path(os.environ.get("SIGNOFF_DIR", ".")) / "if_sweep.txt"
        flo = args.flo if args.flo is not None else float(os.environ["SIGNOFF_FLO"])
        if args.log:
            check_run_log(args.log)
        time, waves = read_wrdata(path, COLUMNS)
        figures = if_gains(time, waves, flo)
    except KeyError:
        print("if_sweep_post: no LO frequency (give --flo or set SIGNOFF_FLO)", file=sys.stderr)
        return 2
    except (MeasurementError, ValueError) as error:
        print(f"if_sweep_post: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
