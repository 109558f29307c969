#!/usr/bin/env python3
"""The model's entry: the ideal loop, trials, the whole transistor loop, the model and loop benches."""

import argparse
import os
import pathlib
import sys
import time
from dataclasses import dataclass, field

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402
import trim  # noqa: E402
from divider import DIV_PORT_STATE, div_ic  # noqa: E402

# ---- the loop's numbers (the architecture, Budgets) ----
FREF = trim.FREF     # reference, Hz
N = 32               # divide ratio: 800 MHz
IU = 2.5e-6          # ideal pump's unit current, A (the transistor pump's is 2.495 uA at tt)
F0, V0, KVCO = 800e6, 0.99, 2.5e9   # ideal ring: f = F0 + KVCO (vctrl - V0), 0 below its start
R, C1, C2 = 2.5e3, 240e-12, 15e-12  # ideal filter
TD_RST = 300e-12     # ideal PFD's reset delay
LOCK_PPM = 100       # the locked row's limit: the other figures are printed only within it

# ---- the run ----
T_HOLD = 2e-9        # pfd_rst and rst_n held this long, then released in T_EDGE
T_EDGE = 100e-12
T_FB_MIN = 0.25 / FREF   # the reference's first edge no earlier (it is held low a quarter period before)
T_PRE = 1.5 / FREF   # the run without reference that finds the first fb edge
SETTLE_S = 3e-6      # settling before the window
WINDOW_PERIODS = 50  # whole reference periods in the window (2 us)
TMAX = 1.0 / (50 * N * FREF)  # trap, 50 steps a VCO cycle
TRIAL_DV_START = 5e-3   # trials: vctrl this far above the lock voltage at the start (C2 only)
TRIAL_DT_REF0 = 100e-12  # trials: the first reference edge this late against the first fb edge
TIMEOUT_S = {"ring": 900, "pre": 600, "loop": 10800}   # one ngspice run, wall clock (the bench's 200 minutes less the rest)


@dataclass
class Block:
    """One leaf of the loop: its instance in pll_core's wiring, ideal and transistor forms."""
    ports: str                    # the architecture's ports, in order (Blocks and ports)
    instance: str                 # "xname net net ...", one net a port
    ideal: str                    # subcircuit in model/ideal.spice
    cell: str                     # subcircuit in cells/<cell>.spice (as signoff lists it)
    ideal_params: str = ""        # instance parameters of the ideal form
    ideal_ic: dict = field(default_factory=dict)  # .ic of the ideal form's state, inner node -> value
    cell_ic: dict = field(default_factory=dict)   # .ic of the transistor form's state ('H', 'L': vdd, 0)
    children: tuple = ()          # cells the transistor form instantiates (outside signoff)
    cell_port_ic: dict = field(default_factory=dict)  # .ic of the transistor form on its ports' nets


# The divider's start state is the table in cells/div.spice, read by model/divider.py for the
# loop and for the divider's own bench alike.
DIV_STATE = "cells/div.spice documents (just after an fb rising edge, clk low)"


RING_KICK = ring.KICK

# Each block's ideal and transistor instantiation, in one place. The nets are pll_core's
# (cells/pll_core.spice); tests/test_run.py checks that they agree.
BLOCKS = {
    "bias": Block("en nbias vdd vss", "xbias bias_en nbias vdd 0", "ideal_bias", "bias"),
    "pfd": Block("ref fb rst up upn dn dnn vdd vss", "xpfd ref fb pfd_rst up upn dn dnn vdd 0",
                 "ideal_pfd", "pfd", f"td_rst={TD_RST:g}"),
    "cp": Block("up upn dn dnn en c0 c1 c2 c3 c4 c5 nbias vctrl vdd vss",
                "xcp up upn dn dnn cp_en code0 code1 code2 code3 code4 code5 nbias vctrl vdd 0",
                "ideal_cp", "cp", f"iu={IU:g}"),
    "lpf": Block("vctrl vc1 vss", "xlpf vctrl vc1 0", "ideal_lpf", "lpf",
                 f"r={R:g} c1={C1:g} c2={C2:g}"),
    "vpreset": Block("vctrl vc1 en t0 t1 t2 t3 vdd vss", "xvp vctrl vc1 vp_en vp_t0 vp_t1 vp_t2 vp_t3 vdd 0",
                     "ideal_vpreset", "vpreset"),
    "vco_ring": Block("vctrl b0 b1 b2 out vdd vss", "xvco vctrl band0 band1 band2 clk vdd 0",
                      "ideal_vco_ring", "vco_ring", f"f0={F0:g} v0={V0:g} kvco={KVCO:g}",
                      {"ph": "0"}, RING_KICK, children=("vco_cell",)),
    "div": Block("clk n0 n1 n2 n3 n4 n5 fb vdd vss", "xdiv clk n0 n1 n2 n3 n4 n5 fb vdd 0",
                 "ideal_div", "div", "", {"c": "0", "m": "0"}, div_ic(), children=("div23",),
                 cell_port_ic=DIV_PORT_STATE),
    "clkmux": Block("clk_pll clk_ref sel_pll sel_ref rst_n out vdd vss",
                    "xmux clk ref sel_pll sel_ref rst_n mux_out vdd 0", "ideal_clkmux", "clkmux"),
    "outbuf": Block("in out vdd vss", "xob mux_out clk_out vdd 0", "ideal_outbuf", "outbuf"),
}
IDEAL_DIV_STATE = "counts from 0 (its first fb edge on the N-th clock edge)"

