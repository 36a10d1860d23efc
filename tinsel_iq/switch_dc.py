"""DC current of every mixer switch, found by connectivity in the simulated netlist.

Runs as a sign-off command bench: it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, wraps the
stimulus of bench/switch_dc.sp around them, probes the switches and the Gm branches that it
finds, and prints idc_pct, the largest switch DC current over its Gm branch current.

Parallel devices (the fingers of one device in an extracted netlist) count as one switch or one
branch device, and their currents are summed. Each current is signed by its channel-end voltages,
because PSP's ids is a magnitude and its mean would be a rectified current.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from tinsel_iq.measure import (MeasurementError, channel_current, check_run_log, read_wrdata,
                               worst_switch)
from tinsel_iq.netlist import (NetlistError, branches, far_end, flatten, instance_parts,
                               logical_lines, parse_subcircuits, read_texts, switches)

STIMULUS = Path("bench/switch_dc.sp")
UPPER_LEVELS = [Path("circuit/divider.spice"), Path("circuit/prescaler.spice"), Path("circuit/tinsel_iq.spice")]
GATE_NETS = {f"xdut.{name}" for name in ("loip", "loin", "loqp", "loqn")}
BASEBAND_NETS = {f"xdut.{name}" for name in ("bbip", "bbin", "bbqp", "bbqn")}
WINDOW_CYCLES = 24

# kept short for the one-minute run: at tt a switch's signed DC moves by under 0.05 uA
# between a window from 20 ns and one from 30 ns
SETTLE_S = 20e-9

# 20 ps steps at reltol 3e-3 take two thirds of the iterations of 10 ps steps at 1e-3.
# With the square of the stimulus written out, they moved a switch's signed DC by at most
# 0.17 uA over the nominal run and three samples at tt (10 ps against 5 ps: 0.02 uA).
MAX_STEP_S = 20e-12
RELTOL = 3e-3


def dc_average(time, values, start, stop):
    """Mean of values over [start, stop] by trapezoids on the simulator's own steps."""
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(grid, time, values), grid) / (stop - start)


def top_nets(stimulus_text):
    """Nets of the stimulus's xdut instance, which name the top level's ports in the deck."""
    for line in logical_lines(stimulus_text):
        words = line.lower().split()
        if words[0] == "xdut":
            nodes, model = instance_parts(words)
            if model != "tinsel_iq":
                raise NetlistError(f"xdut is an instance of {model}, not of tinsel_iq")
            return nodes
    raise NetlistError("the stimulus has no xdut instance")


def find_probes(netlist_paths, nets=None):
    subcircuits = parse_subcircuits(read_texts(netlist_paths))
    devices = flatten(subcircuits, "tinsel_iq", "xdut", nets)
    found = switches(devices, GATE_NETS, BASEBAND_NETS)
    if len(found) != 8:
        raise NetlistError(f"found {len(found)} mixer switches, expected 8")

    fingers = {finger.path for switch in found for finger in switch.fingers}
    gm_branches = {}
    for switch in found:
        node = far_end(switch, BASEBAND_NETS)
        if node in gm_branches:
            continue
        gm_branches[node] = branches(devices, node, fingers)
        if not gm_branches[node]:
            raise NetlistError(f"no Gm NMOS device drives {node}")
    if len(gm_branches) != 4:
        raise NetlistError(f"the switches reach {len(gm_branches)} Gm outputs, expected 4")
    return found, gm_branches


GROUND = ("0", "gnd")


def node_vector(net):
    return f"v({net})"


def probe_vectors(groups):
    vectors = []
    for group in groups:
        vectors += group.probes("ids")
        vectors += [node_vector(net) for net in (group.drain, group.source) if net not in GROUND]
    return list(dict.fromkeys(vectors))


def group_current(group, waves):
    """Signed current of a group of fingers from its drain net to its source net."""
    ids = sum(waves[probe] for probe in group.probes("ids"))
    ends = [np.zeros_like(ids) if net in GROUND else waves[node_vector(net)]
            for net in (group.drain, group.source)]
    return channel_current(ids, *ends)


def build_deck(header, netlist, stimulus_text, vectors, stop):
    body = stimulus_text.splitlines()[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    lines = ["switch_dc command deck", f".include {header}", f".include {netlist}"]
    lines += [f".include {path.resolve()}" for path in UPPER_LEVELS]
    lines += body
    lines += [f".save {vector}" for vector in vectors]
    lines += [f".options reltol={RELTOL:.6g}"]
    lines += [f".tran {MAX_STEP_S:.6g} {stop:.6g}", ".control", "run",
              "wrdata switch_dc.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        flo = float(os.environ["SIGNOFF_FLO"])
    except (KeyError, ValueError) as error:
        print(f"switch_dc: missing or bad sign-off variable {error}", file=sys.stderr)
        return 2

    try:
        stimulus = STIMULUS.read_text()
        found, gm_branches = find_probes([netlist] + UPPER_LEVELS, top_nets(stimulus))
        start = SETTLE_S
        stop = start + WINDOW_CYCLES / flo
        vectors = probe_vectors(found + [group for groups in gm_branches.values() for group in groups])
        deck = workdir / "switch_dc_run.sp"
        deck.write_text(build_deck(header, netlist, stimulus, vectors, stop))

        log = workdir / "switch_dc_run.log"
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=handle,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        if result.returncode != 0 or "error" in log.read_text(errors="replace").lower():
            raise MeasurementError(f"ngspice failed, see {log}")
        check_run_log(log)

        time, waves = read_wrdata(workdir / "switch_dc.txt", vectors)
        currents = {switch.name: dc_average(time, group_current(switch, waves), start, stop)
                    for switch in found}
        rectified = {switch.name: dc_average(time, sum(waves[probe] for probe in switch.probes("ids")),
                                             start, stop)
                     for switch in found}
        branch_current = {node: sum(dc_average(time, group_current(group, waves), start, stop)
                                    for group in groups)
                          for node, groups in gm_branches.items()}
        worst, share = worst_switch(
            currents, {switch.name: branch_current[far_end(switch, BASEBAND_NETS)] for switch in found})
    except (MeasurementError, NetlistError, OSError) as error:
        print(f"switch_dc: {error}", file=sys.stderr)
        return 2

    for switch in found:
        print(f"switch_dc: {switch.name} ({len(switch.fingers)} fingers) carries "
              f"{currents[switch.name] * 1e6:.4g} uA signed, {rectified[switch.name] * 1e6:.4g} uA rectified")
    print(f"switch_dc: worst switch {worst}")
    print(f"idc_pct = {share:.6g}")
    print(f"ibranch_ma = {min(branch_current.values()) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
