"""benches/loop_bench.py's settling run: the halvings started early give what one halving after another gives."""

import itertools
import pathlib
import sys
import threading
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import loop_bench  # noqa: E402


def serial(results):
    """The settling run's rule, one halving after another: (index of the answer or None, runs made)."""
    made = [0, 1]
    before, now = results[0], results[1]
    for i in range(2, loop_bench.SETTLE_HALVINGS + 2):
        moved = loop_bench.settle_moved(before, now)
        if moved < loop_bench.SETTLE_MOVE:
            return i - 1, made
        if i == loop_bench.SETTLE_HALVINGS + 1:
            break
        made.append(i)
        before, now = now, results[i]
    return None, made


def fake_runs(monkeypatch, results, seconds):
    """settle_once replaced: run i takes seconds[i] and gives results[i]; returns the runs' log."""
    log = {"started": [], "running": 0, "most": 0}
    lock = threading.Lock()

    def once(folder, choice, band_fit, tap, tmax, index):
        assert tmax == pytest.approx(loop_bench.SETTLE_TMAX0 / 2 ** index)
        with lock:
            log["started"].append(index)
            log["running"] += 1
            log["most"] = max(log["most"], log["running"])
        time.sleep(seconds[index])
        with lock:
            log["running"] -= 1
        return results[index]

    monkeypatch.setattr(loop_bench, "settle_once", once)
    return log


def offsets(*values):
    return [None if v is None else {"settle_offset_ps": v} for v in values]


CASES = [
    offsets(-5.1, -6.5, 0, 0, 0),          # the pair agrees (ff, 2026-12-24)
    offsets(None, -6.5, -6.0, 0, 0),       # 500 ps slips a cycle: 125 ps starts beside 250 ps
    offsets(1.0, 5.0, 6.0, 0, 0),          # one halving more
    offsets(None, None, 3.0, 3.5, 0),      # two runs that do not pair
    offsets(0.0, 10.0, 20.0, 30.0, 40.0),  # never agrees
    offsets(None, None, None, None, None),
]


@pytest.mark.parametrize("results", CASES)
@pytest.mark.parametrize("fast_first", [True, False])
def test_settling_runs_what_the_halvings_run(monkeypatch, results, fast_first):
    answer, made = serial(results)
    seconds = [0.01 * (i + 1) if fast_first else 0.01 * (5 - i) for i in range(5)]
    log = fake_runs(monkeypatch, results, seconds)
    if answer is None:
        with pytest.raises(SystemExit):
            loop_bench.settling(pathlib.Path("."), {}, None, 5)
    else:
        got = loop_bench.settling(pathlib.Path("."), {}, None, 5)
        assert got["settle_offset_ps"] == results[answer]["settle_offset_ps"]
        assert got["settle_tmax_ps"] == pytest.approx(loop_bench.SETTLE_TMAX0 / 2 ** answer * 1e12)
        moved = abs(results[answer]["settle_offset_ps"] - results[answer - 1]["settle_offset_ps"])
        assert got["settle_moved_ps"] == pytest.approx(moved)
    assert sorted(log["started"]) == made
    assert log["most"] <= 2


def test_settling_starts_the_next_halving_when_the_coarsest_does_not_pair(monkeypatch):
    # 500 ps ends first and slips: 125 ps must start before 250 ps ends
    results = offsets(None, -6.5, -6.0, 0, 0)
    log = fake_runs(monkeypatch, results, [0.01, 0.3, 0.01, 0.01, 0.01])
    loop_bench.settling(pathlib.Path("."), {}, None, 5)
    assert log["started"][:3] == [0, 1, 2] and log["most"] == 2


def test_every_pattern_of_unpaired_runs(monkeypatch):
    for pattern in itertools.product([None, 0.0, 5.0], repeat=loop_bench.SETTLE_HALVINGS + 1):
        results = offsets(*pattern)
        answer, made = serial(results)
        log = fake_runs(monkeypatch, results, [0.0] * 5)
        if answer is None:
            with pytest.raises(SystemExit):
                loop_bench.settling(pathlib.Path("."), {}, None, 5)
        else:
            assert loop_bench.settling(pathlib.Path("."), {}, None, 5)["settle_tmax_ps"] == pytest.approx(
                loop_bench.SETTLE_TMAX0 / 2 ** answer * 1e12)
        assert sorted(log["started"]) == made, pattern
