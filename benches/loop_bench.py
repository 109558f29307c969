"""The `loop` bench: the settling run, the ten-cycle transistor runs and the step comparison."""

import os
import pathlib
import re
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
HERE = ROOT / "model"          # the model and its decks
sys.path.insert(0, str(HERE))
import blocks  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import stepfit  # noqa: E402
import top  # noqa: E402
import trim  # noqa: E402

FREF = trim.FREF
N = top.N
TMAX = top.TMAX                  # trap, 50 steps a VCO cycle

# ---- the reference buffer ----
REF_BUFFER = "sky130_fd_sc_hd__clkbuf_4"
T_EDGE = 100e-12                 # the ideal source's 0-100% edges

# ---- the ring's own lock point ----
LOCK_PPM = 20                    # the ring alone within this of N fref
LOCK_TRIES = 6                   # ring runs of the secant search
# The ring settles for about 100 ns after its start (ff: +34 ppm over 5 to 105 ns, -62 ppm over
# 80 to 380 ns), so it is read where the ten-cycle runs read it.
LOCK_START = 40e-9               # the ten-cycle runs' first fb edge
LOCK_SPAN = 200e-9               # edges read over this (160 periods at 800 MHz)
SECANT_MIN = 0.2e-3              # V

# ---- the ten-cycle runs ----
CYCLES = measure.CYCLES
T_STOP = 0.48e-6                 # the design review, DR-14
STEP = 1e-9                      # the reference this much early in the step run
T_PRE_REF = 43e-9                # the pre-run's one reference edge, after the first fb edge (about 40 ns)
T_PRE_STOP = 44.5e-9
T_FB_MIN = 10e-9                 # the first fb edge no earlier
START_PS = 10                    # the start offset's budget (the design review, DR-10)
HALF_DIFFER = 0.1                # half-windows differing by more: the figure is still moving

# ---- costs ----
# Each ngspice run may take the bench's whole time (signoff's 90 minutes, which governs): under CI's
# load a run takes two to three times its time alone (the start run at ff passed 900 s in CI).
TIMEOUT_S = {kind: 5400 for kind in ("lock", "pre", "ten", "settle", "model")}
WORKERS = 3                      # ngspice processes at once

fail = spice.fail
note = spice.note


class Costs:
    """Wall time of each run by name, summed over its ngspice processes."""

    def __init__(self):
        self.wall = {}
        self.lock = threading.Lock()

    def add(self, name, seconds):
        with self.lock:
            self.wall[name] = self.wall.get(name, 0.0) + seconds


COSTS = Costs()
SLOTS = threading.BoundedSemaphore(WORKERS)   # ngspice processes at once, over every thread


def simulate(deck, folder, data, kind, cost):
    with SLOTS:
        start = time.monotonic()
        text = spice.simulate(deck, folder, data, TIMEOUT_S[kind])
        COSTS.add(cost, time.monotonic() - start)
    return text


def kit_cells(names):
    """Under signoff, a check that its netlist holds these kit cells (the bench lists them in `cell`).

    Outside signoff the header includes the whole kit library.
    """
    given = spice.under_signoff()
    if given:
        netlist = pathlib.Path(given[1]).read_text()
        missing = [name for name in names if not re.search(rf"^\.subckt\s+{name}\s", netlist, re.M | re.I)]
        if missing:
            fail(f"signoff's netlist holds no {missing}: list them in the loop bench's cell")


def band_lines(band, vdd):
    return "\n".join(f"Vb{i} b{i} 0 {bit * vdd:g}" for i, bit in enumerate(top.bits(band, 3)))


# ---- the transistor ring's own lock voltage ----

def ring_frequency(folder, band, vctrl, vdd, name):
    """vco_ring alone at vctrl: its mean frequency over LOCK_SPAN from a straight line through its
    rising edges, read from LOCK_START on, where the ten-cycle runs' first fb edge falls."""
    data = folder / f"{name}.txt"
    kick = " ".join(f"v(xring.{node})={top.level(value, vdd)}" for node, value in top.RING_KICK.items())
    fields = {"HEADER": spice.header({"vco_ring"}), "BAND": band, "VCTRL": f"{vctrl:.9f}",
              "BANDS": band_lines(band, vdd), "KICK": kick, "TMAX": f"{TMAX:.6g}",
              "T_START": f"{LOCK_START:g}", "TSTOP": f"{LOCK_START + LOCK_SPAN:g}", "DATA": data}
    deck = spice.fill("lockring.sp", fields, folder / f"{name}.sp")
    simulate(deck, folder, data, "lock", "lock_search")
    w = spice.read_table(data, ["v(out)"], ("t", "out"))
    edges = measure.crossings(w["t"], w["out"], vdd / 2)
    if edges.size < 0.8 * LOCK_SPAN * N * FREF:
        fail(f"the ring at {vctrl:.6f} V gave {edges.size} edges in {LOCK_SPAN * 1e9:g} ns; see {deck.with_suffix('.log')}")
    k = np.arange(edges.size)
    period = np.polyfit(k, edges, 1)[0]
    return 1.0 / period


