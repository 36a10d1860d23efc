import math

import numpy as np
import pytest

from tinsel_iq import model
from tinsel_iq.model import ModelError, Spectrum
from tinsel_iq.model_runs import RunError, block_deck, printed_figures, tone_top_level

KT = model.BOLTZMANN * 300


def flat(value, low=1e3, high=3e10):
    return Spectrum(np.array([low, high]), np.array([value, value]))


def inputs(**changes):
    values = dict(
        flo=2.4e9, gm=0.04, rout=1000.0, cpar=300e-15, ron=20.0, rf_input_ratio=1.0,
        rf=2200.0, cf=2.4e-12,
        gm_noise=flat(1e-22), gm_transfer=flat(0.02 + 0j),
        opamp_noise=flat(4e-9), opamp_gain=flat(1e6 + 0j), opamp_input=flat(0j), rf_noise=flat(2 * KT / 2200))
    values.update(changes)
    return model.Inputs(**values)


# gain

def test_gain_is_two_over_pi_gm_zf():
    # 2/pi * 40 mS * 2.2 kohm = 56.02 at dc with an ideal op-amp
    gain = model.conversion_gain(0.04, 1.0, model.feedback_impedance(0.0, 2200, 2.4e-12))
    assert abs(gain) == pytest.approx(56.0225, rel=1e-4)


def test_gain_follows_rf_cf_pole_and_rf_input_ratio():
    # pole at 1/(2*pi*2200*2.4p) = 30.14 MHz, so 10 MHz is down by 1/sqrt(1 + 0.3317^2)
    feedback = model.feedback_impedance(10e6, 2200, 2.4e-12)
    gain = model.conversion_gain(0.04, 0.9, feedback)
    assert abs(gain) == pytest.approx(56.0225 * 0.9 / math.sqrt(1 + 0.33175 ** 2), rel=1e-4)


def test_finite_loop_gain_lowers_the_gain():
    # zs = 20 + 1/(1/1000 + 2*pi*2.4G*300f) = 20 + 1/0.0055239 = 201.03 ohm; at dc with A = 100
    # T = 100*201.03/2401.03 = 8.3726 and the gain falls by T/(1 + T) = 0.89330
    source = model.source_impedance(2.4e9, 300e-15, 1000.0, 20.0)
    assert source == pytest.approx(201.030, rel=1e-5)
    loop = model.loop_gain(100.0, source, 2200.0)
    assert loop == pytest.approx(8.3726, rel=1e-4)
    assert abs(model.conversion_gain(0.04, 1.0, 2200.0, loop)) == pytest.approx(56.0225 * 0.89330, rel=1e-4)


def test_opamp_input_admittance_loads_the_source():
    # 201.03 ohm beside 1/(5 mS) = 200 ohm gives 100.26 ohm
    source = model.source_impedance(2.4e9, 300e-15, 1000.0, 20.0, 5e-3)
    assert source == pytest.approx(1 / (1 / 201.030 + 5e-3), rel=1e-5)


def test_model_gain_uses_the_opamp_gain_at_the_if():
    low = model.model_gain(inputs(opamp_gain=flat(10.0 + 0j)), 1e3)
    high = model.model_gain(inputs(opamp_gain=flat(1e6 + 0j)), 1e3)
    assert abs(high) > abs(low)
    assert abs(high) == pytest.approx(56.0225, rel=1e-3)


# op-amp noise factors

def test_first_order_factor_by_hand():
    # 2*pi*2.4G*300f/40m = 0.113097 and 1/(40m*2.2k) = 0.011364
    assert model.first_order_factor(2.4e9, 300e-15, 0.04, 2200) == pytest.approx(0.124461, rel=1e-5)


def test_fuller_factor_by_hand():
    # pi/2 * (0.113097 + 0.011364 + 1/(40m*1k) = 0.025) = pi/2 * 0.149461 = 0.234773
    assert model.fuller_factor(2.4e9, 300e-15, 0.04, 2200, 1000) == pytest.approx(0.234773, rel=1e-5)


def test_fuller_factor_at_low_lo_is_led_by_rout():
    # at 0.9 GHz the Cpar term is 0.042412 against 0.025 for rout
    assert model.fuller_factor(0.9e9, 300e-15, 0.04, 2200, 1000) == pytest.approx(
        math.pi / 2 * (0.042412 + 0.011364 + 0.025), rel=1e-4)


def test_higher_estimate_in_both_orders():
    assert model.higher_estimate({"first_order": 1.0e-9, "fuller": 1.2e-9}) == "fuller"
    assert model.higher_estimate({"fuller": 1.0e-9, "first_order": 1.2e-9}) == "first_order"


def test_higher_estimate_refuses_a_missing_or_bad_value():
    with pytest.raises(ModelError):
        model.higher_estimate({})
    with pytest.raises(ModelError):
        model.higher_estimate({"fuller": float("nan"), "first_order": 1e-9})


