"""The sequencer through the kit's stock OpenROAD flow, and its figures.

Runs OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2) on rtl/munsdm_seq.sv with
flow/config.mk on one thread, from synthesis to the final report, then times the final database
with OpenSTA (flow/final_sta.tcl) at the two corners that the flow's final step read. Prints:

    route_violations = N   detailed router's DRC markers left, plus nets that break antenna rules
    setup_slack_ns = X     worst slack of every max check (setup, recovery, bounded path), both corners
    hold_slack_ns = Y      worst slack of every min check (hold, removal), both corners
    derate_pct = Z         the smallest on-chip-variation derate found in effect on the final
                           database: the worst register paths with the flow's constraints against the
                           same paths with every derate removed (early and late, launch and capture)

The flow's own folders (WORK_HOME) go to $SIGNOFF_DIR/orfs, or build/flow/orfs when SIGNOFF_DIR is
unset; the run time goes to stderr and to run_time.txt beside them. A missing tool, report or
figure, an unparsed line or a failed step ends it with a non-zero status.

usage (from the project root): python3 flow/run.py
"""
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLATFORM = "ihp-sg13g2"
DESIGN = "munsdm_seq"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def route_violations(route_json, drc_report):
    """Violations left after detailed routing: the router's final DRC count (metrics of step
    5_2_route), which must agree with the markers in its DRC report, plus the antenna-violating
    nets that it reports."""
    try:
        metrics = json.load(open(route_json))
    except (OSError, ValueError) as e:
        raise FlowError(f"route metrics {route_json}: {e}")
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
    for k in keys:
        if not isinstance(metrics.get(k), int) or metrics[k] < 0:
            raise FlowError(f"route metrics {route_json}: no count '{k}'")
    drc, antenna = (metrics[k] for k in keys)
    try:
        text = open(drc_report).read()
    except OSError as e:
        raise FlowError(f"route DRC report: {e}")
    markers = sum(1 for line in text.splitlines() if line.startswith("violation type"))
    if markers != drc:
        raise FlowError(f"route DRC report has {markers} markers, the router counted {drc}")
    return drc + antenna


LIB_LINE = re.compile(r"^read_liberty -corner (\S+) (\S+)$")


def final_libraries(report_log):
    """(corner, Liberty file) pairs as the flow's final step read them (its log's read_liberty
    lines); both corners must be there."""
    try:
        lines = open(report_log).read().splitlines()
    except OSError as e:
        raise FlowError(f"final step log: {e}")
    pairs = []
    for line in lines:
        m = LIB_LINE.match(line.strip())
        if m:
            pairs.append((m.group(1), m.group(2)))
    if sorted({c for c, _ in pairs}) != sorted(CORNERS):
        raise FlowError(f"final step read Liberty for corners {sorted({c for c, _ in pairs})}, "
                        f"not {list(CORNERS)}")
    return pairs


STA_LINE = re.compile(r"^sta: ([a-z_]+) = (-?[0-9]+(?:\.[0-9]+)?)$")


def sta_values(text):
    """The 'sta: NAME = VALUE' lines of flow/final_sta.tcl; a garbled or repeated one fails, and
    so does a run that did not reach its last line."""
    values = {}
    for line in text.splitlines():
        if not line.startswith("sta:"):
            continue
        m = STA_LINE.match(line.strip())
        if not m:
            raise FlowError(f"unparsed timing line: {line!r}")
        if m.group(1) in values:
            raise FlowError(f"timing figure {m.group(1)} printed twice")
        values[m.group(1)] = float(m.group(2))
    if values.get("done") != 1:
        raise FlowError("the timing script did not finish")
    return values


def figures(values):
    """Worst slacks over the corners and the smallest derate found, from sta_values()."""
    def need(name):
        if name not in values:
            raise FlowError(f"timing figure {name} missing")
        return values[name]
    if need("unconstrained_lines") != 0:
        raise FlowError("check_setup found unconstrained endpoints or missing constraints")
    setup = min(need(f"setup_slack_ns_{c}") for c in CORNERS)
    hold = min(need(f"hold_slack_ns_{c}") for c in CORNERS)
    derates = [need(f"derate_{kind}_pct_{c}_{role}") for c in CORNERS
               for kind in ("early", "late") for role in ("data", "clock")]
    return setup, hold, min(derates)


