from pathlib import Path

import numpy as np
import pytest

from tinsel_iq.netlist import (NetlistError, branches, far_end, flatten, instance_parts,
                               parallel_groups, parse_subcircuits, switches)
from tinsel_iq.switch_dc import (GATE_NETS, BASEBAND_NETS, dc_average, find_probes, group_current,
                                 probe_vectors)
from tinsel_iq.measure import MeasurementError

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "two_quads.spice"
EXTRACTED = Path(__file__).parent / "cases" / "core_extracted.spice"
TOP = ROOT / "circuit" / "tinsel_iq.spice"
GM_OUTPUTS = {"xdut.xcore.gmip", "xdut.xcore.gmin", "xdut.xcore.gmqp", "xdut.xcore.gmqn"}


def test_switches_found_by_connectivity():
    subcircuits = parse_subcircuits([CASE.read_text()])
    devices = flatten(subcircuits, "tinsel_iq", "xdut")
    found = switches(devices, GATE_NETS, BASEBAND_NETS)
    assert len(found) == 8
    assert all(switch.name.startswith(("xdut.xqi.", "xdut.xqq.")) for switch in found)
    assert all(len(switch.fingers) == 1 for switch in found)
    assert {far_end(switch, BASEBAND_NETS) for switch in found} == \
        {"xdut.gi1", "xdut.gi2", "xdut.gq1", "xdut.gq2"}
    assert all(switch.source in BASEBAND_NETS for switch in found)
    assert "xdut.xsense" not in {switch.name for switch in found}

    pair = branches(devices, "xdut.gi2", {finger.path for switch in found for finger in switch.fingers})
    assert [group.name for group in pair] == ["xdut.xgmi.xn2"]


def test_schematic_core_of_the_top_level():
    cells = [ROOT / "circuit" / name for name in ("gm.spice", "quad.spice", "core.spice")]
    found, gm_branches = find_probes(cells + [TOP])
    assert len(found) == 8 and set(gm_branches) == GM_OUTPUTS
    assert {len(switch.fingers) for switch in found} == {1}
    assert sorted(group.name for groups in gm_branches.values() for group in groups) == [
        "xdut.xcore.xgmi.xnn", "xdut.xcore.xgmi.xnp", "xdut.xcore.xgmq.xnn", "xdut.xcore.xgmq.xnp"]


def test_extracted_fingers_grouped():
    found, gm_branches = find_probes([EXTRACTED, TOP])
    assert len(found) == 8
    assert {len(switch.fingers) for switch in found} == {3}
    assert set(gm_branches) == GM_OUTPUTS
    for node, groups in gm_branches.items():
        assert len(groups) == 1 and len(groups[0].fingers) == 4
        assert groups[0].drain == node and groups[0].source.endswith("_ntail")

    by_ends = {(switch.gate, switch.drain, switch.source): switch for switch in found}
    switch = by_ends[("xdut.loip", "xdut.xcore.gmip", "xdut.bbip")]
    assert [finger.path for finger in switch.fingers] == \
        ["xdut.xcore.x23", "xdut.xcore.x24", "xdut.xcore.x25"]
    assert switch.fingers[1].drain == "xdut.bbip"
    assert switch.probes("ids")[0] == "@n.xdut.xcore.x23.nsg13_lv_nmos[ids]"
    assert ("xdut.loin", "xdut.xcore.gmip", "xdut.bbin") in by_ends


def test_fingers_sum_signed_whichever_way_they_are_written():
    devices = flatten(parse_subcircuits([EXTRACTED.read_text(), TOP.read_text()]), "tinsel_iq", "xdut")
    found, _ = find_probes([EXTRACTED, TOP])
    switch = next(group for group in found if group.drain == "xdut.xcore.gmip"
                  and group.gate == "xdut.loip")
    time = np.linspace(0, 10e-9, 10001)
    current = 30e-6 + 400e-6 * np.sin(2 * np.pi * 2.4e9 * time)
    waves = {probe: share * np.abs(current)
             for probe, share in zip(switch.probes("ids"), (0.2, 0.5, 0.3))}
    waves["v(xdut.xcore.gmip)"] = 0.36 + 20.0 * current
    waves["v(xdut.bbip)"] = np.full_like(time, 0.36)
    assert set(waves) <= set(probe_vectors([switch]))
    signed = group_current(switch, waves)
    assert dc_average(time, signed, 1e-9, 1e-9 + 20 / 2.4e9) == pytest.approx(30e-6, abs=0.1e-6)
    assert len(parallel_groups(devices)) < len(devices)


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
    with pytest.raises(MeasurementError):
        dc_average(time, current, -1e-12, 10e-9)
    assert dc_average(time, current, 10e-9, 20e-9 + 1e-17) == pytest.approx(80e-6, abs=1e-7)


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
    ports = "rfp rfn lo2p lo2n ibias lo_hold pre_on mux_div2 mux_div4 outip outin outqp outqn vdd vss"
    netlist.write_text(f".subckt tinsel_iq {ports}\nxn rfp lo2p vss vss sg13_lv_nmos w=1u l=1u\n"
                       ".ends tinsel_iq\n")
    monkeypatch.setattr(switch_dc, "UPPER_LEVELS", [])
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", "2.4e9")
    assert switch_dc.main() != 0
    assert "found 0 mixer switches" in capsys.readouterr().err