def lock_search(folder, band, v_start, slope, vdd):
    """vctrl where vco_ring alone runs at N fref within LOCK_PPM: a secant search from v_start.

    slope (Hz/V) is the curve's between the taps, for the first step. Returns (v, error_ppm, the
    last slope it stepped with).
    """
    target = N * FREF
    points = []
    v = v_start
    for i in range(LOCK_TRIES):
        f = ring_frequency(folder, band, v, vdd, f"lock{i}")
        error = (f / target - 1) * 1e6
        note(f"lock search {i}: {v:.7f} V, {f / 1e6:.6f} MHz, {error:+.2f} ppm")
        points.append((v, f))
        if abs(error) <= LOCK_PPM:
            return v, error, slope
        # a secant over less than SECANT_MIN is mostly the measurement's noise
        if len(points) >= 2:
            (v0, f0), (v1, f1) = points[-2], points[-1]
            if abs(v1 - v0) >= SECANT_MIN:
                slope = (f1 - f0) / (v1 - v0)
        if not slope > 0:
            fail(f"the ring's frequency does not rise with vctrl near {v:.4f} V")
        v += (target - f) / slope
    fail(f"the ring's lock voltage was not found within {LOCK_PPM} ppm in {LOCK_TRIES} runs")


# ---- the ten-cycle transistor runs ----

TEN_VECTORS = ["v(ref)", "v(fb)", "v(clk_out)", "v(xcore.clk)", "v(vctrl)", "i(vdd)"]
TEN_KEYS = ("t", "ref", "fb", "out", "clk", "vctrl", "i")
PRE_VECTORS = ["v(ref)", "v(fb)"]
KICK_VECTORS = ["v(vctrl)", "v(xcore.clk)"]
KICK_STOP = 16e-9                # the start kick is fitted over this
KICK_PERIODS = 2                 # clk periods a mean


def ten_cycle_deck(folder, name, label, choice, v_lock, t_src0, t_stop, vectors, data, t_save=0.0, kick=0.0,
                   pump=True):
    """The pll_core deck of the ten-cycle runs, their pre-runs and the whole run (model/loop.sp).

    vctrl starts at v_lock less the ring's start kick, so that its mean sits at v_lock, as vc1,
    once the ring runs. pump=False holds cp_en low: both sources steered to the dummy node.
    """
    kit_cells([REF_BUFFER])
    vdd = spice.corner_vdd()
    _, ic = top.instances(set(top.BLOCKS), core=True)
    ic = {"vctrl": f"{v_lock - kick:.9g}", "vc1": f"{v_lock:.9g}"} | ic
    period = 1.0 / FREF
    fields = {
        "N": N, "RUN": label, "BAND": choice["band"], "CODE": choice["code"], "V_LOCK": f"{v_lock:.6f}",
        "PUMP": "enabled" if pump else "tri-stated (cp_en = 0)", "CP_EN": "{vdd}" if pump else "0",
        "V_START": f"{v_lock - kick:.6f}",
        "DIV_STATE": top.DIV_STATE, "T_HOLD": f"{top.T_HOLD:g}", "T_HOLD_END": f"{top.T_HOLD + top.T_EDGE:g}",
        "T_SRC0": f"{t_src0:.12g}", "T_SRC_DELAY": f"{t_src0 - T_EDGE / 2:.12g}", "T_EDGE": f"{T_EDGE:g}",
        "T_HIGH": f"{period / 2 - T_EDGE:.12g}", "T_PERIOD": f"{period:.12g}",
        "HEADER": spice.header({b.cell for b in top.BLOCKS.values()}, core=True),
        "CONTROLS": top.controls(choice["band"], choice["code"]),
        "IC": " ".join(f"v({node})={value}" for node, value in ic.items()),
        "TSTEP": f"{TMAX:.6g}", "TSTOP": f"{t_stop:.12g}", "TSAVE": f"{t_save:.12g}", "TMAX": f"{TMAX:.6g}",
        "DATA": data, "SAVE": " ".join(v if v != "i(vdd)" else "vdd#branch" for v in vectors),
        "WRITE": " ".join(vectors),
    }
    return spice.fill("loop.sp", fields, folder / f"{name}.sp")


