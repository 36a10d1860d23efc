"""One-device perturbation runs of the lo_phase deck, summed into a per-stage sigma budget."""

import argparse
import fnmatch
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tinsel_iq.measure import MeasurementError

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR = "rppd"
KINDS = {"mos": ("vt", "beta", "length"), "rppd": ("rsh",)}
FIGURES = ("phase_err_deg", "gate_fund_v", "duty_pct")
TOKEN = re.compile(r"""[^\s'"{}]*(?:(?:'[^']*'|"[^"]*"|\{[^}]*\})[^\s'"{}]*)+|\S+""")


def logical_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        if not raw.startswith("*"):
            raw = raw.split(";")[0]
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def tokens(line):
    return TOKEN.findall(line.split(";")[0])


def instance_model(line):
    """The subcircuit that an x instance calls: its last token that is not a parameter."""
    names = [token for token in tokens(line)[1:] if "=" not in token]
    if not names:
        raise MeasurementError(f"instance without a subcircuit: {line}")
    return names[-1].lower()


def subcircuits(lines):
    """Name of every subcircuit with the index of its .subckt and .ends lines."""
    found = {}
    open_name = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if open_name is not None:
                raise MeasurementError(f"nested .subckt {words[1]} inside {open_name}")
            open_name, start = words[1].lower(), index
        elif keyword == ".ends":
            if open_name is None:
                raise MeasurementError(f"line {index + 1}: .ends without .subckt")
            found[open_name] = (start, index)
            open_name = None
    if open_name is not None:
        raise MeasurementError(f"subcircuit {open_name} has no .ends")
    return found


def find_instance(lines, first, last, name):
    for index in range(first, last):
        words = lines[index].split()
        if words and words[0].lower() == name.lower():
            return index
    raise MeasurementError(f"no instance {name} between lines {first + 1} and {last + 1}")


def top_range(lines, found):
    """Indices of the lines outside every subcircuit."""
    inside = set()
    for start, end in found.values():
        inside.update(range(start, end + 1))
    return [index for index in range(len(lines)) if index not in inside]


def leaf_devices(lines):
    """Path and kind of every MOS and rppd instance below the top level."""
    found = subcircuits(lines)
    devices = []

    def walk(indices, prefix, depth):
        if depth > 8:
            raise MeasurementError("subcircuits nest deeper than 8 levels")
        for index in indices:
            words = lines[index].split()
            if not words or not words[0].lower().startswith("x"):
                continue
            model = instance_model(lines[index])
            path = prefix + words[0].lower()
            if model in MOS:
                devices.append((path, "mos"))
            elif model == RESISTOR:
                devices.append((path, "rppd"))
            elif model in found:
                start, end = found[model]
                walk(range(start + 1, end), path + ".", depth + 1)

    walk(top_range(lines, found), "", 0)
    return devices


def replace_model(line, old, new, extra):
    """The instance line calling new in place of old, with extra parameters."""
    parts = tokens(line)
    for position in range(len(parts) - 1, 0, -1):
        if parts[position].lower() == old:
            parts[position] = new
            return " ".join(parts + extra)
    raise MeasurementError(f"{old} not found in: {line}")


def perturbed_lines(lines, path, extra):
    """The netlist with the device at path alone moved, through clones of its parents."""
    lines = list(lines)
    found = subcircuits(lines)
    names = path.lower().split(".")
    index = None
    for candidate in top_range(lines, found):
        words = lines[candidate].split()
        if words and words[0].lower() == names[0]:
            index = candidate
    if index is None:
        raise MeasurementError(f"no top-level instance {names[0]}")

    for depth in range(1, len(names)):
        model = instance_model(lines[index])
        if model not in found:
            raise MeasurementError(f"{'.'.join(names[:depth])} calls {model}, which is not defined")
        clone = f"{model}__{'_'.join(names[:depth])}"
        lines[index] = replace_model(lines[index], model, clone, [])
        start, end = found[model]
        body = list(lines[start:end + 1])
        body[0] = re.sub(r"(?i)^\.subckt\s+\S+", f".subckt {clone}", body[0])
        body[-1] = f".ends {clone}"
        base = len(lines)
        lines.extend(body)
        found[clone] = (base, base + len(body) - 1)
        index = find_instance(lines, base + 1, base + len(body) - 1, names[depth])

    leaf = lines[index]
    model = instance_model(leaf)
    if model not in MOS + (RESISTOR,):
        raise MeasurementError(f"{path} is a {model}, not a device that the budget perturbs")
    lines[index] = replace_model(leaf, model, f"{model}__moved", extra)
    return lines


