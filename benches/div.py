#!/usr/bin/env python3
"""div bench: the divider at every N = 16..32, at 400 MHz and at 1.1 times the ring's maximum.

With --temperature-ends (the div_temp bench, run at -40 and 125 C at each corner) it tests a subset of N
at three frequencies: the lowest that the logic counts (the ring's band 0 at Vctrl = 0.30 Vdd, measured
here), 400 MHz, and 1.1 times the ring's maximum, both measured at the corner and temperature.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import divider  # noqa: E402

F_LOW = 400e6        # the low test frequency, Hz
F_POWER = 800e6      # power is stated at 800 MHz (the architecture, Budgets: power)
F_MARGIN = 1.1       # the divider divides right up to the VCO's maximum + 10%
N_ALL = list(range(16, 33))
PERIODS = 2          # whole fb periods judged in each case, after the first edge
TEDGE = 100e-12      # the clock source's 0-100% edges, into the clock driver
CWIRE = 10e-15       # fb's wire to the PFD and the logic (estimate)
CRING = 20e-15       # ring's out load, as in the vco bench
# trap at 1/15 of an input period: the step control adds its own points on every edge, and fb's
# edges agree with 50 steps a cycle to 0.3 ps (tt, 2.5 GHz, N = 31; 1.2 ps at 1/25, 4.5 ps with no tmax)
STEPS = 15
RING_TRIES = 8
# the temperature-ends bench: N = 16 and 31 give cells 0..3 p = 0 and p = 1 in the four-cell chain (n5 = 0;
# cell 4 runs beside it with p = 1), N = 32 the five-cell chain (n5 = 1) with cell 4's p = 0. Every N would
# cost about 17 core-minutes a run; these three about 4.
N_ENDS = [16, 31, 32]
F_BAND0 = 0.30       # band 0 at this fraction of Vdd on vctrl: the lowest frequency the logic counts
BAND0_TRIES = 12     # the band-0 search grows its guess 16 times a try (kHz at ss, -40 C)
DECKS = 3            # the cases split over this many decks, run side by side (one thread each)

# Drivers and loads as on the chip. The ring's tap buffer drives clk: clkbuf_8 has its last stage
# (eight 0.42 um nfets) and about its pfet drive. The logic's outputs leave through buf_4, the
# flow's port buffer. fb drives the clock pins of the PFD's flip-flop and of the logic's first one
# (both dfrtp_1). Drivers and loads share a supply of their own, so the power figure is the divider's.
KIT = ("sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__dfrtp_1")

ERRORS = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                    r"no such vector|unable to open|undefined parameter|too (few|many) parameters|"
                    r"could not find|unknown subckt|singular matrix", re.I | re.M)


def fail(msg):
    print(f"div: {msg}", file=sys.stderr)
    sys.exit(1)


DEV_CORNERS = {"tt": (1.8, 27), "ss": (1.71, 125), "ff": (1.89, -40)}


def setting(args):
    """(header lines, vdd, work folder): signoff's, or the developer's corner (tt: 1.8 V, 27 C)."""
    head, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if head or netlist:
        if not (head and netlist):
            fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must both be set under signoff")
        if args.corner or args.ftest or args.temp is not None:
            fail("--corner, --temp and --ftest are for designing outside signoff")
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
        vdd = float(os.environ["SIGNOFF_VDD"])
        return [f'.include "{head}"', f'.include "{netlist}"'], vdd, folder
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    corner = args.corner or "tt"
    vdd, temp = DEV_CORNERS[corner]
    if args.temp is not None:
        temp = args.temp
    lines = [f".param vdd={vdd}", f".temp {temp}",
             f'.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" {corner}']
    lines.append(f'.include "{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"')
    for cell in ("vco_cell", "vco_ring", "div23", "div"):
        path = ROOT / "cells" / f"{cell}.spice"
        if not path.exists():
            fail(f"{path} is missing")
        lines.append(f'.include "{path}"')
    folder = ROOT / "build" / "div" / f"bench_{corner}_{temp:g}c{'_ends' if args.temperature_ends else ''}"
    folder.mkdir(parents=True, exist_ok=True)
    return lines, vdd, folder


def simulate(deck, folder, datas):
    """Run ngspice on deck; fail on an error line, a non-zero exit or a missing data file."""
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        # Written once per folder: the case decks run side by side, and rewriting the file could
        # leave one ngspice reading it empty.
        init = folder / ".spiceinit"
        text = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
        if not init.exists() or init.read_text() != text:
            init.write_text(text)
        env["SPICE_USERINIT_DIR"] = str(folder)
    for d in datas:
        (folder / d).unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    if run.returncode != 0 or ERRORS.search(log):
        bad = ERRORS.search(log)
        fail(f"ngspice failed on {deck.name} (exit {run.returncode}): "
             f"{bad.group(0) if bad else log[-400:]}")
    for d in datas:
        if not (folder / d).exists():
            fail(f"{deck.name} wrote no {d}")


def readraw(path):
    """An ngspice binary raw file: (names, array of points x vectors)."""
    with open(path, "rb") as f:
        names, nvar, npts = [], 0, 0
        while True:
            line = f.readline()
            if not line:
                fail(f"{path}: no binary data")
            line = line.decode(errors="replace")
            if line.startswith("No. Variables"):
                nvar = int(line.split(":")[1])
            elif line.startswith("No. Points"):
                npts = int(line.split(":")[1])
            elif line.startswith("Variables"):
                names = [f.readline().decode().split()[1].lower() for _ in range(nvar)]
            elif line.startswith("Binary"):
                break
        data = np.fromfile(f, dtype=np.float64, count=nvar * npts)
    if data.size != nvar * npts or npts < 2:
        fail(f"{path}: {data.size} values, {nvar} x {npts} expected")
    return names, data.reshape(npts, nvar)


def crossings(t, v, level, rising):
    """Times where v crosses level, rising or falling, by linear interpolation."""
    above = v > level
    idx = np.where((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def ring_freq(head, vdd, folder, band, vctrl, guess, tries, grow):
    """vco_ring's frequency in a band at a vctrl, Hz, over rising edges 3 to 9 (trap, 50 steps a cycle).

    The run lasts 11 guessed periods; a period under 0.7 of the guess runs again with the period
    found, fewer than 3 rising edges with the guess `grow` times longer.
    """
    b = [(band >> k) & 1 for k in range(3)]
    for _ in range(tries):
        tmax = guess / 50
        deck = folder / "div_ring.sp"
        deck.write_text("\n".join([
            f"* div bench, step 1: vco_ring in band {band} at Vctrl = {vctrl:g} V", *head,
            "Vdd vdd 0 {vdd}", f"Vc vctrl 0 {vctrl:g}",
            f"Vb0 b0 0 {vdd * b[0]:g}", f"Vb1 b1 0 {vdd * b[1]:g}", f"Vb2 b2 0 {vdd * b[2]:g}",
            "Xring vctrl b0 b1 b2 out vdd 0 vco_ring",
            f"Cout out 0 {CRING:g}",
            ".ic v(xring.n1)=0",
            ".option method=trap",
            ".control",
            f"tran {tmax:g} {11 * guess:g} 0 {tmax:g}",
            "write div_ring.raw v(out)",
            ".endc", ".end", ""]))
        simulate(deck, folder, ["div_ring.raw"])
        names, d = readraw(folder / "div_ring.raw")
        up = crossings(d[:, 0], d[:, names.index("v(out)")], vdd / 2, True)
        if len(up) >= 9:
            period = (up[8] - up[2]) / 6
            if period >= 0.7 * guess:
                return 1 / period
            guess = period
        elif len(up) >= 3:
            guess = 1.05 * (up[2] - up[1])
        else:
            guess *= grow
    fail(f"the ring in band {band} at {vctrl:g} V gave no 9 rising edges at 50 steps a cycle in {tries} runs")


def ring_max(head, vdd, folder):
    """Band 7 at Vctrl = Vdd: the VCO's maximum, Hz."""
    return ring_freq(head, vdd, folder, 7, vdd, 0.4e-9, RING_TRIES, 4)


