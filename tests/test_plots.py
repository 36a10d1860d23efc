import math
import statistics

import numpy as np
import pytest

from tinsel_iq import plots
from tinsel_iq.plots import (PlotError, gain_against_lo, lo_phase_samples, read_conditions, read_figures,
                             read_loop, read_noise, read_values)

CASES = plots.Path(__file__).parent / "cases"
VALUES_HEADER = "row,where,value,unit,netlist\n"


def make_run(folder, corner="tt, 1.2 V, 27 C", parameters="", run_log="", post_log=None):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {corner}\n.param vdd=1.2\n{parameters}\n.end\n")
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    return folder


def demod_run(base, flo, gain_i, gain_q, corner="tt, 1.2 V, 27 C"):
    post = f"gain_db = {min(gain_i, gain_q)}\ngain_i_db = {gain_i}\ngain_q_db = {gain_q}\n"
    return make_run(base / "spec" / "demod" / f"tt_flo_{flo}", corner, f".param flo={flo}", "", post)


def test_figures_from_both_logs(tmp_path):
    run = make_run(tmp_path / "run", run_log="xdut.first   0.8\npower_avg   =  3.041878e-02 from=  5e-08\n",
                   post_log="gain_db = 33.9368\n")
    assert read_figures(run, ("gain_db", "power_avg")) == {"gain_db": 33.9368, "power_avg": 0.03041878}


@pytest.mark.parametrize("post", ["", "gain_db = nan\n", "gain_db = 3x.1\n", "gain = 33.9\n"])
def test_figures_missing_or_garbled(tmp_path, post):
    run = make_run(tmp_path / "run", post_log=post)
    with pytest.raises(PlotError, match="gain_db"):
        read_figures(run, ("gain_db",))


def test_no_run_folder(tmp_path):
    with pytest.raises(PlotError, match="no such run folder"):
        read_figures(tmp_path / "none", ("gain_db",))


def test_conditions(tmp_path):
    run = make_run(tmp_path / "run", parameters=".param flo=2400000000.0\n.param settle=20n flo=2.5e9 cycles=4")
    corner, parameters = read_conditions(run)
    assert corner == "tt, 1.2 V, 27 C"
    assert parameters == {"vdd": 1.2, "flo": 2.5e9, "cycles": 4.0}

    (run / "run.sp").write_text(".param flo=2.4e9\n")
    with pytest.raises(PlotError, match="corner"):
        read_conditions(run)


def test_gain_in_lo_order_with_both_paths(tmp_path):
    demod_run(tmp_path, 2.4e9, 33.94, 33.90)
    demod_run(tmp_path, 0.9e9, 34.40, 34.45)
    corner, points = gain_against_lo(tmp_path)
    assert corner == "tt, 1.2 V, 27 C"
    assert points.tolist() == [[0.9e9, 34.40, 34.45, 34.40], [2.4e9, 33.94, 33.90, 33.90]]


def test_gain_runs_at_two_corners_fail(tmp_path):
    demod_run(tmp_path, 2.4e9, 33.9, 33.9)
    demod_run(tmp_path, 0.9e9, 34.4, 34.4, corner="ss_hot, 1.08 V, 85 C")
    with pytest.raises(PlotError, match="more than one corner"):
        gain_against_lo(tmp_path)


def test_values_of_one_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES_HEADER + 'gain,tt flo=900000000.0,34.4,dB,schematic\n'
                    'power,tt flo=900000000.0,28.5,mW,schematic\ngain,"tt flo=2400000000.0",33.9,dB,schematic\n')
    assert read_values(path, "gain") == [("tt flo=900000000.0", 34.4), ("tt flo=2400000000.0", 33.9)]


@pytest.mark.parametrize("text", [VALUES_HEADER + "gain,tt,abc,dB,schematic\n", VALUES_HEADER + "gain,tt\n",
                                  VALUES_HEADER + "gain,tt,inf,dB,schematic\n", "name,value\ngain,33.9\n",
                                  VALUES_HEADER + "power,tt,28.5,mW,schematic\n", ""])