# The vectors read back: the window's (from TSAVE on) and, with --probe, the whole run's.
WINDOW_VECTORS = ["v(ref)", "v(fb)", "v(clk_out)", "v(vctrl)", "i(vdd)"]
PROBE_KEYS = ("t", "ref", "fb", "vctrl", "vc1", "up", "dn")


def probe_vectors(core):
    inner = "xcore." if core else ""
    return ["v(ref)", "v(fb)", "v(vctrl)", "v(vc1)", f"v({inner}up)", f"v({inner}dn)"]


fail = spice.fail
note = spice.note


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def controls(band, code):
    lines = []
    for name, value, width in (("band", band, 3), ("code", code, 6), ("n", N, 6), ("vp_t", 0, 4)):
        for i, bit in enumerate(bits(value, width)):
            lines.append(f"V{name}{i} {name}{i} 0 {{{bit}*vdd}}")
    return "\n".join(lines)


under_signoff = spice.under_signoff
corner_vdd = spice.corner_vdd
fill = spice.fill
ERRORS = spice.ERRORS


def header(cells, core=False):
    """The corner's lines (model/spice.py) for these blocks' cells."""
    return spice.header({BLOCKS[name].cell for name in cells}, core)


RING_PROBES = ring.PROBES


def simulate(deck, folder, data, kind):
    """Run ngspice on deck (model/spice.py); the ring deck's probes may fail while a point is found."""
    return spice.simulate(deck, folder, data, TIMEOUT_S[kind], RING_PROBES if kind == "ring" else None)


# ---- 1. the ring's tuning curve ----

def ideal_ring(fraction, vdd):
    """The ideal ring's frequency at vctrl = fraction * vdd (it stops where the line reaches 0)."""
    return max(0.0, F0 + KVCO * (fraction * vdd - V0))


def operating_point(transistor_ring, folder, vdd):
    """The band, the pump code and the lock voltage, chosen as the logic will (model/trim.py)."""
    target = N * FREF
    if transistor_ring:
        preset = ring.ring_points(folder, [(b, trim.PRESET) for b in range(trim.BANDS)], vdd, 1.0 / target,
                             "ring_bands")
        f_preset = [preset[(b, trim.PRESET)] for b in range(trim.BANDS)]
        band = trim.nearest_band(f_preset, N)
        note("ring at the preset, MHz by band: " + " ".join(f"{f / 1e6:.1f}" for f in f_preset))
        guess = 1.0 / f_preset[band] if f_preset[band] > 0 else 1.0 / target
        taps = [k for k in range(trim.TAPS) if k != trim.PRESET]
        curve = ring.ring_points(folder, [(band, k) for k in taps], vdd, guess, "ring_taps")
        f_taps = [f_preset[band] if k == trim.PRESET else curve[(band, k)] for k in range(trim.TAPS)]
    else:
        band = 0
        f_taps = [ideal_ring(trim.tap_fraction(k), vdd) for k in range(trim.TAPS)]
        f_preset = [f_taps[trim.PRESET]] * trim.BANDS
    note(f"band {band}, MHz by tap: " + " ".join(f"{f / 1e6:.1f}" for f in f_taps))
    end = f_taps[-1] if band == trim.BANDS - 1 else f_taps[0]
    if trim.out_of_range(band, f_preset[band], end, N):
        fail(f"out_of_range: band {band} misses N fref = {target / 1e6:g} MHz at the window's end")
    try:
        choice = trim.locate_and_trim(f_taps, N, vdd)
    except ValueError as error:
        fail(f"the logic would stop here: {error}")
    choice |= {"band": band, "f_taps": f_taps}
    note(f"taps {choice['tap_lo']} and {choice['tap_hi']} count {choice['c_lo']} and {choice['c_hi']} "
         f"(dC {choice['c_hi'] - choice['c_lo']}): code {choice['code']}; lock at {choice['v_lock']:.4f} V")
    return choice


# ---- 2. the loop ----

