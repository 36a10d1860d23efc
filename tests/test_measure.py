import math

import numpy as np
import pytest

from tinsel_iq import demod_post
from tinsel_iq.measure import (MeasurementError, channel_current, iq_figures, quadrature_error,
                               read_wrdata, tone, worst_switch)
from tinsel_iq.switch_dc import dc_average

F_IF = 10e6
F_RF = 2.41e9
START, STOP = 50e-9, 150e-9


def cosine(time, amplitude, frequency, phase_deg):
    return amplitude * np.cos(2 * math.pi * frequency * time + math.radians(phase_deg))


@pytest.fixture
def time():
    return np.linspace(0, STOP, 60001)


def test_tone_amplitude_and_phase(time):
    value = tone(time, cosine(time, 0.37, F_IF, 40.0) + 0.2, F_IF, START, STOP)
    assert abs(value) == pytest.approx(0.37, rel=1e-4)
    assert math.degrees(np.angle(value)) == pytest.approx(40.0, abs=0.01)


def test_tone_on_uneven_steps():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0.0, STOP], rng.uniform(0, STOP, 40000))))
    value = tone(time, cosine(time, 1.5e-3, F_RF, -65.0), F_RF, START, STOP)
    assert abs(value) == pytest.approx(1.5e-3, rel=2e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(-65.0, abs=0.2)


def test_tone_rejects_incoherent_window(time):
    with pytest.raises(MeasurementError, match="coherent"):
        tone(time, cosine(time, 1.0, 12.5e6, 0.0), 12.5e6, START, STOP)


def test_tone_rejects_window_outside_data(time):
    with pytest.raises(MeasurementError, match="outside"):
        tone(time, cosine(time, 1.0, F_IF, 0.0), F_IF, START, STOP + 100e-9)


def test_iq_gain_phase_and_worst(time):
    rf = cosine(time, 1e-3, F_RF, 25.0)
    out_i = cosine(time, 30e-3, F_IF, 10.0)
    out_q = cosine(time, 25e-3, F_IF, 10.0 - 91.5)
    figures = iq_figures(time, rf, out_i, out_q, F_RF, F_IF, START, STOP)
    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(30), abs=0.01)
    assert figures["gain_q_db"] == pytest.approx(20 * math.log10(25), abs=0.01)
    assert figures["gain_db"] == pytest.approx(figures["gain_q_db"])
    assert figures["iq_imbalance_db"] == pytest.approx(20 * math.log10(30 / 25), abs=0.01)
    assert figures["iq_phase_err_deg"] == pytest.approx(1.5, abs=0.02)

    swapped = iq_figures(time, rf, cosine(time, 25e-3, F_IF, 10.0),
                         cosine(time, 30e-3, F_IF, 10.0 - 88.0), F_RF, F_IF, START, STOP)
    assert swapped["gain_db"] == pytest.approx(swapped["gain_i_db"])
    assert swapped["gain_i_db"] == pytest.approx(20 * math.log10(25), abs=0.01)
    assert swapped["iq_imbalance_db"] == pytest.approx(-20 * math.log10(30 / 25), abs=0.01)
    assert swapped["iq_phase_err_deg"] == pytest.approx(-2.0, abs=0.02)


def test_iq_mirrored_order_reads_180(time):
    rf = cosine(time, 1e-3, F_RF, 0.0)
    out_i = cosine(time, 30e-3, F_IF, 0.0)
    out_q = cosine(time, 30e-3, F_IF, 90.0)
    figures = iq_figures(time, rf, out_i, out_q, F_RF, F_IF, START, STOP)
    assert abs(figures["iq_phase_err_deg"]) == pytest.approx(180.0, abs=0.02)


def test_iq_gain_is_not_doubled(time):
    rf = cosine(time, 2e-3, F_RF, 0.0)
    out = cosine(time, 2e-3, F_IF, 0.0)
    figures = iq_figures(time, rf, out, cosine(time, 2e-3, F_IF, -90.0), F_RF, F_IF, START, STOP)
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.01)


def test_quadrature_error_sign(time):
    lo_i = cosine(time, 1.0, 2.4e9, 0.0)
    assert quadrature_error(time, lo_i, cosine(time, 1.0, 2.4e9, 92.0), 2.4e9, START, STOP) == \
        pytest.approx(2.0, abs=0.02)
    assert quadrature_error(time, lo_i, cosine(time, 1.0, 2.4e9, 87.0), 2.4e9, START, STOP) == \
        pytest.approx(-3.0, abs=0.02)
    assert abs(quadrature_error(time, lo_i, cosine(time, 1.0, 2.4e9, -90.0), 2.4e9, START, STOP)) == \
        pytest.approx(180.0, abs=0.02)


def test_worst_switch_in_both_orders():
    first = {"s1": 40e-6, "s2": -90e-6, "s3": 10e-6}
    second = dict(reversed(list(first.items())))
    for currents in (first, second):
        name, share = worst_switch(currents, 2e-3)
        assert name == "s2"
        assert share == pytest.approx(4.5)
    assert worst_switch({"a": 1e-6, "b": 3e-6}, 2e-3)[0] == "b"
    assert worst_switch({"b": 3e-6, "a": 1e-6}, 2e-3)[0] == "b"


def test_worst_switch_uses_its_own_branch():
    currents = {"a": 50e-6, "b": 40e-6}
    for branches in ({"a": 2e-3, "b": 1e-3}, {"b": 1e-3, "a": 2e-3}):
        name, share = worst_switch(currents, branches)
        assert (name, share) == ("b", pytest.approx(4.0))
    with pytest.raises(MeasurementError):
        worst_switch(currents, {"a": 2e-3})


