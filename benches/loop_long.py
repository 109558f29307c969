#!/usr/bin/env python3
"""The whole loop in one run (`python3 model/run.py --transistors`, `make loop-long`, out of CI), and
the trials: pll_core (or the blocks one by one, each ideal or its cell) from the logic's lock point,
3 us of settling, then 50 whole reference periods measured."""

import os
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402
import top  # noqa: E402
import trim  # noqa: E402

import loop_bench  # noqa: E402  (a bench beside this one)

HERE = ROOT / "model"
LOCK_PPM = 100       # the locked row's limit: the other figures are printed only within it

# ---- the run ----
T_FB_MIN = 0.25 / top.FREF   # the reference's first edge no earlier (it is held low a quarter period before)
T_PRE = 1.5 / top.FREF   # the run without reference that finds the first fb edge
SETTLE_S = 3e-6      # settling before the window
WINDOW_PERIODS = 50  # whole reference periods in the window (2 us)
TRIAL_DV_START = 5e-3   # trials: vctrl this far above the lock voltage at the start (C2 only)
TRIAL_DT_REF0 = 100e-12  # trials: the first reference edge this late against the first fb edge
TIMEOUT_S = {"ring": 900, "pre": 600, "loop": 10800}   # one ngspice run, wall clock (the bench's 200 minutes less the rest)

# The vectors read back: the window's (from TSAVE on) and, with --probe, the whole run's.
WINDOW_VECTORS = ["v(ref)", "v(fb)", "v(clk_out)", "v(vctrl)", "i(vdd)"]
PROBE_KEYS = ("t", "ref", "fb", "vctrl", "vc1", "up", "dn")


def probe_vectors(core):
    inner = "xcore." if core else ""
    return ["v(ref)", "v(fb)", "v(vctrl)", "v(vc1)", f"v({inner}up)", f"v({inner}dn)"]


fail = spice.fail
note = spice.note
RING_PROBES = ring.PROBES


def simulate(deck, folder, data, kind):
    """Run ngspice on deck (model/spice.py); the ring deck's probes may fail while a point is found."""
    return spice.simulate(deck, folder, data, TIMEOUT_S[kind], RING_PROBES if kind == "ring" else None)


# ---- 2. the loop ----


def loop_deck(folder, name, transistors, core, choice, t_ref0, t_stop, t_save, probe, data):
    """One loop deck: pll_core (core) or the blocks one by one, started at the lock point.

    pll_core's deck (model/loop.sp) takes the reference through a kit buffer, so t_ref0 is its
    source's edge there; the trials' ideal reference has its edge at t_ref0 itself.
    """
    vectors = probe_vectors(core) if probe else WINDOW_VECTORS
    if core:
        return loop_bench.ten_cycle_deck(folder, name, "whole run", choice, choice["v_lock"], t_ref0, t_stop,
                                        vectors, data, t_save)
    v_lock = choice["v_lock"]
    blocks, ic = top.instances(transistors)
    ic = {"vctrl": f"{v_lock + TRIAL_DV_START:.9g}", "vc1": f"{v_lock:.9g}"} | ic
    div_state = top.DIV_STATE if "div" in transistors else top.IDEAL_DIV_STATE
    save = " ".join(v if v != "i(vdd)" else "vdd#branch" for v in vectors)
    fields = {
        "N": top.N, "BAND": choice["band"], "CODE": choice["code"], "V_LOCK": f"{v_lock:.6g}",
        "DV_START": f"{TRIAL_DV_START:g}", "DT_REF0": f"{TRIAL_DT_REF0:g}", "DIV_STATE": div_state,
        "T_HOLD": f"{top.T_HOLD:g}", "T_HOLD_END": f"{top.T_HOLD + top.T_EDGE:g}", "T_REF0": f"{t_ref0:.12g}",
        "FREF": f"{top.FREF:g}", "FE": f"{top.N * top.FREF:g}", "HEADER": top.header(transistors),
        "IDEAL": HERE / "ideal.spice", "CONTROLS": top.controls(choice["band"], choice["code"]),
        "BLOCKS": blocks, "IC": " ".join(f"v({node})={value}" for node, value in ic.items()),
        "TSTEP": f"{top.TMAX:.6g}", "TSTOP": f"{t_stop:.12g}", "TSAVE": f"{t_save:.12g}",
        "TMAX": f"{top.TMAX:.6g}", "DATA": data, "SAVE": save, "WRITE": " ".join(vectors),
    }
    return spice.fill("behavioural.sp", fields, folder / f"{name}.sp")


def read(data, want=WINDOW_VECTORS, keys=("t", "ref", "fb", "out", "vctrl", "i")):
    """The wrdata table (model/spice.py's reader): the window's vectors by these keys."""
    return spice.read_table(data, want, keys)


def first_fb_edge(folder, transistors, choice):
    """The first rising fb edge after T_FB_MIN, in a trial's run of T_PRE without any reference edge."""
    data = folder / "pre.txt"
    deck = loop_deck(folder, "pre", transistors, False, choice, 1.0, T_PRE, 0.0, False, data)
    simulate(deck, folder, data, "pre")
    w = read(data)
    edges = measure.crossings(w["t"], w["fb"], spice.corner_vdd() / 2)
    edges = edges[edges >= T_FB_MIN]
    if edges.size == 0:
        fail(f"no fb edge in the first {T_PRE * 1e9:g} ns without reference: the ring or the divider "
             f"does not run; see {deck.with_suffix('.log')}")
    return float(edges[0])