def start_step(t, v, clk, v_start):
    """The step of v's mean at t = 0, V: means over KICK_PERIODS clk periods fitted as A + B exp(-t / tau).

    tau is searched on a grid from 5 to 500 ns, A and B by least squares at each; the step is
    A + B - v_start.
    """
    if clk.size < 4 * KICK_PERIODS + 1:
        raise ValueError(f"{clk.size} clk edges, {4 * KICK_PERIODS + 1} needed")
    starts = clk[:-KICK_PERIODS:KICK_PERIODS]
    ends = clk[KICK_PERIODS::KICK_PERIODS][:starts.size]
    means, mids = [], []
    for a, b in zip(starts, ends):
        inside = (t > a) & (t < b)
        span = np.r_[a, t[inside], b]
        means.append(np.trapezoid(np.interp(span, t, v), span) / (b - a))
        mids.append(0.5 * (a + b))
    means, mids = np.array(means), np.array(mids)
    best = None
    for tau in np.geomspace(5e-9, 500e-9, 200):
        basis = np.vstack([np.ones_like(mids), np.exp(-mids / tau)]).T
        (a, b), *_ = np.linalg.lstsq(basis, means, rcond=None)
        miss = float(np.sum((basis @ [a, b] - means) ** 2))
        if best is None or miss < best[0]:
            best = (miss, a + b, tau)
    return best[1] - v_start, best[2]


def start_run(folder, choice, v_ring, slope):
    """The loop deck without reference from v_ring: the start kick, and the ring's lock voltage in
    that deck (notes/failures/loop-start-kick.md, loop-ring-load.md).

    The kick is fitted on vctrl's means over the first KICK_STOP. Over the ten-cycle runs' window
    (LOCK_START on, LOCK_SPAN long) the ring's frequency f and vctrl's mean v give the lock
    voltage v - (f - N fref) / slope, slope (Hz/V) being the ring alone's there. Returns
    (kick V, lock voltage V, the ring's error in this deck at v in ppm).
    """
    data = folder / "start.txt"
    # The pump is held off: without a reference every fb edge would pump vctrl down.
    deck = ten_cycle_deck(folder, "start", "start run", choice, v_ring, 1.0, LOCK_START + LOCK_SPAN,
                          KICK_VECTORS, data, pump=False)
    simulate(deck, folder, data, "pre", "pre_run")
    w = spice.read_table(data, KICK_VECTORS, ("t", "vctrl", "clk"))
    clk = measure.crossings(w["t"], w["clk"], spice.corner_vdd() / 2)
    try:
        kick, tau = start_step(w["t"], w["vctrl"], clk[clk < KICK_STOP], v_ring)
    except ValueError as error:
        fail(f"the start run: {error}; see {deck.with_suffix('.log')}")
    edges = clk[clk >= LOCK_START]
    if edges.size < 0.8 * LOCK_SPAN * N * FREF:
        fail(f"the start run shows {edges.size} clk edges after {LOCK_START * 1e9:g} ns; see {deck.with_suffix('.log')}")
    f = 1.0 / np.polyfit(np.arange(edges.size), edges, 1)[0]
    inside = (w["t"] > edges[0]) & (w["t"] < edges[-1])
    span = np.r_[edges[0], w["t"][inside], edges[-1]]
    v_mean = np.trapezoid(np.interp(span, w["t"], w["vctrl"]), span) / (span[-1] - span[0])
    error = (f / (N * FREF) - 1) * 1e6
    v_loop = v_mean - (f - N * FREF) / slope
    note(f"start run: vctrl's mean steps by {kick * 1e6:+.1f} uV as the ring starts (tau {tau * 1e9:.0f} ns); "
         f"the ring runs {error:+.1f} ppm at a mean of {v_mean:.6f} V, so the loop's lock voltage is {v_loop:.6f} V")
    return kick, v_loop, error


def pre_run(folder, choice, v_lock, kick=0.0):
    """The first fb edge of the loop deck, and the reference buffer's delay in that deck.

    The deck runs without reference until one source edge at T_PRE_REF, after the first fb edge.
    """
    data = folder / "pre.txt"
    deck = ten_cycle_deck(folder, "pre", "pre-run", choice, v_lock, T_PRE_REF, T_PRE_STOP, PRE_VECTORS, data,
                          kick=kick)
    simulate(deck, folder, data, "pre", "pre_run")
    w = spice.read_table(data, PRE_VECTORS, ("t", "ref", "fb"))
    half = spice.corner_vdd() / 2
    fb = measure.crossings(w["t"], w["fb"], half)
    fb = fb[fb >= T_FB_MIN]
    ref = measure.crossings(w["t"], w["ref"], half)
    if fb.size == 0 or fb[0] > T_PRE_REF - 2e-9:
        fail(f"the pre-run shows no fb edge between {T_FB_MIN * 1e9:g} and {(T_PRE_REF - 2e-9) * 1e9:g} ns: "
             f"the ring or the divider does not run; see {deck.with_suffix('.log')}")
    if ref.size != 1:
        fail(f"the pre-run shows {ref.size} reference edges, 1 expected; see {deck.with_suffix('.log')}")
    return float(fb[0]), float(ref[0] - T_PRE_REF)


