"""Datasheet curves, drawn from sign-off run folders and from the model's noise spectrum."""

import argparse
import csv
import math
import re
import statistics
import sys
import textwrap
from pathlib import Path

import numpy as np

from tinsel_iq import demod_post, if_sweep_post
from tinsel_iq.measure import MeasurementError, printed_figures, read_wrdata

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PARAMETER = re.compile(rf"(\w+)\s*=\s*({NUMBER})(?=\s|$)")
CORNER_LINE = re.compile(r"^\* run at (.+)$")
FC_LINE = re.compile(rf"^#\s*fc_hz\s*=\s*({NUMBER})\s*$")
NOISE_CORNER_LINE = re.compile(r"^#\s*corner\s*=\s*(\S.*)$")

MODE_COLUMNS = ("loip", "loin", "gate_i", "lo_hold", "pre_on", "out_i", "divider_i")
LOOPS = ("tdmstopped", "tdmheld", "tcmstopped", "tcmheld")
NOISE_COLUMNS = ("if_hz", "total_nv", "gm_nv", "opamp_nv", "rf_nv")


class PlotError(Exception):
    pass


# reading

def read_figures(folder, names):
    """The named figures that one run printed, from its ngspice log and its post step's log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    found = {}
    for log in ("run.log", "post.log"):
        if (folder / log).is_file():
            found.update(printed_figures((folder / log).read_text(errors="replace")))
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{folder}: the run printed no number for {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_conditions(folder):
    """Corner words and the numeric parameters of one run, from the deck that signoff wrote."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{deck}: no deck in the run folder")
    lines = deck.read_text(errors="replace").splitlines()
    corner = CORNER_LINE.match(lines[0].strip()) if lines else None
    if not corner:
        raise PlotError(f"{deck}: the first line does not name the corner ('* run at ...')")
    parameters = {}
    for line in lines:
        if line.lower().startswith(".param"):
            parameters.update((name, float(value)) for name, value in PARAMETER.findall(line))
    return corner[1], parameters


def read_command(folder):
    path = Path(folder) / "command"
    text = path.read_text().strip() if path.is_file() else ""
    if not text:
        raise PlotError(f"{path}: no record of the command that made the run (run its make target)")
    return text


def bench_runs(folder, bench):
    """Every run folder of a bench under one signoff --out folder."""
    base = Path(folder) / "spec" / bench
    runs = sorted(path for path in base.glob("*") if path.is_dir()) if base.is_dir() else []
    if not runs:
        raise PlotError(f"{base}: no runs of {bench}")
    return runs


