"""benches/mux.py: the parts of benches/mux.sp's schedule, and their windows."""

import importlib.util
import pathlib
import re
import sys
from decimal import Decimal

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("mux_bench", ROOT / "benches" / "mux.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
import mux_post  # noqa: E402

TEXT = bench.DECK.read_text()
LINES, SOURCES = bench.parse(TEXT)
TSTOP = bench.ns(re.search(r"(?m)^\.param .*\btstop=(\S+)", TEXT)[1])
PARTS = bench.parts(SOURCES, TSTOP)


def deck_points(deck, name):
    """{source: [(t ns, value word)]} of a written part."""
    _, sources = bench.parse(deck)
    return [(t, v) for t, v, _ in sources[name][3]]


def changes(points_by_source):
    """The select changes: where a ramp of sel_pll's or sel_ref's source starts."""
    return sorted({a[0] for name in (bench.SEL_PLL, bench.SEL_REF)
                   for a, b in zip(points_by_source[name], points_by_source[name][1:]) if a[1] != b[1]})


def test_parts_start_on_whole_reference_periods_and_cover_the_run():
    assert PARTS[0][0] == 0 and PARTS[0][2] == 0 and PARTS[-1][1] == TSTOP
    for (start, end, shift), (next_start, _, _) in zip(PARTS, PARTS[1:]):
        assert next_start < end - bench.TAIL_NS
    for start, _, shift in PARTS[1:]:
        assert (start - bench.LEAD_NS) % bench.PERIOD_NS == 0 and shift == start - bench.LEAD_NS


def test_each_part_runs_its_stretch_of_the_schedule_shifted():
    whole = {name: [(t, v) for t, v, _ in s[3]] for name, s in SOURCES.items()}
    judged = []
    for k, (start, end, shift) in enumerate(PARTS):
        deck = bench.part_deck(LINES, SOURCES, "h.spice", "n.spice", k, start, end, shift)
        assert f"tstop={bench.fmt(end - shift)}" in deck and f"write mux{k}.raw" in deck
        assert '.include "h.spice"' in deck and '.include "n.spice"' in deck
        part = {name: deck_points(deck, name) for name in bench.SOURCES}
        for name in bench.SOURCES:
            got = [(t + shift, v) for t, v in part[name][1:]]
            want = [(t, v) for t, v in whole[name] if start < t <= end and t > 0]
            assert got == want, (k, name)
            assert part[name][0][0] == 0
        mine = [t + shift for t in changes(part)]
        if k < len(PARTS) - 1:
            # the last change of a part that is not the last is the next part's first
            handed = mine.pop()
            assert handed == end - bench.TAIL_NS == bench.CUTS_NS[k]
        judged += mine
    # every select change of the whole run is judged in exactly one part
    assert judged == changes(whole)
    assert len(judged) == 80


def run_of(sel_times, t_end, delay=0.2e-9, vdd=1.8, tp=1.25e-9):
    """A made-up run: clk_out follows clk_pll by delay throughout; sel_pll drops for 10 ns at each time."""
    t = np.arange(0, t_end, 5e-12)
    pll = vdd * ((((t - 0.3e-9) % tp) < tp / 2) & (t > 0.3e-9))
    out = vdd * ((((t - 0.3e-9 - delay) % tp) < tp / 2) & (t > 0.3e-9 + delay))
    ref = vdd * ((((t - 1e-9) % 40e-9) < 20e-9) & (t > 1e-9))
    sel = np.full_like(t, vdd)
    for s in sel_times:
        sel[(t >= s) & (t < s + 10e-9)] = 0
    w = {"time": t, "v(clk_out)": out, "v(clk_pll)": pll, "v(clk_ref)": ref, "v(sel_pll)": sel,
         "v(sel_ref)": np.zeros_like(t), "i(vdm)": np.zeros_like(t)}
    return mux_post.Run(w, vdd, "made-up")


def test_a_handed_on_change_only_ends_the_window_before_it():
    run = run_of([50e-9, 100e-9], 120e-9)
    # four changes (two gated windows and two returns to the PLL); the output never goes low while
    # gated, so each gated window is an error
    assert run.windows(0.2e-9) == (4, 2)
    assert run.windows(0.2e-9, handed_on=True) == (3, 2)
