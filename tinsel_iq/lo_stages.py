"""Stage delays, slopes and currents along one LO edge path, from a nominal lo_phase run."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from tinsel_iq.lo_budget import MOS, deck_lines, instance_model, run_folder, subcircuits, top_range
from tinsel_iq.measure import MeasurementError, check_run_log, read_wrdata

CYCLES = 4
LEAD = 16


def crossings(time, signal, level):
    """Times where signal crosses level, interpolated, with +1 for rising and -1 for falling."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    times = time[index] + share * (time[index + 1] - time[index])
    slopes = (signal[index + 1] - signal[index]) / (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1), slopes


def node_edges(time, signal, start):
    """Crossings after start at the middle of the node's own swing in that window."""
    window = time >= start
    if np.count_nonzero(window) < 16:
        raise MeasurementError("the measuring window holds too few points")
    low, high = np.min(signal[window]), np.max(signal[window])
    if high - low < 1e-3:
        raise MeasurementError(f"the node swings only {1e3 * (high - low):.3g} mV")
    times, senses, slopes = crossings(time[window], signal[window], (low + high) / 2)
    if len(times) < 2:
        raise MeasurementError("the node crosses its middle fewer than twice")
    return times, senses, slopes


def stage_table(time, signals, start, period):
    """Delay of each node's edges after the previous node's, and the slope at each crossing.

    signals is a list of (name, waveform) along the path, where a node may toggle at half the
    rate of the one before it (the divider's output after its clock). Each edge is paired with
    the latest edge of the previous node, whatever its sense, so inverting and non-inverting
    stages are measured alike. A node behind a coupling capacitor may lead its driver by up to
    period/LEAD, since each crosses the middle of its own swing. A pairing a quarter period or
    more apart means a missing edge and fails.
    """
    rows = []
    previous = None
    for name, signal in signals:
        times, senses, slopes = node_edges(time, signal, start)
        # the same count of edges as the node before, or half of it behind the divider
        if previous is not None and min(abs(len(times) - len(previous)), abs(2 * len(times) - len(previous))) > 1:
            raise MeasurementError(f"{name}: {len(times)} edges in the window against {len(previous)} before it")
        row = {"node": name}
        for sense, label in ((1, "rise"), (-1, "fall")):
            chosen = senses == sense
            if not np.any(chosen):
                raise MeasurementError(f"{name}: no {label} edge in the window")
            row[f"{label}_slope"] = float(np.mean(np.abs(slopes[chosen])))
            if previous is not None:
                latest = np.searchsorted(previous, times[chosen] + period / LEAD, side="right") - 1
                # an edge at the start of the window may follow an edge from before it
                paired = latest >= 0
                if not np.any(paired):
                    raise MeasurementError(f"{name}: no {label} edge follows an edge of the previous node")
                delays = times[chosen][paired] - previous[latest[paired]]
                if np.any(delays >= period / 4):
                    raise MeasurementError(f"{name}: a {label} edge lies a quarter period or more from the previous node's")
                row[f"{label}_delay"] = float(np.mean(delays))
        rows.append(row)
        previous = times
    return rows


def probe(name):
    """A node, or a differential pair of nodes written a-b, as an ngspice expression."""
    parts = name.split("-")
    if len(parts) == 1:
        return f"v({parts[0]})"
    if len(parts) == 2 and all(parts):
        return f"v({parts[0]})-v({parts[1]})"
    raise MeasurementError(f"bad node {name!r}, expected NODE or NODE-NODE")


def device_model(lines, path):
    """The kit model that the device at path calls, found through the subcircuits."""
    found = subcircuits(lines)
    names = path.lower().split(".")
    scope = top_range(lines, found)
    for depth, name in enumerate(names):
        line = next((lines[index] for index in scope
                     if lines[index].split() and lines[index].split()[0].lower() == name), None)
        if line is None:
            raise MeasurementError(f"no instance {'.'.join(names[:depth + 1])}")
        model = instance_model(line)
        if depth == len(names) - 1:
            if model not in MOS:
                raise MeasurementError(f"{path} is a {model}, not a kit MOS device")
            return model
        if model not in found:
            raise MeasurementError(f"{'.'.join(names[:depth + 1])} calls {model}, which is not defined")
        start, end = found[model]
        scope = range(start + 1, end)


def device_current(path, model):
    """The drain current vector of a kit MOS device at path in a schematic netlist.

    Extraction renames devices, so a path inside the extracted core has no such vector, and
    ngspice's error then fails the run rather than giving a zero.
    """
    return f"@n.{path}.n{model}[ids]"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tinsel_iq.lo_stages")
    parser.add_argument("run", help="output folder of signoff sim lo_phase with --samples 0 at one corner and flo")
    parser.add_argument("--nodes", nargs="+", required=True, help="nodes along the edge path, a-b for a pair")
    parser.add_argument("--currents", nargs="*", default=[], help="MOS device paths whose mean drain current is printed")
    parser.add_argument("--work", default=None)
    args = parser.parse_args(argv)

    try:
        run, init = run_folder(args.run)
        lines = deck_lines(run)
        flo = next((float(line.split("=")[1]) for line in lines
                    if line.lower().startswith(".param flo=")), None)
        if flo is None:
            raise MeasurementError(f"{run}: no .param flo")
        period = 1 / flo
        work = Path(args.work or Path(args.run) / "stages")
        work.mkdir(parents=True, exist_ok=True)
        (work / ".spiceinit").write_text(init.read_text())
        (work / "cells.spice").write_text((run.parent / "cells.spice").read_text())
        vectors = [f"node{index}" for index in range(len(args.nodes))]
        currents = [f"current{index}" for index in range(len(args.currents))]
        control = [".control", "run"]
        control += [f"let {vector} = {probe(node)}" for vector, node in zip(vectors, args.nodes)]
        models = [device_model(lines, path) for path in args.currents]
        control += [f"let {vector} = {device_current(path, model)}"
                    for vector, path, model in zip(currents, args.currents, models)]
        control += ["wrdata stages.txt " + " ".join(vectors + currents), ".endc"]
        saves = [f".save {probe(node).replace('-v(', ' v(')}" for node in args.nodes]
        saves += [f".save {device_current(path, model)}" for path, model in zip(args.currents, models)]
        deck = work / "stages.sp"
        deck.write_text("\n".join(lines + saves + control) + "\n.end\n")
        log = work / "stages.log"
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=handle,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        if result.returncode != 0:
            raise MeasurementError(f"ngspice failed, see {log}")
        check_run_log(log)
        time, waves = read_wrdata(work / "stages.txt", vectors + currents)
        start = time[-1] - CYCLES * period
        rows = stage_table(time, [(node, waves[vector]) for node, vector in zip(args.nodes, vectors)],
                           start, period)
        window = time >= start
        means = {path: float(np.trapezoid(waves[vector][window], time[window]) / (time[-1] - start))
                 for path, vector in zip(args.currents, currents)}
    except MeasurementError as error:
        print(f"lo_stages: {error}", file=sys.stderr)
        return 2

    print(f"{'node':36s} {'rise delay ps':>13s} {'fall delay ps':>13s} {'rise mV/ps':>10s} {'fall mV/ps':>10s}")
    for row in rows:
        delays = [f"{1e12 * row[key]:13.1f}" if key in row else f"{'':13s}" for key in ("rise_delay", "fall_delay")]
        print(f"{row['node']:36s} {delays[0]} {delays[1]} {1e-9 * row['rise_slope']:10.1f} {1e-9 * row['fall_slope']:10.1f}")
    for path, value in means.items():
        print(f"{path:36s} mean drain current {1e3 * value:.3f} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