def mismatch_parameters(models=MODELS):
    """The kit's one-sigma mismatch values of the lv devices, by name."""
    path = Path(models) / "sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise MeasurementError(f"{path}: no mismatch parameters")
    values = dict(re.findall(r"(?im)^\.param\s+(sg13g2_lv_\w+_mm)\s*=\s*([-+0-9.eE]+)", path.read_text()))
    wanted = [f"sg13g2_lv_{kind}_{name}_mm" for kind in ("nmos", "pmos")
              for name in ("delvto", "factuo", "dw", "dl")]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return {name: float(values[name]) for name in wanted}


def subcircuit_text(path, name):
    text = Path(path).read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise MeasurementError(f"{path}: no subcircuit {name}")
    return match.group(0)


def moved_models(models=MODELS):
    """Copies of the kit's lv MOS and rppd whose mismatch is set in sigmas by instance parameters."""
    sigma = mismatch_parameters(models)
    blocks = []
    for device in MOS:
        text = subcircuit_text(Path(models) / "sg13g2_moslv_mod_mismatch.lib", device)
        kind = device.split("_")[-1]

        def moved(match):
            nominal, name, rest = match.group(1), match.group(3), match.group(4)
            value = sigma[f"sg13g2_lv_{kind}_{name}_mm"]
            if name == "dw":
                return nominal
            if name == "dl":
                return f"({nominal}+nl*{value:g})"
            if name == "delvto":
                return f"(nvt*{value:g}{rest})"
            return f"(1+nbeta*{value:g}{rest})"

        text, count = re.subn(r"agauss\(\s*(\w+)\s*,\s*sg13g2_lv_(nmos|pmos)_(\w+?)_mm([^,]*),"
                              r"\s*\(mm_ok[^)]*\)\s*\)", moved, text)
        if count == 0:
            raise MeasurementError(f"no mismatch terms found in the kit's {device}")
        text = re.sub(r"(?im)^(\.subckt\s+)(\S+)(.*)$",
                      lambda match: f"{match.group(1)}{device}__moved{match.group(3)}\n+ nvt=0 nbeta=0 nl=0",
                      text, count=1)
        text = re.sub(r"(?im)^(\s*\.include\s+)(\S+)", lambda match: match.group(1)
                      + str(Path(models) / match.group(2)), text)
        blocks.append(re.sub(r"(?im)^\.ends\b.*$", f".ends {device}__moved", text))

    text = subcircuit_text(Path(models) / "resistors_mod.lib", RESISTOR)
    replacements = [(r"sw_mman=0", "sw_mman=1"), (r"nsmm_rsh=1", "nsmm_rsh=nrsh"),
                    (r"nsmm_w=1", "nsmm_w=0"), (r"nsmm_l=1", "nsmm_l=0")]
    for old, new in replacements:
        text, count = re.subn(old, new, text)
        if count != 1:
            raise MeasurementError(f"the kit's rppd has {count} of {old}")
    text = re.sub(r"(?im)^(\.subckt\s+)(\S+)(.*)$",
                  lambda match: f"{match.group(1)}{RESISTOR}__moved{match.group(3)}\n+ nrsh=0", text, count=1)
    blocks.append(re.sub(r"(?im)^\.ends\b.*$", f".ends {RESISTOR}__moved", text))
    return "\n".join(blocks) + "\n"


