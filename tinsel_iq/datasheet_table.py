"""Write the datasheet's tables of every row and of the noise estimate from sign-off run folders.

python3 -m tinsel_iq.datasheet_table --run "the run's name" [--build build/signoff]

Each configuration in signoff/ gets one table of its spec/values.csv, a line per row and
condition and a column per corner. The noise table takes the figures that the model_noise and
model_gain benches printed at each corner of signoff/tinsel_iq.toml at 2.4 GHz LO.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from tinsel_iq.measure import printed_figures

CONFIGS = ("tinsel_iq", "crossings", "core")
SOURCES = {
    "model_noise": "model estimate from .noise block runs, merged core",
    "model_gain": "model and whole-circuit transient, merged core",
    "opamp": "schematic",
}
CORE_SOURCE = {"core": "Magic's extraction of the drawn core"}
DEFAULT_SOURCE = "merged core, other blocks schematic"


class TableError(Exception):
    pass


def read_config(path):
    """Corner names and rows of a configuration with its included files, in order."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such configuration")
    corners, rows = [], []
    root = path.parent.parent
    for part in (*[root / name for name in _includes(path)], path):
        with open(part, "rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise TableError(f"{part}: {error}") from None
        corners += [corner["name"] for corner in data.get("corner", [])]
        rows += data.get("spec", [])
    if not corners or not rows:
        raise TableError(f"{path}: no corners or no rows")
    return corners, rows


def _includes(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    include = data.get("include", [])
    return [include] if isinstance(include, str) else include


def read_values(path):
    """Values of each row by (corner, condition), from a values.csv that signoff wrote."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such values file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values file of signoff (columns {reader.fieldnames})")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {line.get('row')!r} has no number ({line.get('value')!r})") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: row {line['row']!r} holds {value}")
            corner, condition = split_where(line["where"])
            values.setdefault(line["row"], {}).setdefault((corner, condition), []).append(value)
    if not values:
        raise TableError(f"{path}: no values")
    return values


def split_where(where):
    """Corner and condition of a where field such as 'tt flo=2400000000.0' or 'tt, 3sigma of 30 samples'."""
    match = re.fullmatch(r"\s*([A-Za-z0-9_]+)[ ,]*(.*?)\s*", where or "")
    if not match:
        raise TableError(f"unreadable where field {where!r}")
    corner, rest = match.groups()
    parts = []
    for word in filter(None, re.split(r",\s*", rest)):
        flo = re.fullmatch(r"flo=([-+0-9.eE]+)", word.strip())
        parts.append(f"{float(flo.group(1)) / 1e9:g} GHz LO" if flo else word.strip())
    return corner, ", ".join(parts)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts)
    return text + " (stretch)" if row.get("stretch") else text


def number(value):
    return f"{value:.5g}".replace("-", "−")


def table(config_name, corners, rows, values, sources):
    header = ["Row", "Condition", "Limit", "Unit"] + corners + ["Netlist", "Bench"]
    lines = []
    for row in rows:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        found = values.get(name)
        if not found:
            lines.append([name, "", limit_text(row), row.get("unit", ""), *["not run"] * len(corners),
                          sources.get(bench, DEFAULT_SOURCE), bench])
            continue
        unknown = sorted({corner for corner, _ in found} - set(corners))
        if unknown:
            raise TableError(f"{config_name}: row {name} was run at {', '.join(unknown)}, not a corner of it")
        for condition in sorted({condition for _, condition in found}):
            cells = []
            for corner in corners:
                measured = found.get((corner, condition))
                cells.append(" / ".join(number(value) for value in measured) if measured else "")
            lines.append([name, condition, limit_text(row), row.get("unit", ""), *cells,
                          sources.get(bench, DEFAULT_SOURCE), bench])
    return header, lines


def list_table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append("   * - " + (line[0] or " "))
        out += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    return "\n".join(out)


def document(run, build, root=Path(".")):
    parts = [
        ".. Generated by python3 -m tinsel_iq.datasheet_table from the spec/values.csv of each",
        "   configuration's run folder. Do not edit by hand.",
        "",
        f"Every figure below comes from {run}. A mismatch row shows the mean less and plus",
        "3 sigma of its 30 samples. An empty cell is a corner at which the row is not held.",
        "",
    ]
    for name in CONFIGS:
        corners, rows = read_config(root / "signoff" / f"{name}.toml")
        values = read_values(Path(build) / name / "spec" / "values.csv")
        sources = CORE_SOURCE if name == "core" else SOURCES
        header, lines = table(name, corners, rows, values, sources)
        title = f"signoff/{name}.toml"
        parts += [title, "~" * len(title), "", list_table(header, lines), ""]
    return "\n".join(parts)


NOISE_COLUMNS = (
    ("model_noise", "factor_first_order", "first-order factor", "{:.4f}"),
    ("model_noise", "factor_fuller", "fuller factor", "{:.4f}"),
    ("model_gain", "opamp_factor_tr", "transistor factor", "{:.4f}"),
    ("model_noise", "vn_first_order_nv", "noise, first-order (nV/√Hz)", "{:.3f}"),
    ("model_noise", "vn_fuller_nv", "noise, fuller (nV/√Hz)", "{:.3f}"),
    ("model_noise", "vn_gm_nv", "Gm term", "{:.3f}"),
    ("model_noise", "vn_opamp_nv", "op-amp term", "{:.3f}"),
    ("model_noise", "vn_rf_nv", "Rf term", "{:.3f}"),
    ("model_noise", "fc_khz", "flicker corner (kHz)", "{:.1f}"),
)


def printed(path):
    """The name = number lines of a command bench's log."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such run log")
    return printed_figures(path.read_text(errors="replace"))


def noise_document(run, build, root=Path(".")):
    corners, _ = read_config(root / "signoff" / "tinsel_iq.toml")
    header = ["Corner"] + [title for _, _, title, _ in NOISE_COLUMNS]
    lines = []
    for corner in corners:
        figures = {bench: printed(Path(build) / "tinsel_iq" / "spec" / bench / f"{corner}_flo_2400000000.0" / "command.log")
                   for bench in ("model_noise", "model_gain")}
        cells = [corner]
        for bench, name, _, style in NOISE_COLUMNS:
            if name not in figures[bench]:
                raise TableError(f"{bench} at {corner} printed no {name}")
            cells.append(style.format(figures[bench][name]))
        lines.append(cells)
    return "\n".join([
        ".. Generated by python3 -m tinsel_iq.datasheet_table from the command logs of the",
        "   model_noise and model_gain run folders. Do not edit by hand.",
        "",
        f"Model estimate at 5 MHz IF and 2.4 GHz LO, from {run}. The terms are those of the",
        "fuller factor, the higher estimate.",
        "",
        list_table(header, lines), ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="the run that made the folders, as the datasheet names it")
    parser.add_argument("--build", default="build/signoff")
    parser.add_argument("--out", default="doc/datasheet_rows.rst")
    parser.add_argument("--noise-out", default="doc/datasheet_noise.rst")
    args = parser.parse_args(argv)
    try:
        rows = document(args.run, args.build)
        noise = noise_document(args.run, args.build)
    except (TableError, OSError, KeyError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(rows)
    Path(args.noise_out).write_text(noise)
    return 0


if __name__ == "__main__":
    sys.exit(main())
