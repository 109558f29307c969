#!/usr/bin/env python3
"""pll_ctrl from RTL to a routed GDS by the kit's stock OpenROAD flow, and its checks.

The bench `flow` of signoff/paced_ring.toml. Steps, each in the bench's run folder (signoff's, or
build/flow/ outside signoff):
  1. ORFS on sky130hd (flow/config.mk, flow/pll_ctrl.sdc): synthesis, floorplan, placement, clock
     tree, routing and the final GDS, repaired at its slow and fast corners.
  2. Timing of the routed block (flow/timing.tcl) with the flow's extracted parasitics, one corner
     loaded at a time: setup at the slow corner, hold at the fast one, with the SDC's 5% derate.
  3. DRC of the GDS in Magic (the kit's full rule deck) and extraction (flow/magic.tcl).
  4. LVS with netgen: the extraction against the routed netlist with power pins (flow/lvs.tcl).
  5. The routed design's own reports: the detailed router's violations and the antenna check after
     its repair (the route step's log and reports), and the slew, capacitance and fanout violators
     at each corner (step 2's reports).
Prints `name = value` figures. A step that fails or leaves an unread report ends with exit 1 and
no figure for what it should have measured.
"""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
# the run's folder: signoff's for this bench when it runs the bench, else build/flow
WORK = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
RESULTS = WORK / "results" / "sky130hd" / "pll_ctrl" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "pll_ctrl" / "base"
LOGS = WORK / "logs" / "sky130hd" / "pll_ctrl" / "base"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CORES = os.environ.get("FLOW_CORES", "4")
MAGIC_RC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def run(cmd, log, **kw):
    """Runs one tool with its output in the run folder's LOG; a non-zero exit stops the bench."""
    with open(WORK / log, "w") as out:
        proc = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, cwd=WORK, **kw)
    if proc.returncode != 0:
        tail = (WORK / log).read_text(errors="replace").splitlines()[-25:]
        print("\n".join(tail))
        sys.exit(f"flow: {cmd[0]} exited {proc.returncode} ({WORK / log})")
    return (WORK / log).read_text(errors="replace")


def one(pattern, text, what):
    """The single number a report gives for `what`; none or several stop the bench."""
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        sys.exit(f"flow: {what}: expected one match of {pattern!r}, found {len(found)}")
    return found[0]


def read_report(path):
    """A report's text; a report the flow did not write stops the bench."""
    if not path.is_file():
        sys.exit(f"flow: no report {path}")
    return path.read_text(errors="replace")


def agrees(count, report, what):
    """A count against its report, which lists the violations: empty when the count is 0, not
    empty otherwise; a disagreement stops the bench."""
    listed = bool(report.strip())
    if listed != (count > 0):
        sys.exit(f"flow: {what}: the log counts {count} and the report lists "
                 f"{'some' if listed else 'none'}")
    return count


def last_routing(log):
    """The route step's log from its last `Complete detail routing` on (the antenna repair routes
    again), with that pass's final violation count; a log without both stops the bench."""
    done = [m.end() for m in re.finditer(r"^\[INFO DRT-0198\] Complete detail routing\.", log, re.M)]
    if not done:
        sys.exit("flow: the route log has no `Complete detail routing`")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log[:done[-1]], re.M)
    if not counts:
        sys.exit("flow: the route log counts no violations before its last detail routing ended")
    return int(counts[-1]), log[done[-1]:]


def router_drc(log, report):
    """Violations that the detailed router leaves (its last pass), checked against its DRC report."""
    count, _ = last_routing(log)
    return agrees(count, report, "detailed route DRC")


def antenna_violations(log, report):
    """(nets, pins) that break the antenna rules after the repair: the route step's last antenna
    check, after its last routing pass, checked against that check's report."""
    _, tail = last_routing(log)
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.", tail, re.M)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.", tail, re.M)
    if not nets or not pins:
        sys.exit("flow: the route log has no antenna check after its last routing pass")
    return agrees(int(nets[-1]), report, "antenna check"), int(pins[-1])


def drv_counts(report, corner):
    """Violators of max slew, max capacitance and max fanout in flow/timing.tcl's report of a corner."""
    return {kind: int(one(rf"^max {kind} violators (\d+)$", report, f"max {kind} at {corner}"))
            for kind in ("slew", "capacitance", "fanout")}


def lvs_count(report):
    """Mismatches in netgen's report: 0 when its final result is a unique match, else the lines
    that name a mismatch (at least 1); a report without a final result stops the bench."""
    final = re.findall(r"^Final result:\s*(.*)$", report, re.M)
    if not final:
        sys.exit("flow: netgen wrote no final result")
    if final[-1].strip() == "Circuits match uniquely.":
        return 0
    return max(1, len(re.findall(r"^(?:Net|Instance|Device|Pin).*mismatch", report, re.M | re.I)))


