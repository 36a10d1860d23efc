"""Supply current of every block of the top level in a whole-circuit transient, a sign-off command bench.

The deck is bench/supply.sp with its xdut turned into an instance of tinsel_iq_supplies, a copy
of the top level that this command writes from circuit/tinsel_iq.spice with the vdd pin of each
block on a 0 V source of its own.
"""

import sys
from pathlib import Path

from tinsel_iq.command import TOP, build_deck, run_ngspice, signoff_environment
from tinsel_iq.measure import MeasurementError, print_figures, read_wrdata
from tinsel_iq.netlist import NetlistError, instance_parts
from tinsel_iq.switch_dc import dc_average
from tinsel_iq.variant import split_supplies

STIMULUS = Path("bench/supply.sp")
VARIANT = "tinsel_iq_supplies"
REFERENCE_A = 50e-6
WINDOW_S = (50e-9, 150e-9)
MAX_STEP_S = 10e-12


def block_name(port):
    return port.removeprefix("vdd_x")


def wire_stimulus(stimulus_text, ports):
    """The stimulus with xdut on the variant and a 0 V source from vdd for each block's supply."""
    lines, found = [], 0
    raw = stimulus_text.splitlines()
    for index, line in enumerate(raw):
        words = line.lower().split()
        if words and words[0] == "xdut":
            if index + 1 < len(raw) and raw[index + 1].lstrip().startswith("+"):
                raise NetlistError("xdut must be on one line")
            nodes, model = instance_parts(words)
            if model != "tinsel_iq" or len(words) != len(nodes) + 2:
                raise NetlistError("xdut must be a plain instance of tinsel_iq")
            if "vdd" not in nodes:
                raise NetlistError("xdut is not on the vdd net")
            supplies = [f"supply_{block_name(port)}" for port in ports]
            lines.append(" ".join(["xdut"] + nodes + supplies + [VARIANT]))
            lines += [f"vblock_{block_name(port)} vdd {net} 0" for port, net in zip(ports, supplies)]
            found += 1
        else:
            lines.append(line)
    if found != 1:
        raise NetlistError(f"the stimulus has {found} xdut lines, expected one")
    return "\n".join(lines) + "\n"


def control_lines(names, stop):
    vectors = [f"i(vblock_{name})" for name in names]
    return [
        f"tran {MAX_STEP_S:.6g} {stop:.6g} 0 {MAX_STEP_S:.6g}",
        "let total = -i(vdd)",
        "wrdata supply.txt total v(vdd) " + " ".join(vectors),
    ]


def figures(time, waves, names):
    """Mean current of each block over the window, the total and what the blocks leave out."""
    blocks = {name: dc_average(time, waves[name], *WINDOW_S) for name in names}
    total = dc_average(time, waves["total"], *WINDOW_S)
    power = dc_average(time, waves["total"] * waves["vdd"], *WINDOW_S)
    if total <= 0:
        raise MeasurementError(f"the supply delivers {total:g} A, not a positive current")
    result = {f"i_{name}_ma": value * 1e3 for name, value in blocks.items()}
    result["i_reference_ma"] = REFERENCE_A * 1e3
    result["i_sum_ma"] = (sum(blocks.values()) + REFERENCE_A) * 1e3
    result["i_total_ma"] = total * 1e3
    result["power_mw"] = power * 1e3
    return result


def main():
    try:
        header, netlist, workdir, _ = signoff_environment()
        text, ports = split_supplies(TOP.read_text(), "tinsel_iq", VARIANT)
        names = [block_name(port) for port in ports]
        variant = workdir / f"{VARIANT}.spice"
        variant.write_text(text)
        stimulus = wire_stimulus(STIMULUS.read_text(), ports)
        deck = build_deck("supply command deck", header, netlist, variant.resolve(), stimulus, {},
                          ["v(vdd)", "i(vdd)"] + [f"i(vblock_{name})" for name in names],
                          control_lines(names, WINDOW_S[1]))
        (workdir / "supply_run.sp").write_text(deck)
        run_ngspice(workdir, "supply_run.sp")
        time, waves = read_wrdata(workdir / "supply.txt", ["total", "vdd"] + names)
        result = figures(time, waves, names)
    except (MeasurementError, NetlistError, OSError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 2

    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