def read_values(path, row):
    """(where, value) of each line of one row in a signoff spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: not a values table (header {reader.fieldnames})")
        values = []
        for line in reader:
            if line["row"] != row:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}: row {row} at {line['where']}: {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}: row {row} at {line['where']}: {value}")
            values.append((line["where"], value))
    if not values:
        raise PlotError(f"{path}: no values of row {row}")
    return values


def read_loop(path, names=LOOPS):
    """Frequency and the complex loop gains of an ngspice wrdata file of .ac vectors."""
    path = Path(path)
    if not path.is_file() or not path.read_text().strip():
        raise PlotError(f"{path}: missing or empty loop gain file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: unreadable loop gain data ({error})") from None
    if data.shape[1] != 3 * len(names):
        raise PlotError(f"{path}: {data.shape[1]} columns, expected {3 * len(names)} for {', '.join(names)}")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: loop gain holds NaN or infinite values")
    frequency = data[:, 0]
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: frequency axis is too short or not increasing")
    if any(not np.allclose(data[:, 3 * index], frequency) for index in range(len(names))):
        raise PlotError(f"{path}: the vectors do not share one frequency axis")
    return frequency, {name: data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index, name in enumerate(names)}


def read_noise(path):
    """Flicker corner, the corner named in a '# corner = NAME' line or None, and the model's columns."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such noise spectrum")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    corners = [FC_LINE.match(line) for line in lines if line.startswith("#")]
    corners = [float(match[1]) for match in corners if match]
    if len(corners) != 1 or not math.isfinite(corners[0]) or corners[0] <= 0:
        raise PlotError(f"{path}: needs one comment line '# fc_hz = NUMBER' with a positive number")
    named = [match[1].strip() for match in map(NOISE_CORNER_LINE.match, lines) if match]

    reader = csv.DictReader(line for line in lines if not line.startswith("#"))
    missing = [name for name in NOISE_COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in NOISE_COLUMNS}
    for number, line in enumerate(reader, start=2):
        for name in NOISE_COLUMNS:
            try:
                value = float(line[name])
            except (TypeError, ValueError):
                raise PlotError(f"{path}: data line {number}, {name}: {line[name]!r} is not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise PlotError(f"{path}: data line {number}, {name}: {value} is not a positive number")
            columns[name].append(value)
    columns = {name: np.array(values) for name, values in columns.items()}
    if len(columns["if_hz"]) < 2 or np.any(np.diff(columns["if_hz"]) <= 0):
        raise PlotError(f"{path}: fewer than two IFs, or IFs not increasing")
    return corners[0], named[0] if named else None, columns


# collecting

def one_corner(corners, where):
    if len(set(corners)) != 1:
        raise PlotError(f"{where}: runs at more than one corner ({', '.join(sorted(set(corners)))})")
    return corners[0]


def gain_against_lo(folder):
    """flo in Hz with the I, Q and lower gain in dB of every demod run, in LO order."""
    points, corners = [], []
    for run in bench_runs(folder, "demod"):
        corner, parameters = read_conditions(run)
        if "flo" not in parameters:
            raise PlotError(f"{run}: the deck sets no flo")
        figures = read_figures(run, ("gain_db", "gain_i_db", "gain_q_db"))
        points.append((parameters["flo"], figures["gain_i_db"], figures["gain_q_db"], figures["gain_db"]))
        corners.append(corner)
    if len({point[0] for point in points}) != len(points):
        raise PlotError(f"{folder}: two demod runs at one LO frequency")
    return one_corner(corners, folder), np.array(sorted(points))


def gain_against_if(folder):
    """flo, and IF in Hz with the I, Q and lower gain in dB of the single if_sweep run."""
    runs = bench_runs(folder, "if_sweep")
    if len(runs) != 1:
        raise PlotError(f"{folder}: {len(runs)} if_sweep runs, expected one")
    corner, parameters = read_conditions(runs[0])
    if "flo" not in parameters:
        raise PlotError(f"{runs[0]}: the deck sets no flo")
    names = [f"{kind}_{if_sweep_post.label(if_hz)}" for if_hz in if_sweep_post.IFS_HZ
             for kind in ("gain_i_db", "gain_q_db", "gain_db")]
    figures = read_figures(runs[0], names)
    points = [(if_hz, *(figures[f"{kind}_{if_sweep_post.label(if_hz)}"] for kind in ("gain_i_db", "gain_q_db", "gain_db")))
              for if_hz in if_sweep_post.IFS_HZ]
    return corner, parameters["flo"], np.array(points)


def lo_phase_samples(folder):
    """Phase error of the nominal run and of each mismatch sample, with the row's 3 sigma bounds."""
    nominal, samples, corners = None, [], []
    for run in bench_runs(folder, "lo_phase"):
        corner, _ = read_conditions(run)
        corners.append(corner)
        value = read_figures(run, ("phase_err_deg",))["phase_err_deg"]
        if match := re.search(r"_sample_(\d+)$", run.name):
            samples.append((int(match[1]), value))
        else:
            nominal = value
    if len(samples) < 2:
        raise PlotError(f"{folder}: {len(samples)} mismatch samples of lo_phase, need two or more")
    samples = np.array(sorted(samples))
    row = read_values(Path(folder) / "spec" / "values.csv", "lo_phase")
    bounds = sorted(value for _, value in row)
    counts = {int(match[1]) for where, _ in row if (match := re.search(r"3sigma of (\d+) samples", where))}
    if len(bounds) != 2 or counts != {len(samples)}:
        raise PlotError(f"{folder}: the lo_phase row holds {len(bounds)} values over {counts or 'no count of'} samples, "
                        f"expected its two 3 sigma bounds over the {len(samples)} sample runs")
    mean, sigma = statistics.fmean(samples[:, 1]), statistics.stdev(samples[:, 1])
    if not np.allclose(bounds, [mean - 3 * sigma, mean + 3 * sigma], rtol=0, atol=1e-3):
        raise PlotError(f"{folder}: the row's bounds {bounds} are not the samples' mean +- 3 sigma")
    return one_corner(corners, folder), nominal, samples, mean, sigma


# drawing

def figure(rows=1, height=3.6):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot.subplots(rows, 1, figsize=(6.4, height), sharex=True, squeeze=False)


def finish(fig, png, title, footnote):
    fig.suptitle(title, fontsize=10)
    lines = textwrap.wrap(footnote, 118)
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, va="bottom", color="0.25")
    fig.tight_layout(rect=(0, (len(lines) * 8.5 + 6) / (72 * fig.get_figheight()), 1, 1))
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=100)
    from matplotlib import pyplot
    pyplot.close(fig)


