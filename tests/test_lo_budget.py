import math
import os
import subprocess
from pathlib import Path

import pytest

from tinsel_iq import lo_budget
from tinsel_iq.measure import MeasurementError

NETLIST = """title
.subckt stage in out vdd vss
xn out in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; pull-down
xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u
+ ng=2 ; pull-up
xr vdd out vss rppd w=1u l=4u b=0
.ends stage
.subckt chain in out vdd vss
xfirst in mid vdd vss stage
xsecond mid out vdd vss stage
.ends chain
xa a b vdd 0 chain
xb b c vdd 0 chain
.tran 1p 1n
"""


def lines():
    return lo_budget.logical_lines(NETLIST)


def test_continuation_joined_and_comments_dropped():
    joined = [line for line in lines() if line.startswith("xp ")]
    assert joined == ["xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2"]


def test_every_device_found_through_two_levels():
    devices = lo_budget.leaf_devices(lines())
    assert len(devices) == 12
    assert ("xa.xfirst.xn", "mos") in devices
    assert ("xb.xsecond.xr", "rppd") in devices


def test_one_device_moved_and_its_twins_left_alone():
    moved = lo_budget.perturbed_lines(lines(), "xb.xsecond.xp", ["nvt=2"])
    text = "\n".join(moved)
    assert "xb b c vdd 0 chain__xb" in text
    assert "xa a b vdd 0 chain\n" in text + "\n"
    assert "xsecond mid out vdd vss stage__xb_xsecond" in text
    assert "xfirst in mid vdd vss stage\n" in text
    assert text.count("sg13_lv_pmos__moved") == 1
    assert "xp out in vdd vdd sg13_lv_pmos__moved w=4u l=0.13u ng=2 nvt=2" in text
    # the original subcircuits stay for the other instances
    assert text.count(".subckt stage ") == 1 and text.count(".subckt chain ") == 1


def test_resistor_moved():
    moved = lo_budget.perturbed_lines(lines(), "xa.xfirst.xr", ["nrsh=2"])
    assert any(line.startswith("xr vdd out vss rppd__moved") and line.endswith("nrsh=2") for line in moved)


def test_unknown_path_fails():
    with pytest.raises(MeasurementError):
        lo_budget.perturbed_lines(lines(), "xc.xfirst.xn", ["nvt=2"])
    with pytest.raises(MeasurementError):
        lo_budget.perturbed_lines(lines(), "xa.xthird.xn", ["nvt=2"])


def test_subcircuit_path_is_not_a_device():
    with pytest.raises(MeasurementError):
        lo_budget.perturbed_lines(lines(), "xa.xfirst", ["nvt=2"])


def test_unclosed_subcircuit_fails():
    with pytest.raises(MeasurementError):
        lo_budget.subcircuits(lo_budget.logical_lines(".subckt stage a b\nxn a b 0 0 sg13_lv_nmos\n"))


def test_stage_joins_the_two_sides_of_a_pair():
    assert lo_budget.stage_of("xdivider.xlatchq.xclockp") == "xdivider.xlatchq.xclock"
    assert lo_budget.stage_of("xdivider.xlatchq.xclockn") == "xdivider.xlatchq.xclock"
    assert lo_budget.stage_of("xdriverip.xbias") == "xdriverip.xbias"


def test_budget_sums_in_quadrature_with_weights():
    terms = {("xdriverip.xfirstp", "length"): 0.3, ("xdivider.xclockp", "vt"): 0.4}
    weights = lo_budget.parse_weights(["xdriverip.*=4"])
    stages, total = lo_budget.budget(terms, weights)
    assert stages["xdriverip.xfirst"] == pytest.approx(0.6)
    assert stages["xdivider.xclock"] == pytest.approx(0.4)
    assert total == pytest.approx(math.sqrt(0.36 + 0.16))
    # the same terms in the other order give the same sums
    swapped = {("xdriverip.xfirstp", "length"): 0.4, ("xdivider.xclockp", "vt"): 0.3}
    stages, total = lo_budget.budget(swapped, weights)
    assert stages["xdriverip.xfirst"] == pytest.approx(0.8)
    assert total == pytest.approx(math.sqrt(0.64 + 0.09))


