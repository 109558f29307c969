"""flow/run.py's readers: a figure is read once or the bench stops; netgen's verdict; the routed
design's reports (detailed route, antennas, slew, capacitance, fanout), a missing section stopping."""
import importlib.util
from pathlib import Path

import pytest

# loaded under its own name: model/run.py is `run` for the other tests
_spec = importlib.util.spec_from_file_location("flow_run", Path(__file__).resolve().parent.parent / "flow" / "run.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)


def test_one_number():
    assert flow.one(r"^setup slack (\S+)$", "x\nsetup slack 0.3330\n", "setup") == "0.3330"


@pytest.mark.parametrize("text", ["", "setup slack 0.1\nsetup slack 0.2\n"])
def test_none_or_two_stop(text):
    with pytest.raises(SystemExit):
        flow.one(r"^setup slack (\S+)$", text, "setup")


def test_lvs_match():
    assert flow.lvs_count("Cell pll_ctrl\nNetlists match uniquely.\nFinal result: Circuits match uniquely.\n.\n") == 0


def test_lvs_mismatch_counts_lines():
    report = ("Net mismatch: n1\nInstance mismatch: _12_\nFinal result: Netlists do not match.\n")
    assert flow.lvs_count(report) == 2
    assert flow.lvs_count("Final result: Top level cell failed pin matching.\n") == 1


def test_lvs_without_result_stops():
    with pytest.raises(SystemExit):
        flow.lvs_count("Netlists match uniquely.\n")


# ---- the routed design's reports: detailed route, antennas, slew, capacitance and fanout ----

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 1104 violations.
[INFO DRT-0199]   Number of violations = 1104.
[INFO DRT-0195] Start 4th optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
Design area 32923 um^2 42% utilization.
"""

# a repair that routes again: the second pass's figures stand, not the first's
REPAIRED_LOG = """[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO DRT-0199]   Number of violations = 1.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""


def test_router_drc_clean():
    assert flow.router_drc(ROUTE_LOG, "") == 0


def test_router_drc_last_pass():
    assert flow.router_drc(REPAIRED_LOG, "violation type: Short\n\tsrcs: net1 net2\n") == 1


@pytest.mark.parametrize("log", [
    "",                                                           # no route log at all
    ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""),  # routing never ended
    "[INFO DRT-0198] Complete detail routing.\n",                # no violation count
])
def test_router_drc_missing_stops(log):
    with pytest.raises(SystemExit):
        flow.router_drc(log, "")


def test_router_drc_report_disagrees_stops():
    # the log counts none and the router's report lists one, or the other way round
    with pytest.raises(SystemExit):
        flow.router_drc(ROUTE_LOG, "violation type: Short\n")
    with pytest.raises(SystemExit):
        flow.router_drc(REPAIRED_LOG, "\n")


def test_antennas_clean():
    assert flow.antenna_violations(ROUTE_LOG, "") == (0, 0)


def test_antennas_after_the_last_pass():
    assert flow.antenna_violations(REPAIRED_LOG, "net _12_ violates PAR\n") == (1, 1)


def test_antennas_missing_stops():
    # the check ran before the last routing pass only
    log = REPAIRED_LOG.rsplit("[INFO ANT-0002]", 1)[0]
    with pytest.raises(SystemExit):
        flow.antenna_violations(log, "")
    with pytest.raises(SystemExit):
        flow.antenna_violations(ROUTE_LOG.replace("[INFO ANT-0001] Found 0 pin violations.\n", ""), "")


DRV = """max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
_812_/X                                  16     18     -2 (VIOLATED)

max slew violators 0
max capacitance violators 0
max fanout violators 1
"""


def test_drv_counts():
    assert flow.drv_counts(DRV, "slow") == {"slew": 0, "capacitance": 0, "fanout": 1}


@pytest.mark.parametrize("drop", ["max slew violators 0\n", "max capacitance violators 0\n",
                                  "max fanout violators 1\n"])
def test_drv_missing_line_stops(drop):
    with pytest.raises(SystemExit):
        flow.drv_counts(DRV.replace(drop, ""), "fast")


def test_drv_empty_report_stops():
    with pytest.raises(SystemExit):
        flow.drv_counts("", "slow")


def test_missing_report_stops(tmp_path):
    with pytest.raises(SystemExit):
        flow.read_report(tmp_path / "5_route_drc.rpt")
    (tmp_path / "drt_antennas.log").write_text("")
    assert flow.read_report(tmp_path / "drt_antennas.log") == ""