def run_folder(signoff_out, bench="lo_phase"):
    """The one run of a bench in a signoff sim output folder, with its start-up file."""
    runs = sorted(Path(signoff_out).glob(f"spec/{bench}/*/run.sp"))
    if len(runs) != 1:
        raise MeasurementError(f"{signoff_out}: {len(runs)} {bench} runs, expected one (--samples 0, one corner and flo)")
    init = Path(signoff_out) / "spice" / ".spiceinit"
    if not init.is_file():
        raise MeasurementError(f"{init}: no ngspice start-up file")
    return runs[0], init


def deck_lines(run):
    """The run's deck with its cells inlined and its .end removed."""
    text = run.read_text()
    cells = run.parent / "cells.spice"
    merged = []
    for line in text.splitlines():
        if line.strip().lower() == ".include cells.spice":
            if not cells.is_file():
                raise MeasurementError(f"{cells}: missing")
            merged.append(cells.read_text())
        else:
            merged.append(line)
    lines = logical_lines("\n".join(merged))
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1].strip().lower() != ".end":
        raise MeasurementError(f"{run}: the deck does not end with .end")
    return lines[:-1]


def parse_figures(text, source, required=("phase_err_deg",)):
    values = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", text, re.I):
        values[name.lower()] = float(value)
    missing = [name for name in required if name not in values]
    if missing or not values:
        raise MeasurementError(f"{source}: no {' or '.join(missing) or 'figure'} in the ngspice output")
    return values


def simulate(workdir, name, lines, init, required=("phase_err_deg",)):
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    log = Path(workdir) / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?im)^\s*error", text):
        raise MeasurementError(f"ngspice failed, see {log}")
    if "Transient op started" in text:
        raise MeasurementError(f"{log}: operating point only by the transient fallback")
    return parse_figures(text, log, required)


def parse_move(item):
    """PATH:KIND=N, a device moved by N sigmas of one kind."""
    path, separator, rest = item.partition(":")
    kind, equals, value = rest.partition("=")
    parameter = {"vt": "nvt", "beta": "nbeta", "length": "nl", "rsh": "nrsh"}.get(kind)
    try:
        sigmas = float(value)
    except ValueError:
        sigmas = None
    if not separator or not equals or not path or parameter is None or sigmas is None:
        raise MeasurementError(f"bad move {item!r}, expected PATH:KIND=N with KIND one of vt, beta, length, rsh")
    return path, f"{parameter}={sigmas:g}"


def stage_of(path):
    """Device path less its p or n side letter, so the two sides of a pair share a stage."""
    head, _, device = path.rpartition(".")
    if len(device) > 2 and device[-1] in "pn":
        device = device[:-1]
    return f"{head}.{device}" if head else device


def weight_of(path, weights):
    for pattern, weight in weights:
        if fnmatch.fnmatch(path, pattern):
            return weight
    return 1.0


def budget(terms, weights):
    """Quadrature sums of the per-device terms by stage and in all, each device weighted."""
    stages = {}
    for (path, kind), term in terms.items():
        stages.setdefault(stage_of(path), 0.0)
        stages[stage_of(path)] += weight_of(path, weights) * term * term
    total = math.sqrt(sum(stages.values()))
    return {stage: math.sqrt(value) for stage, value in stages.items()}, total


