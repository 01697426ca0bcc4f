"""Tests of the flow script's readers (flow/run.py) on small made-up reports: the router's
violations, the final step's corners, the timing lines, the worst over corners and the derate."""
import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import run  # noqa: E402

MARKER = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"


def route_files(tmp_path, drc, antenna, markers):
    j = tmp_path / "5_2_route.json"
    j.write_text(json.dumps({"detailedroute__route__drc_errors": drc,
                             "detailedroute__antenna__violating__nets": antenna}))
    r = tmp_path / "5_route_drc.rpt"
    r.write_text(MARKER * markers)
    return str(j), str(r)


def test_route_violations_counts(tmp_path):
    assert run.route_violations(*route_files(tmp_path, 0, 0, 0)) == 0
    assert run.route_violations(*route_files(tmp_path, 2, 1, 2)) == 3


def test_route_violations_fail(tmp_path):
    with pytest.raises(run.FlowError):            # report and count disagree
        run.route_violations(*route_files(tmp_path, 0, 0, 1))
    j, r = route_files(tmp_path, 0, 0, 0)
    os.remove(r)
    with pytest.raises(run.FlowError):            # no report
        run.route_violations(j, r)
    j, r = route_files(tmp_path, 0, 0, 0)
    open(j, "w").write('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(run.FlowError):            # no antenna count
        run.route_violations(j, r)
    open(j, "w").write("{not json")
    with pytest.raises(run.FlowError):
        run.route_violations(j, r)


def test_final_libraries(tmp_path):
    log = tmp_path / "6_report.log"
    log.write_text("read_liberty -corner slow /k/slow.lib\nread_liberty -corner fast /k/fast.lib\n"
                   "read_db x.odb\n")
    assert run.final_libraries(str(log)) == [("slow", "/k/slow.lib"), ("fast", "/k/fast.lib")]
    log.write_text("read_liberty /k/typ.lib\n")
    with pytest.raises(run.FlowError):            # one corner only
        run.final_libraries(str(log))


def sta_text(setup, hold, derate=5.0, unconstrained=0):
    lines = [f"sta: unconstrained_lines = {unconstrained}"]
    for c in ("slow", "fast"):
        lines += [f"sta: setup_slack_ns_{c} = {setup[c]}", f"sta: hold_slack_ns_{c} = {hold[c]}"]
        for kind in ("early", "late"):
            for role in ("data", "clock"):
                lines.append(f"sta: derate_{kind}_pct_{c}_{role} = {derate}")
    return "\n".join(["noise", *lines, "sta: done = 1"])


def test_worst_over_corners_in_both_orders():
    a = run.figures(run.sta_values(sta_text({"slow": 1.5, "fast": 3.0}, {"slow": 0.4, "fast": 0.1})))
    b = run.figures(run.sta_values(sta_text({"slow": 3.0, "fast": 1.5}, {"slow": 0.1, "fast": 0.4})))
    assert a == b == (1.5, 0.1, 5.0)
    neg = run.figures(run.sta_values(sta_text({"slow": -0.25, "fast": 2.0}, {"slow": 0.1, "fast": -0.02})))
    assert neg[:2] == (-0.25, -0.02)


def test_smallest_derate():
    text = sta_text({"slow": 1, "fast": 1}, {"slow": 1, "fast": 1}).replace(
        "derate_late_pct_fast_clock = 5.0", "derate_late_pct_fast_clock = 2.5")
    assert run.figures(run.sta_values(text))[2] == 2.5


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("sta: done = 1", ""),                               # unfinished
    lambda t: t.replace("sta: hold_slack_ns_fast = 0.1\n", ""),             # missing
    lambda t: t.replace("hold_slack_ns_fast = 0.1", "hold_slack_ns_fast = INF"),  # garbled
    lambda t: t + "\nsta: setup_slack_ns_slow = 1.0",                       # twice
    lambda t: t.replace("unconstrained_lines = 0", "unconstrained_lines = 3"),
])
def test_timing_lines_fail(edit):
    text = edit(sta_text({"slow": 1.0, "fast": 2.0}, {"slow": 0.4, "fast": 0.1}))
    with pytest.raises(run.FlowError):
        run.figures(run.sta_values(text))


def test_sdc_derates(tmp_path):
    sdc = tmp_path / "6_final.sdc"
    sdc.write_text("create_clock -name clk -period 390.6250 [get_ports {clk}]\n"
                   "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    assert run.sdc_derates(str(sdc)) == {"early": 0.95, "late": 1.05}
