#!/usr/bin/env python3
"""Balanced-cell sizing of the ring's delay cell, vco_cell, on ngspice."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "vco_cell.spice"
RING = ROOT / "cells" / "vco_ring.spice"
EXTRACTED = ROOT / "build" / "layout" / "vco_ring_extracted.spice"
OUT = ROOT / "build" / "sizing"
REPORT = ROOT / "sizing" / "sizing_report.txt"

# The specification's method (the oscillator paragraph) and the reference note on sizing
# current-starved ring VCOs (sections 2 and 3). The cell is read from cells/vco_cell.spice and
# every chain is built from that very netlist with the sizes substituted; m, the legs and the
# switches stay the schematic's (the design review, DR-7).
WN = 0.42             # um, minimum width (the specification: Wn is minimum)
LMIN = 0.15           # um
L_GRID = 0.005        # um, the kit's grid; L is rounded down onto it (shorter is faster)
W_GRID = 0.01         # um
WP_MAX = 20.0         # um; a unit that needs a wider PMOS to balance is out of range
TARGET_HZ = 880e6     # the budget (limit 800 MHz)
FMIN_BUDGET_HZ = 360e6
OVERLAP_BUDGET_PCT = 20.0
# td is the delay of a 17-cell chain from the input of cell 6 (node c5) to the output of cell 15
# (c15) over ten cells, and f = 1 / (2 * 5 * td), checked against the closed ring
CHAIN_CELLS = 17
CHAIN_FROM, CHAIN_TO = 5, 15
BALANCE = ("tt", 1.8, 27.0)     # Wp gives the NMOS's current at Vgs = Vds = Vdd/2 here
SIZING = ("ss", 1.71, 125.0)    # the dichotomy on L runs here, with the ring's wire and dummy loads
# band 0's bottom at ff and tt (DR-5) and the overlap of adjacent bands, at the hot corners
HOT = [("ss", 1.71, 125.0), ("tt", 1.8, 125.0), ("ff", 1.89, 125.0)]
VFRAC_TOP, VFRAC_BOTTOM = 0.8, 0.3
RETRIES = 6           # runs of a chain point whose edges did not all arrive, or came too early


class SizingError(Exception):
    """The sizing cannot go on; the message says why."""


class EdgeError(SizingError):
    """Edge times that do not give a delay (missing, extra or out of order)."""


class MissingEdge(EdgeError):
    """An input edge with no output edge after it: the run was too short."""


class SwappedEdge(EdgeError):
    """An output edge of the wrong polarity for the number of inversions between the two nodes."""


# ---------------------------------------------------------------------------- netlists

def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"missing netlist: {path} (make netlists writes cells/vco_cell.spice)")
    return path.read_text()


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for raw in text.split("\n"):
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet_01v8\b(.*)$", re.I)


def device(line):
    """(name, [d, g, s, b], 'n' or 'p', parameter text) of a kit MOSFET line, else None."""
    match = DEVICE.match(line)
    if not match:
        return None
    return match[1], [match[2], match[3], match[4], match[5]], match[6].lower(), match[7]


def parameter(params, key):
    match = re.search(rf"(?<!\S){key}\s*=\s*(\S+)", params, re.I)
    if not match:
        raise SizingError(f"no {key}= in '{params.strip()}'")
    return float(match[1])


def with_size(line, w, l):
    """The line with W= and L= set (in um)."""
    line = re.sub(r"(?<=\s)W\s*=\s*[\d.eE+-]+", f"W={w:.6g}", line, count=1)
    return re.sub(r"(?<=\s)L\s*=\s*[\d.eE+-]+", f"L={l:.6g}", line, count=1)


def cell_unit(cell_text):
    """The unit of the cell as drawn: Wn, Wp, L and m of the core devices (the MOSFETs on `in`)."""
    core = {}
    for line in logical_lines(cell_text):
        found = device(line)
        if found and found[1][1].lower() == "in":
            core[found[2]] = found[3]
    if set(core) != {"n", "p"}:
        raise SizingError("the cell has no core NMOS and PMOS on its input `in`")
    return {"wn": parameter(core["n"], "W"), "wp": parameter(core["p"], "W"), "l": parameter(core["n"], "L"),
            "m": parameter(core["n"], "m")}


def size_cell(cell_text, wn, wp, l):
    """The cell netlist with the unit's sizes put in: NMOS on in/vctrl and PMOS on in/vp; switches kept."""
    if not re.search(r"(?im)^\.subckt\s+vco_cell\s", cell_text):
        raise SizingError("the cell netlist has no .subckt vco_cell")
    out, changed = [], {"n": 0, "p": 0}
    for line in logical_lines(cell_text):
        found = device(line)
        if found:
            gate, kind = found[1][1].lower(), found[2]
            if kind == "n" and gate in ("in", "vctrl") or kind == "p" and gate in ("in", "vp"):
                line = with_size(line, wn if kind == "n" else wp, l)
                changed[kind] += 1
        out.append(line)
    if not changed["n"] or not changed["p"]:
        raise SizingError("the cell netlist has no sized NMOS or PMOS devices")
    return "\n".join(out)


