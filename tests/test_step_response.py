import math

import numpy as np
import pytest

from tinsel_iq.measure import MeasurementError
from tinsel_iq.step_response import (MARGIN_WITHOUT_OVERSHOOT, damping, decay_time, equivalent_margin,
                                     pulse_figures, step_figures)

START = 20e-9
NATURAL = 2 * math.pi * 100e6


def second_order(time, zeta, natural=NATURAL, start=START):
    """Unit step response of w0^2/(s^2 + 2*zeta*w0*s + w0^2) from start."""
    t = np.clip(time - start, 0, None)
    damped = natural * math.sqrt(1 - zeta ** 2)
    decay = np.exp(-zeta * natural * t) / math.sqrt(1 - zeta ** 2)
    return 1 - decay * np.sin(damped * t + math.acos(zeta))


def settling_by_dense_search(zeta, tolerance, natural=NATURAL):
    t = np.linspace(0, 200e-9, 2_000_001)
    error = np.abs(second_order(t + START, zeta, natural) - 1)
    return t[np.nonzero(error > tolerance)[0][-1]]


@pytest.fixture
def time():
    return np.linspace(0, 200e-9, 40001)


def test_second_order_step(time):
    figures = step_figures(time, 0.3 + 0.02 * second_order(time, 0.5), START)
    assert figures["step"] == pytest.approx(0.02, rel=1e-4)
    assert figures["overshoot"] == pytest.approx(math.exp(-math.pi / math.sqrt(3)), abs=2e-4)
    assert figures["settle"] == pytest.approx(settling_by_dense_search(0.5, 0.02), abs=0.02e-9)
    assert equivalent_margin(figures["overshoot"]) == pytest.approx(51.83, abs=0.05)


def test_falling_step_measures_alike(time):
    rising = step_figures(time, 0.02 * second_order(time, 0.5), START)
    falling = step_figures(time, -0.02 * second_order(time, 0.5), START)
    assert falling["step"] == pytest.approx(-rising["step"])
    assert falling["overshoot"] == pytest.approx(rising["overshoot"])
    assert falling["settle"] == pytest.approx(rising["settle"])


def test_lighter_damping_overshoots_more(time):
    light = step_figures(time, second_order(time, 0.3), START)
    heavy = step_figures(time, second_order(time, 0.7), START)
    assert light["overshoot"] == pytest.approx(0.3723, abs=5e-4)
    assert heavy["overshoot"] == pytest.approx(0.0460, abs=5e-4)
    assert equivalent_margin(light["overshoot"]) < equivalent_margin(heavy["overshoot"])
    assert equivalent_margin(heavy["overshoot"]) == pytest.approx(65.2, abs=0.1)


def test_first_order_step_settles_in_four_time_constants(time):
    tau = 5e-9
    signal = np.where(time > START, 1 - np.exp(-(time - START) / tau), 0.0)
    figures = step_figures(time, signal, START)
    assert figures["overshoot"] == pytest.approx(0, abs=1e-9)
    assert figures["settle"] == pytest.approx(tau * math.log(50), rel=1e-3)
    assert figures["settle"] == pytest.approx(19.56e-9, abs=0.01e-9)


def test_damping_round_trip():
    for zeta in (0.2, 0.5, 0.8):
        overshoot = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
        assert damping(overshoot) == pytest.approx(zeta, rel=1e-9)
    assert MARGIN_WITHOUT_OVERSHOOT == pytest.approx(76.35, abs=0.01)
    with pytest.raises(MeasurementError):
        equivalent_margin(0.0)
    with pytest.raises(MeasurementError):
        equivalent_margin(1.2)


def test_step_rejects_garbled_input(time):
    signal = second_order(time, 0.5)
    broken = signal.copy()
    broken[5000] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        step_figures(time, broken, START)
    with pytest.raises(MeasurementError, match="no step"):
        step_figures(time, np.full_like(time, 0.4), START)
    with pytest.raises(MeasurementError, match="baseline"):
        step_figures(time, signal, 1e-9)
    with pytest.raises(MeasurementError, match="baseline"):
        step_figures(time, signal, 198e-9)
    with pytest.raises(MeasurementError, match="match"):
        step_figures(time, signal[:-1], START)
    with pytest.raises(MeasurementError, match="match"):
        step_figures([], [], START)
    with pytest.raises(MeasurementError, match="not increasing"):
        step_figures(time[::-1], signal, START)


def test_step_still_ringing_at_the_end_fails(time):
    ringing = second_order(time, 0.02, natural=2 * math.pi * 50e6)
    with pytest.raises(MeasurementError, match="not settled"):
        step_figures(time, ringing, START)


def test_pulse_peak_and_recovery(time):
    fast, slow = 2e-9, 10e-9
    t = np.clip(time - START, 0, None)
    pulse = 4e-3 * (np.exp(-t / slow) - np.exp(-t / fast))
    peak_time = fast * slow / (slow - fast) * math.log(slow / fast)
    peak = 4e-3 * (math.exp(-peak_time / slow) - math.exp(-peak_time / fast))

    dense = np.linspace(0, 200e-9, 2_000_001)
    dense_pulse = 4e-3 * (np.exp(-dense / slow) - np.exp(-dense / fast))
    recovery = dense[np.nonzero(np.abs(dense_pulse) > 0.1 * peak)[0][-1]]

    for sign in (1, -1):
        figures = pulse_figures(time, 0.36 + sign * pulse, START)
        assert figures["peak"] == pytest.approx(sign * peak, rel=1e-3)
        assert figures["peak_time"] == pytest.approx(peak_time, abs=0.01e-9)
        assert figures["recovery"] == pytest.approx(recovery, abs=0.02e-9)


def test_pulse_rejects_no_response(time):
    with pytest.raises(MeasurementError, match="no response"):
        pulse_figures(time, np.full_like(time, 0.36), START)


def test_decay_of_a_one_pole_recovery(time):
    t = np.clip(time - START, 0, None)
    for tau, sign in ((30e-9, 1), (12e-9, -1)):
        pulse = sign * 4e-3 * np.exp(-t / tau) * (time >= START)
        assert decay_time(time, 0.36 + pulse, START) == pytest.approx(tau, rel=0.005)


def test_decay_follows_the_slow_pole(time):
    # a fast rise and a slow fall: the 1/e point after the peak is near the slow time constant
    fast, slow = 1e-9, 30e-9
    t = np.clip(time - START, 0, None)
    pulse = 4e-3 * (np.exp(-t / slow) - np.exp(-t / fast))
    assert decay_time(time, 0.36 + pulse, START) == pytest.approx(slow, rel=0.05)
    assert decay_time(time, 0.36 - pulse, START) == pytest.approx(slow, rel=0.05)


def test_decay_that_never_falls_fails(time):
    held = 4e-3 * (time >= START + 1e-9)
    with pytest.raises(MeasurementError, match="1/e"):
        decay_time(time, 0.36 + held, START)


def test_decay_rejects_garbled_input(time):
    with pytest.raises(MeasurementError):
        decay_time(time, np.full_like(time, np.nan), START)
    with pytest.raises(MeasurementError):
        decay_time(time[:10], np.zeros(10), START)
