import numpy as np
import pytest

from tinsel_iq import lo_budget
from tinsel_iq.lo_stages import crossings, device_current, device_model, probe, stage_table
from tinsel_iq.measure import MeasurementError

PERIOD = 1 / 2.4e9


def trapezoid(time, delay, rise, fall, swing=1.0, invert=False):
    """A square wave of the LO period with linear edges, rising edge centred at delay."""
    phase = np.mod(time - delay, PERIOD)
    high = PERIOD / 2
    wave = np.clip(0.5 + phase / rise, 0, 1)
    falling = np.clip(0.5 - (phase - high) / fall, 0, 1)
    wave = np.where(phase < high - fall, wave, falling)
    wave = np.where(phase > PERIOD - rise / 2, np.clip((phase - PERIOD) / rise + 0.5, 0, 1), wave)
    wave = swing * wave
    return swing - wave if invert else wave


@pytest.fixture
def time():
    return np.linspace(0, 8 * PERIOD, 80001)


def test_crossings_find_both_senses():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0])
    times, senses, slopes = crossings(time, signal, 0.5)
    assert times == pytest.approx([0.5, 2.5])
    assert list(senses) == [1, -1]
    assert slopes == pytest.approx([1.0, -1.0])


def test_delays_and_slopes_of_an_inverting_stage(time):
    first = trapezoid(time, 10e-12, 40e-12, 40e-12, swing=0.5)
    # inverting stage: its fall follows the first node's rise by 25 ps, its rise the fall by 35 ps
    second = 1.2 - trapezoid(time, 10e-12 + 25e-12, 20e-12, 20e-12, swing=1.2)
    rows = stage_table(time, [("first", first), ("second", second)], 4 * PERIOD, PERIOD)
    assert rows[0]["rise_slope"] == pytest.approx(0.5 / 40e-12, rel=0.02)
    assert rows[1]["fall_slope"] == pytest.approx(1.2 / 20e-12, rel=0.02)
    assert rows[1]["fall_delay"] == pytest.approx(25e-12, abs=0.2e-12)
    assert "rise_delay" not in rows[0]


def test_unequal_rise_and_fall_delays_in_both_orders(time):
    first = trapezoid(time, 0.0, 30e-12, 30e-12)
    for early, late in ((15e-12, 40e-12), (40e-12, 15e-12)):
        # rise follows the first node's rise by early, fall follows its fall by late
        rise_at = early
        fall_at = PERIOD / 2 + late
        phase = np.mod(time, PERIOD)
        second = ((phase > rise_at) & (phase < fall_at)).astype(float)
        rows = stage_table(time, [("first", first), ("second", second)], 4 * PERIOD, PERIOD)
        assert rows[1]["rise_delay"] == pytest.approx(early, abs=0.5e-12)
        assert rows[1]["fall_delay"] == pytest.approx(late, abs=0.5e-12)


def test_flat_node_fails(time):
    first = trapezoid(time, 0.0, 30e-12, 30e-12)
    with pytest.raises(MeasurementError, match="swings"):
        stage_table(time, [("first", first), ("dead", np.full_like(time, 0.6))], 4 * PERIOD, PERIOD)


def test_divided_node_measured_and_a_quarter_rate_node_fails(time):
    clock = ((np.mod(time, PERIOD / 2) > 5e-12) & (np.mod(time, PERIOD / 2) < PERIOD / 4 + 5e-12)).astype(float)
    divided = ((np.mod(time, PERIOD) > 20e-12) & (np.mod(time, PERIOD) < PERIOD / 2 + 20e-12)).astype(float)
    rows = stage_table(time, [("clock", clock), ("divided", divided)], 4 * PERIOD, PERIOD)
    assert rows[1]["rise_delay"] == pytest.approx(15e-12, abs=0.5e-12)
    assert rows[1]["fall_delay"] == pytest.approx(15e-12, abs=0.5e-12)
    first = trapezoid(time, 0.0, 30e-12, 30e-12)
    phase = np.mod(time, 4 * PERIOD)
    slow = (phase < 2 * PERIOD).astype(float)
    with pytest.raises(MeasurementError, match="edges in the window"):
        stage_table(time, [("first", first), ("slow", slow)], 4 * PERIOD, PERIOD)


def test_probe_names():
    assert probe("xdivider.phasep-xdivider.phasen") == "v(xdivider.phasep)-v(xdivider.phasen)"
    assert probe("loip") == "v(loip)"
    with pytest.raises(MeasurementError):
        probe("a-")


def test_node_that_leads_its_driver_a_little(time):
    first = trapezoid(time, 10e-12, 30e-12, 30e-12)
    second = trapezoid(time, 9e-12, 30e-12, 30e-12)
    rows = stage_table(time, [("drive", first), ("gate", second)], 4 * PERIOD, PERIOD)
    assert rows[1]["rise_delay"] == pytest.approx(-1e-12, abs=0.2e-12)


def test_device_model_found_through_the_subcircuits():
    lines = lo_budget.logical_lines(""".subckt stage in out vdd vss
xfirstp1 out in vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xfirstn1 out in vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xload vdd out vss rppd w=1u l=2u b=0
.ends stage
xdriverip a b vdd 0 stage
""")
    assert device_model(lines, "xdriverip.xfirstp1") == "sg13_lv_pmos"
    assert device_model(lines, "xdriverip.xfirstn1") == "sg13_lv_nmos"
    assert device_current("xdriverip.xfirstp1", "sg13_lv_pmos") == "@n.xdriverip.xfirstp1.nsg13_lv_pmos[ids]"
    with pytest.raises(MeasurementError):
        device_model(lines, "xdriverip.xload")
    with pytest.raises(MeasurementError):
        device_model(lines, "xdriverqp.xfirstp1")