def test_values_garbled(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(PlotError):
        read_values(path, "gain")
    with pytest.raises(PlotError, match="no such file"):
        read_values(tmp_path / "none.csv", "gain")


def lo_phase_folder(base, values, count=None, spread=3):
    for sample, value in enumerate(values, start=1):
        make_run(base / "spec" / "lo_phase" / f"tt_flo_2400000000.0_sample_{sample}",
                 parameters=".param flo=2400000000.0", run_log=f"phase_err_deg       =  {value:.6e}\n")
    make_run(base / "spec" / "lo_phase" / "tt_flo_2400000000.0", run_log="phase_err_deg = -0.25\n")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    where = f'"tt flo=2400000000.0, 3sigma of {count or len(values)} samples"'
    (base / "spec" / "values.csv").write_text(
        VALUES_HEADER + f"lo_phase,{where},{mean - spread * sigma},deg,schematic\n"
        f"lo_phase,{where},{mean + spread * sigma},deg,schematic\n")


def test_lo_phase_statistics(tmp_path):
    lo_phase_folder(tmp_path, [1.0, -2.0, 4.0])
    corner, nominal, samples, mean, sigma = lo_phase_samples(tmp_path)
    assert nominal == -0.25
    assert samples.tolist() == [[1, 1.0], [2, -2.0], [3, 4.0]]
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(3.0)


@pytest.mark.parametrize("count, spread", [(30, 3), (None, 1.5)])
def test_lo_phase_row_must_match_the_samples(tmp_path, count, spread):
    lo_phase_folder(tmp_path, [1.0, -2.0, 4.0], count, spread)
    with pytest.raises(PlotError, match="row"):
        lo_phase_samples(tmp_path)


def test_loop_gain_file(tmp_path):
    frequency = np.array([1e3, 1e4, 1e5])
    gains = [np.array([30 - 1j, 20 - 10j, 1 - 5j]) * scale for scale in (1, 2, 3, 4)]
    columns = [part for gain in gains for part in (frequency, gain.real, gain.imag)]
    path = tmp_path / "tia_loop.txt"
    np.savetxt(path, np.column_stack(columns))
    read_frequency, loops = read_loop(path)
    assert read_frequency.tolist() == frequency.tolist()
    assert loops["tcmheld"] == pytest.approx(gains[3])
    assert abs(loops["tdmstopped"][0]) == pytest.approx(math.hypot(30, 1))

    np.savetxt(path, np.column_stack(columns[:9]))
    with pytest.raises(PlotError, match="columns"):
        read_loop(path)
    path.write_text("1e3 abc\n")
    with pytest.raises(PlotError, match="unreadable"):
        read_loop(path)
    with pytest.raises(PlotError, match="missing"):
        read_loop(tmp_path / "none.txt")


def test_noise_spectrum_case():
    corner_hz, corner, columns = read_noise(CASES / "noise_spectrum.csv")
    assert corner_hz == 42000
    assert corner is None
    assert columns["if_hz"].tolist() == [1e3, 1e4, 1e5, 5e6]
    assert columns["total_nv"][-1] == 2.6
    assert columns["opamp_nv"][0] == 12.3


@pytest.mark.parametrize("change", [
    lambda text: text.replace("# fc_hz = 42000\n", ""),
    lambda text: text.replace("42000", "-5"),
    lambda text: text + "# fc_hz = 50000\n",
    lambda text: text.replace("opamp_nv", "op_nv"),
    lambda text: text.replace("2.2", "x"),
    lambda text: text.replace("5e6,2.6", "5e6,0"),
    lambda text: text.replace("1e4", "1e6"),
    lambda text: text.replace("1e4,5.0,2.0,4.5,0.2", "1e4,5.0,2.0"),
])
def test_noise_spectrum_garbled(tmp_path, change):
    path = tmp_path / "spectrum.csv"
    path.write_text(change((CASES / "noise_spectrum.csv").read_text()))
    with pytest.raises(PlotError):
        read_noise(path)


def test_noise_corner_named(tmp_path):
    path = tmp_path / "spectrum.csv"
    path.write_text("# corner = tt\n" + (CASES / "noise_spectrum.csv").read_text())
    assert read_noise(path)[1] == "tt"


def test_main_draws_a_small_picture_and_fails_without_runs(tmp_path, capsys):
    runs = tmp_path / "runs"
    demod_run(runs / "sheet_flo", 2.4e9, 33.94, 33.90)
    demod_run(runs / "sheet_flo", 0.9e9, 34.40, 34.45)
    (runs / "sheet_flo" / "command").write_text("signoff sim signoff/tinsel_iq.toml demod --corner tt\n")
    assert plots.main(["gain-lo", "--runs", str(runs), "--doc", str(tmp_path / "doc")]) == 0
    picture = tmp_path / "doc" / "gain_lo.png"
    assert 0 < picture.stat().st_size < 100_000
    assert "signoff sim" in (tmp_path / "doc" / "gain_lo.csv").read_text()

    (runs / "sheet_flo" / "command").unlink()
    assert plots.main(["gain-lo", "--runs", str(runs), "--doc", str(tmp_path / "doc")]) != 0
    assert plots.main(["lo-phase", "--runs", str(runs), "--doc", str(tmp_path / "doc")]) != 0
    assert "sheet_lo_phase" in capsys.readouterr().err
