from pathlib import Path

import numpy as np
import pytest

from tinsel_iq import supply, tia_step
from tinsel_iq.measure import MeasurementError
from tinsel_iq.netlist import NetlistError, parse_subcircuits
from tinsel_iq.variant import read_subcircuit, split_supplies, with_ports

ROOT = Path(__file__).parent.parent
TOP = (ROOT / "circuit" / "tinsel_iq.spice").read_text()
BLOCKS = ["bias", "rf", "core", "cmfbi", "cmfbq", "replica", "opampi", "opampq", "level", "prescaler",
          "divider", "driverip", "driverin", "driverqp", "driverqn"]


def test_probed_top_level_keeps_every_connection():
    ports, body = parse_subcircuits([TOP])["tinsel_iq"]
    text = with_ports(TOP, "tinsel_iq", ["bbip", "BBIN"], "tinsel_iq_probed")
    probed_ports, probed_body = parse_subcircuits([text])["tinsel_iq_probed"]
    assert probed_ports == ports + ["bbip", "bbin"]
    assert probed_body == body


def test_probed_top_level_refuses_unknown_or_port_nets():
    with pytest.raises(NetlistError, match="no net"):
        with_ports(TOP, "tinsel_iq", ["bbxp"], "probed")
    with pytest.raises(NetlistError, match="port"):
        with_ports(TOP, "tinsel_iq", ["outip"], "probed")


def test_split_supplies_gives_every_block_its_own_pin():
    ports, body = parse_subcircuits([TOP])["tinsel_iq"]
    text, added = split_supplies(TOP, "tinsel_iq", "tinsel_iq_supplies")
    assert [supply.block_name(port) for port in added] == BLOCKS
    split_ports, split_body = parse_subcircuits([text])["tinsel_iq_supplies"]
    assert split_ports == ports + added
    assert len(split_body) == len(body)
    for original, split in zip(body, split_body):
        port = f"vdd_{original[0]}"
        assert [port if word == "vdd" else word for word in original] == split
        assert "vdd" not in split
    feedback = [words for words in split_body if words[0] == "xfeedbacki"]
    assert feedback == [words for words in body if words[0] == "xfeedbacki"]


def test_variants_refuse_other_elements_and_missing_cells():
    text = ".subckt top a vdd vss\nxa a vdd vss cell\nr1 a vdd 1k\n.ends top\n"
    with pytest.raises(NetlistError, match="r1"):
        split_supplies(text, "top", "top_split")
    with pytest.raises(NetlistError, match="no subcircuit"):
        read_subcircuit(TOP, "demodulator")
    with pytest.raises(NetlistError, match="no .ends"):
        read_subcircuit(".subckt top a\nxa a cell\n", "top")
    with pytest.raises(NetlistError, match="touches"):
        split_supplies(".subckt top a vdd\nxa a cell\n.ends top\n", "top", "top_split")


def test_supply_stimulus_is_rewired():
    stimulus = (ROOT / "bench" / "supply.sp").read_text()
    ports = ["vdd_xbias", "vdd_xcore"]
    wired = supply.wire_stimulus(stimulus, ports)
    lines = wired.splitlines()
    dut = [line for line in lines if line.startswith("xdut")]
    assert dut == ["xdut rfp rfn lo2p lo2n ibias 0 0 vdd 0 outip outin outqp outqn vdd 0 "
                   "supply_bias supply_core tinsel_iq_supplies"]
    assert "vblock_bias vdd supply_bias 0" in lines and "vblock_core vdd supply_core 0" in lines
    with pytest.raises(NetlistError, match="0 xdut"):
        supply.wire_stimulus("title\nvdd vdd 0 1.2\n.end\n", ports)
    with pytest.raises(NetlistError, match="2 xdut"):
        supply.wire_stimulus("title\nxdut a vdd tinsel_iq\nxdut b vdd tinsel_iq\n", ports)
    with pytest.raises(NetlistError, match="one line"):
        supply.wire_stimulus("title\nxdut a vdd\n+ b tinsel_iq\n", ports)


def test_supply_figures_add_up():
    time = np.linspace(0, 150e-9, 3001)
    ripple = np.sin(2 * np.pi * 2.4e9 * time)
    waves = {"bias": np.full_like(time, 1e-3), "core": 8e-3 + 2e-3 * ripple,
             "total": np.full_like(time, 9.05e-3), "vdd": np.full_like(time, 1.2)}
    figures = supply.figures(time, waves, ["bias", "core"])
    assert figures["i_bias_ma"] == pytest.approx(1.0)
    assert figures["i_core_ma"] == pytest.approx(8.0, abs=1e-3)
    assert figures["i_sum_ma"] == pytest.approx(9.05, abs=1e-3)
    assert figures["i_total_ma"] == pytest.approx(9.05)
    assert figures["power_mw"] == pytest.approx(10.86)
    waves["total"] = -waves["total"]
    with pytest.raises(MeasurementError, match="positive"):
        supply.figures(time, waves, ["bias", "core"])


def test_tia_step_figures_of_a_known_response():
    time = np.linspace(0, tia_step.STOP_S, 22001)
    after = np.clip(time - tia_step.STEP_S, 0, None)
    ripple = 1e-3 * np.sin(2 * np.pi * 4.8e9 * time)
    waves = {"dm": 22e-3 * (1 - np.exp(-after / 5e-9)) + ripple,
             "cm": 1e-3 * (np.exp(-after / 10e-9) - np.exp(-after / 2e-9)),
             "cm_in": -2e-3 * (np.exp(-after / 10e-9) - np.exp(-after / 2e-9))}
    figures = tia_step.figures(time, waves, 2.4e9)
    assert figures["dm_step_mv"] == pytest.approx(22.0, abs=0.01)
    assert figures["dm_zt_kohm"] == pytest.approx(2.2, abs=0.001)
    assert figures["dm_settle_ns"] == pytest.approx(5 * np.log(50), abs=0.01)
    assert figures["cm_peak_mv"] > 0 > figures["cm_in_peak_mv"]
    assert figures["cm_in_peak_mv"] == pytest.approx(-2 * figures["cm_peak_mv"], rel=1e-3)
    assert "pm_step_deg" not in figures

    zeta = 0.5
    damped = 2 * np.pi * 100e6 * np.sqrt(1 - zeta ** 2)
    decay = np.exp(-zeta * 2 * np.pi * 100e6 * after) / np.sqrt(1 - zeta ** 2)
    waves["dm"] = -22e-3 * (1 - decay * np.sin(damped * after + np.arccos(zeta)))
    figures = tia_step.figures(time, waves, 2.4e9)
    assert figures["dm_zt_kohm"] == pytest.approx(-2.2, abs=0.001)
    assert figures["dm_overshoot_pct"] == pytest.approx(16.30, abs=0.05)
    assert figures["pm_step_deg"] == pytest.approx(51.8, abs=0.1)


@pytest.mark.parametrize("command", [supply, tia_step])
def test_commands_fail_without_signoff_variables(monkeypatch, capsys, command):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_FLO"):
        monkeypatch.delenv(name, raising=False)
    assert command.main() != 0
    assert "missing" in capsys.readouterr().err
