"""Tests of the flow script's report reading (flow/run_flow.py) on typed report text."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import run_flow as rf  # noqa: E402

CASES = ROOT / "tests" / "cases"


def log(name):
    return (CASES / name).read_text()


def test_corner_a_setup_is_the_output_path_not_the_borrowing_latch():
    # output 0.206, latch borrow 4.880 - 3.724 = 1.156, recovery 0.243
    assert rf.corner_figures(log("sta_corner_a.log")) == pytest.approx((0.206, 0.267), abs=1e-9)


def test_corner_b_setup_is_the_recovery_and_hold_the_removal():
    assert rf.corner_figures(log("sta_corner_b.log")) == pytest.approx((0.420, 0.190), abs=1e-9)


def test_borrowing_latch_counts_its_unused_borrow():
    ends = rf.paths(log("sta_corner_a.log").split("==> setup")[1].split("<== setup")[0])
    latch = [e for e in ends if e[2] is not None]
    assert len(ends) == 3 and len(latch) == 1
    assert rf.setup_slack(latch) == pytest.approx(1.156, abs=1e-9)


def test_latch_past_its_borrow_limit_keeps_its_negative_slack():
    assert rf.setup_slack([("l", -0.05, 4.88, 4.88), ("o", 0.3, None, None)]) == -0.05


def test_worse_corner_is_taken_for_each_figure_in_both_orders():
    a, b = rf.corner_figures(log("sta_corner_a.log")), rf.corner_figures(log("sta_corner_b.log"))
    assert rf.worse_of({"slow": a, "fast": b}) == pytest.approx((0.206, 0.190))
    assert rf.worse_of({"slow": b, "fast": a}) == pytest.approx((0.206, 0.190))


def test_missing_section_fails():
    text = log("sta_corner_a.log").replace("==> hold\n", "")
    with pytest.raises(rf.FlowError, match="no hold section"):
        rf.corner_figures(text)


def test_path_without_slack_fails():
    text = log("sta_corner_a.log").replace("0.267   slack (MET)", "0.267   slack")
    with pytest.raises(rf.FlowError, match="unparsed path"):
        rf.corner_figures(text)


def test_report_that_misses_the_worst_path_fails():
    text = log("sta_corner_b.log").replace("worst_hold_slack_ns 0.1900", "worst_hold_slack_ns 0.0800")
    with pytest.raises(rf.FlowError, match="misses OpenSTA's worst hold"):
        rf.corner_figures(text)


def test_missing_worst_slack_fails():
    text = log("sta_corner_a.log").replace("worst_setup_slack_ns 0.0000\n", "")
    with pytest.raises(rf.FlowError, match="no worst_setup_slack_ns"):
        rf.corner_figures(text)


def test_check_setup_warning_fails():
    text = log("sta_corner_a.log").replace("<== check_setup", "Warning: There is 1 unclocked register/latch pin.\n<== check_setup")
    with pytest.raises(rf.FlowError, match="check_setup reports"):
        rf.corner_figures(text)


def test_empty_timing_report_fails():
    with pytest.raises(rf.FlowError, match="no path"):
        rf.paths("nothing here\n")


def test_route_violations_counted_from_the_drc_report(tmp_path):
    assert rf.route_violations(CASES / "route_drc_two.rpt", CASES / "route_log_two.log") == 2


def test_empty_drc_report_stands_only_beside_a_logged_zero(tmp_path):
    empty = tmp_path / "5_route_drc.rpt"
    empty.write_text("")
    assert rf.route_violations(empty, CASES / "route_log_clean.log") == 0
    with pytest.raises(rf.FlowError, match="holds 0 violations, the router logged 2"):
        rf.route_violations(empty, CASES / "route_log_two.log")


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(rf.FlowError, match="no DRC report"):
        rf.route_violations(tmp_path / "5_route_drc.rpt", CASES / "route_log_clean.log")


def test_garbled_drc_report_fails(tmp_path):
    garbled = tmp_path / "5_route_drc.rpt"
    garbled.write_text("bbox = ( 30.24, 40.32 ) - ( 30.45, 40.53 ) on Layer Metal2\n")
    with pytest.raises(rf.FlowError, match="holds no violation"):
        rf.route_violations(garbled, CASES / "route_log_clean.log")


def test_route_log_without_a_count_fails(tmp_path):
    cut = tmp_path / "5_2_route.log"
    cut.write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(rf.FlowError, match="no final violation count"):
        rf.route_violations(CASES / "route_drc_two.rpt", cut)


def test_cell_counts_and_latch_clears_of_the_small_netlist():
    text = (CASES / "ctrl_small.v").read_text()
    assert rf.cell_counts(text) == {"sg13g2_or2_1": 2, "sg13g2_buf_1": 1, "sg13g2_dllrq_1": 2, "sg13g2_buf_2": 1,
                                    "sg13g2_nand2_1": 1, "sg13g2_fill_2": 1, "sg13g2_fill_1": 1}
    rf.check_latch_clears(text, "small")


def test_latch_with_its_clear_tied_high_fails():
    text = (CASES / "ctrl_small.v").read_text().replace(
        "sg13g2_nand2_1 spare_gate (.A(RST_N),\n    .B(1'b1),\n    .Y(spare));",
        "sg13g2_tiehi tie (.L_HI(spare));").replace(".Q(DQ[0]),\n    .RESET_B(clear_n)", ".Q(DQ[0]),\n    .RESET_B(spare)")
    with pytest.raises(rf.FlowError, match="DQ\\[0\\]"):
        rf.check_latch_clears(text, "small")


def test_latch_without_a_clear_fails():
    text = (CASES / "ctrl_small.v").read_text().replace(
        "sg13g2_dllrq_1 \\DQ[1]$_DLATCH_NN0_  (.D(D[1]),\n    .GATE_N(gate_n),\n    .Q(\\DQ[1]$latch_out ),\n    .RESET_B(clear_n));",
        "sg13g2_dlhq_1 \\DQ[1]$_DLATCH_P_  (.D(D[1]),\n    .GATE(gate_n),\n    .Q(\\DQ[1]$latch_out ));")
    assert "sg13g2_dlhq_1" in text
    with pytest.raises(rf.FlowError, match="no clear on RESET_B"):
        rf.check_latch_clears(text, "small")
