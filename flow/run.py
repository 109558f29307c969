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

    print(f"logic_cells = {cells}")
    print(f"core_area_um2 = {area:.0f}")
    print(f"setup_slack_fast_ns = {figures['setup_fast']:.3f}")
    print(f"hold_slack_slow_ns = {figures['hold_slow']:.3f}")
    print(f"unconstrained_endpoints = {figures['unconstrained_slow'] + figures['unconstrained_fast']}")
    print(f"setup_slack_ns = {figures['setup_slow']:.3f}")
    print(f"hold_slack_ns = {figures['hold_fast']:.3f}")
    print(f"drc_errors = {drc}")
    print(f"lvs_errors = {lvs_errors}")
    print(f"flow_wall_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    main()
