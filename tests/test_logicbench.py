# ------------------------------------------------------------------------------
# test_logicbench.py  Counts read from the logic benches and the flow
# ------------------------------------------------------------------------------
import pytest

from estro import flowbench, logicbench

FINISHED = "bench.sv:12: $finish called at 1000 (1ps)\n"


# ------------------------------------------------------------------------------
# Logic bench counts
# ------------------------------------------------------------------------------
def test_count_read():
    assert logicbench.read_count("logic bench: 40 checks\nfailures = 3\n" + FINISHED, "failures") == 3


def test_count_names_kept_apart():
    text = "x_outputs = 7\nwrong_outputs = 2\n" + FINISHED
    assert logicbench.read_count(text, "x_outputs") == 7
    assert logicbench.read_count(text, "wrong_outputs") == 2


@pytest.mark.parametrize("text", [
    "logic bench: 40 checks\n" + FINISHED,
    "failures = 0\n",
    "failures = 0\nfailures = 0\n" + FINISHED,
    "failures = x\n" + FINISHED,
    "failures = -1\n" + FINISHED,
    "failures = 2.5\n" + FINISHED,
    "",
])
def test_count_missing_or_garbled_fails(text):
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.read_count(text, "failures")


# ------------------------------------------------------------------------------
# Flow reports
# ------------------------------------------------------------------------------
def sta_text(setup, hold):
    return "".join(f"corner_setup_ns {corner} {value}\n" for corner, value in setup.items()) + \
           "".join(f"corner_hold_ns {corner} {value}\n" for corner, value in hold.items())


def test_worst_slack_known():
    assert flowbench.worst_slacks(sta_text({"slow": 24000.5, "fast": 24400.0},
                                           {"slow": 0.75, "fast": 0.21})) == (24000.5, 0.21)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_either_order(order):
    first, second = order
    setup, hold = flowbench.worst_slacks(sta_text({first: -0.2, second: 3.0}, {first: 0.4, second: -0.1}))
    assert setup == -0.2
    assert hold == -0.1


@pytest.mark.parametrize("text", [
    sta_text({"slow": 1.0}, {"slow": 1.0, "fast": 1.0}),
    sta_text({"slow": 1.0, "fast": 1.0}, {"fast": 1.0}),
    sta_text({"slow": 1.0, "fast": "nan?"}, {"slow": 1.0, "fast": 1.0}),
    sta_text({"slow": 1.0, "fast": 1.0}, {"slow": "nan", "fast": 1.0}),
    sta_text({"slow": "INF", "fast": 1.0}, {"slow": 1.0, "fast": 1.0}),
    "",
])
def test_worst_slack_missing_or_garbled_fails(text):
    with pytest.raises(flowbench.FlowError):
        flowbench.worst_slacks(text)


def test_antenna_count():
    assert flowbench.antenna_count("[INFO ANT-0002] Found 2 net violations.\nantenna_nets 2\n") == 2
    with pytest.raises(flowbench.FlowError):
        flowbench.antenna_count("[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(flowbench.FlowError):
        flowbench.antenna_count("antenna_nets \n")


def test_drc_count(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert flowbench.drc_count(report) == 0
    report.write_text("violation type: Short\n  srcs: net1 net2\nviolation type: Metal Spacing\n  srcs: net3\n")
    assert flowbench.drc_count(report) == 2
    with pytest.raises(flowbench.FlowError):
        flowbench.drc_count(tmp_path / "missing.rpt")


# ------------------------------------------------------------------------------
# Tools that fail
# ------------------------------------------------------------------------------
def test_missing_tool_fails(tmp_path):
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.run_tool(["estro-no-such-simulator"], tmp_path, "missing.log")
    with pytest.raises(flowbench.FlowError):
        flowbench.run_logged(["estro-no-such-flow"], tmp_path, "missing.log")


def test_failing_tool_fails(tmp_path):
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.run_tool(["false"], tmp_path, "false.log")
    with pytest.raises(flowbench.FlowError):
        flowbench.run_logged(["false"], tmp_path, "false.log")


def test_missing_flow_results_fail(tmp_path):
    with pytest.raises(flowbench.FlowError):
        flowbench.run_sta(tmp_path, tmp_path / "results")
