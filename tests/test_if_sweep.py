import math
import re
from pathlib import Path

import numpy as np
import pytest

from tinsel_iq import if_sweep_post
from tinsel_iq.if_sweep_post import IFS_HZ, WINDOW_S, if_gains

ROOT = Path(__file__).parent.parent
FLO = 2.4e9


def multitone(gains_i, gains_q):
    time = np.linspace(0, WINDOW_S[1], 210001)
    rf, out_i, out_q = (np.zeros_like(time) for _ in range(3))
    for index, if_hz in enumerate(IFS_HZ):
        phase = 0.7 * index
        rf += 1e-3 * np.cos(2 * math.pi * (FLO + if_hz) * time + phase)
        out_i += 1e-3 * gains_i[index] * np.cos(2 * math.pi * if_hz * time + phase)
        out_q += 1e-3 * gains_q[index] * np.sin(2 * math.pi * if_hz * time + phase)
    return time, {"rf": rf, "out_i": out_i, "out_q": out_q}


def test_each_tone_reads_its_own_gain():
    gains_i = [50, 48, 45, 40, 30, 15, 8, 4]
    gains_q = [49, 49, 44, 41, 29, 16, 7, 5]
    figures = if_gains(*multitone(gains_i, gains_q), FLO)
    for index, if_hz in enumerate(IFS_HZ):
        label = if_sweep_post.label(if_hz)
        assert figures[f"gain_i_db_{label}"] == pytest.approx(20 * math.log10(gains_i[index]), abs=0.01)
        assert figures[f"gain_q_db_{label}"] == pytest.approx(20 * math.log10(gains_q[index]), abs=0.01)
        assert figures[f"gain_db_{label}"] == pytest.approx(20 * math.log10(min(gains_i[index], gains_q[index])), abs=0.01)


def test_post_prints_and_fails_on_bad_files(tmp_path, capsys):
    time, waves = multitone([50] * 8, [40] * 8)
    path = tmp_path / "if_sweep.txt"
    np.savetxt(path, np.column_stack([part for name in ("rf", "out_i", "out_q") for part in (time, waves[name])]))
    assert if_sweep_post.main([str(path), "--flo", str(FLO), "--log", ""]) == 0
    assert "gain_db_10mhz = 32.04" in capsys.readouterr().out

    assert if_sweep_post.main([str(tmp_path / "none.txt"), "--flo", str(FLO), "--log", ""]) != 0
    path.write_text("0 1 0\nabc\n")
    assert if_sweep_post.main([str(path), "--flo", str(FLO), "--log", ""]) != 0


def test_deck_holds_the_same_tones_and_window():
    deck = (ROOT / "bench/if_sweep.sp").read_text()
    parameters = dict(re.findall(r"(\w+)=(\S+)", "\n".join(line for line in deck.splitlines() if line.startswith(".param"))))
    scale = {"n": 1e-9, "u": 1e-6}
    tones = sorted(float(value) for name, value in parameters.items() if re.fullmatch(r"if\d+", name))
    assert tones == list(IFS_HZ)
    settle = float(parameters["settle"][:-1]) * scale[parameters["settle"][-1]]
    window = float(parameters["window"][:-1]) * scale[parameters["window"][-1]]
    assert (settle, settle + window) == pytest.approx(WINDOW_S)
    assert len(re.findall(r"^vrfp\d", deck, re.M)) == len(re.findall(r"^vrfn\d", deck, re.M)) == len(IFS_HZ)
