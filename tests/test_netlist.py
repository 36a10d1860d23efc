from pathlib import Path

import numpy as np
import pytest

from tinsel_iq.netlist import NetlistError, far_end, flatten, parse_subcircuits, switches
from tinsel_iq.switch_dc import GATE_NETS, BASEBAND_NETS, dc_average
from tinsel_iq.measure import MeasurementError

CASE = Path(__file__).parent / "cases" / "two_quads.spice"


def test_switches_found_by_connectivity():
    subcircuits = parse_subcircuits([CASE.read_text()])
    devices = flatten(subcircuits, "tinsel_iq", "xdut")
    found = switches(devices, GATE_NETS, BASEBAND_NETS)
    assert len(found) == 8
    assert all(device.path.startswith(("xdut.xqi.", "xdut.xqq.")) for device in found)
    assert {far_end(device, BASEBAND_NETS) for device in found} == \
        {"xdut.gi1", "xdut.gi2", "xdut.gq1", "xdut.gq2"}
    sense = [device for device in devices if device.path == "xdut.xsense"]
    assert sense and sense[0] not in found


def test_probe_name_and_continuation():
    devices = flatten(parse_subcircuits([CASE.read_text()]), "tinsel_iq", "xdut")
    switch = next(device for device in devices if device.path == "xdut.xqi.xs4")
    assert switch.nets == ["xdut.gi2", "xdut.loip", "xdut.bbin", "vss"]
    assert switch.probe("ids") == "@n.xdut.xqi.xs4.nsg13_lv_nmos[ids]"


def test_netlist_faults_fail():
    with pytest.raises(NetlistError, match="no .ends"):
        parse_subcircuits([".subckt a x y\nxn x y 0 0 sg13_lv_nmos\n"])
    with pytest.raises(NetlistError, match="no subcircuit"):
        flatten({}, "tinsel_iq")
    subcircuits = parse_subcircuits([CASE.read_text()])
    with pytest.raises(NetlistError, match="ports"):
        flatten(subcircuits, "quad", "xq", ["a", "b"])


def test_dc_average_known_answer():
    time = np.linspace(0, 20e-9, 20001)
    current = 80e-6 + 2e-3 * np.sin(2 * np.pi * 2.4e9 * time)
    assert dc_average(time, current, 5e-9, 15e-9) == pytest.approx(80e-6, abs=1e-7)
    assert dc_average(time, -current, 5e-9, 15e-9) == pytest.approx(-80e-6, abs=1e-7)
    with pytest.raises(MeasurementError):
        dc_average(time, current, 15e-9, 25e-9)


def test_switch_dc_deck_wraps_stimulus():
    from tinsel_iq.switch_dc import build_deck
    stimulus = "title line\nvdd vdd 0 {vdd}\nxdut a b tinsel_iq\n.end\n"
    deck = build_deck("/run/header.spice", "/run/cells.spice", stimulus,
                      ["@n.xdut.xs1.nsg13_lv_nmos[ids]"], 40e-9)
    lines = deck.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "title line" not in deck and deck.count(".end\n") == 1
    assert ".save @n.xdut.xs1.nsg13_lv_nmos[ids]" in lines
    assert any(line.startswith(".tran") and line.endswith("4e-08") for line in lines)


def test_switch_dc_fails_without_signoff_variables(monkeypatch, capsys):
    from tinsel_iq import switch_dc
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_FLO"):
        monkeypatch.delenv(name, raising=False)
    assert switch_dc.main() != 0
    assert "missing" in capsys.readouterr().err


def test_switch_dc_fails_on_a_netlist_without_switches(monkeypatch, tmp_path, capsys):
    from tinsel_iq import switch_dc
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tinsel_iq a b\nxn a b 0 0 sg13_lv_nmos w=1u l=1u\n.ends tinsel_iq\n")
    monkeypatch.setattr(switch_dc, "UPPER_LEVELS", [])
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", "2.4e9")
    assert switch_dc.main() != 0
    assert "found 0 mixer switches" in capsys.readouterr().err
