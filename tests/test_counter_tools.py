import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import counter_bench  # noqa: E402
import counter_flow  # noqa: E402
import cosim  # noqa: E402

BENCH_PASS = """case window_ws0_1ua: pass, 3 words, 232 pulses in the last window
case over_range_10ua_ws3: 104167 pulses in the over-range window read 65535, overflow 1
case over_range_10ua_ws3: pass, 2 words, 14884 pulses in the last window
counter_tb: 25 words checked, 0 failures
benches/counter_tb.sv:275: $finish called at 76331839165 (1ps)
"""

BENCH_FAIL = """  FAIL at 1234 ns: window of 1024 cycles ending at edge 1030: count 231 overflow 0, bench counted 232 pulses
case window_ws0_1ua: FAIL, 3 words, 232 pulses in the last window
case dark_ambient_wins: pass, 2 words, 0 pulses in the last window
counter_tb: 25 words checked, 2 failures
FATAL: benches/counter_tb.sv:274: counter_tb: 2 failures
"""

RESET_PASS = "counter_reset_tb: 3000 cycles from reset, 0 with an unknown output\n"
RESET_FAIL = ("counter_reset_tb: 3000 cycles from reset, 1031 with an unknown output\n"
              "FATAL: benches/counter_reset_tb.sv:54: counter_reset_tb: unknown outputs after reset\n")


# SELF-CHECKING BENCH

def test_bench_pass():
    assert counter_bench.bench_figures(BENCH_PASS, 0) == {"failures": 0, "words": 25}


def test_bench_failures_counted():
    assert counter_bench.bench_figures(BENCH_FAIL, 1)["failures"] == 2


def test_bench_cut_short_fails():
    cut = BENCH_PASS.split("counter_tb:")[0]
    with pytest.raises(ValueError):
        counter_bench.bench_figures(cut, 0)


def test_bench_garbled_fails():
    with pytest.raises(ValueError):
        counter_bench.bench_figures("counter_tb: 25 words checked, x failures\n", 0)


def test_bench_no_failure_but_nonzero_exit_fails():
    with pytest.raises(ValueError):
        counter_bench.bench_figures(BENCH_PASS, 1)


def test_bench_failed_case_with_no_failure_fails():
    with pytest.raises(ValueError):
        counter_bench.bench_figures(BENCH_PASS.replace("window_ws0_1ua: pass", "window_ws0_1ua: FAIL"), 0)


def test_bench_failures_with_exit_zero_fails():
    with pytest.raises(ValueError):
        counter_bench.bench_figures(BENCH_FAIL, 0)


# RESET RUN

def test_reset_pass():
    assert counter_bench.reset_figures(RESET_PASS, 0) == {"unknown_outputs": 0, "reset_cycles": 3000}


def test_reset_unknown_counted():
    assert counter_bench.reset_figures(RESET_FAIL, 1)["unknown_outputs"] == 1031


def test_reset_garbled_fails():
    with pytest.raises(ValueError):
        counter_bench.reset_figures("counter_reset_tb: 3000 cycles from reset\n", 0)


def test_reset_status_disagrees_fails():
    with pytest.raises(ValueError):
        counter_bench.reset_figures(RESET_FAIL, 0)
    with pytest.raises(ValueError):
        counter_bench.reset_figures(RESET_PASS, 1)


# FLOW REPORTS

def write_reports(folder, route=None, report=None):
    route = {"detailedroute__route__drc_errors": 0} if route is None else route
    report = {"finish__timing__setup__ws": 18.5554, "finish__timing__hold__ws": 0.113063} if report is None else report
    for name, metrics in (("5_2_route.json", route), ("6_report.json", report)):
        if metrics is not False:
            with open(os.path.join(folder, name), "w") as handle:
                json.dump(metrics, handle)


def test_flow_figures(tmp_path):
    write_reports(tmp_path)
    assert counter_flow.figures(str(tmp_path)) == {
        "route_violations": 0, "setup_slack_ns": 18.5554, "hold_slack_ns": 0.113063}


def test_flow_negative_slack_and_violations_kept(tmp_path):
    write_reports(tmp_path, {"detailedroute__route__drc_errors": 3},
                  {"finish__timing__setup__ws": -0.25, "finish__timing__hold__ws": -0.01})
    assert counter_flow.figures(str(tmp_path)) == {
        "route_violations": 3, "setup_slack_ns": -0.25, "hold_slack_ns": -0.01}


def test_flow_missing_report_fails(tmp_path):
    write_reports(tmp_path, route=False)
    with pytest.raises(OSError):
        counter_flow.figures(str(tmp_path))


def test_flow_missing_figure_fails(tmp_path):
    write_reports(tmp_path, report={"finish__timing__setup__ws": 1.0})
    with pytest.raises(ValueError):
        counter_flow.figures(str(tmp_path))


def test_flow_figure_not_a_number_fails(tmp_path):
    write_reports(tmp_path, report={"finish__timing__setup__ws": "N/A", "finish__timing__hold__ws": 0.1})
    with pytest.raises(ValueError):
        counter_flow.figures(str(tmp_path))


def test_flow_garbled_report_fails(tmp_path):
    write_reports(tmp_path)
    with open(os.path.join(tmp_path, "6_report.json"), "w") as handle:
        handle.write('{"finish__timing__setup__ws": 18.5')
    with pytest.raises(ValueError):
        counter_flow.figures(str(tmp_path))


# CLK REPLAY

def square(edges, high=1.2, step=50e-12, end=None):
    """A clk record with its mid-level crossings at the given alternating edge times, from low."""
    t, v, level = [0.0], [0.0], 0.0
    for x in edges:
        t += [x - step / 2, x + step / 2]
        v += [level, high - level]
        level = high - level
    t.append(end or edges[-1] + 100e-9)
    v.append(level)
    return t, v


def test_clk_edges_keep_each_crossing():
    edges = [5.2e-9, 124.4e-9, 243.6e-9, 362.8e-9]
    start, found = cosim.clk_edges(*square(edges), 1.2)
    assert start == 0
    assert [x for x, _ in found] == pytest.approx(edges, abs=1e-15)
    assert [to for _, to in found] == [1, 0, 1, 0]


def test_clk_edges_start_high():
    t, v = square([5e-9, 120e-9, 240e-9, 360e-9])
    start, found = cosim.clk_edges(t, [1.2 - x for x in v], 1.2)
    assert start == 1
    assert [to for _, to in found] == [0, 1, 0, 1]


def test_clk_edges_too_few_fail():
    with pytest.raises(ValueError):
        cosim.clk_edges(*square([5e-9, 120e-9]), 1.2)


def test_clk_edges_too_close_fail():
    with pytest.raises(ValueError):
        cosim.clk_edges(*square([5e-9, 6.5e-9, 120e-9, 240e-9]), 1.2)
    with pytest.raises(ValueError):
        cosim.clk_edges(*square([0.8e-9, 120e-9, 240e-9, 360e-9]), 1.2)


def test_clk_edges_garbled_record_fails():
    t, v = square([5e-9, 120e-9, 240e-9, 360e-9])
    with pytest.raises(ValueError):
        cosim.clk_edges(t[:3] + [float("nan")] + t[4:], v, 1.2)


def test_clk_source_written_late_by_the_bridge_delay(tmp_path):
    path = tmp_path / "clk_source.txt"
    cosim.write_source(str(path), 0, [(5e-9, 1), (124e-9, 0)])
    assert path.read_text() == "0.000000000e+00 0s\n6.000000000e-09 1s\n1.250000000e-07 0s\n"
