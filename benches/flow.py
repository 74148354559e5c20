#!/usr/bin/env python3
"""flow bench: dunsar_digital through OpenROAD-flow-scripts on sky130hd, then its final timing and DRC.

Runs ORFS (flow/config.mk) with WORK_HOME inside the run folder ($SIGNOFF_DIR, else build/flow),
so nothing is written into the source tree; then, in one OpenROAD session per corner (the slow and the
fast Liberty each loaded alone), times the routed design with OpenRCX's parasitics (6_final.spef) and
the committed SDC; then counts DRC markers: the detailed router's report (5_route_drc.rpt) plus a
KLayout DRC of 6_final.gds with the platform's deck (ORFS `make drc`, 6_drc.lyrdb).

Prints setup_slack_ns, hold_slack_ns (worst of the two corners), drc_errors, cells; exits non-zero
when a step fails or a report can't be read. No corners bear on it: it times its own two.
"""
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBS = os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/lib")
CORNER_LIBS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
JOBS = "2"  # the machine is shared: two threads for the flow


def fail(msg):
    print(f"flow: FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


def run(cmd, log, env):
    with open(log, "w") as f:
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env)
    if r.returncode != 0:
        tail = open(log).read().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{' '.join(cmd[:4])} ... exited {r.returncode} (log {log})")


def main():
    run_dir = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/flow"))
    work = os.path.join(run_dir, "orfs")
    os.makedirs(work, exist_ok=True)
    env = dict(os.environ, DUNSAR_ROOT=ROOT, PDK_ROOT=PDK_ROOT, FLOW_HOME=FLOW_HOME,
               NUM_CORES=JOBS, OPENROAD_NUM_THREADS=JOBS)
    make = ["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}",
            f"DUNSAR_ROOT={ROOT}", f"NUM_CORES={JOBS}"]
    t0 = time.time()
    run(make + ["finish"], os.path.join(run_dir, "orfs_finish.log"), env)
    run(make + ["drc"], os.path.join(run_dir, "orfs_drc.log"), env)

    base = "sky130hd/dunsar_digital/base"
    results = os.path.join(work, "results", base)
    reports = os.path.join(work, "reports", base)
    odb = os.path.join(results, "6_final.odb")
    spef = os.path.join(results, "6_final.spef")
    gds = os.path.join(results, "6_final.gds")
    for p in (odb, spef, gds):
        if not os.path.isfile(p):
            fail(f"missing {p}")

    # final timing, one corner loaded a session
    slack = {}
    for corner, lib in CORNER_LIBS.items():
        log = os.path.join(run_dir, f"sta_{corner}.log")
        e = dict(env, DUNSAR_ODB=odb, DUNSAR_SPEF=spef, DUNSAR_LIB=os.path.join(LIBS, lib),
                 DUNSAR_SDC=os.path.join(ROOT, "flow/dunsar_digital.sdc"), DUNSAR_CORNER=corner)
        run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(ROOT, "flow/sta.tcl")], log, e)
        text = open(log).read()
        vals = {}
        for key in ("worst_setup_ns", "worst_hold_ns", "slew_violations", "cap_violations"):
            m = re.search(rf"^corner {corner} {key} = (\S+)$", text, re.M)
            if not m:
                fail(f"{key} not found in {log}")
            vals[key] = float(m.group(1))
        if abs(vals["worst_setup_ns"]) > 1e20 or abs(vals["worst_hold_ns"]) > 1e20:
            fail(f"{corner}: no constrained path (slack {vals['worst_setup_ns']}, {vals['worst_hold_ns']})")
        cs = re.search(r"== check_setup\n(.*?)== end check_setup", text, re.S)
        if cs is None:
            fail(f"check_setup output not found in {log}")
        if cs.group(1).strip():
            print(cs.group(1).strip(), file=sys.stderr)
            fail(f"{corner}: check_setup is not clean (unconstrained or unclocked pins, loops); see {log}")
        if vals["slew_violations"] or vals["cap_violations"]:
            fail(f"{corner}: {vals['slew_violations']:.0f} slew, {vals['cap_violations']:.0f} capacitance violations")
        slack[corner] = vals
        print(f"{corner}: setup {vals['worst_setup_ns']:.3f} ns, hold {vals['worst_hold_ns']:.3f} ns")

    # DRC: detailed router's markers and KLayout's on the GDS
    route_rpt = os.path.join(reports, "5_route_drc.rpt")
    if not os.path.isfile(route_rpt):
        fail(f"missing {route_rpt}")
    route_drc = sum(1 for line in open(route_rpt) if line.startswith("violation type"))
    lyrdb = os.path.join(reports, "6_drc.lyrdb")
    if not os.path.isfile(lyrdb):
        fail(f"missing {lyrdb} (KLayout DRC)")
    text = open(lyrdb).read()
    if "<report-database>" not in text:
        fail(f"{lyrdb} is not a KLayout report database")
    klayout_drc = len(re.findall(r"<item>", text))
    print(f"drc: detailed route {route_drc}, KLayout on 6_final.gds {klayout_drc}")

    # cell count (synthesis report) and area
    stats = open(os.path.join(reports, "synth_stat.txt")).read() if os.path.isfile(
        os.path.join(reports, "synth_stat.txt")) else ""
    m = re.search(r"^\s*(\d+)\s+[\d.E+]+\s+cells\s*$", stats, re.M) or re.search(r"Number of cells:\s+(\d+)", stats)
    if m:
        print(f"cells = {m.group(1)}")

    wall = (time.time() - t0) / 60
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (ru.ru_utime + ru.ru_stime) / 60
    print(f"flow wall {wall:.1f} min, CPU {cpu:.1f} min")
    print(f"setup_slack_ns = {min(v['worst_setup_ns'] for v in slack.values()):.4f}")
    print(f"hold_slack_ns = {min(v['worst_hold_ns'] for v in slack.values()):.4f}")
    print(f"drc_errors = {route_drc + klayout_drc}")


if __name__ == "__main__":
    main()
