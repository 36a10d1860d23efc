"""Overshoot, settling and recovery of small-signal step responses, and the margin that matches."""

import math

import numpy as np

from tinsel_iq.measure import MeasurementError

BASELINE_S = 2e-9
FINAL_S = 5e-9


def _checked(time, signal, start):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 16:
        raise MeasurementError("step waveform and time axis do not match or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("step waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("step time axis is not increasing")
    if start - BASELINE_S < time[0] - 1e-15 or start + FINAL_S >= time[-1]:
        raise MeasurementError(
            f"step at {start:g} s leaves no baseline or no final window in {time[0]:g} to {time[-1]:g} s")
    return time, signal


def _mean(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(grid, time, signal), grid) / (stop - start)


def _last_outside(time, error, start, limit):
    """Time after start from which abs(error) stays at or below limit."""
    after = time >= start
    outside = np.nonzero(after & (np.abs(error) > limit))[0]
    if not outside.size:
        return 0.0
    index = outside[-1]
    if index + 1 >= len(time):
        raise MeasurementError("the response has not settled by the end of the waveform")
    # crossing back inside, interpolated on the simulator's own steps
    first, second = abs(error[index]), abs(error[index + 1])
    share = (first - limit) / (first - second) if first != second else 1.0
    return float(time[index] + share * (time[index + 1] - time[index]) - start)


def step_figures(time, signal, start, tolerance=0.02, minimum=1e-6):
    """Step size, overshoot (a fraction of the step) and settling time of a step at start.

    The baseline is the mean over BASELINE_S before the step and the final value the mean over
    the last FINAL_S. Settling is the time after start from which the signal stays within
    tolerance times the step of its final value. Steps of either sign are measured alike.
    """
    time, signal = _checked(time, signal, start)
    baseline = _mean(time, signal, start - BASELINE_S, start)
    final = _mean(time, signal, time[-1] - FINAL_S, time[-1])
    step = final - baseline
    if abs(step) < minimum:
        raise MeasurementError(f"no step: the final value is {step:g} from the baseline")

    after = time >= start
    peak = np.max(np.sign(step) * (signal[after] - baseline))
    overshoot = max(0.0, peak / abs(step) - 1.0)
    settle = _last_outside(time, signal - final, start, tolerance * abs(step))
    return {"step": step, "overshoot": overshoot, "settle": settle}


def pulse_figures(time, signal, start, fraction=0.1, minimum=1e-6):
    """Peak excursion from the baseline after a step at start, its time, and the recovery.

    For a response that a loop pulls back, such as a common mode under a CMFB. Recovery is the
    time after start from which the signal stays within fraction of the peak of the baseline,
    and is left out where fraction is None.
    """
    time, signal = _checked(time, signal, start)
    baseline = _mean(time, signal, start - BASELINE_S, start)
    after = time >= start
    excursion = signal - baseline
    index = np.argmax(np.abs(np.where(after, excursion, 0.0)))
    peak = float(excursion[index])
    if abs(peak) < minimum:
        raise MeasurementError(f"no response: the largest excursion is {peak:g}")
    figures = {"peak": peak, "peak_time": float(time[index] - start)}
    if fraction is not None:
        figures["recovery"] = _last_outside(time, excursion, start, fraction * abs(peak))
    return figures


def decay_time(time, signal, start, minimum=1e-6):
    """Time from the peak excursion after a step at start until it first falls to 1/e of the peak.

    For a response that one dominant loop pole pulls back, this is that pole's time constant.
    """
    figures = pulse_figures(time, signal, start, fraction=None, minimum=minimum)
    time, signal = _checked(time, signal, start)
    baseline = _mean(time, signal, start - BASELINE_S, start)
    excursion = np.sign(figures["peak"]) * (signal - baseline)
    level = abs(figures["peak"]) / math.e
    peak_index = int(np.searchsorted(time, start + figures["peak_time"]))
    below = np.nonzero(excursion[peak_index:] <= level)[0]
    if not below.size:
        raise MeasurementError("the excursion does not fall to 1/e of its peak within the waveform")
    index = peak_index + int(below[0])
    first, second = excursion[index - 1], excursion[index]
    share = (first - level) / (first - second) if first != second else 1.0
    crossing = time[index - 1] + share * (time[index] - time[index - 1])
    return float(crossing - start - figures["peak_time"])


def damping(overshoot):
    """Damping factor of a second-order system whose step overshoots by this fraction."""
    if not 0 < overshoot < 1:
        raise MeasurementError(f"overshoot {overshoot:g} is not between 0 and 1")
    logarithm = math.log(overshoot)
    return -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)


def equivalent_margin(overshoot):
    """Phase margin in degrees of the loop w0^2/(s(s + 2*zeta*w0)) that overshoots as much in unity feedback."""
    zeta = damping(overshoot)
    crossing = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return math.degrees(math.atan2(2 * zeta, crossing))


# a second-order loop with no overshoot has zeta of 1 or more, so at least this margin
MARGIN_WITHOUT_OVERSHOOT = math.degrees(math.atan2(2, math.sqrt(math.sqrt(5) - 2)))
