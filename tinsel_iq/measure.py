"""Tone, I/Q and switch-current measurements on ngspice waveforms."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file that holds one (time, value) column pair per name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    if not path.read_text().strip():
        raise MeasurementError(f"{path}: empty waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable waveform data ({error})") from None
    if data.shape[1] != 2 * len(names):
        raise MeasurementError(
            f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {', '.join(names)}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: waveform holds NaN or infinite values")

    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.allclose(data[:, column], time, rtol=0, atol=1e-15):
            raise MeasurementError(f"{path}: the vectors do not share one time axis")
    if len(time) < 16 or np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time axis is too short or not increasing")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


FALLBACK_NOTE = "Transient op started"


def check_run_log(path):
    """Fail on a run whose operating point converged only by ngspice's transient fallback."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no simulator log")
    if FALLBACK_NOTE in path.read_text(errors="replace"):
        raise MeasurementError(f"{path}: the operating point converged only by the transient fallback")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_post(argv, name, description, waveform_file, columns, compute):
    """Command line of a post step: read the deck's waveform file, compute(time, waves, flo), print.

    The file defaults to $SIGNOFF_DIR/waveform_file and the LO frequency to $SIGNOFF_FLO. A missing
    or garbled file, a missing frequency or a run that fell back to a transient operating point
    returns 2.
    """
    import argparse

    parser = argparse.ArgumentParser(prog=name, description=description)
    parser.add_argument("waveforms", nargs="?", help=f"wrdata file (default: $SIGNOFF_DIR/{waveform_file})")
    parser.add_argument("--flo", type=float, default=None, help="LO frequency in Hz (default: $SIGNOFF_FLO)")
    parser.add_argument("--log", default=default_log(), help="ngspice log to check (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    try:
        path = args.waveforms or Path(os.environ.get("SIGNOFF_DIR", ".")) / waveform_file
        flo = args.flo if args.flo is not None else float(os.environ["SIGNOFF_FLO"])
        if args.log:
            check_run_log(args.log)
        time, waves = read_wrdata(path, columns)
        figures = compute(time, waves, flo)
    except KeyError:
        print(f"{name}: no LO frequency (give --flo or set SIGNOFF_FLO)", file=sys.stderr)
        return 2
    except (MeasurementError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2

    print_figures(figures)
    return 0


def default_log():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / "run.log" if folder else None


FIGURE_LINE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)", re.IGNORECASE)


def printed_figures(text):
    """Figures printed as name = number at the start of a line, as ngspice and the benches print them.

    Words after the number (the from= and to= of a measure) are left alone.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def tone(time, signal, frequency, start, stop):
    """Complex amplitude A*exp(j*phi) of A*cos(2*pi*f*t + phi) over a coherent window."""
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
        raise MeasurementError(f"window of {cycles:.6f} cycles at {frequency:g} Hz is not coherent")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasurementError(
            f"window {start:g} to {stop:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    kernel = values * np.exp(-2j * math.pi * frequency * grid)
    return 2.0 / (stop - start) * np.trapezoid(kernel, grid)


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def iq_figures(time, rf, out_i, out_q, f_rf, f_if, start, stop):
    """Gain of I and Q at f_if over the RF tone at f_rf, and the I/Q phase error.

    The phase error is zero when I is exactly 90 degrees ahead of Q, the order for RF above LO.
    """
    rf_tone = tone(time, rf, f_rf, start, stop)
    if abs(rf_tone) == 0:
        raise MeasurementError("no RF tone at the input pins")
    i_tone = tone(time, out_i, f_if, start, stop)
    q_tone = tone(time, out_q, f_if, start, stop)
    if abs(i_tone) == 0 or abs(q_tone) == 0:
        raise MeasurementError("no IF tone at an output")

    gain_i = 20 * math.log10(abs(i_tone) / abs(rf_tone))
    gain_q = 20 * math.log10(abs(q_tone) / abs(rf_tone))
    i_lead = math.degrees(np.angle(i_tone) - np.angle(q_tone))
    return {
        "gain_db": min(gain_i, gain_q),
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "iq_phase_err_deg": wrap_degrees(i_lead - 90.0),
        "iq_imbalance_db": gain_i - gain_q,
    }


def quadrature_error(time, lo_i, lo_q, frequency, start, stop):
    """Phase of the Q LO ahead of the I LO at the fundamental, less 90 degrees."""
    i_tone = tone(time, lo_i, frequency, start, stop)
    q_tone = tone(time, lo_q, frequency, start, stop)
    return wrap_degrees(math.degrees(np.angle(q_tone) - np.angle(i_tone)) - 90.0)


def worst_switch(currents, branch_currents):
    """Name and share in percent of the switch with the largest DC current over its branch current.

    branch_currents is one number for every switch, or a mapping with a number for each switch.
    """
    if not currents:
        raise MeasurementError("no switch currents")
    shares = {}
    for name, value in currents.items():
        branch = branch_currents.get(name) if isinstance(branch_currents, dict) else branch_currents
        if branch is None or not math.isfinite(branch) or branch <= 0:
            raise MeasurementError(f"switch {name}: branch current {branch!r} is not a positive number")
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"switch {name}: current {value!r} is not a number")
        shares[name] = 100.0 * abs(value) / branch
    name = max(shares, key=shares.get)
    return name, shares[name]


def channel_current(ids, v_from, v_to):
    """Signed channel current from one end to the other, from PSP's ids of its fingers summed.

    PSP gives ids as a magnitude whichever way the channel conducts, so the direction comes from
    the two channel-end voltages at the same time steps.
    """
    ids, v_from, v_to = (np.asarray(values, dtype=float) for values in (ids, v_from, v_to))
    if ids.ndim != 1 or ids.shape != v_from.shape or ids.shape != v_to.shape or not len(ids):
        raise MeasurementError("channel current and end voltages do not share one time axis")
    if not (np.all(np.isfinite(ids)) and np.all(np.isfinite(v_from)) and np.all(np.isfinite(v_to))):
        raise MeasurementError("channel current or end voltage holds NaN or infinite values")
    if np.min(ids) < -1e-12:
        raise MeasurementError(f"ids reaches {np.min(ids):g} A, not a magnitude as PSP gives it")
    return np.sign(v_from - v_to) * ids
