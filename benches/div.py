#!/usr/bin/env python3
"""div bench: the feedback divider at every N = 16..32, at 400 MHz and at the high test frequency.

    python3 benches/div.py            (signoff: the command of the `div` bench, cell vco_ring and div)
    python3 benches/div.py --corner ss --ftest 1760     (outside signoff, while designing)

--ftest MHZ skips the ring and tests at that frequency; --corner picks the developer's corner
(tt 1.8 V 27 C, ss 1.71 V 125 C, ff 1.89 V -40 C). Both are refused under signoff.

At the corner that signoff gives (or the developer's tt, 1.8 V, 27 C):
  1. The VCO's maximum: vco_ring alone, band 7, Vctrl = Vdd, `out` into 20 fF (as in the vco
     bench), trap at 50 steps a cycle; the frequency over 6 whole periods (rising edges 3 to 9).
     The high test frequency is F_MARGIN (1.1) times that (the architecture, Budgets: divider).
  2. The divider, one ngspice run with a case for each (frequency, N): an ideal clock (60 ps
     edges, 50% duty) starting low, its first rising edge a quarter period after t = 0; the
     divider starts from the start state that cells/div.spice documents (just after an fb rising edge); fb
     drives CFB; n[5:0] through RBIT. Each case runs to fb's rising edge PERIODS + 1, three
     division cycles in all, and is judged on:
       - start (the first cycle, from the .ic state): the first fb edge follows the N-th rising
         edge of clk; at 400 MHz it lies within one input period after that edge; at the high
         frequency its delay from that edge is the 400 MHz delay of the same N to half an
         input period (so one input period more or less is caught);
       - ratio: each of the PERIODS whole fb periods after it is N input periods (to a quarter
         period); a missing edge is a wrong ratio;
       - fb high time: from each rising edge to the next falling edge.
  3. Power: N = 32 at 800 MHz, mean supply power of div over PERIODS whole fb periods (the
     clock input's charge comes from the clock source, that is from the ring's tap buffer).
Prints (name = number): div_fvco_max_mhz, div_ftest_mhz, div_wrong_ratios (cases of wrong
ratio, out of 34), div_start_wrong (cases whose first cycle breaks the .ic claim),
fb_high_min_ns, fb_delay_max_ns (largest clk-to-fb delay at 400 MHz), div_power_mw; and one
text line for each wrong case. An ngspice error, a missing data file, or a ring that gives no 9
rising edges exits non-zero and prints no figure.

Time step: trap. The ring at 50 steps a cycle (a frequency). The divider cases count periods
and take tmax = 1/15 of an input period: the step control adds its own steps on every edge
(26 points an input cycle at 2.5 GHz), and fb's edge times there agree with 50 steps a cycle
to 0.3 ps (checked at tt, 2.5 GHz, N = 31; 1.2 ps at 1/25, 2.7 ps at 1/10, 4.5 ps with no
tmax). It keeps a corner to a few minutes.

Under signoff the decks include $SIGNOFF_HEADER (models, temperature, vdd) and $SIGNOFF_NETLIST
(vco_ring, div and their children) and work in $SIGNOFF_DIR. Outside it they take the kit's tt
models and the cells from cells/, at 1.8 V and 27 C (or --corner), and work in build/div/bench.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import divider  # noqa: E402

F_LOW = 400e6        # the low test frequency, Hz
F_POWER = 800e6      # power is stated at 800 MHz (the architecture, Budgets: power)
F_MARGIN = 1.1       # the divider divides right up to the VCO's maximum + 10%
N_ALL = list(range(16, 33))
PERIODS = 2          # whole fb periods judged in each case, after the first edge
TEDGE = 60e-12       # ideal clock's 0-100% edges
CFB = 10e-15         # fb load: the PFD flip-flop's clock pin, the logic's clock entry, wire
CRING = 20e-15       # ring's out load, as in the vco bench
RBIT = 1e3           # n[5:0] are driven through 1 k (logic outputs)
STEPS = 15           # tmax: steps an input cycle (the divider cases)
RING_TRIES = 8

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
        if args.corner or args.ftest:
            fail("--corner and --ftest are for designing outside signoff")
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
        vdd = float(os.environ["SIGNOFF_VDD"])
        return [f'.include "{head}"', f'.include "{netlist}"'], vdd, folder
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    corner = args.corner or "tt"
    vdd, temp = DEV_CORNERS[corner]
    lines = [f".param vdd={vdd}", f".temp {temp}",
             f'.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" {corner}']
    for cell in ("vco_cell", "vco_ring", "div23", "div"):
        path = ROOT / "cells" / f"{cell}.spice"
        if not path.exists():
            fail(f"{path} is missing")
        lines.append(f'.include "{path}"')
    folder = ROOT / "build" / "div" / f"bench_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    return lines, vdd, folder


def simulate(deck, folder, datas):
    """Run ngspice on deck; fail on an error line, a non-zero exit or a missing data file."""
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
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


def ring_max(head, vdd, folder):
    """Band 7 at Vctrl = Vdd: the VCO's maximum, Hz, over rising edges 3 to 9."""
    guess = 0.4e-9
    for _ in range(RING_TRIES):
        tmax = guess / 50
        deck = folder / "div_ring.sp"
        deck.write_text("\n".join([
            "* div bench, step 1: vco_ring's maximum (band 7, Vctrl = Vdd)", *head,
            "Vdd vdd 0 {vdd}", "Vc vctrl 0 {vdd}",
            "Vb0 b0 0 {vdd}", "Vb1 b1 0 {vdd}", "Vb2 b2 0 {vdd}",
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
            guess *= 4
    fail(f"the ring gave no 9 rising edges at 50 steps a cycle in {RING_TRIES} runs")


def bits(n):
    return [(n >> k) & 1 for k in range(6)]


def divider_deck(head, vdd, cases, cell=divider.DIV_CELL):
    """One deck, a tran for each case (f, N); case k writes div_case{k}.raw."""
    f0 = cases[0][0]
    level = {"H": f"{vdd:g}", "L": "0"}
    lines = ["* div bench, step 2: the divider from its .ic state, a case for each (frequency, N)",
             *head,
             "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vclk clk 0 pulse(0 {vdd:g} {0.25 / f0:g} {TEDGE:g} {TEDGE:g} "
             f"{0.5 / f0 - TEDGE:g} {1 / f0:g})"]
    for k in range(6):
        lines += [f"Rn{k} n{k} n{k}s {RBIT:g}", f"Vn{k} n{k}s 0 0"]
    lines += ["Xdut clk n0 n1 n2 n3 n4 n5 fb vdd vss div",
              f"Cfb fb 0 {CFB:g}",
              ".ic " + " ".join(f"v(xdut.{node})={level[value]}" for node, value in divider.div_ic(cell).items())
              + " " + " ".join(f"v({net})={level[value]}" for net, value in divider.DIV_PORT_STATE.items()),
              ".option method=trap",
              ".control"]
    for k, (f, n) in enumerate(cases):
        tstop = (0.25 + n * (PERIODS + 1)) / f + 1.5e-9
        tmax = 1 / (STEPS * f)
        lines.append(f"alter @vclk[pulse] = [ 0 {vdd:g} {0.25 / f:g} {TEDGE:g} {TEDGE:g} "
                     f"{0.5 / f - TEDGE:g} {1 / f:g} ]")
        for b, level in enumerate(bits(n)):
            lines.append(f"alter vn{b} dc = {vdd * level:g}")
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


def main():
    parser = argparse.ArgumentParser(description="div bench")
    parser.add_argument("--corner", choices=sorted(DEV_CORNERS))
    parser.add_argument("--ftest", type=float, help="MHz: test here, without the ring")
    args = parser.parse_args()
    head, vdd, folder = setting(args)
    folder.mkdir(parents=True, exist_ok=True)
    if args.ftest:
        fvco, ftest = None, args.ftest * 1e6
    else:
        fvco = ring_max(head, vdd, folder)
        ftest = F_MARGIN * fvco
    cases = [(F_LOW, n) for n in N_ALL] + [(ftest, n) for n in N_ALL] + [(F_POWER, 32)]
    deck = folder / "div_cases.sp"
    deck.write_text(divider_deck(head, vdd, cases))
    raws = [f"div_case{k}.raw" for k in range(len(cases))]
    simulate(deck, folder, raws)

    wrong, start_wrong, highs, delay_low, lines = 0, 0, [], {}, []
    power = None
    for k, (f, n) in enumerate(cases):
        names, d = readraw(folder / raws[k])
        ok, delay, hi, fb_up = judge(names, d, f, n, vdd)
        if (f, n) == (F_POWER, 32):
            if not ok:
                fail("the power case (800 MHz, N = 32) did not divide right")
            t = d[:, 0]
            sel = (t >= fb_up[0]) & (t <= fb_up[PERIODS])
            i = -d[sel, names.index("i(vdd)")]
            power = vdd * np.trapezoid(i, t[sel]) / (t[sel][-1] - t[sel][0])
            continue
        highs += hi
        if not ok:
            wrong += 1
            got = np.round(np.diff(fb_up[:PERIODS + 1]) * f, 2).tolist()
            lines.append(f"div: wrong ratio at {f / 1e6:.1f} MHz, N = {n}: fb periods {got} "
                         "input periods")
        if delay is None:
            start_wrong += 1
            lines.append(f"div: no first fb edge at {f / 1e6:.1f} MHz, N = {n}")
            continue
        if f == F_LOW:
            delay_low[n] = delay
            good = 0 < delay < 1 / f
        else:
            good = n in delay_low and abs(delay - delay_low[n]) < 0.5 / f
        if not good:
            start_wrong += 1
            lines.append(f"div: first fb edge at {f / 1e6:.1f} MHz, N = {n} is "
                         f"{delay * 1e12:.0f} ps after the N-th clk edge")
    if not highs:
        fail("no fb high time was measured")
    for line in lines:
        print(line)
    if fvco:
        print(f"div_fvco_max_mhz = {fvco / 1e6:.2f}")
    print(f"div_ftest_mhz = {ftest / 1e6:.2f}")
    print(f"div_wrong_ratios = {wrong}")
    print(f"div_start_wrong = {start_wrong}")
    print(f"fb_high_min_ns = {min(highs) * 1e9:.4f}")
    if delay_low:
        print(f"fb_delay_max_ns = {max(delay_low.values()) * 1e9:.4f}")
    print(f"div_power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    main()