def record(path, command, corner, header, rows):
    with Path(path).open("w", newline="") as stream:
        stream.write(f"# written by python3 -m tinsel_iq.plots\n# run: {command}\n# corner: {corner}\n")
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(header)
        table.writerows([f"{value:.6g}" for value in row] for row in rows)


def draw_gain_lo(runs, doc):
    folder = runs / "sheet_flo"
    command, (corner, points) = read_command(folder), gain_against_lo(folder)
    fig, axes = figure()
    axis = axes[0, 0]
    axis.plot(points[:, 0] / 1e9, points[:, 1], "s--", markersize=3, linewidth=0.8, label="I")
    axis.plot(points[:, 0] / 1e9, points[:, 2], "^--", markersize=3, linewidth=0.8, label="Q")
    axis.plot(points[:, 0] / 1e9, points[:, 3], "ko-", markersize=4, linewidth=1.4, label="lower of I and Q")
    axis.set_xlabel("LO frequency (GHz)")
    axis.set_ylabel("conversion gain (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    finish(fig, doc / "gain_lo.png", "Conversion gain against LO frequency, 10 MHz IF",
           f"{command} ({corner}); gain from the RF pins to each differential output")
    record(doc / "gain_lo.csv", command, corner, ("flo_hz", "gain_i_db", "gain_q_db", "gain_db"), points)


def draw_gain_if(runs, doc):
    folder, single_folder = runs / "sheet_if", runs / "sheet_flo"
    command, (corner, flo, points) = read_command(folder), gain_against_if(folder)
    single_command, (single_corner, single) = read_command(single_folder), gain_against_lo(single_folder)
    match = single[np.isclose(single[:, 0], flo)]
    if len(match) != 1 or single_corner != corner:
        raise PlotError(f"{single_folder}: no demod run at {flo:g} Hz and {corner} to set beside the IF sweep")

    start, stop = if_sweep_post.WINDOW_S
    window_us = (stop - start) * 1e6
    fig, axes = figure()
    axis = axes[0, 0]
    axis.semilogx(points[:, 0] / 1e6, points[:, 1], "s--", markersize=3, linewidth=0.8, label="I")
    axis.semilogx(points[:, 0] / 1e6, points[:, 2], "^--", markersize=3, linewidth=0.8, label="Q")
    axis.semilogx(points[:, 0] / 1e6, points[:, 3], "ko-", markersize=4, linewidth=1.4,
                  label="lower of I and Q, eight 1 mV tones at once")
    axis.semilogx([demod_post.IF_HZ / 1e6], [match[0, 3]], "rx", markersize=8, label="demod bench, one 2 mV tone")
    axis.set_xticks(points[:, 0] / 1e6, [f"{value / 1e6:g}" for value in points[:, 0]])
    axis.set_xlabel("IF (MHz)")
    axis.set_ylabel("conversion gain (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    finish(fig, doc / "gain_if.png", f"Conversion gain against IF, {flo / 1e9:g} GHz LO",
           f"{command} ({corner}): one {start * 1e6 + window_us:g} µs transient with an RF tone at flo + each IF, "
           f"each read over the last {window_us:g} µs. Single tone: {single_command}")
    record(doc / "gain_if.csv", command, corner, ("if_hz", "gain_i_db", "gain_q_db", "gain_db"), points)


