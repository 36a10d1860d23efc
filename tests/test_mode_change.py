from pathlib import Path

import numpy as np
import pytest

from tinsel_iq import mode_change
from tinsel_iq.measure import MeasurementError

ROOT = Path(__file__).parent.parent
DECK = (ROOT / "bench" / "mode_change.sp").read_text()
DECK_DIV4 = (ROOT / "bench" / "mode_change_div4.sp").read_text()


def test_corners_of_a_ramp_are_its_ends_and_bends():
    time = np.linspace(0, 10e-9, 1001)
    values = np.interp(time, [0, 2e-9, 2.1e-9, 7e-9, 7.2e-9, 10e-9], [0, 0, 1.2, 1.2, 0.3, 0.3])
    kept_time, kept_values = mode_change.corners(time, values)
    assert np.allclose(kept_time, [0, 2e-9, 2.1e-9, 7e-9, 7.2e-9, 10e-9], atol=1e-15)
    assert np.allclose(np.interp(time, kept_time, kept_values), values, atol=1e-4)


def test_corners_of_a_level_are_its_two_ends():
    time = np.linspace(0, 1e-9, 50)
    kept_time, kept_values = mode_change.corners(time, np.full(50, 1.08))
    assert list(kept_time) == [0, 1e-9] and list(kept_values) == [1.08, 1.08]
    with pytest.raises(MeasurementError, match="fewer than two"):
        mode_change.corners(time[:1], np.zeros(1))


def test_replay_source_names_its_net():
    line = mode_change.replay_source("lo_hold", np.array([0, 1e-9, 1.1e-9]), np.array([0, 0, 1.2]))
    assert line == "vreplay_lo_hold lo_hold 0 pwl(0.000000e+00 0 1.000000e-09 0 1.100000e-09 1.2)"


def test_deck_splits_into_circuit_control_and_stimulus():
    kept, control, stimulus = mode_change.split_deck(DECK)
    assert control.split()[1:8] == ["clk", "rst_n", "div4", "lo_hold", "pre_on", "mux_div2", "mux_div4"]
    assert [line.split()[0] for line in stimulus] == [".param", "vclk", "vrst", "vdiv4", "vdd", "vss"]
    assert mode_change.CONTROL_INCLUDE not in kept and control not in kept
    assert any(line.startswith("xdut ") for line in kept)


def test_deck_without_its_control_block_fails():
    with pytest.raises(MeasurementError, match="include the control block"):
        mode_change.split_deck(DECK.replace(mode_change.CONTROL_INCLUDE, "* gone"))
    control = next(line for line in DECK.splitlines() if line.startswith("xcontrol "))
    with pytest.raises(MeasurementError, match="2 xcontrol"):
        mode_change.split_deck(DECK.replace(control, control + "\n" + control))
    with pytest.raises(MeasurementError, match="vdiv4"):
        mode_change.split_deck("\n".join(line for line in DECK.splitlines() if not line.startswith("vdiv4 ")))


def test_stop_time_and_supply_are_read():
    assert mode_change.stop_time(".tran 10p 550n 0 20p\n") == pytest.approx(550e-9)
    assert mode_change.stop_time(".tran 1p 2e-7\n") == pytest.approx(2e-7)
    with pytest.raises(MeasurementError, match="no .tran"):
        mode_change.stop_time(".op\n")
    assert mode_change.supply(".lib x\n.param vdd=1.32\n") == pytest.approx(1.32)
    with pytest.raises(MeasurementError, match="no vdd"):
        mode_change.supply(".param flo=2.4e9\n")


def test_divide_by_four_deck_splits_and_prints_its_figures():
    kept, control, stimulus = mode_change.split_deck(DECK_DIV4)
    assert [line.split()[0] for line in stimulus] == [".param", "vclk", "vrst", "vdiv4", "vdd", "vss"]
    assert mode_change.stop_time(DECK_DIV4) == pytest.approx(227e-9)
    for figure in mode_change.DECKS["mode_change_div4"]:
        assert f" {figure} " in DECK_DIV4


def test_unknown_deck_name_fails(capsys):
    assert mode_change.main(["nodeck"]) == 2
    assert "no deck nodeck" in capsys.readouterr().err
