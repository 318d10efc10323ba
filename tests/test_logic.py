# Control logic runner and flow report

import importlib.util
from pathlib import Path

import pytest

from kabrbl import logic

CASES = Path(__file__).parent / "cases"
FLOW_SCRIPT = Path(__file__).parent.parent / "flow" / "run.py"


def load_flow():
    spec = importlib.util.spec_from_file_location("flow_run", FLOW_SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def case(name):
    return (CASES / name).read_text()


def test_passed_bench():
    assert logic.parse_summary(case("logic_bench_passed.log"), "bench") == (93676, 0)


def test_failed_bench():
    assert logic.parse_summary(case("logic_bench_failed.log"), "bench") == (93676, 1596)


def test_reset_test():
    assert logic.parse_summary(case("logic_reset_passed.log"), "reset") == (17, 0)


def test_bench_cut_short_fails():
    with pytest.raises(logic.LogicError, match="ended early"):
        logic.parse_summary(case("logic_bench_cut_short.log"), "bench")


def test_garbled_summary_fails():
    with pytest.raises(logic.LogicError, match="unreadable"):
        logic.parse_summary(case("logic_bench_garbled.log"), "bench")


def test_other_testbench_summary_fails():
    with pytest.raises(logic.LogicError, match="ended early"):
        logic.parse_summary(case("logic_bench_passed.log"), "reset")


def test_two_summaries_fail():
    text = case("logic_bench_passed.log") + case("logic_bench_failed.log")
    with pytest.raises(logic.LogicError, match="one expected"):
        logic.parse_summary(text, "bench")


def test_bench_with_nothing_checked_fails():
    with pytest.raises(logic.LogicError, match="checked nothing"):
        logic.parse_summary("bench summary: checks 0, failures 0\n", "bench")


def test_missing_simulator_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    assert logic.main([str(tmp_path)]) == 1
    assert "iverilog is not on PATH" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="make netlists"):
        logic.simulate("bench", "netlist", tmp_path, root=tmp_path)


def test_flow_results():
    flow = load_flow()
    text = ("flow result: setup_slack 0.282\nflow result: hold_slack -0.05\n"
            "flow result: unrouted_nets 0\nflow result: antenna_violations 2\n")
    values = flow.read_results(text, "slow")
    assert values == {"setup_slack": 0.282, "hold_slack": -0.05, "unrouted_nets": 0,
                      "antenna_violations": 2}


def test_flow_missing_slack_fails():
    flow = load_flow()
    text = "flow result: setup_slack 0.282\nflow result: unrouted_nets 0\nflow result: antenna_violations 0\n"
    with pytest.raises(flow.FlowError, match="hold_slack"):
        flow.read_results(text, "fast")


def test_flow_unconstrained_slack_fails():
    flow = load_flow()
    text = ("flow result: setup_slack 1e+30\nflow result: hold_slack 0.4\n"
            "flow result: unrouted_nets 0\nflow result: antenna_violations 0\n")
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.read_results(text, "slow")


def test_flow_garbled_slack_fails():
    flow = load_flow()
    text = ("flow result: setup_slack 0.2.8\nflow result: hold_slack 0.4\n"
            "flow result: unrouted_nets 0\nflow result: antenna_violations 0\n")
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.read_results(text, "slow")


def test_route_violations_take_the_larger_count():
    flow = load_flow()
    report = "violation type: Short\n  srcs: net1 net2\nviolation type: Cut spacing\n  srcs: net3\n"
    log = "[INFO DRT-0199]   Number of violations = 44.\n[INFO DRT-0199]   Number of violations = 1.\n"
    assert flow.count_violations(report, log) == 2
    assert flow.count_violations("", log) == 1


def test_route_log_without_count_fails():
    flow = load_flow()
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.count_violations("", "[INFO DRT-0195] Start detailed routing.\n")