def draw_tia_loop(runs, doc):
    folder = runs / "sheet_tia_loop"
    command = read_command(folder)
    runs = bench_runs(folder, "tia_loop")
    if len(runs) != 1:
        raise PlotError(f"{folder}: {len(runs)} tia_loop runs, expected one")
    run = runs[0]
    corner, _ = read_conditions(run)
    frequency, loops = read_loop(run / "tia_loop.txt")
    margins = read_figures(run, [f"{kind}_{loop}_{state}_{unit}" for loop in ("dm", "cm") for state in ("stopped", "held")
                                 for kind, unit in (("pm", "deg"), ("fc", "mhz"))])

    fig, axes = figure(2, 5.2)
    for loop, words in (("dm", "differential"), ("cm", "common mode")):
        for state, style in (("stopped", "-"), ("held", "--")):
            gain = loops[f"t{loop}{state}"]
            label = (f"{words}, LO {state}: PM {margins[f'pm_{loop}_{state}_deg']:.1f}° "
                     f"at {margins[f'fc_{loop}_{state}_mhz']:.1f} MHz")
            line, = axes[0, 0].semilogx(frequency, 20 * np.log10(np.abs(gain)), style, linewidth=1.1, label=label)
            axes[1, 0].semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), style, linewidth=1.1, color=line.get_color())
    axes[0, 0].axhline(0, color="0.5", linewidth=0.6)
    axes[1, 0].axhline(-180, color="0.5", linewidth=0.6)
    axes[0, 0].set_ylabel("loop gain (dB)")
    axes[1, 0].set_ylabel("loop phase (°)")
    axes[1, 0].set_xlabel("frequency (Hz)")
    for axis in axes[:, 0]:
        axis.grid(alpha=0.3, which="both")
    axes[0, 0].legend(fontsize=7)
    finish(fig, doc / "tia_loop.png", "TIA loop gain, I path",
           f"{command} ({corner}); LO stopped: gates at the replica bias; held: one I phase held on")