@pytest.mark.parametrize("item", ["xdriverip.*", "=4", "xdriverip.*=four", "xdriverip.*=0"])
def test_bad_weight_fails(item):
    with pytest.raises(MeasurementError):
        lo_budget.parse_weights([item])


def test_figures_parsed_and_missing_phase_fails():
    values = lo_budget.parse_figures("phase_err_deg       =  -2.40499e-01\ngate_fund_v = 1.357\n", "log")
    assert values["phase_err_deg"] == pytest.approx(-0.240499)
    with pytest.raises(MeasurementError):
        lo_budget.parse_figures("gate_fund_v = 1.357\nphase_err_deg = nan\n", "log")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasurementError):
        lo_budget.run_folder(tmp_path)


def test_moved_models_carry_the_kit_sigmas():
    sigma = lo_budget.mismatch_parameters()
    assert sigma["sg13g2_lv_nmos_delvto_mm"] == pytest.approx(0.0039)
    assert sigma["sg13g2_lv_pmos_dl_mm"] == pytest.approx(2e-9)
    text = lo_budget.moved_models()
    assert "agauss" not in text
    assert ".subckt sg13_lv_nmos__moved" in text and ".subckt rppd__moved" in text


def test_garbled_kit_fails(tmp_path):
    (tmp_path / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    with pytest.raises(MeasurementError):
        lo_budget.mismatch_parameters(tmp_path)


def test_threshold_moved_by_two_kit_sigmas(tmp_path):
    # a diode-connected nmos at a small current: its gate voltage follows the threshold
    models = lo_budget.MODELS
    osdi = models.parent / "osdi"
    (tmp_path / ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {osdi / 'psp103.osdi'}\n")
    deck = [
        "threshold shift",
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        "i1 0 d 1u",
        "xmoved d d 0 0 sg13_lv_nmos__moved w=1u l=1u ng=1 nvt=2",
        "i2 0 e 1u",
        "xplain e e 0 0 sg13_lv_nmos w=1u l=1u ng=1",
        *lo_budget.moved_models().splitlines(),
        ".control", "op", "print v(d)-v(e)", ".endc", ".end",
    ]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "HOME": str(tmp_path)}, timeout=120)
    values = [line for line in result.stdout.splitlines() if line.strip().startswith("v(d)-v(e)")]
    assert result.returncode == 0 and values, result.stdout + result.stderr
    shift = float(values[0].split("=")[1])
    # 2 x 3.9 mV at 1 um2, less a few percent of body and slope factor
    assert shift == pytest.approx(2 * 0.0039, rel=0.15)


def test_move_parsed():
    assert lo_budget.parse_move("xdriverip.xfirstn:vt=-3") == ("xdriverip.xfirstn", "nvt=-3")
    assert lo_budget.parse_move("xconverter.xload2p:rsh=2") == ("xconverter.xload2p", "nrsh=2")


@pytest.mark.parametrize("item", ["xdriverip.xfirstn", "xdriverip.xfirstn:vt", "xdriverip.xfirstn:offset=3",
                                  "xdriverip.xfirstn:vt=three", ":vt=3"])
def test_bad_move_fails(item):
    with pytest.raises(MeasurementError):
        lo_budget.parse_move(item)


def test_two_moves_in_one_subcircuit_both_kept():
    moved = lo_budget.perturbed_lines(lines(), "xa.xfirst.xn", ["nvt=3"])
    moved = lo_budget.perturbed_lines(moved, "xa.xfirst.xp", ["nvt=-3"])
    text = "\n".join(moved)
    top = [line for line in moved if line.startswith("xa ")]
    assert len(top) == 1
    clone = lo_budget.instance_model(top[0])
    start, end = lo_budget.subcircuits(moved)[clone]
    inner = lo_budget.instance_model(next(line for line in moved[start:end] if line.startswith("xfirst ")))
    start, end = lo_budget.subcircuits(moved)[inner]
    body = "\n".join(moved[start:end])
    assert "sg13_lv_nmos__moved w=2u l=0.13u ng=1 nvt=3" in body
    assert "sg13_lv_pmos__moved w=4u l=0.13u ng=2 nvt=-3" in body
    assert "xb b c vdd 0 chain" in text
