import math

import numpy as np
import pytest

from tinsel_iq import rf_pins_post
from tinsel_iq.measure import MeasurementError
from tinsel_iq.rf_pins_post import input_impedance

FLO = 2.4e9
F_RF = FLO + 10e6
START, STOP = 50e-9, 150e-9


def divider(time, impedance, emf_amplitude=2e-3, frequency=F_RF):
    """EMF and pin voltage of a 200 ohm source into impedance, and the share that reaches the pins."""
    share = impedance / (impedance + 200)
    emf = emf_amplitude * np.sin(2 * math.pi * frequency * time)
    pin = emf_amplitude * abs(share) * np.sin(2 * math.pi * frequency * time + np.angle(share))
    return emf, pin, share


@pytest.fixture
def time():
    return np.linspace(0, STOP, 300001)


def test_parallel_rc_at_the_pins(time):
    resistance, capacitance = 140.0, 1.8e-12
    impedance = 1 / (1 / resistance + 2j * math.pi * F_RF * capacitance)
    emf, pin, share = divider(time, impedance)
    figures = input_impedance(time, emf, pin, F_RF, START, STOP)
    assert figures["zin_re_ohm"] == pytest.approx(impedance.real, rel=1e-3)
    assert figures["zin_im_ohm"] == pytest.approx(impedance.imag, rel=1e-3)
    assert figures["zin_im_ohm"] < 0
    assert figures["rin_par_ohm"] == pytest.approx(resistance, rel=1e-3)
    assert figures["cin_par_ff"] == pytest.approx(1800, rel=1e-3)
    assert figures["pin_emf_db"] == pytest.approx(20 * math.log10(abs(share)), abs=0.01)


def test_inductive_input_reads_negative_capacitance(time):
    impedance = 50 + 30j
    emf, pin, _ = divider(time, impedance)
    figures = input_impedance(time, emf, pin, F_RF, START, STOP)
    assert figures["zin_im_ohm"] == pytest.approx(30, rel=1e-3)
    assert figures["cin_par_ff"] < 0


def test_halved_source_is_caught(time):
    impedance = 1 / (1 / 500 + 2j * math.pi * F_RF * 2e-12)
    emf, pin, _ = divider(time, impedance)
    right = input_impedance(time, emf, pin, F_RF, START, STOP)
    wrong = input_impedance(time, emf, pin, F_RF, START, STOP, source_ohm=100)
    assert wrong["zin_re_ohm"] == pytest.approx(right["zin_re_ohm"] / 2, rel=1e-3)
    assert wrong["pin_emf_db"] == pytest.approx(right["pin_emf_db"], abs=1e-6)


def test_missing_tones_fail(time):
    emf, pin, _ = divider(time, 100 - 50j)
    with pytest.raises(MeasurementError, match="EMF"):
        input_impedance(time, np.zeros_like(time), pin, F_RF, START, STOP)
    with pytest.raises(MeasurementError, match="pins"):
        input_impedance(time, emf, np.zeros_like(time), F_RF, START, STOP)
    with pytest.raises(MeasurementError, match="no current"):
        input_impedance(time, emf, emf, F_RF, START, STOP)
    with pytest.raises(MeasurementError, match="coherent"):
        input_impedance(time, emf, pin, F_RF + 3e6, START, STOP)
    with pytest.raises(MeasurementError, match="positive"):
        input_impedance(time, emf, pin, F_RF, START, STOP, source_ohm=0)


def test_gain_from_the_emf_adds_the_pin_share(time):
    impedance = 1 / (1 / 140 + 2j * math.pi * F_RF * 1.8e-12)
    emf, pin, share = divider(time, impedance)
    out_i = 50 * 2e-3 * abs(share) * np.cos(2 * math.pi * 10e6 * time)
    out_q = 48 * 2e-3 * abs(share) * np.sin(2 * math.pi * 10e6 * time)
    figures = rf_pins_post.figures(time, {"emf": emf, "rf": pin, "out_i": out_i, "out_q": out_q}, FLO)
    assert figures["gain_pins_db"] == pytest.approx(20 * math.log10(48), abs=0.01)
    assert figures["gain_emf_db"] == pytest.approx(20 * math.log10(48 * abs(share)), abs=0.01)
    assert figures["pin_emf_running_db"] == pytest.approx(figures["gain_emf_db"] - figures["gain_pins_db"],
                                                          abs=0.01)
    assert figures["cin_par_running_ff"] == pytest.approx(1800, rel=1e-3)


def test_post_fails_on_missing_file(tmp_path, capsys):
    assert rf_pins_post.main([str(tmp_path / "rf_pins.txt"), "--flo", "2.4e9", "--log", ""]) != 0
    assert "no such waveform file" in capsys.readouterr().err
