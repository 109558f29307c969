"""The logic bench: pll_ctrl in the loop model (model/cosim.py), case by case, self-checking.

Each case is one ngspice run of the model's loop with pll_ctrl and its testbench
(benches/logic_tb.sv) through d_cosim. The oscillator's curves are the vco bench's at tt, ss 125 C
and ff -40 C (tests/cases, generated from a CI run); the pump, filter and PFD are the model bench's
figures at tt. A case passes when its run finishes, every CHECK line of the testbench passes and
the bench's own measures below hold. Prints one line a case and logic.failures.

The cases: lock at N = 16, 24, 32 and a band edge on each curve set; an unreachable frequency and
a ring that does not run; the reference lost in BAND, TRIM, CLOSE and lock, for long, and back for
a few edges; an offset sweep of the reference at pll_ctrl; a new N and restart; bypass; the straps
alone; the bus; presetn alone and rst_n alone, each after one and after two CTRL writes (CTRL's
read-back against the ref domain's en, N and state, and a later write taken); and steps of the
reference's frequency in lock: 5% (followed, lock held), 50% (loss_of_lock, ACQUIRE with band and
code held locks again) and to 1.25 times the ring's top at N = 32 (ACQUIRE times out to BAND, the
new search ends out of range with the output gated, and a restart at the first frequency locks).
The unreachable frequency is that same 1.25 times the ring's top, from the tt curves. In every lock
case the logic's band, tap m and code must be model/trim.py's on the loop's own bands
(model_choice), so that the model and pll_ctrl cannot drift apart. In every case whose reference
stops, each ref_lost must come the architecture's number of fb edges after the last reference edge
(2 unchanged heartbeat samples in ACQUIRE and LOCKED, 4 from CLOSE, 16 in BAND, LOCATE and TRIM,
plus the first sample and the two synchronising flops), with the pump off.
"""

import os
import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import cosim  # noqa: E402
import fit  # noqa: E402
import trim  # noqa: E402

CASES_DIR = ROOT / "tests" / "cases"
CURVE_SETS = ("tt", "ss_125c", "ff_-40c")
WORKERS = int(os.environ.get("LOGIC_WORKERS", "4"))   # cosimulations at once
LOCK_LIMIT = 40e-6        # the specification's lock time
MOVED_MIN = 0.05          # a long outage moves the ring by at least this fraction
HELD_MAX = 1e-3           # vctrl's drift while the pump is held off, V
BEYOND_RING = 1.25        # the unreachable frequency: this times the ring's top (band 7 at 0.80 Vdd)

# Reference loss (the architecture, pll_ctrl, step 7): the unchanged heartbeat samples that set
# ref_lost, by the sequencer's state at the last reference edge (as STATUS numbers it): 16 in
# BAND, LOCATE and TRIM, 4 from CLOSE (and the return that resumes it), 2 in ACQUIRE and LOCKED.
WATCH_BY_STATE = {2: 16, 3: 16, 4: 16, 5: 4, 9: 4, 6: 2, 7: 2}
# fb edges from the last reference edge to ref_lost beyond those samples: the first sample of the
# stopped heartbeat, then the two synchronising flops that bring each unchanged sample in
LATENCY_EXTRA = 3
# the testbench cases in which the reference stops: the latency and the pump at ref_lost judged
LOSS_CASES = ("stop_in_lock", "stop_in_band", "stop_in_trim", "stop_in_close", "long_outage", "second_loss")


def read_pairs(path):
    """{key: [numbers]} of a tests/cases file; # lines are comments."""
    if not path.exists():
        sys.exit(f"logic bench: {path} is missing")
    table = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, *values = line.split()
            try:
                table[key] = [float(v) for v in values]
            except ValueError:
                sys.exit(f"logic bench: {path}: an unparsed line: {line}")
    return table


def loop_for(curve_set, blocks, fref=25e6, dead=False):
    table = read_pairs(CASES_DIR / f"vco_curves_{curve_set}.txt")
    vdd = table["vdd"][0]
    taps = [[f * 1e6 for f in table[f"band{b}"]] for b in range(8)]
    bands = tuple(None for _ in range(8)) if dead else tuple(fit.fit_band(f, vdd) for f in taps)
    loop = cosim.Loop(vdd=vdd, bands=bands, iu=blocks["iu"][0], kup=blocks["kup"][0], kdn=blocks["kdn"][0],
                      r=blocks["r"][0], c1=blocks["c1"][0], c2=blocks["c2"][0], t_reset=blocks["t_reset"][0],
                      fref=fref)
    return loop, taps


