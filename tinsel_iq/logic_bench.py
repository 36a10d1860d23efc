"""The control block's testbench on its RTL and on its synthesized netlist."""

import os
import sys
from pathlib import Path

from tinsel_iq.logic import (RTL, TESTBENCH, LogicError, cell_models, parse_testbench_log,
                             require_tools, run_logged, synthesize, unregistered_outputs)


def run_testbench(workdir, name, sources):
    """Compile and run the testbench on the given design files; returns the parsed summary."""
    workdir = Path(workdir)
    image = workdir / f"{name}.vvp"
    run_logged(["iverilog", "-g2012", "-o", str(image), str(TESTBENCH.resolve())]
               + [str(Path(source).resolve()) for source in sources],
               workdir / f"{name}_compile.log")
    text = run_logged(["vvp", "-n", str(image)], workdir / f"{name}.log")
    return parse_testbench_log(text)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else None)
    if not folder:
        print("logic_bench: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    workdir = Path(folder)
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        require_tools("yosys", "iverilog", "vvp")
        for path in (RTL, TESTBENCH):
            if not path.is_file():
                raise LogicError(f"{path}: not found from {Path.cwd()}")
        rtl = run_testbench(workdir, "rtl", [RTL])
        netlist = synthesize(workdir, RTL, "typical")
        unregistered = unregistered_outputs(netlist.read_text())
        gates = run_testbench(workdir, "gates", [netlist] + cell_models(workdir))
    except (LogicError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 2

    for port in unregistered:
        print(f"logic_bench: {port} is not driven straight from a flop")
    print(f"rtl_checks = {rtl['checks']}")
    print(f"gate_level_checks = {gates['checks']}")
    print(f"rtl_failures = {rtl['failures']}")
    print(f"gate_level_failures = {gates['failures']}")
    print(f"unregistered_outputs = {len(unregistered)}")
    print(f"logic_failures = {rtl['failures'] + gates['failures'] + len(unregistered)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
