"""Synthesis, gate-level models and testbench logs of the control block."""

import os
import re
import shutil
import subprocess
from pathlib import Path

RTL = Path("rtl/control.sv")
TESTBENCH = Path("rtl/control_tb.sv")
TOP = "control"
OUTPUTS = ("lo_hold", "pre_on", "mux_div2", "mux_div4")
TESTBENCH_CASES = ("model_check", "reset", "mode_change", "change_in_sequence", "reset_in_div4",
                   "reset_in_sequence", "near_edge", "random")

STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = {
    "slow": STDCELL / "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "typical": STDCELL / "lib/sg13g2_stdcell_typ_1p20V_25C.lib",
    "fast": STDCELL / "lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CELL_MODELS = STDCELL / "verilog/sg13g2_stdcell.v"
CELL_PRIMITIVES = STDCELL / "verilog/sg13g2_udp.v"

# the flop without Q_N is left out, so that a register that resets high drives its port from Q_N
# and not through an inverter; the rest follow the flow platform's own list
DONT_USE = ("sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2", "sg13g2_dfrbp_2", "sg13g2_lgcp_1",
            "sg13g2_slgcp_1", "sg13g2_sighold")

FLOP_OUTPUT_PINS = ("Q", "Q_N")
CELL_OUTPUT_PINS = ("Q", "Q_N", "X", "Y", "Z", "L_HI", "L_LO", "GCLK")


class LogicError(Exception):
    pass


def require_tools(*names):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        raise LogicError(f"tool not found: {', '.join(missing)}")


def run_logged(command, log, cwd=None):
    """Run a command with its output in log, and fail on a non-zero exit."""
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def synthesize(workdir, rtl=RTL, corner="typical"):
    """Map the RTL onto the kit's cells with Yosys; returns the netlist's path."""
    require_tools("yosys")
    workdir = Path(workdir)
    liberty = LIBERTY[corner]
    if not liberty.is_file():
        raise LogicError(f"{liberty}: no such Liberty file")
    rtl = Path(rtl).resolve()
    if not rtl.is_file():
        raise LogicError(f"{rtl}: no such RTL file")
    netlist = workdir / "control_gates.v"
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    script = workdir / "synth.ys"
    script.write_text("\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {rtl} --top {TOP}",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap {dont_use} -liberty {liberty}",
        f"abc {dont_use} -liberty {liberty}",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        f"stat -liberty {liberty}",
        "check -assert",
        f"write_verilog -noattr {netlist}",
        "",
    ]))
    text = run_logged(["yosys", "-q", "-l", "synth.log", "synth.ys"], workdir / "yosys.log", cwd=workdir)
    if not netlist.is_file():
        raise LogicError(f"Yosys wrote no netlist, see {workdir / 'synth.log'}")
    if re.search(r"^\s*\\\$", netlist.read_text(), flags=re.M):
        raise LogicError(f"{netlist}: cells left unmapped")
    return netlist


def strip_specify(text):
    """Cell models without their specify blocks, for Icarus.

    Icarus stops at the kit's edge-sensitive ifnone paths. Every path and check there is zero, and
    the functional part reads the delayed_ copies that $setuphold would drive, so those names are
    turned back into the pins themselves.
    """
    if "endspecify" not in text:
        raise LogicError("cell models hold no specify block; not the expected file")
    stripped = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.S)
    return stripped.replace("delayed_", "")


def cell_models(workdir):
    """Run-time copies of the kit's cell models that Icarus reads."""
    workdir = Path(workdir)
    for path in (CELL_MODELS, CELL_PRIMITIVES):
        if not path.is_file():
            raise LogicError(f"{path}: no such cell model file")
    cells = workdir / "sg13g2_cells_icarus.v"
    cells.write_text(strip_specify(CELL_MODELS.read_text()))
    return [CELL_PRIMITIVES, cells]


def _instances(text):
    """(cell, name, {pin: net}) for every cell instance of a flat Yosys netlist."""
    found = []
    for match in re.finditer(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", text, flags=re.S | re.M):
        pins = dict(re.findall(r"\.(\w+)\(([^()]*)\)", match.group(3)))
        found.append((match.group(1), match.group(2), {pin: net.strip() for pin, net in pins.items()}))
    return found


def unregistered_outputs(text, outputs=OUTPUTS):
    """Output ports that no flop drives straight from Q or Q_N."""
    if not re.search(r"^\s*module\s+\w+", text, flags=re.M):
        raise LogicError("netlist holds no module")
    aliases = dict(re.findall(r"^\s*assign\s+(\S+)\s*=\s*(\S+?)\s*;", text, flags=re.M))
    drivers = {}
    for cell, name, pins in _instances(text):
        for pin, net in pins.items():
            if pin in CELL_OUTPUT_PINS:
                drivers[net] = (cell, pin)
    if not drivers:
        raise LogicError("netlist holds no cell instances")
    bad = []
    for port in outputs:
        if not re.search(rf"^\s*output\s+(\[[^\]]*\]\s*)?{port}\s*;", text, flags=re.M):
            raise LogicError(f"netlist has no output port {port}")
        net = aliases.get(port, port)
        cell, pin = drivers.get(net, ("", ""))
        if not (cell.startswith("sg13g2_df") or cell.startswith("sg13g2_sdf")) or pin not in FLOP_OUTPUT_PINS:
            bad.append(port)
    return bad


SUMMARY = re.compile(r"^summary cases=(\d+) checks=(\d+) failures=(\d+)\s*$", re.M)


def parse_testbench_log(text, cases=TESTBENCH_CASES):
    """Failures and checks from the control testbench's output; any gap in it is an error."""
    summaries = SUMMARY.findall(text)
    if len(summaries) != 1:
        raise LogicError(f"{len(summaries)} summary lines in the testbench output, expected one")
    done, checks, failures = (int(value) for value in summaries[0])
    seen = re.findall(r"^case (\w+) done\s*$", text, flags=re.M)
    if list(seen) != list(cases) or done != len(cases):
        raise LogicError(f"testbench finished cases {seen} ({done}), expected {list(cases)}")
    listed = len(re.findall(r"^FAIL ", text, flags=re.M))
    if listed != failures:
        raise LogicError(f"{listed} FAIL lines against {failures} in the summary")
    if checks == 0:
        raise LogicError("the testbench made no checks")
    return {"checks": checks, "failures": failures}