UNIT_DEVICES = re.compile(r"^(XMN1[A-Z]?|XD\d+[AB][NP]|XT[AB][NP])$", re.I)
MIRROR = re.compile(r"^(XMN1[A-Z]?|XMP1)$", re.I)


def mirror_offset(ring_text):
    """How much longer the mirror's PMOS diode XMP1 is drawn than its NMOS segments XMN1*, um."""
    lengths = {"n": set(), "p": set()}
    for line in logical_lines(ring_text):
        found = device(line)
        if found and MIRROR.match(found[0]):
            lengths[found[2]].add(parameter(found[3], "L"))
    if len(lengths["n"]) != 1 or len(lengths["p"]) != 1:
        raise SizingError(f"the mirror needs NMOS segments of one L and one PMOS XMP1, found {lengths}")
    return lengths["p"].pop() - lengths["n"].pop()


def size_ring(ring_text, wn, wp, l):
    """The ring netlist with its unit devices (the mirror's NMOS segments, tap buffer, dummies) of the unit
    (wn, wp, l), and the mirror's PMOS of width wp, kept longer than l by its drawn offset."""
    if not re.search(r"(?im)^\.subckt\s+vco_ring\s", ring_text):
        raise SizingError("the ring netlist has no .subckt vco_ring")
    offset = mirror_offset(ring_text)
    out = []
    for line in logical_lines(ring_text):
        found = device(line)
        if found and UNIT_DEVICES.match(found[0]):
            line = with_size(line, wn if found[2] == "n" else wp, l)
        elif found and found[0].upper() == "XMP1":
            line = with_size(line, wp, round(l + offset, 4))
        out.append(line)
    return "\n".join(out)


