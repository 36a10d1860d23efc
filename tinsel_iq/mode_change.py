"""Whole-circuit mode change with the control block's outputs replayed from its own d_cosim run.

The control block's only inputs are clk, rst_n and div4, which the bench drives, so its outputs do not
depend on the analog circuit. They are simulated first, by d_cosim of the synthesized netlist under
Icarus on the stimulus of the deck named on the command line (bench/mode_change.sp by default, or
bench/mode_change_div4.sp), and then replayed as piecewise-linear sources into the whole-circuit
transient of the same deck. Run with d_cosim inside, the whole circuit takes about twice
the CPU time, because any XSPICE event-driven instance makes ngspice reject about six times as many
time points.
"""

import re
import sys
from pathlib import Path

import numpy as np

from tinsel_iq import cosim
from tinsel_iq.command import run_ngspice, signoff_environment
from tinsel_iq.logic import LogicError
from tinsel_iq.measure import MeasurementError, print_figures, printed_figures, read_wrdata

CONTROL_INCLUDE = ".include build/cosim/control_cosim.inc"
OUTPUTS = ("lo_hold", "pre_on", "mux_div2", "mux_div4")
STIMULUS = (".param tclk", "vclk ", "vrst ", "vdiv4 ", "vdd ", "vss ")
DECKS = {
    "mode_change": ("vgs_max_v", "stop_states", "stop_a_v", "stop_b_v", "stop_c_v", "rest_gate_v", "if_div2_mv",
                    "if_div4_mv", "if_div2_again_mv", "if_reset_mv", "hold_a_ns", "release_a_ns", "hold_b_ns",
                    "release_b_ns", "hold_c_ns", "release_c_ns", "reset_step_ns"),
    "mode_change_div4": ("gate_fund_div2_v", "gate_fund_div4_v", "if_div4_mv", "hold_ns", "release_ns"),
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUPPLY_LINE = re.compile(rf"^\.param\s+vdd\s*=\s*({NUMBER})\s*$", re.I | re.M)
TRAN_LINE = re.compile(rf"^\.tran\s+(\S+)\s+({NUMBER})(n?)\b", re.I | re.M)


def split_deck(text):
    """The deck without the control block, its xcontrol line, and its stimulus lines."""
    lines = text.splitlines()
    if lines.count(CONTROL_INCLUDE) != 1:
        raise MeasurementError(f"the deck must include the control block once ({CONTROL_INCLUDE})")
    control = [line for line in lines if line.startswith("xcontrol ")]
    if len(control) != 1:
        raise MeasurementError(f"the deck holds {len(control)} xcontrol lines, expected 1")
    stimulus = []
    for start in STIMULUS:
        found = [line for line in lines if line.startswith(start)]
        if len(found) != 1:
            raise MeasurementError(f"the deck holds {len(found)} lines starting '{start.strip()}', expected 1")
        stimulus += found
    kept = [line for line in lines if line not in (CONTROL_INCLUDE, control[0])]
    return kept, control[0], stimulus


def stop_time(text):
    match = TRAN_LINE.search(text)
    if not match:
        raise MeasurementError("the deck has no .tran line with a stop time")
    return float(match.group(2)) * (1e-9 if match.group(3) else 1.0)


def supply(header_text):
    match = SUPPLY_LINE.search(header_text)
    if not match:
        raise MeasurementError("the sign-off header sets no vdd")
    return float(match.group(1))


def corners(time, values, tolerance=1e-4):
    """The points of a piecewise-linear waveform where its slope changes, with both ends."""
    if len(time) < 2:
        raise MeasurementError("a control output has fewer than two points")
    keep = [0]
    for index in range(1, len(time) - 1):
        start = keep[-1]
        span = time[index + 1] - time[start]
        line = values[start] + (values[index + 1] - values[start]) * (time[start:index + 2] - time[start]) / span
        if np.max(np.abs(line - values[start:index + 2])) > tolerance:
            keep.append(index)
    keep.append(len(time) - 1)
    return time[keep], values[keep]


def replay_source(name, time, values):
    points = " ".join(f"{t:.6e} {v:.6g}" for t, v in zip(*corners(time, values)))
    return f"vreplay_{name} {name} 0 pwl({points})"


def control_deck(include, vdd, stimulus, control_line, stop):
    lines = ["mode-change stimulus into the control block alone", f".param vdd={vdd:.6g}",
             f".include {include.name}"] + stimulus + [control_line,
             f".tran 10p {stop:.6e} 0 50p", ".control", "run",
             "wrdata control.txt " + " ".join(f"v({name})" for name in OUTPUTS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def whole_deck(kept, header, netlist, flo, sources):
    lines = [kept[0], f".include {header}", f".include {netlist}", f".param flo={flo:.6g}"]
    for line in kept[1:]:
        if line.startswith(".include circuit/"):
            line = f".include {Path(line.split(None, 1)[1]).resolve()}"
        if line.startswith("xdut "):
            lines += sources
        lines.append(line)
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    name = argv[0] if argv else "mode_change"
    if name not in DECKS:
        print(f"mode_change: no deck {name}, expected one of {', '.join(DECKS)}", file=sys.stderr)
        return 2
    wanted = DECKS[name]
    try:
        header, netlist, workdir, flo = signoff_environment()
        text = Path(f"bench/{name}.sp").read_text()
        kept, control_line, stimulus = split_deck(text)
        stop = stop_time(text)
        vdd = supply(Path(header).read_text())
        # ngspice lower-cases the netlist, sim_args paths too, so the image is named from the run folder
        include = cosim.build(workdir / "cosim")
        local = workdir / include.name
        image = str(include.parent / "control.vvp")
        text_include = include.read_text()
        if f'sim_args=["{image}"]' not in text_include:
            raise MeasurementError(f"{include} does not name {image}")
        local.write_text(text_include.replace(f'sim_args=["{image}"]', 'sim_args=["cosim/control.vvp"]'))
        include = local

        (workdir / "control.sp").write_text(control_deck(include, vdd, stimulus, control_line, stop))
        run_ngspice(workdir, "control.sp")
        time, waves = read_wrdata(workdir / "control.txt", OUTPUTS)
        if time[-1] < stop * (1 - 1e-6):
            raise MeasurementError(f"the control run ended at {time[-1]:g} s, before {stop:g} s")
        if not np.any(waves["lo_hold"] > 0.5 * vdd):
            raise MeasurementError(f"lo_hold never rose in the control block's run, see {workdir / 'control.log'}")
        sources = [replay_source(name, time, waves[name]) for name in OUTPUTS]

        (workdir / "whole.sp").write_text(whole_deck(kept, header, netlist, flo, sources))
        log = run_ngspice(workdir, "whole.sp")
        figures = printed_figures(log.read_text(errors="replace"))
        missing = [figure for figure in wanted if figure not in figures]
        if missing:
            raise MeasurementError(f"the whole-circuit run printed no {', '.join(missing)}, see {log}")
    except (MeasurementError, LogicError, OSError) as error:
        print(f"mode_change: {error}", file=sys.stderr)
        return 2
    print_figures({figure: figures[figure] for figure in wanted})
    return 0


if __name__ == "__main__":
    sys.exit(main())
