import pytest

from tinsel_iq.flow_bench import count_route_violations, parse_design_area, parse_worst_slacks
from tinsel_iq.logic import (TESTBENCH_CASES, LogicError, parse_testbench_log, strip_specify,
                             unregistered_outputs)


def log_of_testbench(failures=(), checks=812, cases=TESTBENCH_CASES, summary=True):
    lines = []
    for case in cases:
        lines += [f"FAIL 535.000 ns {case}: {message}" for message in failures if case == "mode_change"]
        lines.append(f"case {case} done")
    lines.append("sequences = 2490")
    if summary:
        lines.append(f"summary cases={len(cases)} checks={checks} failures={len(failures)}")
    lines.append("control_tb.sv:569: $finish called at 431156000 (1ps)")
    return "\n".join(lines) + "\n"


def test_testbench_log_counts():
    assert parse_testbench_log(log_of_testbench()) == {"checks": 812, "failures": 0}
    two = log_of_testbench(failures=("lo_hold fell 3 edges into the sequence", "both mux enables high"))
    assert parse_testbench_log(two) == {"checks": 812, "failures": 2}


def test_testbench_log_without_summary_fails():
    with pytest.raises(LogicError, match="summary"):
        parse_testbench_log(log_of_testbench(summary=False))
    with pytest.raises(LogicError, match="summary"):
        parse_testbench_log("")


def test_testbench_log_with_failures_left_out_of_summary_fails():
    text = log_of_testbench().replace("case random done", "FAIL 9.000 ns random: x\ncase random done")
    with pytest.raises(LogicError, match="FAIL lines"):
        parse_testbench_log(text)


def test_testbench_log_with_case_missing_fails():
    with pytest.raises(LogicError, match="cases"):
        parse_testbench_log(log_of_testbench(cases=TESTBENCH_CASES[:-1]))
    text = log_of_testbench().replace("checks=812", "checks=0")
    with pytest.raises(LogicError, match="no checks"):
        parse_testbench_log(text)


def test_testbench_log_with_two_summaries_fails():
    text = log_of_testbench()
    with pytest.raises(LogicError, match="2 summary"):
        parse_testbench_log(text + text.splitlines()[-2] + "\n")


NETLIST = """module control(clk, rst_n, div4, lo_hold, pre_on, mux_div2, mux_div4);
  input clk;
  input rst_n;
  input div4;
  output lo_hold;
  output pre_on;
  output mux_div2;
  output mux_div4;
  wire _04_;
  wire _05_;
  wire mode;
  sg13g2_dfrbp_1 _65_ (
    .CLK(clk),
    .D(_08_),
    .Q(_04_),
    .Q_N(mux_div2),
    .RESET_B(reset_sync)
  );
  sg13g2_dfrbp_1 \\lo_hold$_DFFE_PN0P_  (.CLK(clknet_1_0__leaf_clk),
    .D(_09_),
    .Q(lo_hold),
    .RESET_B(reset_sync));
  sg13g2_dfrbp_1 _67_ (
    .CLK(clk),
    .D(_10_),
    .Q(mode),
    .RESET_B(reset_sync)
  );
  assign pre_on = mode;
  sg13g2_dfrbp_1 _68_ (
    .CLK(clk),
    .D(_11_),
    .Q(_05_),
    .RESET_B(reset_sync)
  );
  sg13g2_buf_1 _69_ (
    .A(_05_),
    .X(mux_div4)
  );
endmodule
"""


def test_outputs_from_flops_and_through_a_buffer():
    assert unregistered_outputs(NETLIST) == ["mux_div4"]
    direct = NETLIST.replace(".Q(_05_)", ".Q(mux_div4)").replace(".X(mux_div4)", ".X(_06_)")
    assert unregistered_outputs(direct) == []


def test_output_through_an_inverter_is_found():
    inverted = NETLIST.replace(".Q_N(mux_div2)", ".Q_N(_07_)").replace(
        "  assign pre_on", "  sg13g2_inv_1 _70_ (\n    .A(_04_),\n    .Y(mux_div2)\n  );\n  assign pre_on")
    assert unregistered_outputs(inverted) == ["mux_div2", "mux_div4"]


