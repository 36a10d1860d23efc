"""Gain and I/Q figures of the demod bench from its waveform file."""

import sys

from tinsel_iq.measure import iq_figures, run_post

IF_HZ = 10e6
WINDOW_S = (50e-9, 150e-9)
COLUMNS = ("rf", "out_i", "out_q")


def figures(time, waves, flo):
    return iq_figures(time, waves["rf"], waves["out_i"], waves["out_q"], flo + IF_HZ, IF_HZ, *WINDOW_S)


def main(argv=None):
    return run_post(argv, "demod_post", __doc__, "demod.txt", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main())
