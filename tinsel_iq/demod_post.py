"""Gain and I/Q figures of the demod bench from its waveform file."""

import argparse
import os
import sys
from pathlib import Path

from tinsel_iq.measure import MeasurementError, check_run_log, default_log, iq_figures, read_wrdata

IF_HZ = 10e6
WINDOW_S = (50e-9, 150e-9)
COLUMNS = ("rf", "out_i", "out_q")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/demod.txt)")
    parser.add_argument("--flo", type=float, default=None, help="LO frequency in Hz (default: $SIGNOFF_FLO)")
    parser.add_argument("--log", default=default_log(), help="ngspice log to check (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    try:
        path = args.waveforms or Path(os.environ.get("SIGNOFF_DIR", ".")) / "demod.txt"
        flo = args.flo if args.flo is not None else float(os.environ["SIGNOFF_FLO"])
        if args.log:
            check_run_log(args.log)
        time, waves = read_wrdata(path, COLUMNS)
        figures = iq_figures(time, waves["rf"], waves["out_i"], waves["out_q"],
                             flo + IF_HZ, IF_HZ, *WINDOW_S)
    except KeyError:
        print("demod_post: no LO frequency (give --flo or set SIGNOFF_FLO)", file=sys.stderr)
        return 2
    except (MeasurementError, ValueError) as error:
        print(f"demod_post: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
