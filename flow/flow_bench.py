#!/usr/bin/env python3
"""The flow bench (make flow; signoff bench `flow`): ctrl (rtl/) through OpenROAD-flow-scripts
($FLOW_HOME, platform asap7) with flow/config.mk and flow/ctrl.sdc, from scratch, to the routed
and filled design and its final report at the slow and fast Liberty corners.

    python3 flow/flow_bench.py                  under signoff: runs in $SIGNOFF_DIR
    python3 flow/flow_bench.py --dir DIR        by hand: runs in DIR (emptied first)
    python3 flow/flow_bench.py --dir DIR --png docs/ctrl_routed.png

The flow's whole work folder (WORK_HOME) is DIR/orfs: nothing is written into $FLOW_HOME or
the project's tree. The bench checks that every step of the flow finished (make's exit, each
step's log closed by its time line, no [ERROR in any log, the final files there) and prints,
each parsed from the flow's own final reports of the routed design:

    setup_slack_ns, hold_slack_ns   worst of the two corners (the flow reports ps on asap7)
    drc_violations                  detailed route's DRC count of the final routed design
    electrical_violations           max slew + max capacitance + max fanout violators, summed
                                    over the two corners

and informative figures: each corner's slacks, the cell count, area and utilisation, the
flow's wall and CPU time. Lines starting with '#' are not figures. A failed step, a missing
report or a line it cannot parse exits non-zero with no figure: never a zero by default.
It writes ctrl_routed.png (the routed layout, from the final GDS, with $PYTHON_EXE's klayout
module) into the run folder, and with --png FILE also to FILE.
"""
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CONFIG = os.path.join(HERE, "config.mk")
PNG_SCRIPT = os.path.join(HERE, "layout_png.py")
PLATFORM, DESIGN, VARIANT = "asap7", "ctrl", "base"
CORNERS = ("slow", "fast")
# The flow's steps, each of which leaves logs/.../STEP.log closed by its time line.
STEPS = ("1_1_yosys_canonicalize", "1_2_yosys", "1_synth", "2_1_floorplan",
         "2_2_floorplan_macro", "2_3_floorplan_tapcell", "2_4_floorplan_pdn",
         "3_1_place_gp_skip_io", "3_2_place_iop", "3_3_place_gp", "3_4_place_resized",
         "3_5_place_dp", "4_1_cts", "5_1_grt", "5_2_route", "5_3_fillcell", "6_1_fill",
         "6_1_merge", "6_report")
TIMEOUT_S = 15 * 60
TIME_LINE = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                       r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?)", re.M)


class FlowError(Exception):
    pass


def need(path):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise FlowError("missing or empty: %s" % path)
    return path


def read(path):
    with open(need(path), errors="replace") as f:
        return f.read()


def one(pattern, text, what):
    """The last match of pattern in text, as a float; an error if there is none."""
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError("cannot parse %s" % what)
    return float(found[-1])


def run_flow(work, log_path, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME is not set to OpenROAD-flow-scripts' flow folder")
    cmd = ["make", "-C", flow_home, "DESIGN_CONFIG=" + CONFIG, "WORK_HOME=" + work,
           "NUM_CORES=%d" % cores, "finish"]
    print("# flow: " + " ".join(cmd))
    t0 = time.time()
    with open(log_path, "w") as log:
        try:
            rc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT,
                                timeout=TIMEOUT_S).returncode
        except subprocess.TimeoutExpired:
            raise FlowError("the flow did not finish within %d s" % TIMEOUT_S)
    wall = time.time() - t0
    if rc != 0:
        with open(log_path, errors="replace") as f:
            tail = f.read().splitlines()[-15:]
        for line in tail:
            print("# | " + line)
        raise FlowError("make %s exited with %d (log %s)" % ("finish", rc, log_path))
    return wall


