"""Merge the fingers that Magic extracts as separate devices back into one instance each."""

import argparse
import os
import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.I)


PARAMETERS = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
PSP_MODEL = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
CFRW = re.compile(r"\bcfrw\s*=\s*'\s*([0-9.]+e[-+]?[0-9]+)\s*/\s*ng\s*'", re.I)


class MergeError(Exception):
    pass


def outer_fringe(text):
    """Outer fringe capacitance per um of width of one finger, by device, from the kit's PSP cards."""
    fringe = {}
    for device, model in PSP_MODEL.items():
        start = re.search(rf"^\.model\s+{model}\s", text, re.M | re.I)
        if not start:
            raise MergeError(f"the kit's parameters hold no model {model}")
        card = text[start.end():]
        following = re.search(r"^\.model\s", card, re.M | re.I)
        match = CFRW.search(card[:following.start()] if following else card)
        if not match:
            raise MergeError(f"cannot read cfrw of {model} in the kit's parameters")
        fringe[device] = float(match.group(1))
    return fringe


def kit_fringe():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MergeError("PDK_ROOT is not set")
    return outer_fringe((Path(root) / PARAMETERS).read_text())


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MergeError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text, fringe):
    lines = joined_lines(text)
    groups = {}
    order = []
    kept = []
    fingers = 0
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6 or words[5] not in MOS:
            kept.append(line)
            continue
        drain, gate, source, body = words[1:5]
        params = {}
        for word in words[6:]:
            if "=" not in word:
                raise MergeError(f"cannot read {word!r} in: {line}")
            key, text_value = word.split("=", 1)
            params[key.lower()] = text_value
        missing = {"w", "l", "ad", "as", "pd", "ps"} - params.keys()
        if missing:
            raise MergeError(f"{words[0]} has no {', '.join(sorted(missing))}")
        if int(params.get("ng", "1")) != 1 or params.get("m", "1") != "1":
            raise MergeError(f"{words[0]} is already a multi-finger device")
        key = (words[5], gate, body, params["l"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "w": 0.0, "ng": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        group = groups[key]
        flipped = drain != group["drain"]
        group["w"] += value(params["w"])
        group["ng"] += 1
        group["ad"] += value(params["as" if flipped else "ad"])
        group["as"] += value(params["ad" if flipped else "as"])
        group["pd"] += value(params["ps" if flipped else "pd"])
        group["ps"] += value(params["pd" if flipped else "ps"])
        fingers += 1
    if not fingers:
        raise MergeError("the netlist holds no sg13_lv MOS device")

    ends = [index for index, line in enumerate(kept) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise MergeError("the netlist must hold exactly one subcircuit")
    devices = []
    for number, key in enumerate(order):
        model, gate, body, length, _ = key
        group = groups[key]
        devices.append(
            f"XM{number} {group['drain']} {gate} {group['source']} {body} {model} "
            f"w={group['w'] * 1e6:.6g}u l={length} ng={group['ng']} "
            f"ad={group['ad'] * 1e12:.6g}p as={group['as'] * 1e12:.6g}p "
            f"pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u pre_layout=0")

        # The kit divides the outer fringe by ng, so a merged device keeps one
        # finger's worth of it where Magic's fingers each carry their own.
        # The missing part is a fixed capacitance on either side of the gate.
        missing = fringe[model] * group["w"] * 1e6 * (1 - 1 / group["ng"])
        if missing > 0:
            devices.append(f"CFM{number}d {group['drain']} {gate} {missing:.6g}")
            devices.append(f"CFM{number}s {group['source']} {gate} {missing:.6g}")
    header = [f"* fingers merged by layout/merge_fingers.py: {fingers} fingers into {len(order)} devices"]
    return "\n".join(header + kept[:ends[0]] + devices + kept[ends[0]:]) + "\n", fingers, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    try:
        text, fingers, devices = merge(args.source.read_text(), kit_fringe())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(text)
    print(f"merge_fingers: {fingers} fingers into {devices} devices in {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