def beyond_ring(taps, n, margin=BEYOND_RING):
    """A reference frequency at which N fref lies margin times above the ring's highest band at
    0.80 Vdd: the search must end out of range there (a miss of 2 counts in 16 or more)."""
    return margin * max(taps[-1]) / n


def cases(blocks):
    """(name, loop, testbench case, N, stop time, kind, testbench parameters) for every case."""
    out = []
    for curve_set in CURVE_SETS:
        loop, taps = loop_for(curve_set, blocks)
        edge = trim.band_edge_n([f[trim.PRESET] for f in taps], [n for n in range(16, 33) if n not in (16, 24, 32)])
        if edge is None:
            print(f"logic bench: no N between 16 and 32 lies at a band edge of the search on the {curve_set} "
                  f"curves; that set has no band-edge case", file=sys.stderr)
        for n in (16, 24, 32, *([edge] if edge else [])):
            label = f"n{n}" if n != edge else f"n{n}_band_edge"
            out.append((f"lock_{curve_set}_{label}", loop, "lock", n, 45e-6, "lock"))
    tt, tt_taps = loop_for("tt", blocks)
    fref_beyond = beyond_ring(tt_taps, 32)
    out += [
        ("unreachable_frequency", loop_for("tt", blocks, fref=fref_beyond)[0], "unreachable", 32, 45e-6, "flags"),
        ("ring_does_not_run", loop_for("tt", blocks, dead=True)[0], "dead_ring", 32, 45e-6, "flags"),
        ("reference_stops_in_lock", tt, "stop_in_lock", 32, 60e-6, "stop"),
        ("reference_stops_in_lock_ss_125c", loop_for("ss_125c", blocks)[0], "stop_in_lock", 32, 60e-6, "stop"),
        ("reference_stops_in_band", tt, "stop_in_band", 32, 60e-6, "plain"),
        ("reference_stops_in_trim", tt, "stop_in_trim", 32, 60e-6, "plain"),
        ("reference_returns_after_long_outage", tt, "long_outage", 32, 85e-6, "outage"),
        ("reference_returns_for_four_edges", tt, "second_loss", 32, 60e-6, "second"),
        ("offset_sweep_through_zero", tt, "offset_sweep", 32, 55e-6, "plain"),
        ("new_n_and_restart", tt, "new_n", 32, 100e-6, "plain"),
        ("bypass_on_and_off", tt, "bypass", 32, 40e-6, "plain"),
        ("straps_alone", tt, "straps", 24, 40e-6, "lock"),
        ("bus_unused_address_and_busy_write", tt, "bus", 32, 6e-6, "plain"),
        ("reset_presetn_alone_after_one_write", tt, "presetn_one", 32, 10e-6, "plain"),
        ("reset_presetn_alone_after_two_writes", tt, "presetn_two", 32, 10e-6, "plain"),
        ("reset_rst_n_alone_after_one_write", tt, "rst_one", 32, 10e-6, "plain"),
        ("reset_rst_n_alone_after_two_writes", tt, "rst_two", 32, 10e-6, "plain"),
        ("reference_stops_in_close", tt, "stop_in_close", 32, 50e-6, "plain"),
        ("frequency_steps_in_lock", tt, "freq_step", 32, 60e-6, "plain"),
        ("frequency_step_times_acquire_out", tt, "freq_step_large", 32, 90e-6, "plain",
         {"STEP_LARGE_PCT": 100 * (fref_beyond / tt.fref - 1)}),
    ]
    return [item if len(item) == 7 else (*item, {}) for item in out]


def vctrl_at(result, t):
    w = result.wave
    return float(np.interp(t, w["t"], w["vctrl"]))


def event_time(result, name, value=None, after=0.0):
    for t, key, text in result.events:
        if key == name and t >= after and (value is None or text == value):
            return t
    return None