def check_steps(logs):
    """Each step's log is there and closed by its time line, and no log holds an error.
    Returns the flow's CPU seconds (user + sys) summed over the steps."""
    cpu = 0.0
    for step in STEPS:
        text = read(os.path.join(logs, step + ".log"))
        if re.search(r"^\[ERROR", text, re.M):
            raise FlowError("step %s logged an error" % step)
        m = TIME_LINE.findall(text)
        if not m:
            raise FlowError("step %s has no closing time line" % step)
        cpu += sum(float(u) + float(s) for *_, u, s in m)
    return cpu


def corner_figures(rpt):
    """Each corner's worst setup and hold slack (ps) and its electrical violators, from
    6_corners.rpt (flow/corners.tcl, in the final report's session)."""
    text = read(rpt)
    figs = {}
    for c in CORNERS:
        m = re.search(r"^corner %s setup_ws_ps (\S+) hold_ws_ps (\S+)$" % c, text, re.M)
        if not m:
            raise FlowError("cannot parse corner %s's slacks in %s" % (c, rpt))
        setup, hold = float(m.group(1)), float(m.group(2))
        if abs(setup) > 1e29 or abs(hold) > 1e29:
            raise FlowError("corner %s has no timed path (slack %s / %s)" % (c, setup, hold))
        m = re.search(r"^== electrical corner %s$(.*?)^== end corner %s$" % (c, c), text,
                      re.M | re.S)
        if not m:
            raise FlowError("cannot find corner %s's electrical section in %s" % (c, rpt))
        counts = {"slew": 0, "capacitance": 0, "fanout": 0}
        kind = None
        for line in m.group(1).splitlines():
            h = re.match(r"^max (slew|capacitance|fanout)\s*$", line)
            if h:
                kind = h.group(1)
            elif line.rstrip().endswith("(VIOLATED)"):
                if kind is None:
                    raise FlowError("a violator outside a section in %s" % rpt)
                counts[kind] += 1
        figs[c] = {"setup_ps": setup, "hold_ps": hold, **counts}
    return figs


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--png", help="also copy the layout plot here")
    ap.add_argument("--cores", type=int, default=int(os.environ.get("INSKEW_FLOW_CORES", "2")),
                    help="NUM_CORES for the flow, 1 or 2 (default 2)")
    args = ap.parse_args()
    run_dir = args.dir or os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("# flow bench: no run folder (--dir or SIGNOFF_DIR)")
        sys.exit(2)
    if args.cores not in (1, 2):
        print("# flow bench: --cores must be 1 or 2")
        sys.exit(2)
    run_dir = os.path.abspath(run_dir)
    work = os.path.join(run_dir, "orfs")
    if os.path.exists(work):
        shutil.rmtree(work)          # from scratch: no step of an earlier run is reused
    os.makedirs(work)
    sub = os.path.join(PLATFORM, DESIGN, VARIANT)
    logs = os.path.join(work, "logs", sub)
    reports = os.path.join(work, "reports", sub)
    results = os.path.join(work, "results", sub)
    png = os.path.join(run_dir, "ctrl_routed.png")
    if os.path.exists(png):
        os.remove(png)

    try:
        wall = run_flow(work, os.path.join(run_dir, "flow.log"), args.cores)
        cpu = check_steps(logs)
        for f in ("6_final.odb", "6_final.gds", "6_final.def", "6_final.spef", "6_final.v"):
            need(os.path.join(results, f))

        # the flow's own worst of all corners, and each corner from its final session
        finish = read(os.path.join(reports, "6_finish.rpt"))
        setup_all = one(r"^worst slack max (\S+)$", finish, "6_finish.rpt's worst slack max")
        counts_all = {k: one(r"^max %s violation count (\d+)$" % k, finish,
                             "6_finish.rpt's max %s violation count" % k)
                      for k in ("slew", "cap", "fanout")}
        with open(need(os.path.join(logs, "6_report.json"))) as f:
            metrics = json.load(f)
        try:
            hold_all = float(metrics["finish__timing__hold__ws"])
            cells = int(metrics["finish__design__instance__count__stdcell"])
            area = float(metrics["finish__design__instance__area__stdcell"])
            core = float(metrics["finish__design__core__area"])
            flops = int(metrics["finish__design__instance__count__class:sequential_cell"])
        except (KeyError, TypeError, ValueError) as e:
            raise FlowError("cannot parse 6_report.json: %s" % e)
        per = corner_figures(os.path.join(reports, "6_corners.rpt"))

        # detailed route's DRC count: its last iteration in the log, and its report file
        route_log = read(os.path.join(logs, "5_2_route.log"))
        drc_log = one(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log,
                      "5_2_route.log's number of violations")
        drc_rpt_path = os.path.join(reports, "5_route_drc.rpt")
        if not os.path.isfile(drc_rpt_path):
            raise FlowError("missing: %s" % drc_rpt_path)
        with open(drc_rpt_path, errors="replace") as f:
            drc_rpt = len(re.findall(r"^\s*violation type:", f.read(), re.M))
        if drc_rpt != int(drc_log):
            raise FlowError("detailed route's log counts %d violations, its report %d"
                            % (drc_log, drc_rpt))

        setup = min(per[c]["setup_ps"] for c in CORNERS)
        hold = min(per[c]["hold_ps"] for c in CORNERS)
        # the corners' figures must agree with the flow's worst of all corners
        if abs(setup - setup_all) > 0.01 or abs(hold - hold_all) > 0.01:
            raise FlowError("corner figures (%.3f / %.3f ps) disagree with the flow's "
                            "(%.3f / %.3f ps)" % (setup, hold, setup_all, hold_all))
        elec = sum(per[c][k] for c in CORNERS for k in ("slew", "capacitance", "fanout"))
        if (elec > 0) != (sum(counts_all.values()) > 0):
            raise FlowError("corner violators (%d) disagree with the flow's counts (%s)"
                            % (elec, counts_all))

        # the layout plot, from the final GDS
        py = os.environ.get("PYTHON_EXE") or "python3"
        r = subprocess.run([py, PNG_SCRIPT, os.path.join(results, "6_final.gds"), png],
                           capture_output=True, text=True)
        if r.returncode != 0 or not os.path.isfile(png):
            raise FlowError("layout plot failed: %s" % (r.stderr.strip()[-300:]))
    except FlowError as e:
        print("# flow bench: FAILED: %s" % e)
        sys.exit(1)

    if args.png:
        os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
        shutil.copyfile(png, args.png)

    for c in CORNERS:
        p = per[c]
        print("# corner %s: setup %.2f ps, hold %.2f ps; violators: slew %d, capacitance %d, "
              "fanout %d" % (c, p["setup_ps"], p["hold_ps"], p["slew"], p["capacitance"],
                             p["fanout"]))
    print("# the flow's worst of all corners (6_finish.rpt, 6_report.json): setup %.2f ps, "
          "hold %.2f ps; violation counts slew %d, cap %d, fanout %d"
          % (setup_all, hold_all, counts_all["slew"], counts_all["cap"], counts_all["fanout"]))
    print("setup_slack_ns = %.4f" % (setup / 1000.0))
    print("hold_slack_ns = %.4f" % (hold / 1000.0))
    print("drc_violations = %d" % int(drc_log))
    print("electrical_violations = %d" % elec)
    for c in CORNERS:
        print("setup_slack_%s_ns = %.4f" % (c, per[c]["setup_ps"] / 1000.0))
        print("hold_slack_%s_ns = %.4f" % (c, per[c]["hold_ps"] / 1000.0))
    print("cell_count = %d" % cells)
    print("flop_count = %d" % flops)
    print("cell_area_um2 = %.2f" % area)
    print("core_area_um2 = %.2f" % core)
    print("utilisation_pct = %.1f" % (100.0 * area / core))
    print("flow_wall_s = %.0f" % wall)
    print("flow_cpu_s = %.0f" % cpu)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("# cell_count counts every standard cell but the fill (taps and ties included); "
          "flow_cpu_s sums the steps' own CPU lines; all child processes: %.0f s CPU"
          % (ru.ru_utime + ru.ru_stime))
    print("# layout plot: %s%s" % (png, (", " + args.png) if args.png else ""))


if __name__ == "__main__":
    main()
