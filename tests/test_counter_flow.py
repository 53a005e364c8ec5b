"""Report parsing of the counter flow script"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "counter_flow"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def read(name):
    return (CASES / name).read_text()


def test_slacks_of_one_corner():
    assert run_flow.worst_slacks(read("timing_slow.txt")) == (12.871, 0.264)


def test_worst_over_corners_in_both_orders():
    slow = run_flow.worst_slacks(read("timing_slow.txt"))
    fast = run_flow.worst_slacks(read("timing_fast.txt"))
    assert run_flow.worst_over_corners({"slow": slow, "fast": fast}) == (12.871, 0.093)
    assert run_flow.worst_over_corners({"fast": fast, "slow": slow}) == (12.871, 0.093)


def test_design_size():
    assert run_flow.design_size(read("timing_slow.txt")) == (316, 5824.83)


def test_route_violations():
    metrics = run_flow.read_metrics(CASES / "route_metrics.json")
    assert run_flow.route_violations(metrics) == 4


@pytest.mark.parametrize("text", [
    read("timing_garbled.txt"),
    "",
    "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n",
])
def test_garbled_timing_fails(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slacks(text)


def test_missing_metric_fails():
    metrics = run_flow.read_metrics(CASES / "route_metrics_partial.json")
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(metrics)


def test_missing_metrics_file_fails(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_metrics(tmp_path / "5_2_route.json")


def test_no_corner_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_over_corners({})
