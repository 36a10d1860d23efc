import numpy as np
import pytest

from tinsel_iq.measure import MeasurementError
from tinsel_iq.powerup_post import main, running_mean, settle_time


def errors_settling(time, tau_i, tau_q):
    return {"tia_i": 0.3 * np.exp(-time / tau_i), "tia_q": -0.3 * np.exp(-time / tau_q),
            "gm_i": 0 * time, "gm_q": 0 * time}


def test_settle_time_known_answer_and_worst_in_both_orders():
    time = np.linspace(0, 400e-9, 40001)
    expected = 50e-9 * np.log(0.3 / 0.02)
    for tau_i, tau_q in ((50e-9, 20e-9), (20e-9, 50e-9)):
        assert settle_time(time, errors_settling(time, tau_i, tau_q), ripple_window=0) == \
            pytest.approx(expected, abs=0.05e-9)
        assert settle_time(time, errors_settling(time, tau_i, tau_q)) == pytest.approx(expected, abs=1.5e-9)


def test_negative_error_counts():
    time = np.linspace(0, 400e-9, 4001)
    errors = errors_settling(time, 1e-9, 1e-9)
    errors["gm_q"] = np.where(time < 120e-9, -0.05, 0.0)
    assert settle_time(time, errors, ripple_window=0) == pytest.approx(120e-9, abs=0.2e-9)


def test_lo_ripple_is_not_a_settling_error():
    time = np.linspace(0, 400e-9, 400001)
    errors = errors_settling(time, 10e-9, 10e-9)
    errors["gm_i"] = 0.03 * np.sign(np.sin(2 * np.pi * 0.7e9 * time))
    expected = 10e-9 * np.log(0.3 / 0.02)
    assert settle_time(time, errors) == pytest.approx(expected, abs=1.5e-9)
    errors["gm_i"] = errors["gm_i"] + 0.021
    with pytest.raises(MeasurementError, match="gm_i"):
        settle_time(time, errors)


def test_running_mean_known_answer():
    time = np.linspace(0, 10e-9, 10001)
    mean = running_mean(time, 0.5 + np.sin(2 * np.pi * 1e9 * time), 1e-9)
    assert np.allclose(mean[time >= 1e-9], 0.5, atol=1e-6)


def test_unsettled_run_fails():
    time = np.linspace(0, 400e-9, 4001)
    errors = errors_settling(time, 1e-9, 1e-9)
    errors["gm_i"] = 0 * time + 0.03
    with pytest.raises(MeasurementError, match="gm_i"):
        settle_time(time, errors)


def test_missing_case_fails(tmp_path, capsys):
    time = np.linspace(0, 400e-9, 401)
    columns = errors_settling(time, 10e-9, 10e-9)
    data = np.column_stack([part for name in ("tia_i", "tia_q", "gm_i", "gm_q")
                            for part in (time, columns[name])])
    np.savetxt(tmp_path / "powerup_running.txt", data)
    assert main([str(tmp_path)]) != 0
    assert "powerup_stopped.txt" in capsys.readouterr().err
    np.savetxt(tmp_path / "powerup_stopped.txt", data)
    assert main([str(tmp_path)]) == 0
    assert "settle_ns = " in capsys.readouterr().out