def ten_cycle_measure(w, vdd, target):
    """Offsets e_0 .. e_CYCLES at the PFD, and the run's figures over the ten reference cycles."""
    half = vdd / 2
    ref = measure.crossings(w["t"], w["ref"], half)
    fb = measure.crossings(w["t"], w["fb"], half)
    fb = fb[fb >= T_FB_MIN]
    if fb.size < CYCLES + 1:
        fail(f"{fb.size} fb edges in the ten-cycle run, {CYCLES + 1} needed")
    fb = fb[:CYCLES + 1]
    try:
        e = measure.edge_offsets_s(ref, fb, CYCLES + 1)
    except ValueError as error:
        fail(f"the ten-cycle run's edges do not pair: {error}")
    first = fb[0] - e[0]
    period = 1.0 / FREF
    ref = ref[(ref > first - period / 4) & (ref < first + (CYCLES + 0.25) * period)]
    if ref.size != CYCLES + 1:
        fail(f"{ref.size} reference edges in the ten cycles, {CYCLES + 1} expected")
    out = measure.crossings(w["t"], w["out"], half)
    out = out[(out >= ref[0]) & (out < ref[-1])]
    clk = measure.crossings(w["t"], w["clk"], half)
    counts = [int(np.count_nonzero((clk > a) & (clk <= b))) for a, b in zip(fb[:-1], fb[1:])]
    middle = CYCLES // 2
    inside = (w["t"] >= ref[0]) & (w["t"] <= ref[-1])
    try:
        result = {
            "freq_error_ppm": measure.freq_error_ppm(out, ref, N),
            "offset_ps": float(np.mean(e[1:])) * 1e12,
            "offset_halves_ps": [float(np.mean(e[1:middle + 1])) * 1e12, float(np.mean(e[middle + 1:])) * 1e12],
            "spur_dbc": measure.spur_dbc(out, FREF),
            "spur_halves_dbc": [measure.spur_dbc(out[out < ref[middle]], FREF),
                                measure.spur_dbc(out[out >= ref[middle]], FREF)],
            "duty_min_pct": measure.duty_min_pct(w["t"][inside], w["out"][inside], half),
            "power_mw": 1e3 * measure.mean_power_w(w["t"][inside], -w["i"][inside], vdd),
            "count_errors": sum(count != N for count in counts),
            "start_error_ps": (e[0] - target) * 1e12,
        }
    except ValueError as error:
        fail(f"a ten-cycle measurement failed: {error}")
    if result["count_errors"]:
        note(f"clk periods in each fb period: {counts}, {N} expected")
    return e, result


# ---- the settling run ----

SETTLE_BLOCKS = ("bias", "pfd", "cp", "lpf", "vpreset")
SETTLE_VECTORS = ["v(ref)", "v(fb)", "v(phx)", "v(vctrl)"]
SETTLE_KEYS = ("t", "ref", "fb", "phx", "vctrl")
SETTLE_STOP = 6e-6
SETTLE_WINDOW = 50               # reference periods at the end (2 us)
# The module's fb is high at t = 0 with its first rising edge at 30 ns (fref (t - tfirst) = -3/4):
# with the edge at 20 ns fb started at mid-rail, and the operating point with it (ff, 500 ps:
# "timestep too small" at 2.5 us).
SETTLE_SRC0 = 20e-9              # the reference's first edge at its source
SETTLE_FB_AFTER = 10e-9          # the first fb edge this much later
SETTLE_BAND = 400e-12            # settled: within this of the final offset from then on
SETTLE_TMAX0 = 500e-12           # the first step limit; halved until the offset moves less than
SETTLE_MOVE = 2e-12
SETTLE_HALVINGS = 4
FB_RISE = 40e-12                 # the module's fb edge, 10-90%: the divider's at tt
FB_ROUT = 500.0