@pytest.mark.parametrize("currents, branch", [({}, 2e-3), ({"s1": float("nan")}, 2e-3),
                                              ({"s1": 1e-6}, 0.0), ({"s1": 1e-6}, None)])
def test_worst_switch_rejects_bad_input(currents, branch):
    with pytest.raises(MeasurementError):
        worst_switch(currents, branch)


def write_waves(path, time, *columns):
    data = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, data)


def test_read_wrdata_round_trip(tmp_path, time):
    path = tmp_path / "waves.txt"
    write_waves(path, time, np.sin(time), np.cos(time))
    read_time, waves = read_wrdata(path, ("a", "b"))
    assert np.allclose(read_time, time)
    assert np.allclose(waves["b"], np.cos(time))


def test_read_wrdata_failures(tmp_path, time):
    with pytest.raises(MeasurementError, match="no such"):
        read_wrdata(tmp_path / "missing.txt", ("a",))

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-9 x\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        read_wrdata(garbled, ("a",))

    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasurementError):
        read_wrdata(empty, ("a",))

    narrow = tmp_path / "narrow.txt"
    write_waves(narrow, time, np.sin(time))
    with pytest.raises(MeasurementError, match="columns"):
        read_wrdata(narrow, ("a", "b"))


def test_demod_post_prints_figures(tmp_path, time, capsys):
    path = tmp_path / "demod.txt"
    write_waves(path, time, cosine(time, 1e-3, F_RF, 0.0), cosine(time, 30e-3, F_IF, 0.0),
                cosine(time, 30e-3, F_IF, -90.0))
    assert demod_post.main([str(path), "--flo", "2.4e9"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["gain_db"]) == pytest.approx(20 * math.log10(30), abs=0.01)
    assert float(lines["iq_phase_err_deg"]) == pytest.approx(0.0, abs=0.02)


def test_demod_post_fails_on_missing_or_garbled_file(tmp_path, capsys):
    assert demod_post.main([str(tmp_path / "none.txt"), "--flo", "2.4e9"]) != 0
    assert "no such waveform file" in capsys.readouterr().err
    garbled = tmp_path / "demod.txt"
    garbled.write_text("ngspice stopped\n")
    assert demod_post.main([str(garbled), "--flo", "2.4e9"]) != 0


def test_transient_fallback_fails(tmp_path, time, capsys):
    path = tmp_path / "demod.txt"
    write_waves(path, time, cosine(time, 1e-3, F_RF, 0.0), cosine(time, 30e-3, F_IF, 0.0),
                cosine(time, 30e-3, F_IF, -90.0))
    log = tmp_path / "run.log"
    log.write_text("Initial Transient Solution\n")
    assert demod_post.main([str(path), "--flo", "2.4e9", "--log", str(log)]) == 0
    log.write_text("Warning: singular matrix\nTransient op started\nTransient op finished successfully\n")
    assert demod_post.main([str(path), "--flo", "2.4e9", "--log", str(log)]) != 0
    assert "transient fallback" in capsys.readouterr().err
    assert demod_post.main([str(path), "--flo", "2.4e9", "--log", str(tmp_path / "none.log")]) != 0


@pytest.mark.parametrize("dc", [3e-6, -3e-6, 40e-6, -40e-6])
def test_switch_conducting_both_ways(dc):
    time = np.linspace(0, 20e-9, 40001)
    current = dc + 400e-6 * np.sin(2 * math.pi * 2.4e9 * time) * (np.sin(2 * math.pi * 4.8e9 * time) > 0)
    drain = 0.36 + 20.0 * current
    source = np.full_like(time, 0.36)
    ids = np.abs(current)
    window = (5e-9, 5e-9 + 24 / 2.4e9)

    signed = dc_average(time, channel_current(ids, drain, source), *window)
    assert signed == pytest.approx(dc, abs=0.05e-6)
    reversed_ends = dc_average(time, channel_current(ids, source, drain), *window)
    assert reversed_ends == pytest.approx(-dc, abs=0.05e-6)
    rectified = dc_average(time, ids, *window)
    assert abs(rectified - abs(dc)) > 50e-6


@pytest.mark.parametrize("ids, drain, source", [
    (np.ones(8), np.ones(7), np.zeros(8)),
    (np.ones(8), np.ones(8), np.zeros(7)),
    (np.array([1.0, np.nan, 1.0]), np.ones(3), np.zeros(3)),
    (np.ones(3), np.array([1.0, np.inf, 1.0]), np.zeros(3)),
    (np.array([1e-4, -1e-4, 1e-4]), np.ones(3), np.zeros(3)),
    (np.array([]), np.array([]), np.array([])),
])
def test_channel_current_rejects_bad_input(ids, drain, source):
    with pytest.raises(MeasurementError):
        channel_current(ids, drain, source)


def test_printed_figures_take_name_number_lines_only():
    from tinsel_iq.measure import printed_figures
    text = ("power_avg   =  3.041878e-02 from=  5e-08 to= 1.5e-07\n"
            "Note: vdd = 1.2 is set\n"
            "gain_db = 3x.1\n"
            "vn_5m_nv = 1.11895\n"
            "fc_khz = -34.8\n")
    assert printed_figures(text) == {"power_avg": 0.03041878, "vn_5m_nv": 1.11895, "fc_khz": -34.8}