# noise terms

def test_rf_term_is_pi_squared_kt_over_rf_gm_squared():
    # the DSB input noise of both Rf: pi^2*kT/(Rf*gm^2), 0.1078 nV/rtHz at 2.2 kohm, 40 mS and 300 K
    density = model.rf_term(2 * KT / 2200, 0.04, 1.0)
    assert density == pytest.approx(math.sqrt(math.pi ** 2 * KT / (2200 * 0.04 ** 2)), rel=1e-9)
    assert density == pytest.approx(0.10777e-9, rel=1e-3)


def test_opamp_term_takes_the_dsb_root_two_and_the_rf_input_ratio():
    assert model.opamp_term(4e-9, 0.4, 1.0) == pytest.approx(4e-9 * 0.4 / math.sqrt(2))
    assert model.opamp_term(4e-9, 0.4, 0.5) == pytest.approx(2 * 4e-9 * 0.4 / math.sqrt(2))


def test_gm_term_with_white_noise_folds_by_pi_squared_over_eight():
    # a white current PSD S over |g|^2, both sidebands of every odd harmonic, over 2 for DSB:
    # pi^2/8 * 2 * S / (2 * g^2) = 1.2337 * 1e-22 / 4e-4 = 3.0843e-19 V^2/Hz
    density = model.gm_term(flat(1e-22), flat(0.02 + 0j), 2.4e9, 5e6)
    assert density ** 2 == pytest.approx(math.pi ** 2 / 8 * 1e-22 / 0.02 ** 2, rel=1e-9)


def test_gm_term_weights_the_third_harmonic_by_one_ninth():
    # noise only near 3*fLO: a 1e-21 A^2/Hz hump between 7 and 7.4 GHz on a floor of zero
    frequency = np.array([1e8, 6.9e9, 7.0e9, 7.4e9, 7.5e9, 3e10])
    hump = Spectrum(frequency, np.array([0, 0, 1e-21, 1e-21, 0, 0]))
    density = model.gm_term(hump, flat(0.02 + 0j), 2.4e9, 5e6)
    assert density ** 2 == pytest.approx(2 * 1e-21 / 9 / (2 * 0.02 ** 2), rel=1e-6)


def test_noise_sum_adds_powers():
    terms = model.noise_terms(inputs(), 5e6, 0.4)
    expected = math.sqrt(terms["gm"] ** 2 + terms["opamp"] ** 2 + terms["rf"] ** 2)
    assert terms["total"] == pytest.approx(expected)
    assert terms["opamp"] == pytest.approx(4e-9 * 0.4 / math.sqrt(2))


def test_estimate_takes_the_higher_factor():
    result = model.estimate(inputs(), 5e6)
    assert result.chosen == "fuller"
    assert result.terms["total"] == pytest.approx(result.totals["fuller"])
    assert result.totals["fuller"] > result.totals["first_order"]


# flicker corner

def one_over_f(white, corner, frequency):
    return np.sqrt(white * (1 + corner / frequency))


def test_corner_of_a_known_spectrum():
    frequency = np.logspace(3, 7, 401)
    corner, below = model.flicker_corner(frequency, one_over_f(1e-18, 50e3, frequency), 5e6)
    assert not below
    assert corner == pytest.approx(50e3, rel=2e-3)


def test_corner_is_not_taken_at_twice_the_reference_level():
    # with a 2 MHz corner the 1/f tail at 5 MHz is 40 % of the white, and the finder still gives 2 MHz
    frequency = np.logspace(3, 7, 401)
    corner, _ = model.flicker_corner(frequency, one_over_f(1e-18, 2e6, frequency), 5e6)
    assert corner == pytest.approx(2e6, rel=5e-3)


def test_corner_of_the_lower_and_the_higher_spectrum_in_both_orders():
    frequency = np.logspace(3, 7, 401)
    low = one_over_f(1e-18, 20e3, frequency)
    high = one_over_f(1e-18, 80e3, frequency)
    corners = [model.flicker_corner(frequency, density, 5e6)[0] for density in (low, high)]
    assert corners == pytest.approx([20e3, 80e3], rel=2e-3)
    corners = [model.flicker_corner(frequency, density, 5e6)[0] for density in (high, low)]
    assert corners == pytest.approx([80e3, 20e3], rel=2e-3)


def test_white_spectrum_has_its_corner_below_the_grid():
    frequency = np.logspace(3, 7, 41)
    corner, below = model.flicker_corner(frequency, np.full(41, 1e-9), 5e6)
    assert below and corner == 1e3


@pytest.mark.parametrize("density", [
    np.array([1e-9, np.nan, 1e-9, 1e-9]),
    np.array([1e-9, 1e-9, 0.0, 1e-9]),
    np.array([1e-9, 1e-9, 1e-9]),
])
def test_corner_finder_refuses_garbled_spectra(density):
    with pytest.raises(ModelError):
        model.flicker_corner(np.array([1e3, 1e4, 1e5, 1e6]), density, 5e5)