def main():
    start = time.monotonic()
    for old in ("results", "logs", "reports", "objects"):
        shutil.rmtree(WORK / old, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    rtl = " ".join(str(ROOT / line.strip()) for line in (ROOT / "rtl" / "pll_ctrl.f").read_text().split()
                   if line.strip())
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    # The stock flow's Makefile is not safe in parallel: a make above this script (`make -j2
    # signoff`) passes its -j and jobserver down through MAKEFLAGS, and the flow then stops at the
    # floorplan with no rule for 2_1_floorplan.sdc. It runs with its own flags alone.
    for name in ("MAKEFLAGS", "MFLAGS", "GNUMAKEFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)

    # 1. the stock flow
    run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"FLOW_DIR={FLOW}", f"RTL_FILES={rtl}", f"WORK_HOME={WORK}", f"NUM_CORES={CORES}",
         f"GDS_FILES={PDK_ROOT / 'sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds'}"],
        "orfs.log", env=env)
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (RESULTS / name).is_file():
            sys.exit(f"flow: the flow left no {name}")
    print(f"flow_orfs_s = {time.monotonic() - start:.1f}")
    run(["openroad", "-no_init", "-exit", str(FLOW / "netlist.tcl")], "netlist.log",
        env=dict(env, RESULTS=str(RESULTS), OUT=str(WORK)))

    # 2. timing, one corner a session
    libs = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    figures = {}
    for corner, lib in (("slow", "sky130_fd_sc_hd__ss_100C_1v60.lib"),
                        ("fast", "sky130_fd_sc_hd__ff_n40C_1v95.lib")):
        text = run(["openroad", "-no_init", "-exit", str(FLOW / "timing.tcl")], f"timing_{corner}.log",
                   env=dict(env, CORNER=corner, LIB=str(libs / lib), RESULTS=str(RESULTS),
                            SDC=str(FLOW / "pll_ctrl.sdc"), OUT=str(WORK)))
        for check in ("setup", "hold"):
            figures[f"{check}_{corner}"] = float(one(rf"^{check} slack ([-0-9.eE+]+)$", text,
                                                     f"{check} slack at {corner}"))
        unconstrained = int(one(r"^unconstrained endpoints (\d+)$", text, f"check_setup at {corner}"))
        figures[f"unconstrained_{corner}"] = unconstrained
        figures[f"drv_{corner}"] = drv_counts(read_report(WORK / f"timing_{corner}_drv.rpt"), corner)
    cells = int(one(r"^logic cells (\d+)$", text, "cell count"))
    area = float(one(r"^core area um2 ([0-9.]+)$", text, "core area"))

    # 3. Magic: DRC and extraction of the GDS
    text = run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), str(FLOW / "magic.tcl")],
               "magic.log", env=dict(env, GDS=str(RESULTS / "6_final.gds"), OUT=str(WORK)))
    drc = int(one(r"^DRC errors (\d+)$", text, "Magic DRC count"))
    if not (WORK / "pll_ctrl_extracted.spice").is_file():
        sys.exit("flow: Magic wrote no extraction")

    # 4. LVS: the extraction against the routed netlist with power pins
    run(["netgen", "-batch", "source", str(FLOW / "lvs.tcl")], "netgen.log",
        env=dict(env, OUT=str(WORK), PDK_ROOT=str(PDK_ROOT)))
    report = (WORK / "lvs.report").read_text(errors="replace") if (WORK / "lvs.report").is_file() else ""
    lvs_errors = lvs_count(report)

    # 5. the routed design's reports: the router's DRC, antennas after repair
    route_log = read_report(LOGS / "5_2_route.log")
    route_drc = router_drc(route_log, read_report(REPORTS / "5_route_drc.rpt"))
    antenna_nets, antenna_pins = antenna_violations(route_log, read_report(REPORTS / "drt_antennas.log"))

    print(f"logic_cells = {cells}")
    print(f"core_area_um2 = {area:.0f}")
    print(f"setup_slack_fast_ns = {figures['setup_fast']:.3f}")
    print(f"hold_slack_slow_ns = {figures['hold_slow']:.3f}")
    print(f"unconstrained_endpoints = {figures['unconstrained_slow'] + figures['unconstrained_fast']}")
    print(f"setup_slack_ns = {figures['setup_slow']:.3f}")
    print(f"hold_slack_ns = {figures['hold_fast']:.3f}")
    print(f"drc_errors = {drc}")
    print(f"lvs_errors = {lvs_errors}")
    print(f"route_drc_violations = {route_drc}")
    print(f"antenna_violating_nets = {antenna_nets}")
    print(f"antenna_violating_pins = {antenna_pins}")
    for kind in ("slew", "capacitance", "fanout"):
        for corner in ("slow", "fast"):
            print(f"max_{kind}_violators_{corner} = {figures[f'drv_{corner}'][kind]}")
        # both corners
        print(f"max_{kind}_violators = {figures['drv_slow'][kind] + figures['drv_fast'][kind]}")
    print(f"flow_wall_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    main()