# pll_core's ports: its nets that the deck sees by their own names (cells/pll_core.spice)
CORE_PORTS = set("""ref clk_out fb vctrl vc1 bias_en band0 band1 band2 code0 code1 code2 code3 code4 code5
cp_en pfd_rst n0 n1 n2 n3 n4 n5 vp_en vp_t0 vp_t1 vp_t2 vp_t3 sel_pll sel_ref rst_n vdd vss""".split())


def level(value, vdd):
    return {"H": f"{vdd:.6g}", "L": "0"}.get(value, value)


def instances(transistors, core=False):
    """The blocks' lines (behavioural template) and each form's .ic, node -> value.

    core: the blocks are inside pll_core (instance xcore): inner nodes under xcore., and a net
    that is one of pll_core's ports by its own name.
    """
    vdd = corner_vdd()
    lines, ic = [], {}
    for name, block in BLOCKS.items():
        inst, *nets = block.instance.split()
        where = "xcore." if core else ""
        if name in transistors:
            lines.append(f"{block.instance} {block.cell}")
            state, on_ports = block.cell_ic, block.cell_port_ic
        else:
            lines.append(f"{block.instance} {block.ideal} {block.ideal_params}".rstrip())
            state, on_ports = block.ideal_ic, {}
        ic |= {f"{where}{inst}.{node}": level(value, vdd) for node, value in state.items()}
        for port, value in on_ports.items():
            net = dict(zip(block.ports.split(), nets, strict=True))[port]
            ic[net if (not core or net in CORE_PORTS) else f"xcore.{net}"] = level(value, vdd)
    return "\n".join(lines), ic


def loop_deck(folder, name, transistors, core, choice, t_ref0, t_stop, t_save, probe, data):
    """One loop deck: pll_core (core) or the blocks one by one, started at the lock point.

    pll_core's deck (model/loop.sp) takes the reference through a kit buffer, so t_ref0 is its
    source's edge there; the trials' ideal reference has its edge at t_ref0 itself.
    """
    vectors = probe_vectors(core) if probe else WINDOW_VECTORS
    if core:
        import loopbench
        return loopbench.ten_cycle_deck(folder, name, "whole run", choice, choice["v_lock"], t_ref0, t_stop,
                                        vectors, data, t_save)
    v_lock = choice["v_lock"]
    blocks, ic = instances(transistors)
    ic = {"vctrl": f"{v_lock + TRIAL_DV_START:.9g}", "vc1": f"{v_lock:.9g}"} | ic
    div_state = DIV_STATE if "div" in transistors else IDEAL_DIV_STATE
    save = " ".join(v if v != "i(vdd)" else "vdd#branch" for v in vectors)
    fields = {
        "N": N, "BAND": choice["band"], "CODE": choice["code"], "V_LOCK": f"{v_lock:.6g}",
        "DV_START": f"{TRIAL_DV_START:g}", "DT_REF0": f"{TRIAL_DT_REF0:g}", "DIV_STATE": div_state,
        "T_HOLD": f"{T_HOLD:g}", "T_HOLD_END": f"{T_HOLD + T_EDGE:g}", "T_REF0": f"{t_ref0:.12g}",
        "FREF": f"{FREF:g}", "FE": f"{N * FREF:g}", "HEADER": header(transistors),
        "IDEAL": HERE / "ideal.spice", "CONTROLS": controls(choice["band"], choice["code"]),
        "BLOCKS": blocks, "IC": " ".join(f"v({node})={value}" for node, value in ic.items()),
        "TSTEP": f"{TMAX:.6g}", "TSTOP": f"{t_stop:.12g}", "TSAVE": f"{t_save:.12g}",
        "TMAX": f"{TMAX:.6g}", "DATA": data, "SAVE": save, "WRITE": " ".join(vectors),
    }
    return fill("behavioural.sp", fields, folder / f"{name}.sp")


