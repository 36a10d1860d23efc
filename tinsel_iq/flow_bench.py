"""The control block through the stock OpenROAD flow, timed by OpenSTA one corner at a time."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from tinsel_iq.logic import LIBERTY, LogicError, unregistered_outputs

FLOW_SCRIPT = Path("flow/run_flow.sh")
STA_SCRIPT = Path("flow/final_sta.tcl")
SDC = Path("flow/constraint.sdc")
FLOW_PATH = Path("ihp-sg13g2/control/base")
CORNERS = ("slow", "fast")


def parse_worst_slacks(text):
    """Setup and hold worst slack in ns from report_worst_slack -max and -min."""
    found = {}
    for side in ("max", "min"):
        values = re.findall(rf"^worst slack {side} (\S+)\s*$", text, flags=re.M)
        if len(values) != 1:
            raise LogicError(f"{len(values)} 'worst slack {side}' lines in the timing report, expected one")
        try:
            value = float(values[0])
        except ValueError:
            raise LogicError(f"unreadable worst slack {side}: {values[0]}") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise LogicError(f"worst slack {side} is {values[0]}: no constrained path")
        found[side] = value
    return found["max"], found["min"]


def parse_design_area(text):
    values = re.findall(r"^Design area (\S+) um\^2 ", text, flags=re.M)
    if len(values) != 1:
        raise LogicError(f"{len(values)} design area lines in the timing report, expected one")
    try:
        area = float(values[0])
    except ValueError:
        raise LogicError(f"unreadable design area: {values[0]}") from None
    if not area > 0:
        raise LogicError(f"design area is {area}")
    return area


def count_route_violations(report_text, log_text):
    """Violations left by the detailed router: its report, checked against its last count in the log."""
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise LogicError("the detailed routing log gives no violation count")
    listed = len(re.findall(r"^violation type:", report_text, flags=re.M))
    if listed != int(counts[-1]):
        raise LogicError(f"{listed} violations in the DRC report against {counts[-1]} in the routing log")
    if listed == 0 and report_text.strip():
        raise LogicError("the DRC report holds text but no violation")
    return listed


def run_sta(workdir, corner, results):
    log = workdir / f"sta_{corner}.log"
    environment = dict(os.environ, CONTROL_LIB=str(LIBERTY[corner]),
                       CONTROL_ODB=str(results / "6_final.odb"),
                       CONTROL_SPEF=str(results / "6_final.spef"), CONTROL_SDC=str(SDC.resolve()))
    with open(log, "w") as handle:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1",
                                 str(STA_SCRIPT.resolve())],
                                cwd=workdir, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\[ERROR|^Error", text, flags=re.M):
        raise LogicError(f"OpenSTA failed at the {corner} corner, see {log}")
    return text


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else None)
    if not folder:
        print("flow_bench: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    workdir = Path(folder).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        for tool in ("make", "openroad", "yosys"):
            if shutil.which(tool) is None:
                raise LogicError(f"tool not found: {tool}")
        if not os.environ.get("FLOW_HOME"):
            raise LogicError("FLOW_HOME is not set")
        for path in (FLOW_SCRIPT, STA_SCRIPT, SDC):
            if not path.is_file():
                raise LogicError(f"{path}: not found from {Path.cwd()}")

        flow_home = workdir / "flow"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(workdir / "flow.log", "w") as handle:
            result = subprocess.run(["bash", str(FLOW_SCRIPT.resolve()), str(flow_home)],
                                    env=dict(os.environ, NUM_CORES="1"), stdout=handle,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        if result.returncode != 0:
            raise LogicError(f"the flow exited with {result.returncode}, see {workdir / 'flow.log'}")
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

        results = flow_home / "results" / FLOW_PATH
        reports = flow_home / "reports" / FLOW_PATH
        logs = flow_home / "logs" / FLOW_PATH
        for path in (results / "6_final.odb", results / "6_final.spef", results / "6_final.v",
                     reports / "5_route_drc.rpt", logs / "5_2_route.log"):
            if not path.is_file():
                raise LogicError(f"{path}: the flow left no such file")

        violations = count_route_violations((reports / "5_route_drc.rpt").read_text(errors="replace"),
                                            (logs / "5_2_route.log").read_text(errors="replace"))
        unregistered = unregistered_outputs((results / "6_final.v").read_text())
        figures = {}
        for corner in CORNERS:
            text = run_sta(workdir, corner, results)
            figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"] = parse_worst_slacks(text)
            figures[f"cell_area_{corner}"] = parse_design_area(text)
        if figures["cell_area_slow"] != figures["cell_area_fast"]:
            raise LogicError("the two corners read different cell areas")
    except (LogicError, OSError) as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 2

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    print(f"route_drc_violations = {violations}")
    print(f"cell_area_um2 = {figures['cell_area_slow']:.6g}")
    print(f"final_unregistered_outputs = {len(unregistered)}")
    print(f"flow_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