def draw_lo_phase(runs, doc):
    folder = runs / "sheet_lo_phase"
    command = read_command(folder)
    corner, nominal, samples, mean, sigma = lo_phase_samples(folder)
    fig, axes = figure()
    axis = axes[0, 0]
    axis.plot(samples[:, 0], samples[:, 1], "ko", markersize=4, label="mismatch sample")
    axis.axhline(mean, color="C0", label=f"mean {mean:.2f}°")
    for bound in (mean - 3 * sigma, mean + 3 * sigma):
        axis.axhline(bound, color="C0", linestyle="--", linewidth=0.9)
    axis.plot([], [], color="C0", linestyle="--", label=f"mean ± 3σ, {mean - 3 * sigma:.2f}° and {mean + 3 * sigma:.2f}°")
    for limit in (-2, 2):
        axis.axhline(limit, color="C3", linestyle=":", linewidth=1.0)
    axis.plot([], [], color="C3", linestyle=":", label="limit, within ±2°")
    if nominal is not None:
        axis.axhline(nominal, color="0.5", linewidth=0.7, label=f"no mismatch, {nominal:.2f}°")
    low, high = min(mean - 3 * sigma, -2, *samples[:, 1]), max(mean + 3 * sigma, 2, *samples[:, 1])
    axis.set_ylim(low - 0.1 * (high - low), high + 0.45 * (high - low))
    axis.set_xlabel("sample (seed)")
    axis.set_ylabel("LO quadrature phase error (°)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6.5, ncol=3, loc="upper center")
    finish(fig, doc / "lo_phase_mismatch.png",
           f"LO quadrature phase error at the switch gates, {len(samples)} mismatch samples",
           f"{command} ({corner}); σ = {sigma:.2f}° over the samples, untrimmed")
    record(doc / "lo_phase_mismatch.csv", command, corner, ("sample", "phase_err_deg"), samples)


def draw_noise(runs, doc):
    folder = runs / "sheet_noise"
    command = read_command(folder)
    corner_hz, corner, columns = read_noise(folder / "spectrum.csv")
    fig, axes = figure()
    axis = axes[0, 0]
    frequency = columns["if_hz"]
    axis.loglog(frequency, columns["total_nv"], "k-", linewidth=1.6, label="total")
    for name, words in (("gm_nv", "Gm"), ("opamp_nv", "op-amp"), ("rf_nv", "Rf")):
        axis.loglog(frequency, columns[name], "--", linewidth=0.9, label=f"{words} ({name})")
    axis.axvline(corner_hz, color="C3", linestyle=":", label=f"flicker corner {corner_hz / 1e3:.3g} kHz")
    axis.set_xlabel("IF (Hz)")
    axis.set_ylabel("input noise (nV/√Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1))
    finish(fig, doc / "input_noise.png", "Input noise density against IF, model estimate",
           f"{command} ({corner or 'the spectrum names no corner'}); referred to the RF pins, double sideband")


def draw_mode_change(runs, doc):
    folder = runs / "sheet_mode"
    command = read_command(folder)
    found = bench_runs(folder, "mode_change")
    if len(found) != 1:
        raise PlotError(f"{folder}: expected one mode_change run, found {len(found)}")
    header = found[0] / "header.spice"
    first = header.read_text(errors="replace").splitlines()[:1] if header.is_file() else []
    if not first or not first[0].startswith("* "):
        raise PlotError(f"{header}: no corner line at the top of the command bench's header")
    corner = first[0][2:].strip()
    try:
        time, waves = read_wrdata(found[0] / "mode_change.txt", MODE_COLUMNS)
    except MeasurementError as error:
        raise PlotError(str(error)) from None
    nanoseconds = time * 1e9
    fig, axes = figure(rows=3, height=6.0)
    control, gate, output = axes[0, 0], axes[1, 0], axes[2, 0]
    control.plot(nanoseconds, waves["lo_hold"], "C3", linewidth=1.0, label="lo_hold")
    control.plot(nanoseconds, waves["pre_on"], "C0", linewidth=1.0, label="pre_on (divide-by-four)")
    control.set_ylabel("control (V)")
    control.legend(fontsize=7, loc="upper right")
    gate.plot(nanoseconds, waves["loip"], "k", linewidth=0.4, label="loip")
    gate.plot(nanoseconds, waves["loin"], "C1", linewidth=0.4, label="loin")
    gate.set_ylabel("I switch gates (V)")
    gate.legend(fontsize=7, loc="lower right")
    output.plot(nanoseconds, waves["out_i"] * 1e3, "k", linewidth=0.8)
    output.set_ylabel("I output (mV)")
    output.set_xlabel("time (ns)")
    for axis in (control, gate, output):
        axis.grid(alpha=0.3)
    finish(fig, doc / "mode_change.png", "A mode change each way and a reset in divide-by-four mode",
           f"{command} ({corner}); 2fLO at 4.8 GHz throughout, tones at 2.45 and 1.25 GHz, "
           "so the output carries 50 MHz in either mode")


DRAW = {"gain-lo": draw_gain_lo, "gain-if": draw_gain_if, "tia-loop": draw_tia_loop,
        "lo-phase": draw_lo_phase, "noise": draw_noise, "mode-change": draw_mode_change}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curves", nargs="*", metavar="CURVE", help=f"some of {', '.join(DRAW)} (default: all)")
    parser.add_argument("--runs", default="build/signoff", help="folder that holds the run folders")
    parser.add_argument("--doc", default="doc/curves", help="folder for the pictures and their tables")
    args = parser.parse_args(argv)
    if unknown := [name for name in args.curves if name not in DRAW]:
        parser.error(f"no curve {', '.join(unknown)}; there are {', '.join(DRAW)}")

    failed = 0
    for name in args.curves or DRAW:
        try:
            DRAW[name](Path(args.runs), Path(args.doc))
            print(f"plots: {name} drawn")
        except (PlotError, OSError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
    return 2 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