def test_netlist_without_port_or_cells_fails():
    with pytest.raises(LogicError, match="no output port pre_on"):
        unregistered_outputs(NETLIST.replace("  output pre_on;\n", ""))
    with pytest.raises(LogicError, match="no cell"):
        unregistered_outputs("module control(lo_hold);\n  output lo_hold;\nendmodule\n")
    with pytest.raises(LogicError, match="no module"):
        unregistered_outputs("Error: netlist not written\n")


CELL = """module sg13g2_dfrbp_1 (Q, Q_N, CLK, D, RESET_B);
	output Q, Q_N;
	input CLK, D, RESET_B;
	reg notifier;
	wire delayed_D, delayed_RESET_B, delayed_CLK;
	ihp_dff_r (int_fwire_IQ, notifier, delayed_CLK, delayed_D, int_fwire_r, xcr_0);
	specify
		(posedge CLK => (Q : D)) = (0.0,0.0);
		ifnone
			(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
	endspecify
endmodule
"""


def test_cell_models_lose_specify_and_delayed_names():
    text = strip_specify(CELL)
    assert "specify" not in text and "delayed_" not in text and "ifnone" not in text
    assert "ihp_dff_r (int_fwire_IQ, notifier, CLK, D, int_fwire_r, xcr_0);" in text
    assert "wire D, RESET_B, CLK;" in text
    with pytest.raises(LogicError, match="no specify"):
        strip_specify("module sg13g2_inv_1 (Y, A);\nendmodule\n")


def test_worst_slacks_keep_their_sign_and_side():
    text = "worst slack max 13.0056\nworst slack min 0.0926\nDesign area 1105 um^2 28% utilization.\n"
    assert parse_worst_slacks(text) == (13.0056, 0.0926)
    swapped = "worst slack min -0.0412\nworst slack max 6.5\n"
    assert parse_worst_slacks(swapped) == (6.5, -0.0412)


def test_worst_slacks_missing_or_unconstrained_fail():
    with pytest.raises(LogicError, match="'worst slack min'"):
        parse_worst_slacks("worst slack max 13.0056\n")
    with pytest.raises(LogicError, match="no constrained path"):
        parse_worst_slacks("worst slack max INF\nworst slack min INF\n")
    with pytest.raises(LogicError, match="unreadable"):
        parse_worst_slacks("worst slack max 1.2.3\nworst slack min 0.1\n")
    with pytest.raises(LogicError, match="2 'worst slack max'"):
        parse_worst_slacks("worst slack max 1\nworst slack max 2\nworst slack min 0.1\n")


def test_design_area():
    assert parse_design_area("worst slack max 1\nDesign area 1105 um^2 28% utilization.\n") == 1105.0
    with pytest.raises(LogicError, match="0 design area"):
        parse_design_area("worst slack max 1\n")


DRC_REPORT = """violation type: Short
	srcs: net:_12_ net:_31_
	bbox = ( 40.08, 51.03 ) - ( 40.29, 51.24 ) on Layer Metal2
violation type: Metal2.b
	srcs: net:clknet_0_clk
	bbox = ( 22.56, 30.45 ) - ( 22.77, 30.66 ) on Layer Metal2
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
"""


def test_route_violations_from_report_and_last_count():
    assert count_route_violations(DRC_REPORT, ROUTE_LOG) == 2
    clean = ROUTE_LOG.replace("= 2.", "= 0.")
    assert count_route_violations("", clean) == 0


def test_route_violations_disagreeing_or_missing_fail():
    with pytest.raises(LogicError, match="against 14"):
        count_route_violations(DRC_REPORT, ROUTE_LOG.replace("= 2.", "= 14."))
    with pytest.raises(LogicError, match="no violation count"):
        count_route_violations("", "[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(LogicError, match="no violation"):
        count_route_violations("garbled\n", ROUTE_LOG.replace("= 2.", "= 0."))