def spice_value(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([\d.]+(?:e[-+]?\d+)?)([fpnumk]?)", word.lower())
    if not match:
        raise SizingError(f"not a plain value: {word}")
    return float(match[1]) * scale.get(match[2], 1.0)


def wire_load(extracted_text):
    """The wiring capacitance on a stage node: all capacitors on n1 (to ground and coupling) in the
    drawn ring's extraction (layout/vco_ring.tcl, `make layout`)."""
    total = 0.0
    for line in logical_lines(extracted_text):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and "n1" in words[1:3]:
            total += spice_value(words[3])
    if total <= 0:
        raise SizingError("the extracted ring holds no capacitance on n1")
    return total


def stage_load(ring_text, cw):
    """The elements that load the ring's node n1 (its wiring cw and its dummy XD1*), for the chain."""
    lines = [line for line in logical_lines(ring_text) if re.match(r"(?i)^XD1[AB][NP]\s", line)]
    if not lines:
        raise SizingError("the ring has no dummy load XD1* on n1")
    return [f"CW1 n1 vss {cw:.6g}", *lines]


def mirror(ring_text):
    """The mirror's devices (the NMOS segments XMN1* and the PMOS diode XMP1) as the chain's vp."""
    lines = [line for line in logical_lines(ring_text) if (found := device(line)) and MIRROR.match(found[0])]
    kinds = [device(line)[2] for line in lines]
    if "n" not in kinds or kinds.count("p") != 1:
        raise SizingError("the ring has no mirror: NMOS segments XMN1* and a PMOS diode XMP1")
    return lines


def renamed(line, mapping):
    words = line.split()
    name, rest = words[0], words[1:]
    count = 2 if name[0] in "Cc" else 4
    nodes = [mapping.get(node, node) for node in rest[:count]]
    return " ".join([name + mapping["@"], *nodes, *rest[count:]])


# ---------------------------------------------------------------------------- ngspice

def spiceinit(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")


def kit_models(process):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lib = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not lib.is_file():
        raise SizingError(f"missing kit models: {lib}")
    return f".lib {lib} {process}"


def run_ngspice(deck, path):
    """Run a deck in batch mode in its folder; raise on any ngspice error. Returns the log's text."""
    path = Path(path)
    spiceinit(path.parent)
    path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(path.parent))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    bad = [line for line in log.split("\n") if re.match(r"\s*(Error|error:|Fatal)", line) or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise SizingError(f"ngspice failed on {path}: {(bad or ['exit code %d' % done.returncode])[0].strip()}")
    return log


def read_waves(path):
    """wrdata with one time column and a header: {name: column}."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"ngspice wrote no {path}")
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {name: data[:, i] for i, name in enumerate(names)}


# ---------------------------------------------------------------------------- edges and delays

def crossings(t, v, level):
    """Times at which v crosses level, with +1 for a rising and -1 for a falling edge (linear in between)."""
    t, v = np.asarray(t, float), np.asarray(v, float) - level
    above = v >= 0
    edges = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        share = v[i] / (v[i] - v[i + 1])
        edges.append((float(t[i] + share * (t[i + 1] - t[i])), 1 if above[i + 1] else -1))
    return edges


def chain_delay(edges_in, edges_out, inversions):
    """Mean delay from each input edge to its output edge, pairing them in order.

    Between the two nodes lie `inversions` inverting cells, so an output edge has the input's polarity
    when that count is even. A missing, extra, early or wrongly polarised output edge raises EdgeError.
    """
    if not edges_in:
        raise MissingEdge("no edge at the chain's measuring input")
    later = [edge for edge in edges_out if edge[0] > edges_in[0][0]]
    if len(later) < len(edges_in):
        raise MissingEdge(f"{len(edges_in)} input edges but {len(later)} output edges after them")
    if len(later) > len(edges_in):
        raise EdgeError(f"{len(later)} output edges for {len(edges_in)} input edges: a glitch or a wrong pairing")
    delays = []
    for (t_in, p_in), (t_out, p_out) in zip(edges_in, later):
        wanted = p_in if inversions % 2 == 0 else -p_in
        if p_out != wanted:
            raise SwappedEdge(f"the output edge at {t_out:.4g} s is {'rising' if p_out > 0 else 'falling'}, but "
                              f"{inversions} inversions make the input's {'rising' if p_in > 0 else 'falling'} "
                              f"edge at {t_in:.4g} s {'rising' if wanted > 0 else 'falling'}")
        delays.append(t_out - t_in)
    if min(delays) <= 0:
        raise EdgeError("an output edge comes before its input edge")
    return float(np.mean(delays))


def cell_delay(waves, vdd, inversions=CHAIN_TO - CHAIN_FROM):
    """td of one cell from a chain's waves (time, input node, output node)."""
    t, a, b = waves["time"], waves[f"v(c{CHAIN_FROM})"], waves[f"v(c{CHAIN_TO})"]
    return chain_delay(crossings(t, a, vdd / 2), crossings(t, b, vdd / 2), inversions) / inversions


def period(t, v, level, skip=2, whole=None):
    """Mean period over whole periods (rising edge to rising edge) after `skip` start-up periods."""
    rises = [time for time, polarity in crossings(t, v, level) if polarity > 0][skip:]
    if whole is not None:
        rises = rises[: whole + 1]
    if len(rises) < 3:
        raise MissingEdge(f"only {len(rises)} rising edges after start-up")
    return (rises[-1] - rises[0]) / (len(rises) - 1)


def dichotomy(f_of_l, target, lo, hi, iterations):
    """The longest L in [lo, hi] with f(L) >= target, f falling with L; `iterations` halvings at most.

    Returns (L, f(L), trace). f(lo) below the target makes the sizing impossible (SizingError).
    """
    trace = []

    def f(l):
        value = f_of_l(l)
        trace.append((l, value))
        return value

    f_lo = f(lo)
    if f_lo < target:
        raise SizingError(f"f = {f_lo / 1e6:.0f} MHz at L = {lo} um is below {target / 1e6:.0f} MHz: the sizing is impossible")
    f_hi = f(hi)
    if f_hi >= target:
        return hi, f_hi, trace
    for _ in range(iterations):
        mid = (lo + hi) / 2
        f_mid = f(mid)
        if f_mid >= target:
            lo, f_lo = mid, f_mid
        else:
            hi = mid
    return lo, f_lo, trace


# ---------------------------------------------------------------------------- the cell's circuits

def band_sources(band, vdd):
    lines = []
    for bit in range(3):
        on = band >> bit & 1
        lines += [f"Vb{bit} b{bit} 0 {vdd * on:g}", f"Vb{bit}n b{bit}n 0 {vdd * (1 - on):g}"]
    return lines


def chain_timing(guess):
    """Input pulse start, edge and high time, and time step, for a cell delay of about `guess`.
    A delay in [guess / 2.5, 1.5 guess] is taken; else the point runs again (chain_delays)."""
    return 2 * guess, 1.5 * guess, 25 * guess, guess / 10


def chain_deck(cell, ring, cw, corner, points, folder, tag):
    """One deck that runs a 17-cell chain at each (band, vfrac, td_guess) of points, one wrdata file each."""
    process, vdd, temp = corner
    lines = [f"* 17-cell chain of vco_cell at {process} {vdd} V {temp} C", kit_models(process), f".temp {temp}",
             ".option method=trap", cell, f"Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vc vctrl 0 {vdd * 0.8}",
             *band_sources(7, vdd), *mirror(ring), f"Vin c0 0 pulse(0 {vdd} 1n 50p 50p 1n 4n)"]
    load = stage_load(ring, cw)
    for k in range(1, CHAIN_CELLS + 1):
        lines.append(f"X{k} c{k - 1} c{k} vctrl vp b0 b1 b2 b0n b1n b2n vdd vss vco_cell")
        mapping = {"@": f"_{k}", "n1": f"c{k}", "d1": f"d{k}", "e1": f"e{k}"}
        lines += [renamed(line, mapping) for line in load]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    files = []
    for i, (band, vfrac, guess) in enumerate(points):
        start, edge, high, step = chain_timing(guess)
        stop = start + 2 * high + 2 * edge + 2 * guess
        files.append(folder / f"{tag}_{i}.dat")
        lines += [f"alter vc dc = {vfrac * vdd:.6g}"]
        lines += [f"alter vb{bit} dc = {vdd * (band >> bit & 1):g}" for bit in range(3)]
        lines += [f"alter vb{bit}n dc = {vdd * (1 - (band >> bit & 1)):g}" for bit in range(3)]
        lines += [f"alter @vin[pulse] = [ 0 {vdd} {start:.6g} {edge:.6g} {edge:.6g} {high:.6g} {4 * high:.6g} ]",
                  f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                  f"wrdata {files[-1].name} v(c{CHAIN_FROM}) v(c{CHAIN_TO})", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", files


def chain_delays(cell, ring, cw, corner, points, folder, tag):
    """td at each (band, vfrac, td_guess). A point whose edges did not all arrive runs again with a guess
    from its first edge at cell 6's input (or 4x longer); one whose td is under guess / 2.5 runs again with
    its td as the guess, so that every td is taken with about 10 time steps a cell delay."""
    result, todo = {}, {i: point for i, point in enumerate(points)}
    for attempt in range(RETRIES + 1):
        if not todo:
            break
        keys = sorted(todo)
        deck, files = chain_deck(cell, ring, cw, corner, [todo[key] for key in keys], folder, f"{tag}_{attempt}")
        run_ngspice(deck, folder / f"{tag}_{attempt}.sp")
        for key, path in zip(keys, files):
            band, vfrac, guess = todo[key]
            waves = read_waves(path)
            try:
                td = cell_delay(waves, corner[1])
            except MissingEdge:
                first = crossings(waves["time"], waves[f"v(c{CHAIN_FROM})"], corner[1] / 2)
                start = chain_timing(guess)[0]
                late = (first[0][0] - start) / CHAIN_FROM if first else 0
                todo[key] = (band, vfrac, max(4 * guess, 1.2 * late))
                continue
            if td < guess / 2.5:
                todo[key] = (band, vfrac, td)
                continue
            result[key] = td
            del todo[key]
    if todo:
        raise SizingError(f"chain edges never arrived at {corner}: points {[points[key][:2] for key in todo]}")
    return [result[i] for i in range(len(points))]


def balance_deck(l, widths, vdd, temp, process):
    half = vdd / 2
    lines = [f"* balance of the unit at L = {l} um, Vgs = Vds = Vdd/2", kit_models(process), f".temp {temp}",
             f"Vdd vdd 0 {vdd}", f"Vh h 0 {half}", "Vn dn h 0",
             f"XN dn h 0 0 sky130_fd_pr__nfet_01v8 L={l} W={WN} nf=1 mult=1 m=1"]
    for i, w in enumerate(widths):
        lines += [f"Vp{i} h dp{i} 0", f"XP{i} dp{i} h vdd vdd sky130_fd_pr__pfet_01v8 L={l} W={w:.4g} nf=1 mult=1 m=1"]
    lines += [".control", "op", "print i(vn)", *[f"print i(vp{i})" for i in range(len(widths))], "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def balanced_wp(l, folder):
    """Wp (on the 0.01 um grid) whose current equals the minimum NMOS's at Vgs = Vds = Vdd/2, tt, 27 C."""
    process, vdd, temp = BALANCE
    widths = np.round(np.concatenate([np.arange(0.42, 4.0, 0.02), np.arange(4.0, WP_MAX + 0.01, 0.25)]), 4)
    log = run_ngspice(balance_deck(l, widths, vdd, temp, process), folder / f"balance_L{l:.4f}.sp")
    values = dict(re.findall(r"(?m)^i\((v\w+)\)\s*=\s*(\S+)", log))
    try:
        i_n = abs(float(values["vn"]))
        i_p = np.array([abs(float(values[f"vp{i}"])) for i in range(len(widths))])
    except KeyError as missing:
        raise SizingError(f"the balance run printed no current {missing}") from None
    if i_p[-1] < i_n:
        return None, i_n
    k = int(np.argmax(i_p >= i_n))
    if k == 0:
        return widths[0], i_n
    w = widths[k - 1] + (i_n - i_p[k - 1]) * (widths[k] - widths[k - 1]) / (i_p[k] - i_p[k - 1])
    return round(math.ceil(w / W_GRID - 1e-6) * W_GRID, 2), i_n


def ring_deck(cell, ring, corner, band, vfrac, guess, path):
    process, vdd, temp = corner
    step, stop = guess / 50, 24 * guess
    lines = [f"* closed vco_ring at {process} {vdd} V {temp} C", kit_models(process), f".temp {temp}",
             ".option method=trap", cell, ring, f"Vdd vdd 0 {vdd}", f"Vc vctrl 0 {vfrac * vdd:.6g}",
             *[f"Vb{bit} b{bit} 0 {vdd * (band >> bit & 1):g}" for bit in range(3)],
             "Xdut vctrl b0 b1 b2 out vdd 0 vco_ring", "Cout out 0 20f", ".ic v(xdut.n1)=0",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", f"wrdata {path.name} v(xdut.n1) v(out)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_frequency(cell, ring, corner, band, vfrac, guess, folder):
    path = folder / f"ring_{corner[0]}{corner[2]:g}_b{band}.dat"
    run_ngspice(ring_deck(cell, ring, corner, band, vfrac, guess, path), path.with_suffix(".sp"))
    waves = read_waves(path)
    return 1 / period(waves["time"], waves["v(out)"], corner[1] / 2, skip=3)


# ---------------------------------------------------------------------------- the run

def shown(path):
    """A path as the project names it, from its root, where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def overlap_pct(lows, highs):
    """Least overlap of adjacent bands: (f_high(i) - f_low(i+1)) over the mean of the two centres, in %."""
    centres = [(lo + hi) / 2 for lo, hi in zip(lows, highs)]
    return min(100 * (highs[i] - lows[i + 1]) / ((centres[i] + centres[i + 1]) / 2) for i in range(len(lows) - 1))


def size(cell_path, ring_path, extracted_path, out, iterations, l_hi, say):
    cell_text, ring_text = read_netlist(cell_path), read_netlist(ring_path)
    unit = cell_unit(cell_text)
    cw = wire_load(read_netlist(extracted_path))
    out.mkdir(parents=True, exist_ok=True)
    say(f"cell {shown(cell_path)}: m = {unit['m']:g} units; ring {shown(ring_path)}: wiring {cw * 1e15:.4g} fF a stage node, from {shown(extracted_path)}")
    say(f"target {TARGET_HZ / 1e6:.0f} MHz in band 7 (K = 3) at Vctrl = {VFRAC_TOP} Vdd, {SIZING[0]} {SIZING[1]} V {SIZING[2]:g} C")
    guesses = {"td": 0.1e-9}

    def f_of_l(l):
        wp, i_n = balanced_wp(l, out)
        if wp is None:
            say(f"  L = {l:.4f} um: no Wp <= {WP_MAX} um balances {i_n * 1e6:.2f} uA: out of range")
            return 0.0
        cell = size_cell(cell_text, WN, wp, l)
        ring = size_ring(ring_text, WN, wp, l)
        td = chain_delays(cell, ring, cw, SIZING, [(7, VFRAC_TOP, guesses["td"])], out, f"chain_L{l:.4f}")[0]
        guesses["td"] = td
        f = 1 / (10 * td)
        say(f"  L = {l:.4f} um: Wp = {wp:.2f} um (Wp/Wn = {wp / WN:.2f}, I = {i_n * 1e6:.2f} uA), td = {td * 1e12:.1f} ps, f = {f / 1e6:.1f} MHz")
        return f

    say(f"dichotomy on L in [{LMIN}, {l_hi}] um, {iterations} iterations at most:")
    l_found, _, _ = dichotomy(f_of_l, TARGET_HZ, LMIN, l_hi, iterations)
    l = math.floor(l_found / L_GRID + 1e-6) * L_GRID
    wp, _ = balanced_wp(l, out)
    if wp is None:
        raise SizingError(f"no balanced Wp at the chosen L = {l} um")
    cell, ring = size_cell(cell_text, WN, wp, l), size_ring(ring_text, WN, wp, l)
    td = chain_delays(cell, ring, cw, SIZING, [(7, VFRAC_TOP, guesses["td"])], out, "chain_final")[0]
    f_chain = 1 / (10 * td)
    f_ring = ring_frequency(cell, ring, SIZING, 7, VFRAC_TOP, 10 * td, out)
    say(f"chosen (L on the {L_GRID} um grid, rounded down): Wn = {WN} um, Wp = {wp:.2f} um, L = {l:.3f} um, m = {unit['m']:g}")
    say(f"band 7 at {VFRAC_TOP} Vdd, {SIZING[0]} {SIZING[1]} V {SIZING[2]:g} C: chain f = 1/(10 td) = {f_chain / 1e6:.1f} MHz "
        f"(td = {td * 1e12:.1f} ps); closed ring f = {f_ring / 1e6:.1f} MHz ({100 * (f_ring / f_chain - 1):+.1f}%); "
        f"budget >= {TARGET_HZ / 1e6:.0f} MHz: {'met' if min(f_chain, f_ring) >= TARGET_HZ else 'NOT MET'}")
    worst = {}
    for corner in HOT:
        name = f"{corner[0]} {corner[1]} V {corner[2]:g} C"
        points = [(band, vfrac, td * (1 if vfrac == VFRAC_TOP else 100)) for band in range(8) for vfrac in (VFRAC_BOTTOM, VFRAC_TOP)]
        tds = chain_delays(cell, ring, cw, corner, points, out, f"bands_{corner[0]}{corner[2]:g}")
        freqs = [1 / (10 * value) for value in tds]
        lows, highs = freqs[0::2], freqs[1::2]
        worst[name] = overlap_pct(lows, highs)
        say(f"{name} (chain): " + ", ".join(f"b{b} {lo / 1e6:.0f}-{hi / 1e6:.0f}" for b, (lo, hi) in enumerate(zip(lows, highs))) + " MHz")
        if corner[0] in ("ff", "tt"):
            say(f"  band 0 bottom (Vctrl = {VFRAC_BOTTOM} Vdd) = {lows[0] / 1e6:.1f} MHz; budget <= {FMIN_BUDGET_HZ / 1e6:.0f} MHz (DR-5): "
                f"{'met' if lows[0] <= FMIN_BUDGET_HZ else 'NOT MET'}")
        say(f"  least overlap of adjacent bands = {worst[name]:.1f}%; budget >= {OVERLAP_BUDGET_PCT:.0f}%: "
            f"{'met' if worst[name] >= OVERLAP_BUDGET_PCT else 'NOT MET'}")
    return {"wn": WN, "wp": wp, "l": l, "m": unit["m"], "f_chain": f_chain, "f_ring": f_ring, "overlap": worst}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--cell", type=Path, default=CELL, help="the cell netlist (default cells/vco_cell.spice)")
    parser.add_argument("--ring", type=Path, default=RING, help="the ring netlist (default cells/vco_ring.spice)")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED,
                        help="the drawn ring's extraction, for the stage's wiring (default build/layout/vco_ring_extracted.spice)")
    parser.add_argument("--out", type=Path, default=OUT, help="scratch folder for decks (default build/sizing)")
    parser.add_argument("--report", type=Path, default=REPORT, help="the text report (default sizing/sizing_report.txt)")
    parser.add_argument("--iterations", type=int, default=8, help="halvings of the L interval (default 8)")
    parser.add_argument("--l-max", type=float, default=0.6, help="upper end of the L interval in um (default 0.6)")
    args = parser.parse_args(argv)
    lines = []

    def say(text):
        print(text, flush=True)
        lines.append(text)

    try:
        for path in (args.cell, args.ring, args.extracted):  # before anything is written
            read_netlist(path)
        size(args.cell, args.ring, args.extracted, args.out, args.iterations, args.l_max, say)
    except SizingError as error:
        print(f"size_ring: error: {error}", file=sys.stderr)
        return 2
    args.report.write_text("# Generated by sizing/size_ring.py (make size); do not edit.\n" + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