def test_corner_finder_refuses_a_reference_outside_the_spectrum():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(ModelError):
        model.flicker_corner(frequency, np.full(31, 1e-9), 5e6)


# block-run files and decks

def test_spectrum_refuses_values_outside_its_range():
    with pytest.raises(ModelError):
        flat(1.0, 1e3, 1e6).at(2e6)


def test_inputs_refuse_a_bad_figure():
    with pytest.raises(ModelError):
        inputs(cpar=float("nan"))
    with pytest.raises(ModelError):
        inputs(gm=-0.04)


def test_read_inputs_fails_on_missing_figures_and_files(tmp_path):
    figures = {"flo": 2.4e9, "gm_ms": 40, "rout_ohm": 1e3, "cpar_ff": 300, "ron_ohm": 20,
               "rf_db": -0.4, "rf_ohm": 2200, "cf_pf": 2.4}
    with pytest.raises(ModelError, match="cpar_ff"):
        model.read_inputs(tmp_path, {name: value for name, value in figures.items() if name != "cpar_ff"})
    with pytest.raises(ModelError, match="no such block-run file"):
        model.read_inputs(tmp_path, figures)
    (tmp_path / "gm_ac.txt").write_text("1e8 1 1e8 2\n2e8 garbled\n")
    with pytest.raises(ModelError, match="unreadable"):
        model.read_inputs(tmp_path, figures)


def test_read_inputs_of_small_files(tmp_path):
    figures = {"flo": 2.4e9, "gm_ms": 40, "rout_ohm": 1e3, "cpar_ff": 300, "ron_ohm": 20,
               "rf_db": -6.0206, "rf_ohm": 2200, "cf_pf": 2.4}
    rows = "\n".join(f"{f:g} 0.01 {f:g} 0 {f:g} 1 {f:g} 0" for f in (1e8, 3e10))
    (tmp_path / "gm_ac.txt").write_text(rows + "\n")
    (tmp_path / "gm_noise.txt").write_text("1e8 1e-11\n3e10 1e-11\n")
    (tmp_path / "opamp_gain.txt").write_text("1e3 1e4 1e3 -1 1e3 0 1e3 1e-8\n1e9 0.5 1e9 -0.5 1e9 0 1e9 1e-2\n")
    (tmp_path / "opamp_noise.txt").write_text("1e3 4e-8\n1e8 4e-9\n")
    (tmp_path / "feedback_noise.txt").write_text("1e3 2e-12\n1e8 2e-12\n")
    read = model.read_inputs(tmp_path, figures)
    assert read.gm == pytest.approx(0.04)
    assert read.cpar == pytest.approx(300e-15)
    assert read.rf_input_ratio == pytest.approx(0.5, rel=1e-4)
    assert abs(read.gm_transfer.at(2.4e9)) == pytest.approx(0.01)
    assert read.gm_noise.at(2.4e9) == pytest.approx(1e-22)
    assert read.opamp_gain.at(1e3) == pytest.approx(1e4 - 1j)


def test_block_deck_swaps_includes_and_flo():
    template = "title line\n.include circuit/opamp.spice\n.param flo = 2.4e9\nr1 a 0 1k\n.end\n"
    text = block_deck(template, "/run/header.spice", "/run/cells.spice", 0.9e9)
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param flo = 900000000" in lines
    assert not any("circuit/" in line or "2.4e9" in line for line in lines)
    assert lines[-1] == ".end" and text.count(".end\n") == 1


def test_printed_figures_reads_only_name_value_lines():
    text = "rf_ohm = 2206.3\nNote: something = else\ncf_pf = 2.408e+00\n"
    assert printed_figures(text) == {"rf_ohm": 2206.3, "cf_pf": 2.408}


def test_tone_goes_in_series_with_the_i_opamp_input():
    top = (".subckt tinsel_iq a\n"
           "xopampi bbip bbin outip outin outip outin vcm ibnloadi ibptaili ibpouti vdd vss opamp\n"
           "xopampq bbqp bbqn outqp outqn outqp outqn vcm ibnloadq ibptailq ibpoutq vdd vss opamp\n"
           ".ends tinsel_iq\n")
    lines = tone_top_level(top).splitlines()
    assert lines[1].split()[:3] == ["xopampi", "bbip_xopampi", "bbin"]
    assert lines[2].split()[:3] == ["vtone", "bbip_xopampi", "bbip"]
    assert "{vtone}" in lines[2] and "{ftone}" in lines[2]
    assert lines[3].split()[1] == "bbqp"


def test_tone_needs_exactly_one_i_opamp():
    with pytest.raises(RunError):
        tone_top_level(".subckt tinsel_iq a\nxopampq bbqp bbqn\n.ends\n")
