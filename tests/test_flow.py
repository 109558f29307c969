"""flow/run.py's readers: a figure is read once or the bench stops; netgen's verdict."""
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