SDC_DERATE = re.compile(r"^set_timing_derate\s+(-early|-late)\s+([0-9.]+)\s*$")


def sdc_derates(sdc):
    """Derate factors that the flow wrote into its final SDC, by kind (-early, -late)."""
    found = {}
    for line in open(sdc).read().splitlines():
        m = SDC_DERATE.match(line.strip())
        if m:
            found[m.group(1)[1:]] = float(m.group(2))
    return found


def run(cmd, log, env, cwd):
    with open(log, "w") as f:
        return subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env, cwd=cwd).returncode


def tail(path, n=30):
    try:
        return "\n".join(open(path, errors="replace").read().splitlines()[-n:])
    except OSError:
        return "(no log)"


def main():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    base = os.path.abspath(base)
    work = os.path.join(base, "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    env = dict(os.environ)
    env.update(MUNSDM_ROOT=ROOT, WORK_HOME=work, NUM_CORES="1")
    start = time.monotonic()
    rc = run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk",
              f"MUNSDM_ROOT={ROOT}", f"WORK_HOME={work}", "NUM_CORES=1", "finish"],
             os.path.join(base, "flow.log"), env, ROOT)
    flow_s = time.monotonic() - start
    if rc != 0:
        raise FlowError(f"the flow stopped (make exit {rc}); {base}/flow.log ends:\n"
                        + tail(os.path.join(base, "flow.log")))

    sub = os.path.join(PLATFORM, DESIGN, "base")
    results = os.path.join(work, "results", sub)
    logs = os.path.join(work, "logs", sub)
    reports = os.path.join(work, "reports", sub)
    for f in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not os.path.isfile(os.path.join(results, f)):
            raise FlowError(f"the flow left no {f}")

    violations = route_violations(os.path.join(logs, "5_2_route.json"),
                                  os.path.join(reports, "5_route_drc.rpt"))
    libs = final_libraries(os.path.join(logs, "6_report.log"))
    sta_env = dict(env, MUNSDM_RESULTS=results, MUNSDM_REPORTS=reports,
                   MUNSDM_LIBS=" ".join(f"{c} {lib}" for c, lib in libs))
    sta_log = os.path.join(base, "final_sta.log")
    rc = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
              os.path.join(ROOT, "flow", "final_sta.tcl")], sta_log, sta_env, base)
    if rc != 0:
        raise FlowError(f"final timing failed (openroad exit {rc}); {sta_log} ends:\n" + tail(sta_log))
    values = sta_values(open(sta_log).read())
    setup, hold, derate = figures(values)

    # the derate measured must be the one that the flow wrote into its constraints
    # (none written: none may be measured, and the figure is 0)
    written = sdc_derates(os.path.join(results, "6_final.sdc"))
    for c in CORNERS:
        for role in ("data", "clock"):
            for kind, factor in (("late", written.get("late", 1.0) - 1),
                                 ("early", 1 - written.get("early", 1.0))):
                got = values[f"derate_{kind}_pct_{c}_{role}"]
                if abs(got - 100 * factor) > 0.01:
                    raise FlowError(f"{kind} derate measured {got} % at {c} ({role}), "
                                    f"final SDC says {100 * factor:.4f} %")

    total_s = time.monotonic() - start
    with open(os.path.join(base, "run_time.txt"), "w") as f:
        f.write(f"flow {flow_s:.1f} s, with final timing {total_s:.1f} s, one thread\n")
    for c in CORNERS:
        print(f"flow: {c}: setup slack {values[f'setup_slack_ns_{c}']} ns, "
              f"hold slack {values[f'hold_slack_ns_{c}']} ns", file=sys.stderr)
    print(f"flow: run time {flow_s:.1f} s (flow), {total_s:.1f} s in all, one thread", file=sys.stderr)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"derate_pct = {derate:.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as e:
        print(f"flow: {e}", file=sys.stderr)
        sys.exit(1)