def settle_deck(folder, name, choice, band_fit, tap, tmax, data):
    kit_cells([REF_BUFFER])
    vdd = spice.corner_vdd()
    period = 1.0 / FREF
    blocks = "\n".join(f"{top.BLOCKS[b].instance} {top.BLOCKS[b].cell}" for b in SETTLE_BLOCKS)
    tfirst = SETTLE_SRC0 + SETTLE_FB_AFTER
    try:
        vco = fit.deck_lines(band_fit, N, FREF, tfirst, FB_RISE, FB_ROUT)
    except FileNotFoundError as error:
        fail(str(error))
    v_tap = trim.tap_fraction(tap) * vdd
    fields = {
        "N": N, "TMAX": f"{tmax:.6g}", "BAND": choice["band"], "CODE": choice["code"], "TAP": tap,
        "V_TAP": f"{v_tap:.6f}", "T_SRC0": f"{SETTLE_SRC0:g}", "T_FB_AFTER": f"{SETTLE_FB_AFTER:g}",
        "HEADER": spice.header({top.BLOCKS[b].cell for b in SETTLE_BLOCKS}),
        "T_SRC_DELAY": f"{SETTLE_SRC0 - T_EDGE / 2:.12g}", "T_EDGE": f"{T_EDGE:g}",
        "T_HIGH": f"{period / 2 - T_EDGE:.12g}", "T_PERIOD": f"{period:.12g}",
        "T_HOLD": f"{top.T_HOLD:g}", "T_HOLD_END": f"{top.T_HOLD + top.T_EDGE:g}",
        "CONTROLS": top.controls(choice["band"], choice["code"]), "BLOCKS": blocks, "VCO": vco,
        "SAVE": " ".join(SETTLE_VECTORS), "TSTOP": f"{SETTLE_STOP:g}", "DATA": data,
        "WRITE": " ".join(SETTLE_VECTORS),
    }
    return spice.fill("settle.sp", fields, folder / f"{name}.sp")