def parse_weights(items):
    weights = []
    for item in items:
        pattern, separator, value = item.rpartition("=")
        try:
            weight = float(value)
        except ValueError:
            weight = -1
        if not separator or not pattern or weight <= 0:
            raise MeasurementError(f"bad weight {item!r}, expected PATTERN=NUMBER")
        weights.append((pattern, weight))
    return weights


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tinsel_iq.lo_budget")
    parser.add_argument("run", help="output folder of signoff sim lo_phase with --samples 0 at one corner and flo")
    parser.add_argument("--devices", nargs="+", default=["xconverter.*", "xdivider.*", "xdriverip.*"],
                        help="device path patterns to perturb")
    parser.add_argument("--weight", nargs="*", default=["xdriverip.*=4"],
                        help="PATTERN=N: the device stands for N identical copies")
    parser.add_argument("--sigmas", type=float, default=2.0)
    parser.add_argument("--work", default=None, help="run folder, default RUN/budget")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--bench", default="lo_phase")
    parser.add_argument("--move", nargs="+", default=None,
                        help="PATH:KIND=N: run the bench once with these devices moved together, and print its figures")
    args = parser.parse_args(argv)

    if args.move:
        return moved_run(args)

    try:
        run, init = run_folder(args.run)
        weights = parse_weights(args.weight)
        lines = deck_lines(run) + moved_models().splitlines()
        devices = [(path, kind) for path, kind in leaf_devices(lines)
                   if any(fnmatch.fnmatch(path, pattern) for pattern in args.devices)]
        if not devices:
            raise MeasurementError(f"no device matches {' '.join(args.devices)}")
        work = Path(args.work or Path(args.run) / "budget")
        work.mkdir(parents=True, exist_ok=True)
        (work / ".spiceinit").write_text(init.read_text())
        for include in ("cells.spice",):
            source = run.parent / include
            (work / include).write_text(source.read_text())

        parameter = {"vt": "nvt", "beta": "nbeta", "length": "nl", "rsh": "nrsh"}
        jobs = [("nominal", lines)]
        keys = []
        for path, kind in devices:
            for what in KINDS[kind]:
                name = f"{path.replace('.', '_')}_{what}"
                jobs.append((name, perturbed_lines(lines, path, [f"{parameter[what]}={args.sigmas:g}"])))
                keys.append((path, what))

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(lambda job: simulate(work, job[0], job[1], init), jobs))
    except MeasurementError as error:
        print(f"lo_budget: {error}", file=sys.stderr)
        return 2

    nominal = results[0]
    terms = {}
    print(f"nominal: phase_err_deg = {nominal['phase_err_deg']:.4f}, "
          + ", ".join(f"{name} = {nominal[name]:.4g}" for name in FIGURES[1:] if name in nominal))
    print(f"{'device':40s} {'kind':7s} {'delta deg':>10s} {'term deg':>9s} {'weight':>6s}")
    for key, values in zip(keys, results[1:]):
        delta = values["phase_err_deg"] - nominal["phase_err_deg"]
        terms[key] = abs(delta) / args.sigmas
        print(f"{key[0]:40s} {key[1]:7s} {delta:10.4f} {terms[key]:9.4f} {weight_of(key[0], weights):6g}")
    stages, total = budget(terms, weights)
    print("stage sigma (deg), weighted:")
    for stage in sorted(stages):
        print(f"  {stage:40s} {stages[stage]:.3f}")
    print(f"sigma_deg = {total:.4f}")
    return 0


def moved_run(args):
    """One run of the bench with every listed device moved, beside the nominal run."""
    try:
        run, init = run_folder(args.run, args.bench)
        moves = [parse_move(item) for item in args.move]
        lines = deck_lines(run) + moved_models().splitlines()
        moved = lines
        for path, extra in moves:
            moved = perturbed_lines(moved, path, [extra])
        work = Path(args.work or Path(args.run) / "moved")
        work.mkdir(parents=True, exist_ok=True)
        (work / ".spiceinit").write_text(init.read_text())
        (work / "cells.spice").write_text((run.parent / "cells.spice").read_text())
        jobs = [("nominal", lines), ("moved", moved)]
        with ThreadPoolExecutor(max_workers=max(1, min(2, args.jobs))) as pool:
            nominal, result = pool.map(lambda job: simulate(work, job[0], job[1], init, ()), jobs)
    except MeasurementError as error:
        print(f"lo_budget: {error}", file=sys.stderr)
        return 2
    print(f"moved: {' '.join(args.move)}")
    for name in sorted(result):
        print(f"{name} = {result[name]:.6g} (nominal {nominal.get(name, float('nan')):.6g})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