def window(t_ref0):
    """The window's first reference edge, and the saved span (from a period before it)."""
    first = t_ref0 + np.ceil((SETTLE_S - t_ref0) * top.FREF) / top.FREF
    return first, first - 1.0 / top.FREF, first + (WINDOW_PERIODS + 1) / top.FREF


def figures(w, t_ref0, vdd, power=False):
    """The window's figures, each from model/measure.py."""
    half = vdd / 2
    first, _, _ = window(t_ref0)
    last = first + WINDOW_PERIODS / top.FREF
    margin = 0.25 / top.FREF
    ref = measure.crossings(w["t"], w["ref"], half)
    ref = ref[(ref > first - margin) & (ref < last + margin)]
    if ref.size != WINDOW_PERIODS + 1:
        fail(f"{ref.size} reference edges in the window, {WINDOW_PERIODS + 1} expected")
    out = measure.crossings(w["t"], w["out"], half)
    out = out[(out >= ref[0]) & (out < ref[-1])]
    fb = measure.crossings(w["t"], w["fb"], half)
    fb = fb[(fb > ref[0] - margin) & (fb < ref[-1] + margin)]
    least = WINDOW_PERIODS * top.N // 2
    if out.size < least:
        fail(f"{out.size} output edges in the window, fewer than {least}: the loop is not running")
    if fb.size < WINDOW_PERIODS // 2:
        fail(f"{fb.size} feedback edges in the window, fewer than {WINDOW_PERIODS // 2}")
    inside = (w["t"] >= ref[0]) & (w["t"] <= ref[-1])
    try:
        offset = measure.phase_error_s(ref, fb) * 1e12
        result = {
            "freq_error_ppm": measure.freq_error_ppm(out, ref, top.N),
            "phase_error_ps": abs(offset),
            "phase_offset_ps": offset,
            "spur_dbc": measure.spur_dbc(out, top.FREF),
            "duty_min_pct": measure.duty_min_pct(w["t"][inside], w["out"][inside], half),
        }
        if power:
            result["power_mw"] = 1e3 * measure.mean_power_w(w["t"][inside], -w["i"][inside], vdd)
    except ValueError as error:
        fail(f"a measurement failed: {error}")
    return result


def run_loop(folder, transistors, core, choice, probe):
    """The loop run: the first fb edge, then the reference placed on it, settling and the window.

    pll_core starts at the ring's own lock voltage, and its pre-run also gives the reference
    buffer's delay, so that the reference reaches the PFD on the first fb edge.
    """
    t_source = 0.0
    if core:
        slope = trim.pair_slope(choice, spice.corner_vdd())
        choice["v_lock"], _, _ = loop_bench.lock_search(folder, choice["band"], choice["v_lock"], slope, spice.corner_vdd())
        t_fb0, t_buffer = loop_bench.pre_run(folder, choice, choice["v_lock"])
        t_ref0 = t_fb0
        t_source = t_buffer
    else:
        t_fb0 = first_fb_edge(folder, transistors, choice)
        t_ref0 = t_fb0 + TRIAL_DT_REF0
    note(f"first fb edge at {t_fb0 * 1e9:.4f} ns; first reference edge at {t_ref0 * 1e9:.4f} ns")
    _, t_save, t_stop = window(t_ref0)
    data = folder / "loop.txt"
    deck = loop_deck(folder, "loop", transistors, core, choice, t_ref0 - t_source, t_stop,
                     0.0 if probe else t_save, probe, data)
    simulate(deck, folder, data, "loop")
    if probe:
        w = read(data, probe_vectors(core), PROBE_KEYS)
        note(f"probe waveforms of the whole run in {data}; no figures from a probe run")
        return None, w
    return figures(read(data), t_ref0, spice.corner_vdd(), power=core), None


def main(transistors_all, cells, probe, timeout):
    """The whole loop (transistors_all: pll_core, every block its cell) or a trial (cells as transistors)."""
    start = time.monotonic()
    TIMEOUT_S["loop"] = timeout
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model")
    folder.mkdir(parents=True, exist_ok=True)
    core = transistors_all
    transistors = set(top.BLOCKS) if core else set(cells)
    for name in top.BLOCKS:
        note(f"{name:9s} {'transistors' if name in transistors else 'ideal'}")
    vdd = spice.corner_vdd()
    choice = top.operating_point("vco_ring" in transistors, folder, vdd)
    result, _ = run_loop(folder, transistors, core, choice, probe)
    if result is None:
        return
    for name, value in result.items():
        if not np.isfinite(value):
            fail(f"{name} is not a number")
    shown = dict(result)
    if core:
        del shown["phase_offset_ps"]
        if abs(result["freq_error_ppm"]) > LOCK_PPM:
            note(f"out of lock (|freq_error_ppm| > {LOCK_PPM}): only freq_error_ppm is printed; "
                 f"phase_offset_ps {result['phase_offset_ps']:.4g}, spur_dbc {result['spur_dbc']:.4g}, "
                 f"duty_min_pct {result['duty_min_pct']:.4g}, power_mw {result['power_mw']:.4g} (not figures)")
            shown = {"freq_error_ppm": result["freq_error_ppm"]}
    shown |= {"loop_band": choice["band"], "loop_code": choice["code"],
              "loop_dc": choice["dc"], "loop_vlock_v": choice["v_lock"],
              "loop_run_s": time.monotonic() - start}
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")
