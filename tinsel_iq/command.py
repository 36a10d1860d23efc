"""Decks and ngspice runs of the command benches that simulate a variant of the top level."""

import os
import subprocess
from pathlib import Path

from tinsel_iq.measure import MeasurementError, check_run_log

TOP = Path("circuit/tinsel_iq.spice")
UPPER_LEVELS = [Path("circuit/divider.spice"), Path("circuit/prescaler.spice")]


def signoff_environment():
    """Header, cell netlist, run folder and LO frequency that signoff gives a command bench."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_FLO"]))
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"missing or bad sign-off variable {error}") from None


def build_deck(title, header, netlist, variant, stimulus_text, parameters, saves, control):
    """A deck of the models, the cells, the upper levels, the variant and the stimulus."""
    body = [line for line in stimulus_text.splitlines()[1:] if line.strip().lower() != ".end"]
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {path.resolve()}" for path in UPPER_LEVELS]
    lines += [f".include {variant}"]
    lines += [f".param {name}={value:.6g}" for name, value in parameters.items()]
    lines += body
    lines += [f".save {vector}" for vector in saves]
    lines += [".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(workdir, deck_name):
    """Run one deck in workdir and fail on any error or on the transient fallback."""
    log = Path(workdir) / (Path(deck_name).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0 or "error" in log.read_text(errors="replace").lower():
        raise MeasurementError(f"ngspice failed, see {log}")
    check_run_log(log)
    return log