def test_parallel_groups_keep_other_gates_and_nets_apart():
    text = """.subckt top a b c g h vss
x1 a g b vss sg13_lv_nmos w=1u l=0.13u
x2 b g a vss sg13_lv_nmos w=1u l=0.13u
x3 a h b vss sg13_lv_nmos w=1u l=0.13u
x4 a g c vss sg13_lv_nmos w=1u l=0.13u
x5 a g b vdd sg13_lv_pmos w=1u l=0.13u
.ends top
"""
    groups = parallel_groups(flatten(parse_subcircuits([text]), "top", "xdut"))
    assert [[finger.path for finger in group.fingers] for group in groups] == \
        [["xdut.x1", "xdut.x2"], ["xdut.x3"], ["xdut.x4"], ["xdut.x5"]]


def test_switch_between_two_baseband_nets_fails():
    text = ".subckt top a b g vss\nx1 a g b vss sg13_lv_nmos w=1u l=0.13u\n.ends top\n"
    devices = flatten(parse_subcircuits([text]), "top", "xdut")
    with pytest.raises(NetlistError, match="both channel ends"):
        switches(devices, {"g"}, {"a", "b"})


def test_extracted_core_with_a_missing_finger_group_fails(tmp_path):
    lines = [line for line in EXTRACTED.read_text().splitlines()
             if not line.startswith(("X23 ", "X24 ", "X25 "))]
    broken = tmp_path / "core.spice"
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(NetlistError, match="found 7 mixer switches"):
        find_probes([broken, TOP])


def test_held_phase_bench_keeps_the_top_level_connections():
    def model(words):
        return instance_parts(words)[1]

    top = parse_subcircuits([TOP.read_text()])["tinsel_iq"][1]
    kept = {tuple("0" if word == "vss" else word for word in words) for words in top
            if model(words) not in ("level_converter", "prescaler", "divider", "lo_driver")}
    bench = ".subckt bench\n" + (ROOT / "bench" / "iq_balance.sp").read_text().split("\n", 1)[1]
    bench = bench.replace("\n.end\n", "\n.ends bench\n")
    placed = {tuple(words) for words in parse_subcircuits([bench])["bench"][1]}
    blocks = {words for words in kept if model(words) != "cparasitic"}
    assert len(blocks) == 10
    assert {words for words in placed if model(words) != "cparasitic"} == blocks
    wires = {words for words in placed if model(words) == "cparasitic"}
    assert wires and wires <= kept


def test_stimulus_names_the_top_level_ports():
    from tinsel_iq.switch_dc import STIMULUS, top_nets
    nets = top_nets((ROOT / STIMULUS).read_text())
    assert nets[-2:] == ["vdd", "0"] and len(nets) == 15
    with pytest.raises(NetlistError, match="no xdut"):
        top_nets("title\nvdd vdd 0 1.2\n.end\n")


def test_branch_to_ground_is_signed_against_zero():
    text = """.subckt tinsel_iq rfp rfn lo2p lo2n ibias outip outin outqp outqn vdd vss
xn out bias vss vss sg13_lv_nmos w=1u l=1u
xm vss bias out vss sg13_lv_nmos w=1u l=1u
.ends tinsel_iq
"""
    nets = "rfp rfn lo2p lo2n ibias outip outin outqp outqn vdd 0".split()
    devices = flatten(parse_subcircuits([text]), "tinsel_iq", "xdut", nets)
    (group,) = branches(devices, "xdut.out", set())
    assert (group.drain, group.source, len(group.fingers)) == ("xdut.out", "0", 2)
    assert probe_vectors([group]) == ["@n.xdut.xn.nsg13_lv_nmos[ids]", "@n.xdut.xm.nsg13_lv_nmos[ids]",
                                      "v(xdut.out)"]
    waves = {"@n.xdut.xn.nsg13_lv_nmos[ids]": np.full(4, 1e-3),
             "@n.xdut.xm.nsg13_lv_nmos[ids]": np.full(4, 2e-3), "v(xdut.out)": np.full(4, 0.3)}
    assert group_current(group, waves) == pytest.approx(np.full(4, 3e-3))
