import pytest

from paildo import flow_report

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 50.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""


def timing(setup, hold, slew=0, antenna=0):
    return (f"setup_slack_ns = {setup}\nhold_slack_ns = {hold}\nmax_slew_violations = {slew}\n"
            f"max_capacitance_violations = 0\nmax_fanout_violations = 0\nantenna_violations = {antenna}\n")


def final_folder(tmp_path, slow, fast, last=0, gates=flow_report.GATES):
    netlist = "".join(f"  {flow_report.GATE_CELL} gate_{index} (.CLK(a), .GATE(b), .GCLK(c));\n"
                      for index in range(gates))
    for name in ("ldo_controller.v", "ldo_controller.synth.v"):
        (tmp_path / name).write_text(f"module ldo_controller ();\n{netlist}endmodule\n")
    (tmp_path / "timing_slow.rpt").write_text(slow)
    (tmp_path / "timing_fast.rpt").write_text(fast)
    (tmp_path / "route.log").write_text(ROUTE_LOG.format(last=last))
    return tmp_path


@pytest.mark.parametrize("slow, fast", [((3.5, 0.4), (9.0, 0.15)), ((9.0, 0.15), (3.5, 0.4))])
def test_worse_corner_in_both_orders(tmp_path, slow, fast):
    figures = flow_report.figures(final_folder(tmp_path, timing(*slow), timing(*fast)))
    assert figures["setup_slack_ns"] == 3.5
    assert figures["hold_slack_ns"] == 0.15


def test_negative_slack_kept(tmp_path):
    figures = flow_report.figures(final_folder(tmp_path, timing(-0.25, 0.3), timing(1.0, 0.2)))
    assert figures["setup_slack_ns"] == -0.25


def test_violations_add_up(tmp_path):
    # the router's last count, not its first, plus every corner's electrical and antenna counts
    folder = final_folder(tmp_path, timing(1, 1, slew=1), timing(1, 1, antenna=2), last=3)
    assert flow_report.figures(folder)["violations"] == 6


def test_missing_figure_fails(tmp_path):
    slow = timing(1, 1).replace("hold_slack_ns = 1\n", "")
    with pytest.raises(flow_report.FlowError, match="missing hold_slack_ns"):
        flow_report.figures(final_folder(tmp_path, slow, timing(1, 1)))


def test_garbled_line_fails(tmp_path):
    with pytest.raises(flow_report.FlowError, match="unparsed line"):
        flow_report.figures(final_folder(tmp_path, timing(1, 1) + "setup_slack_ns = INF\n", timing(1, 1)))


def test_missing_report_fails(tmp_path):
    folder = final_folder(tmp_path, timing(1, 1), timing(1, 1))
    (folder / "timing_fast.rpt").unlink()
    with pytest.raises(flow_report.FlowError, match="no report"):
        flow_report.figures(folder)


def test_unfinished_routing_fails(tmp_path):
    folder = final_folder(tmp_path, timing(1, 1), timing(1, 1))
    (folder / "route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow_report.FlowError, match="no completed detailed routing"):
        flow_report.figures(folder)


def test_lost_clock_gates_fail(tmp_path):
    with pytest.raises(flow_report.FlowError, match="holds 19"):
        flow_report.figures(final_folder(tmp_path, timing(1, 1), timing(1, 1), gates=19))