def judge_latency(result):
    """(passed, notes) for a case whose reference stops: each ref_lost that rose while low since the
    last reference edge came that many fb edges after it, with the pump off."""
    ok, notes, seen = True, [], 0
    for t, key, text in result.events:
        if key == "latency":
            parts = text.split()   # COUNT state STATE clean 0|1
            count, state, clean = int(parts[0]), int(parts[2]), int(parts[4])
            if not clean:
                continue
            seen += 1
            want = WATCH_BY_STATE.get(state)
            if want is None or count != want + LATENCY_EXTRA:
                ok = False
                notes.append(f"ref_lost {count} fb edges after the last reference edge in state {state}"
                             f" (want {'none' if want is None else want + LATENCY_EXTRA})")
            else:
                notes.append(f"latency {count} fb edges in state {state}")
        elif key == "pump_at_loss" and text != "1":
            ok = False
            notes.append(f"pump not off at ref_lost ({t * 1e6:.3f} us)")
    if not seen:
        ok = False
        notes.append("no ref_lost after a reference edge")
    return ok, notes


def model_choice(loop, n):
    """What model/trim.py chooses on the loop's own bands (the fitted curves at the taps): the
    band, and on each band the taps m, the codes and the trim's pairs that whole counts allow. A
    window of MB or MG cycles holds floor(m f / (16 fref)) fb edges or one more, by the window's
    phase, so each of LOCATE's two last counts and each count of the pair may be one above
    trim.count: the pairs, taps m and codes of those cases."""
    f_taps = [[float(band.f(trim.tap_fraction(k) * loop.vdd)) for k in range(trim.TAPS)] for band in loop.bands]
    f_preset = [f[trim.PRESET] for f in f_taps]
    band = trim.nearest_band(f_preset, n, loop.fref)
    # the band search's choice is open where the two bands around the target are within a count
    counts = sorted((abs(trim.MB * f / (trim.N_SEARCH * loop.fref) - trim.target(n)), b) for b, f in enumerate(f_preset))
    bands = {band} | ({counts[1][1]} if counts[1][0] - counts[0][0] <= 1 else set())
    choice = {}
    for b in bands:
        nlo, c_below, c_above = trim.locate(f_taps[b], n, loop.fref)
        taps, codes, pairs = set(), set(), set()
        for d_below in ((0, 1) if c_below is not None else (0,)):
            for d_above in ((0, 1) if c_above is not None else (0,)):
                below = None if c_below is None else c_below + d_below
                above = None if c_above is None else c_above + d_above
                if below is not None and below >= trim.target(n):
                    continue
                lo, hi, m = trim.trim_pair(nlo, below, above, n)
                taps.add(m)
                pairs.add((lo, hi))
                c_lo, c_hi = trim.pair_counts(f_taps[b], lo, hi, loop.fref)
                for d_lo in (0, 1):
                    for d_hi in (0, 1):
                        try:
                            codes.add(trim.trim_code(c_lo + d_lo, c_hi + d_hi, n, hi - lo))
                        except ValueError:
                            pass
        choice[b] = (taps, codes, pairs)
    return choice


def judge_choice(loop, n, result):
    """(passed, note): the logic's band, tap m and code, and the trim's pair where the testbench
    read the TRIM register, against model/trim.py's on the same bands."""
    band, tap, code = (event_value(result, key, None) for key in ("band", "tap", "code"))
    if None in (band, tap, code):
        return False, "no band, tap or code logged"
    band, tap, code = int(band), int(tap), int(code)
    pair = event_value(result, "trim_pair", None)
    choice = model_choice(loop, n)
    want = "; ".join(f"band {b} tap {'/'.join(map(str, sorted(m)))} code {'/'.join(map(str, sorted(c)))} "
                     f"pair {'/'.join(f'{lo}-{hi}' for lo, hi in sorted(p))}" for b, (m, c, p) in sorted(choice.items()))
    ok = band in choice and tap in choice[band][0] and code in choice[band][1]
    got = f"band {band} tap {tap} code {code}"
    if pair is not None:
        try:
            lo, hi = (int(word) for word in pair.split())
        except ValueError:
            return False, f"{got}, TRIM register's pair unread ('{pair}')"
        ok = ok and (lo, hi) in choice[band][2]
        got += f" pair {lo}-{hi}"
    return ok, f"{got} (model/trim.py: {want})"


