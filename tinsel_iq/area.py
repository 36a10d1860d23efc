"""Area estimate of each block of the top level from its devices, scaled by the drawn core.

python3 -m tinsel_iq.area [--core-um2 16444]

A device's own area is taken as W*(L + 0.6 um) for a MOS device and (w + 1 um)*(l + 1.5 um) for
an rppd resistor, for contacts and heads. Their sum over each block is scaled by the ratio of the
drawn core's area to the same sum over the core, so that routing, taps and wells are counted as
the core's layout counts them. A MIM capacitor is counted as (w + 2 um)*(l + 2 um) unscaled, for
its spacing, since the capacitors are arrayed without devices between them.
"""

import argparse
import re
import sys
from pathlib import Path

from tinsel_iq.netlist import NetlistError, logical_lines

CIRCUITS = sorted(Path("circuit").glob("*.spice"))
UNITS = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-z]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    number, unit = match.groups()
    return float(number) * UNITS.get(unit, 1.0) if unit in UNITS or not unit else None


def parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            name, text = word.split("=", 1)
            found[name] = value(text)
    return found


def own_area(model, values):
    """Device area and MIM capacitor area of one instance."""
    width, length = values.get("w"), values.get("l")
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        return width * (length + 0.6e-6), 0.0
    if model == "cap_cmim":
        return 0.0, (width + 2e-6) * (length + 2e-6)
    if model == "rppd":
        return (width + 1e-6) * (length + 1.5e-6), 0.0
    return 0.0, 0.0


def subcircuit_bodies(texts):
    bodies, current = {}, None
    for text in texts:
        for line in logical_lines(text):
            words = line.lower().split()
            if words[0] == ".subckt":
                current = words[1]
                bodies[current] = []
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0][0] == "x":
                bodies[current].append(words)
    return bodies


def block_area(bodies, name):
    devices, capacitors = 0.0, 0.0
    for words in bodies[name]:
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1]
        inner = block_area(bodies, model) if model in bodies else own_area(model, parameters(words))
        devices += inner[0]
        capacitors += inner[1]
    return devices, capacitors


def estimate(core_um2):
    bodies = subcircuit_bodies([path.read_text() for path in CIRCUITS])
    if "tinsel_iq" not in bodies or "core" not in bodies:
        raise NetlistError("circuit/ holds no tinsel_iq or core subcircuit")
    devices, capacitors = block_area(bodies, "core")
    if capacitors:
        raise NetlistError("the core holds MIM capacitors, which the scale does not count")
    scale = core_um2 * 1e-12 / devices
    blocks = {}
    for words in bodies["tinsel_iq"]:
        model = [word for word in words[1:] if "=" not in word][-1]
        if model in bodies:
            devices, capacitors = block_area(bodies, model)
            blocks[model] = blocks.get(model, 0.0) + devices * scale + capacitors
    return scale, blocks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--core-um2", type=float, default=16444.0, help="drawn area of the core in um2")
    args = parser.parse_args(argv)
    try:
        scale, blocks = estimate(args.core_um2)
    except (NetlistError, KeyError, TypeError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 2
    print(f"scale from the drawn core: {scale:.3g}")
    for name, area in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"{name}: {area * 1e12:.0f} um2")
    print(f"total: {sum(blocks.values()) * 1e12:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
