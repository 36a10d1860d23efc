"""Conversion gain of I and Q at each IF of the if_sweep bench's multitone run."""

import sys

from tinsel_iq.measure import iq_figures, run_post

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
    return run_post(argv, "if_sweep_post", __doc__, "if_sweep.txt", COLUMNS, if_gains)


if __name__ == "__main__":
    sys.exit(main())