def judge(name, loop, case, kind, t_stop, result, n=None):
    """(passed, notes): the testbench's checks and the bench's own measures."""
    notes, ok = [], result.done
    if not result.done:
        notes.append("the testbench did not finish")
    failed = [c for c, passed in result.checks if not passed]
    if not result.checks:
        ok = False
        notes.append("no CHECK line")
    if failed:
        ok = False
        notes.append("failed checks: " + " ".join(failed))

    for t, key, text in result.events:
        if key == "close_wait":
            notes.append(f"CLOSE resumed for {text} reference cycles")
        elif key == "acquire_cycles":
            notes.append(f"ACQUIRE {text} reference cycles, then BAND")
        elif key == "search_end":
            notes.append(f"new search ends with {text}")

    if case in LOSS_CASES:
        passed, more = judge_latency(result)
        ok = ok and passed
        notes += more

    if kind == "lock":
        if n is not None:
            passed, text = judge_choice(loop, n, result)
            ok = ok and passed
            notes.append(text)
        lock = cosim.lock_time(result, loop.vdd, t_stop)
        if lock["lock_s"] is None or lock["lock_s"] > LOCK_LIMIT:
            ok = False
        notes.append("lock " + ("none" if lock["lock_s"] is None else f"{lock['lock_s'] * 1e6:.2f} us"))

    if kind in ("stop", "outage"):
        t_off = event_time(result, "reference", "0")
        if t_off is None:
            ok = False
            notes.append("no reference stop logged")
        else:
            drift = abs(vctrl_at(result, t_off + 1e-6) - vctrl_at(result, t_off)) * 1e3
            notes.append(f"vctrl moved {drift:.1f} mV in the first 1 us of the loss")

    if kind == "outage":
        t_off, t_on = event_time(result, "reference", "0"), event_time(result, "reference", "1")
        band = int(event_value(result, "band", t_off) or 0)
        if t_off is None or t_on is None or loop.bands[band] is None:
            ok = False
            notes.append("no outage logged")
        else:
            f0 = float(loop.bands[band].f(vctrl_at(result, t_off)))
            f1 = float(loop.bands[band].f(vctrl_at(result, t_on)))
            moved = abs(f1 - f0) / f0
            notes.append(f"the ring moved {100 * moved:.1f}% during the outage")
            if moved < MOVED_MIN:
                ok = False

    if kind == "second":
        t0, t1 = event_time(result, "mark", "second_gap"), event_time(result, "mark", "second_gap_end")
        if t0 is None or t1 is None:
            ok = False
            notes.append("no second gap logged")
        else:
            held = abs(vctrl_at(result, t1) - vctrl_at(result, t0))
            notes.append(f"vctrl moved {held * 1e3:.2f} mV through the second gap")
            if held > HELD_MAX:
                ok = False
    return ok, notes


def event_value(result, name, before):
    """The last logged value of name at or before a time."""
    value = None
    for t, key, text in result.events:
        if key == name and (before is None or t <= before):
            value = text
    return value


def run_case(folder, item):
    name, loop, case, n, t_stop, kind, params = item
    try:
        result = cosim.run(folder / name, name, loop, case, n, t_stop, params)
    except cosim.CosimError as error:
        return name, False, [f"run failed: {error}"], 0.0
    ok, notes = judge(name, loop, case, kind, t_stop, result, n)
    return name, ok, notes, result.seconds


def main():
    start = time.monotonic()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    blocks = read_pairs(CASES_DIR / "model_blocks_tt.txt")
    items = cases(blocks)
    only = sys.argv[1:]
    if only:
        items = [item for item in items if item[0] in only]
        if not items:
            sys.exit(f"logic bench: no case named {only}")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda item: run_case(folder, item), items))
    failures = 0
    for name, ok, notes, seconds in results:
        failures += not ok
        print(f"logic case {name}: {'pass' if ok else 'FAIL'} ({'; '.join([*notes, f'{seconds:.0f} s'])})")
    print(f"cases = {len(results)}")
    print(f"failures = {failures}")
    print(f"logic_wall_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    main()