def read(data, want=WINDOW_VECTORS, keys=("t", "ref", "fb", "out", "vctrl", "i")):
    """The wrdata table: a header of vector names, then rows of numbers, all of one width."""
    lines = data.read_text().splitlines()
    if len(lines) < 3:
        fail(f"{data} holds {len(lines)} lines")
    names = lines[0].split()
    want = ["time", *want]
    if names != want:
        fail(f"{data} has columns {names}, not {want}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        fail(f"{data}: an unparsed line ({error})")
    if rows.ndim != 2 or rows.shape[1] != len(want) or not np.all(np.isfinite(rows)):
        fail(f"{data}: rows of unequal width or not finite")
    if np.any(np.diff(rows[:, 0]) <= 0):
        fail(f"{data}: time is not increasing")
    return dict(zip(keys, rows.T))


def first_fb_edge(folder, transistors, choice):
    """The first rising fb edge after T_FB_MIN, in a trial's run of T_PRE without any reference edge."""
    data = folder / "pre.txt"
    deck = loop_deck(folder, "pre", transistors, False, choice, 1.0, T_PRE, 0.0, False, data)
    simulate(deck, folder, data, "pre")
    w = read(data)
    edges = measure.crossings(w["t"], w["fb"], corner_vdd() / 2)
    edges = edges[edges >= T_FB_MIN]
    if edges.size == 0:
        fail(f"no fb edge in the first {T_PRE * 1e9:g} ns without reference: the ring or the divider "
             f"does not run; see {deck.with_suffix('.log')}")
    return float(edges[0])


def window(t_ref0):
    """The window's first reference edge, and the saved span (from a period before it)."""
    first = t_ref0 + np.ceil((SETTLE_S - t_ref0) * FREF) / FREF
    return first, first - 1.0 / FREF, first + (WINDOW_PERIODS + 1) / FREF


def figures(w, t_ref0, vdd, power=False):
    """The window's figures, each from model/measure.py."""
    half = vdd / 2
    first, _, _ = window(t_ref0)
    last = first + WINDOW_PERIODS / FREF
    margin = 0.25 / FREF
    ref = measure.crossings(w["t"], w["ref"], half)
    ref = ref[(ref > first - margin) & (ref < last + margin)]
    if ref.size != WINDOW_PERIODS + 1:
        fail(f"{ref.size} reference edges in the window, {WINDOW_PERIODS + 1} expected")
    out = measure.crossings(w["t"], w["out"], half)
    out = out[(out >= ref[0]) & (out < ref[-1])]
    fb = measure.crossings(w["t"], w["fb"], half)
    fb = fb[(fb > ref[0] - margin) & (fb < ref[-1] + margin)]
    least = WINDOW_PERIODS * N // 2
    if out.size < least:
        fail(f"{out.size} output edges in the window, fewer than {least}: the loop is not running")
    if fb.size < WINDOW_PERIODS // 2:
        fail(f"{fb.size} feedback edges in the window, fewer than {WINDOW_PERIODS // 2}")
    inside = (w["t"] >= ref[0]) & (w["t"] <= ref[-1])
    try:
        offset = measure.phase_error_s(ref, fb) * 1e12
        result = {
            "freq_error_ppm": measure.freq_error_ppm(out, ref, N),
            "phase_error_ps": abs(offset),
            "phase_offset_ps": offset,
            "spur_dbc": measure.spur_dbc(out, FREF),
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
        import loopbench
        k = choice["tap_lo"]
        slope = (choice["f_taps"][choice["tap_hi"]] - choice["f_taps"][k]) / (2 * trim.TAP_STEP * corner_vdd())
        choice["v_lock"], _, _ = loopbench.lock_search(folder, choice["band"], choice["v_lock"], slope, corner_vdd())
        t_fb0, t_buffer = loopbench.pre_run(folder, choice, choice["v_lock"])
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
    return figures(read(data), t_ref0, corner_vdd(), power=core), None


def main():
    start = time.monotonic()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistors", action="store_true", help="the whole transistor loop (pll_core)")
    parser.add_argument("--cell", action="append", default=[], choices=sorted(BLOCKS),
                        help="run this block as its transistor cell (repeatable; a trial, not a bench)")
    parser.add_argument("--probe", action="store_true",
                        help="keep vctrl, vc1, up, dn, ref and fb of the whole run (a diagnosis; no figures)")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S["loop"],
                        help=f"wall-clock limit of the loop's ngspice run, s (default {TIMEOUT_S['loop']}: "
                             "the bench's 200 minutes less the rest)")
    parser.add_argument("--bench", choices=("model", "loop"),
                        help="the signoff bench of that name (the architecture, Model)")
    parser.add_argument("--only", choices=("settle",),
                        help="with --bench loop: the settling run alone (a development run, not the bench)")
    args = parser.parse_args()
    if args.bench == "model":
        import modelbench
        modelbench.main()
        return
    if args.only and args.bench != "loop":
        parser.error("--only belongs to --bench loop")
    if args.bench == "loop":
        import loopbench
        loopbench.main(args.only)
        return
    TIMEOUT_S["loop"] = args.timeout
    if args.transistors and args.cell:
        parser.error("--transistors already runs every block as transistors")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model")
    folder.mkdir(parents=True, exist_ok=True)
    core = args.transistors
    transistors = set(BLOCKS) if core else set(args.cell)
    for name in BLOCKS:
        note(f"{name:9s} {'transistors' if name in transistors else 'ideal'}")
    vdd = corner_vdd()
    choice = operating_point("vco_ring" in transistors, folder, vdd)
    result, _ = run_loop(folder, transistors, core, choice, args.probe)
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
              "loop_dc": choice["c_hi"] - choice["c_lo"], "loop_vlock_v": choice["v_lock"],
              "loop_run_s": time.monotonic() - start}
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