def ring_band0(head, vdd, folder):
    """Band 0 at Vctrl = 0.30 Vdd: the lowest frequency that the logic counts, Hz."""
    return ring_freq(head, vdd, folder, 0, F_BAND0 * vdd, 2e-9, BAND0_TRIES, 16)


def pulse_times(f):
    """The clock's delay, edge, high time and period on a grid of 2^-50 s (under 1 fs).

    ngspice places a pulse's breakpoints by reducing the time modulo the period; with times that are
    not exact in binary that can land just short of an edge, and the step then runs across the
    edge unseen (at kHz, where the step may grow to 1/15 of a period). On the grid every sum is exact.
    """
    grid = 2.0 ** -50
    return [round(x / grid) * grid for x in (0.25 / f, TEDGE, 0.5 / f - TEDGE, 1 / f)]


def bits(n):
    return [(n >> k) & 1 for k in range(6)]


def divider_deck(head, vdd, cases, cell=divider.DIV_CELL):
    """One deck, a tran for each case (k, f, N); case k writes div_case{k}.raw."""
    f0 = cases[0][1]
    level = {"H": f"{vdd:g}", "L": "0"}
    delay0, edge0, high0, period0 = pulse_times(f0)
    lines = ["* div bench, step 2: the divider from its start state, a case for each (frequency, N)",
             *head,
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vdr vdr 0 {vdd}",
             f"Vclk clks 0 pulse(0 {vdd:g} {delay0!r} {edge0!r} {edge0!r} {high0!r} {period0!r})",
             f"Xclk clks 0 0 vdr vdr clk {KIT[0]}"]
    for k in range(6):
        lines += [f"Vn{k} n{k}s 0 0", f"Xn{k} n{k}s 0 0 vdr vdr n{k} {KIT[1]}"]
    lines += ["Xdut clk n0 n1 n2 n3 n4 n5 fb vdd vss div",
              "* fb's loads: the PFD's flip-flop (D high) and the logic's first flip-flop",
              f"Xpfd fb vdr vdr 0 0 vdr vdr qpfd {KIT[2]}",
              f"Xlog fb 0 vdr 0 0 vdr vdr qlog {KIT[2]}",
              f"Cwire fb 0 {CWIRE:g}",
              ".ic " + " ".join(f"v(xdut.{node})={level[value]}" for node, value in divider.div_ic(cell).items())
              + " " + " ".join(f"v({net})={level[value]}" for net, value in divider.DIV_PORT_STATE.items()),
              ".option method=trap",
              ".control"]
    for k, f, n in cases:
        tstop = (0.25 + n * (PERIODS + 1)) / f + 1.5e-9
        tmax = 1 / (STEPS * f)
        delay, edge, high, period = pulse_times(f)
        lines.append(f"alter @vclk[pulse] = [ 0 {vdd:g} {delay!r} {edge!r} {edge!r} {high!r} {period!r} ]")
        for b, bit in enumerate(bits(n)):
            lines.append(f"alter vn{b} dc = {vdd * bit:g}")
        lines += [f"tran {tmax:g} {tstop:g} 0 {tmax:g}",
                  f"write div_case{k}.raw v(clk) v(fb) i(vdd)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def judge(names, d, f, n, vdd):
    """(ratio right, first-edge delay after the N-th clk edge, fb high times, fb edges)."""
    t = d[:, 0]
    clk_up = crossings(t, d[:, names.index("v(clk)")], vdd / 2, True)
    fb = d[:, names.index("v(fb)")]
    fb_up = crossings(t, fb, vdd / 2, True)
    fb_dn = crossings(t, fb, vdd / 2, False)
    fb_dn = fb_dn[fb_dn > t[0] + 1e-15]
    if len(fb_up) < PERIODS + 1 or len(clk_up) < n:
        return False, None, [], fb_up
    periods = np.diff(fb_up[:PERIODS + 1]) * f
    ratio_ok = bool(np.all(np.abs(periods - n) < 0.25))
    delay = fb_up[0] - clk_up[n - 1]
    highs = []
    for up in fb_up[:PERIODS + 1]:
        later = fb_dn[fb_dn > up]
        if len(later):
            highs.append(later[0] - up)
    return ratio_ok, delay, highs, fb_up


def run_cases(head, vdd, folder, cases):
    """Simulate the cases (frequency, N), DECKS decks side by side; the raw file names, in order."""
    raws = [f"div_case{k}.raw" for k in range(len(cases))]
    jobs = []
    for g in range(DECKS):
        mine = [(k, f, n) for k, (f, n) in enumerate(cases) if k % DECKS == g]
        if not mine:
            continue
        deck = folder / f"div_cases{g}.sp"
        deck.write_text(divider_deck(head, vdd, mine))
        jobs.append((deck, [raws[k] for k, _, _ in mine]))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        for done in [pool.submit(simulate, deck, folder, datas) for deck, datas in jobs]:
            done.result()
    return raws


def main():
    parser = argparse.ArgumentParser(description="div bench")
    parser.add_argument("--corner", choices=sorted(DEV_CORNERS), help="outside signoff only")
    parser.add_argument("--temp", type=float, help="deg C, in place of the corner's (outside signoff only)")
    parser.add_argument("--ftest", type=float, help="MHz: test here, without the ring (outside signoff only)")
    parser.add_argument("--temperature-ends", action="store_true",
                        help="the div_temp bench: N_ENDS at the lowest counted frequency, 400 MHz and the top")
    args = parser.parse_args()
    head, vdd, folder = setting(args)
    folder.mkdir(parents=True, exist_ok=True)
    if args.ftest:
        fvco, ftest = None, args.ftest * 1e6
    else:
        fvco = ring_max(head, vdd, folder)
        ftest = F_MARGIN * fvco
    if args.temperature_ends:
        flow = ring_band0(head, vdd, folder)
        # 400 MHz first: the start rule of the other frequencies reads its delays
        cases = [(F_LOW, n) for n in N_ENDS] + [(flow, n) for n in N_ENDS] + [(ftest, n) for n in N_ENDS]
    else:
        flow = None
        cases = [(F_LOW, n) for n in N_ALL] + [(ftest, n) for n in N_ALL] + [(F_POWER, 32)]
    raws = run_cases(head, vdd, folder, cases)

    wrong, start_wrong, highs, delay_low, lines = 0, 0, [], {}, []
    power = None
    for k, (f, n) in enumerate(cases):
        names, d = readraw(folder / raws[k])
        ok, delay, hi, fb_up = judge(names, d, f, n, vdd)
        if (f, n) == (F_POWER, 32) and not args.temperature_ends:
            if not ok:
                fail("the power case (800 MHz, N = 32) did not divide right")
            # the divider's own supply (the clock's charge comes from its driver)
            t = d[:, 0]
            sel = (t >= fb_up[0]) & (t <= fb_up[PERIODS])
            i = -d[sel, names.index("i(vdd)")]
            power = vdd * np.trapezoid(i, t[sel]) / (t[sel][-1] - t[sel][0])
            continue
        highs += hi
        if not ok:
            wrong += 1
            got = np.round(np.diff(fb_up[:PERIODS + 1]) * f, 2).tolist()
            lines.append(f"div: wrong ratio at {f / 1e6:.4g} MHz, N = {n}: fb periods {got} "
                         "input periods")
        if delay is None:
            start_wrong += 1
            lines.append(f"div: no first fb edge at {f / 1e6:.4g} MHz, N = {n}")
            continue
        # start: the first fb edge follows the N-th clk edge, within one input period at 400 MHz;
        # at the other frequencies by the 400 MHz delay of the same N, to half an input period
        if f == F_LOW:
            delay_low[n] = delay
            good = 0 < delay < 1 / f
        else:
            good = n in delay_low and abs(delay - delay_low[n]) < 0.5 / f
        if not good:
            start_wrong += 1
            lines.append(f"div: first fb edge at {f / 1e6:.4g} MHz, N = {n} is "
                         f"{delay * 1e12:.0f} ps after the N-th clk edge")
    if not highs:
        fail("no fb high time was measured")
    for line in lines:
        print(line)
    if fvco:
        print(f"div_fvco_max_mhz = {fvco / 1e6:.2f}")
    if flow:
        # the ring's band 0 at 0.30 Vdd: the lowest frequency tested
        print(f"div_flow_mhz = {flow / 1e6:.6g}")
    print(f"div_ftest_mhz = {ftest / 1e6:.2f}")
    # cases with an fb period that is not N input periods, to a quarter period
    print(f"div_wrong_ratios = {wrong}")
    # cases whose first cycle from the start state breaks the rule above
    print(f"div_start_wrong = {start_wrong}")
    print(f"fb_high_min_ns = {min(highs) * 1e9:.4f}")
    # the largest clk-to-fb delay at 400 MHz
    if delay_low:
        print(f"fb_delay_max_ns = {max(delay_low.values()) * 1e9:.4f}")
    if power is not None:
        print(f"div_power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    main()