def settle_measure(w, vdd):
    """The settling run's figures over its last SETTLE_WINDOW reference periods, and settle_us."""
    half = vdd / 2
    ref = measure.crossings(w["t"], w["ref"], half)
    fb = measure.crossings(w["t"], w["fb"], half)
    if ref.size < SETTLE_WINDOW + 2 or fb.size < SETTLE_WINDOW + 2:
        fail(f"the settling run shows {ref.size} reference and {fb.size} fb edges")
    # A start far from lock (a steep band at ff puts the nearest tap 26% off) pulls in with cycle
    # slips: only the edges after the last slip pair, and the loop counts as settled no earlier.
    try:
        first = measure.paired_tail(ref, fb, within=0.45)
        e = measure.edge_offsets_s(ref, fb[first:], fb.size - first, within=0.45)
    except ValueError as error:
        raise ValueError(f"the settling run's edges do not pair: {error}") from error
    if first:
        note(f"settling run: the first {first} fb edges slip against the reference (pull-in); "
             f"the offsets start at {fb[first] * 1e6:.3f} us")
    fb = fb[first:]
    paired = fb - e
    window = ref[-(SETTLE_WINDOW + 1):]
    last = (paired >= window[0] - 1e-12) & (paired <= window[-1] + 1e-12)
    if np.count_nonzero(last) < SETTLE_WINDOW:
        fail(f"{np.count_nonzero(last)} fb edges in the settling run's window, {SETTLE_WINDOW} needed")
    offset = float(np.mean(e[last]))
    keep = (w["t"] > window[0]) & (w["t"] < window[-1])
    t = np.r_[window[0], w["t"][keep], window[-1]]
    phx = np.interp(t, w["t"], w["phx"])
    try:
        result = {
            "settle_freq_error_ppm": (phx[-1] - phx[0]) / ((t[-1] - t[0]) * FREF) * 1e6,
            "settle_phase_error_ps": abs(offset) * 1e12,
            "settle_offset_ps": offset * 1e12,
            "settle_spur_dbc": measure.spur_dbc_from_phase(t, N * phx, FREF),
            "settle_us": (measure.settle_time_s(paired, e, offset, SETTLE_BAND) - ref[0]) * 1e6,
        }
    except ValueError as error:
        fail(f"a settling measurement failed: {error}")
    note(f"settling run: first fb edge {e[0] * 1e9:.3f} ns after the reference; offsets by cycle (ps) "
         + " ".join(f"{x * 1e12:.0f}" for x in e[:: max(1, e.size // 30)]))
    return result


def settle_once(folder, choice, band_fit, tap, tmax, index):
    data = folder / f"settle{index}.txt"
    deck = settle_deck(folder, f"settle{index}", choice, band_fit, tap, tmax, data)
    simulate(deck, folder, data, "settle", "settle_run")
    try:
        result = settle_measure(spice.read_table(data, SETTLE_VECTORS, SETTLE_KEYS), spice.corner_vdd())
    except ValueError as error:
        # a step limit too coarse for the pull-in (ff: a cycle slipped at 500 ps): halve on
        note(f"settling run at {tmax * 1e12:g} ps: {error}; the step is halved")
        return None
    note(f"settling run at {tmax * 1e12:g} ps: offset {result['settle_offset_ps']:.3f} ps, "
         f"{result['settle_freq_error_ppm']:.3f} ppm, {result['settle_spur_dbc']:.1f} dBc, "
         f"settled at {result['settle_us']:.3f} us")
    return result


def settle_moved(before, now):
    """How far the static offset moved between two step limits (s); a run whose edges do not pair
    (None) counts as moved."""
    if before is None or now is None:
        return float("inf")
    return abs(now["settle_offset_ps"] - before["settle_offset_ps"]) * 1e-12


def settling(folder, choice, band_fit, tap):
    """The settling run, its step limit halved until the static offset moves by less than SETTLE_MOVE.

    Run i has the step limit SETTLE_TMAX0 / 2^i; the answer is run i of the first pair (i - 1, i)
    that agrees. The first two runs go side by side; run i + 1 starts as soon as the pair (i - 1, i)
    is known to disagree: at once when run i - 1's edges do not pair, whether or not run i has
    ended. So it runs the runs that one halving after another would, each as early as it can.
    """
    last = SETTLE_HALVINGS                     # as many halvings at most as one after another
    tmax = [SETTLE_TMAX0 / 2 ** i for i in range(last + 1)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {i: pool.submit(settle_once, folder, choice, band_fit, tap, tmax[i], i) for i in (0, 1)}
        for i in range(1, last + 1):
            before = jobs[i - 1].result()
            if before is None and i < last:
                # run i - 1 did not pair: the pair (i - 1, i) cannot agree, so run i + 1 is needed
                jobs[i + 1] = pool.submit(settle_once, folder, choice, band_fit, tap, tmax[i + 1], i + 1)
            now = jobs[i].result()
            moved = settle_moved(before, now)
            if moved < SETTLE_MOVE:
                return now | {"settle_tmax_ps": tmax[i] * 1e12, "settle_moved_ps": moved * 1e12}
            if i < last and i + 1 not in jobs:
                jobs[i + 1] = pool.submit(settle_once, folder, choice, band_fit, tap, tmax[i + 1], i + 1)
    if moved == float("inf"):
        fail(f"the settling run's edges did not pair down to a {tmax[last] * 1e12:g} ps step limit")
    fail(f"the settling run's offset still moved {moved * 1e12:.2f} ps at a {tmax[last] * 1e12:g} ps step limit")


# ---- the model's two cases ----

MODEL_CROSS = 30e-9              # the module's first fb edge less the divider's delay (fb high at t = 0)
MODEL_VECTORS = ["v(ref)", "v(fb)"]


def model_lock_voltage(band_fit, vdd):
    """vctrl where the fitted curve runs at N fref (bisection; the curve rises)."""
    target = N * FREF
    lo, hi = 0.0, vdd
    if not band_fit.f(lo) < target < band_fit.f(hi):
        fail(f"the fitted curve does not cross {target / 1e6:g} MHz between 0 and {vdd:g} V")
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if band_fit.f(mid) < target else (lo, mid)
    return 0.5 * (lo + hi)


def model_run(folder, name, label, choice, band_fit, blocks, target, shift):
    """One of the model's ten-cycle cases; returns its offsets e_0 .. e_CYCLES."""
    vdd = spice.corner_vdd()
    code = choice["code"]
    mean = 0.5 * (blocks["icp_up"] + blocks["icp_dn"])
    tfirst = MODEL_CROSS + blocks["t_div"]
    try:
        vco = fit.deck_lines(band_fit, N, FREF, tfirst, FB_RISE, FB_ROUT)
    except FileNotFoundError as error:
        fail(str(error))
    v_lock = model_lock_voltage(band_fit, vdd)
    t_ref0 = tfirst - target - shift
    data = folder / f"{name}.txt"
    fields = {
        "N": N, "RUN": label, "BAND": choice["band"], "CODE": code, "VDD": f"{vdd:g}",
        "T_RESET": f"{blocks['t_reset']:.6g}", "ICP_UP": f"{blocks['icp_up']:.6g}",
        "ICP_DN": f"{blocks['icp_dn']:.6g}", "R": f"{blocks['r']:.6g}", "C1": f"{blocks['c1']:.6g}",
        "C2": f"{blocks['c2']:.6g}", "V_LOCK": f"{v_lock:.9f}", "T_REF0": f"{t_ref0:.12g}",
        "IDEAL": HERE / "ideal.spice", "FREF": f"{FREF:g}", "FE": f"{N * FREF:g}",
        "T_HOLD": f"{top.T_HOLD:g}", "T_HOLD_END": f"{top.T_HOLD + top.T_EDGE:g}",
        "CONTROLS": top.controls(choice["band"], code), "IU": f"{mean / code:.6g}",
        "KUP": f"{blocks['icp_up'] / mean:.9f}", "KDN": f"{blocks['icp_dn'] / mean:.9f}",
        "VCO": vco, "TMAX": f"{TMAX:.6g}", "TSTOP": f"{T_STOP:g}", "DATA": data,
    }
    deck = spice.fill("step.sp", fields, folder / f"{name}.sp")
    simulate(deck, folder, data, "model", "model_run")
    w = spice.read_table(data, MODEL_VECTORS, ("t", "ref", "fb"))
    ref = measure.crossings(w["t"], w["ref"], vdd / 2)
    fb = measure.crossings(w["t"], w["fb"], vdd / 2)
    fb = fb[fb >= T_FB_MIN]
    try:
        return measure.edge_offsets_s(ref, fb, CYCLES + 1)
    except ValueError as error:
        fail(f"the model's {label} run: {error}")


def model_cases(folder, choice, band_fit, blocks, target):
    """The model's in-lock and step cases, one after the other: their offsets."""
    lock = model_run(folder, "model_lock", "in lock", choice, band_fit, blocks, target, 0.0)
    step = model_run(folder, "model_step", "reference 1 ns early", choice, band_fit, blocks, target, STEP)
    return lock, step


# ---- the bench ----

def lock_and_pre_run(folder, choice, vdd):
    """The ring's own lock voltage alone and in the loop deck, then the pre-run of the ten-cycle deck."""
    slope = trim.pair_slope(choice, vdd)
    v_ring, error, slope = lock_search(folder, choice["band"], choice["v_lock"], slope, vdd)
    kick, v_lock, loop_error = start_run(folder, choice, v_ring, slope)
    t_fb0, t_buffer = pre_run(folder, choice, v_lock, kick)
    note(f"ring's own lock voltage {v_ring:.6f} V alone ({error:+.2f} ppm), {v_lock:.6f} V in the loop deck; "
         f"pre-run: first fb edge at {t_fb0 * 1e9:.4f} ns, reference buffer delay {t_buffer * 1e12:.1f} ps")
    return {"v_ring": v_ring, "ring_error": error, "v_lock": v_lock, "loop_error": loop_error, "kick": kick,
            "t_fb0": t_fb0, "t_buffer": t_buffer}


def ten_cycle_run(folder, name, label, choice, v_lock, kick, t_src0, target):
    data = folder / f"{name}.txt"
    deck = ten_cycle_deck(folder, name, label, choice, v_lock, t_src0, T_STOP, TEN_VECTORS, data, kick=kick)
    simulate(deck, folder, data, "ten", f"{name}_run")
    return ten_cycle_measure(spice.read_table(data, TEN_VECTORS, TEN_KEYS), spice.corner_vdd(), target)


def characterise(folder, vdd, code, v_lock):
    """The model's block figures at the corner (model/blocks.py), one run at a time in one slot."""
    with SLOTS:
        try:
            return blocks.characterise(folder, vdd, code, v_lock, workers=1)
        except ValueError as error:
            fail(f"the block runs for the model failed: {error}")


def model_side(folder, block_folder, choice, band_fit, target, vdd):
    """Beside the ten-cycle runs, in the third slot: the block runs, then the model's two cases.
    Returns the block figures (the step fit's filter) and the model's in-lock and step cases."""
    block_figures = timed("blocks_run", characterise, block_folder, vdd, choice["code"], choice["v_lock"])
    return (block_figures, *model_cases(folder, choice, band_fit, block_figures, target))


def timed(name, function, *args, **kwargs):
    start = time.monotonic()
    result = function(*args, **kwargs)
    COSTS.add(name, time.monotonic() - start)
    return result


def stood_for(name, own, halves, settle_value):
    """The row's figure: the ten-cycle run's own, or the settling run's when its halves differ."""
    if measure.halves_differ(*halves, HALF_DIFFER):
        note(f"{name}: the ten-cycle run's half-windows read {halves[0]:.4g} and {halves[1]:.4g}, "
             f"more than {HALF_DIFFER:.0%} apart: still moving from the start, so the settling run's "
             f"figure {settle_value:.4g} stands for the row ({name}_from_settle = 1)")
        return settle_value, 1
    return own, 0


def main(only=None):
    start = time.monotonic()
    folder = spice.run_folder("loop")
    vdd = spice.corner_vdd()
    note(f"loop bench at {spice.corner_name()}, vdd {vdd:g} V, in {folder}")

    # 0. the choice, and the chosen band fitted
    choice = timed("ring_run", top.operating_point, True, folder, vdd)
    try:
        band_fit = fit.fit_band(choice["f_taps"], vdd)
    except ValueError as error:
        fail(f"the band's curve cannot be fitted: {error}")
    tap = choice["tap"]
    figures = {"loop_band": choice["band"], "loop_code": choice["code"],
               "loop_dc": choice["dc"], "loop_tap": tap}

    # 1. the settling run; beside it the ring's lock point, the pre-run and the block runs
    if only == "settle":
        settle = settling(folder, choice, band_fit, tap)
        figures |= settle | costs(start)
        print(spice.figure_lines(figures))
        return
    block_folder = folder / "blocks"
    block_folder.mkdir(exist_ok=True)

    # the settling pair holds two slots and the lock point and pre-runs the third; a halving of
    # the settling run takes the first slot that frees
    with ThreadPoolExecutor(max_workers=2) as pool:
        settle_job = pool.submit(settling, folder, choice, band_fit, tap)
        lock_job = pool.submit(lock_and_pre_run, folder, choice, vdd)
        settle = settle_job.result()
        begun = lock_job.result()
    target = settle["settle_offset_ps"] * 1e-12
    v_lock, kick, t_fb0, t_buffer = begun["v_lock"], begun["kick"], begun["t_fb0"], begun["t_buffer"]
    figures |= {"ring_vlock_v": begun["v_ring"], "ring_lock_ppm": begun["ring_error"], "loop_vlock_v": v_lock,
                "loop_ring_ppm": begun["loop_error"], "start_kick_uv": kick * 1e6} | settle

    # 2, 3. the ten-cycle runs side by side, and beside them the block runs and the model's two cases
    t_src0 = t_fb0 - target - t_buffer
    note(f"reference source edge at {t_src0 * 1e9:.4f} ns, so that fb - ref = {target * 1e12:.2f} ps on the PFD")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        lock_job = pool.submit(ten_cycle_run, folder, "lock", "in lock", choice, v_lock, kick, t_src0, target)
        step_job = pool.submit(ten_cycle_run, folder, "step", "reference 1 ns early", choice, v_lock, kick,
                               t_src0 - STEP, target + STEP)
        model_job = pool.submit(model_side, folder, block_folder, choice, band_fit, target, vdd)
        e_lock, in_lock = lock_job.result()
        e_step, stepped = step_job.result()
        block_figures, m_lock, m_step = model_job.result()

    try:
        r_transistors = measure.step_response(e_step, e_lock, STEP)
        r_model = measure.step_response(m_step, m_lock, STEP)
        step = measure.step_figures(r_transistors, r_model)
        step |= stepfit.figures(r_transistors, r_model, block_figures["r"], block_figures["c1"],
                                block_figures["c2"], FREF)
    except ValueError as error:
        fail(f"the step comparison failed: {error}")
    note("step response (transistors): " + " ".join(f"{x:.3f}" for x in r_transistors))
    note("step response (model):       " + " ".join(f"{x:.3f}" for x in r_model))

    phase, phase_from_settle = stood_for("phase_error", abs(in_lock["offset_ps"]),
                                         [abs(x) for x in in_lock["offset_halves_ps"]],
                                         settle["settle_phase_error_ps"])
    spur, spur_from_settle = stood_for("spur", in_lock["spur_dbc"], in_lock["spur_halves_dbc"],
                                       settle["settle_spur_dbc"])
    figures |= {
        "start_offset_ps": abs(in_lock["start_error_ps"]),
        "freq_error_ppm": in_lock["freq_error_ppm"],
        "phase_error_ps": phase, "phase_error_from_settle": phase_from_settle,
        "spur_dbc": spur, "spur_from_settle": spur_from_settle,
        "lock_phase_error_ps": abs(in_lock["offset_ps"]), "lock_spur_dbc": in_lock["spur_dbc"],
        "duty_min_pct": in_lock["duty_min_pct"], "power_mw": in_lock["power_mw"],
        "count_errors": in_lock["count_errors"] + stepped["count_errors"],
        "step_freq_error_ppm": stepped["freq_error_ppm"],
    } | step | {"model_step_residual_pct": 100 * abs(r_model[-1])} | costs(start)
    print(spice.figure_lines(figures))


def costs(start):
    """Each run's wall time (s), the whole bench's, and its core time (min) with every child's."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    core = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return {f"{name}_s": seconds for name, seconds in sorted(COSTS.wall.items())} | {
        "loop_run_s": time.monotonic() - start, "loop_core_min": core / 60}
