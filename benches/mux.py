#!/usr/bin/env python3
"""mux bench: benches/mux.sp's one long run of clkmux and outbuf, cut into parts that run side by side.

Each part is the whole deck with a stretch of its schedule taken out: it starts from reset with the
PLL selected, as the deck does, and from 20 ns on runs the deck's schedule from a start S on, S - 20 ns
being a whole number of 40 ns (the reference's period and 32 PLL periods), so every select change
meets both clocks at the phase it meets them in the whole run. A part starts where the whole run has
the PLL selected with no select change pending before the part's first change. A part that is not
the last runs on over the next part's first change and TAIL beyond, so that its last window is
judged up to that change, as in the whole run; that change is judged in the next part. The figures
are the whole run's: the shortest phase over every part, the changes and the windows in error
summed, and the delay, duty and power from the end of the last part (the delay is also the one
that every part's windows are judged with).
"""

import os
import pathlib
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from decimal import Decimal

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import mux_post  # noqa: E402
import spice  # noqa: E402

DECK = ROOT / "benches" / "mux.sp"
SOURCES = ("vselp", "vselr", "vren", "vrhold")      # the schedule's PWL sources
SEL_PLL, SEL_REF, REN = "vselp", "vselr", "vren"
# The parts start at these select changes of the deck (ns): B8, the ninth PLL <-> bypass round, and C,
# PLL to bypass before the bypass <-> gated rounds and the reference's stops (about 2.0, 1.8 and 2.2 us
# of the deck's 5.9 us a part).
CUTS_NS = (Decimal("2003.125"), Decimal("3726.25"))
LEAD_NS = Decimal(20)                                # the deck's own start, reset and PLL, in every part
PERIOD_NS = Decimal(40)                              # whole reference periods (32 PLL periods)
TAIL_NS = Decimal(1)
WORKERS = 3                                          # ngspice processes at once

TIMEOUT_S = 2700                                     # a part may take the bench's 45 minutes
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+\S+|\.?meas(?:ure)?\s+\w+\s+\S+.*failed!)")


def fail(msg):
    spice.fail(msg, "mux")


def ns(word):
    """A PWL time of the deck (0 or NNNn) in ns."""
    if word == "0":
        return Decimal(0)
    if not word.endswith("n"):
        fail(f"{DECK.name}: a PWL time {word!r} that is not in ns")
    return Decimal(word[:-1])


def parse(text):
    """(lines of the deck, {source: (first line index, last line index, its first words,
    [(t ns, value word, (line of the source, comment))])})."""
    lines = text.split("\n")
    sources, i = {}, 0
    while i < len(lines):
        words = lines[i].split()
        if words and words[0].lower() in SOURCES and "PWL(" in lines[i].upper():
            first, body = i, []
            while True:
                code, _, comment = lines[i].partition("$")
                body.append((code.lstrip("+").strip(), comment.strip()))
                if ")" in code:
                    break
                i += 1
            points = []
            for k, (code, comment) in enumerate(body):
                if k == 0:
                    code = code[code.upper().index("PWL(") + 4:]
                tokens = code.replace(")", " ").split()
                if len(tokens) % 2:
                    fail(f"{DECK.name}: line {first + k + 1} holds an odd number of PWL words")
                points += [(ns(t), v, (k, comment)) for t, v in zip(tokens[::2], tokens[1::2])]
            sources[words[0].lower()] = (first, i, words[:3], points)
        i += 1
    if set(sources) != set(SOURCES):
        fail(f"{DECK.name} lacks the PWL sources {sorted(set(SOURCES) - set(sources))}")
    return lines, sources


def value_at(points, t):
    """The PWL's value word at t, which must not fall on a ramp."""
    before = [p for p in points if p[0] <= t]
    after = [p for p in points if p[0] > t]
    if after and before[-1][1] != after[0][1]:
        fail(f"{DECK.name}: a part starts at {t} ns, on a ramp of the schedule")
    return before[-1][1]


def parts(sources, tstop):
    """[(start S ns, end ns, shift ns)]: a part runs the deck's schedule from S to end as from S - shift."""
    changes = sorted({p[0] for name in (SEL_PLL, SEL_REF) for p in sources[name][3] if p[0] > 0})
    found, start = [], Decimal(0)
    for cut in CUTS_NS:
        if cut not in changes:
            fail(f"no select change of {DECK.name} starts at {cut} ns")
        found.append((start, cut + TAIL_NS))
        start = LEAD_NS + PERIOD_NS * ((cut - LEAD_NS) // PERIOD_NS)
        earlier = [c for c in changes if c < cut]
        if earlier and earlier[-1] >= start:
            fail(f"the part from {start} ns holds a select change before its first, at {cut} ns")
        held = (value_at(sources[SEL_PLL][3], start), value_at(sources[SEL_REF][3], start),
                value_at(sources[REN][3], start))
        if held != ("{vdd}", "0", "1"):
            fail(f"at {start} ns the deck does not hold the PLL selected with the reference running")
    found.append((start, tstop))
    return [(s, e, s - LEAD_NS if s else Decimal(0)) for s, e in found]


def fmt(t):
    return "0" if t == 0 else f"{t.normalize():f}n"


def source_lines(head, points, start, end, shift):
    """One PWL source of a part: its value at start held from 0, then its points up to end, shifted,
    a line of the deck's schedule a line."""
    value = value_at(points, start) if start else points[0][1]
    groups = {}
    for t, v, line in points:
        if start < t <= end:
            groups.setdefault(line, []).append(f"{fmt(t - shift)} {v}")
    out = [[f"{' '.join(head)} PWL(0 {value}", ""]]
    out += [["+ " + " ".join(words), comment] for (_, comment), words in groups.items()]
    out[-1][0] += ")"
    return [code + (f"   $ {comment}" if comment else "") for code, comment in out]


def part_deck(lines, sources, header, netlist, k, start, end, shift):
    replaced = {first: (last, head, points) for first, last, head, points in sources.values()}
    out = [f"* mux bench, part {k}: the schedule of {DECK.name} from {start} to {end} ns, run from "
           f"{start - shift} ns", f'.include "{header}"', f'.include "{netlist}"']
    i = 1                                               # the deck's title line is left out
    while i < len(lines):
        if i in replaced:
            last, head, points = replaced[i]
            out += source_lines(head, points, start, end, shift)
            i = last + 1
            continue
        line = re.sub(r"\btstop=\S+", f"tstop={fmt(end - shift)}", lines[i]) if lines[i].startswith(".param") else lines[i]
        out.append(line.replace("write mux.raw", f"write mux{k}.raw"))
        i += 1
    return "\n".join(out) + "\n"


def simulate(folder, deck):
    """One part by model/spice.py's runner (its error lines, exit and time-out), and no failed measure."""
    started = time.monotonic()
    log = spice.simulate(deck, folder, timeout=TIMEOUT_S)
    bad = FAILED_MEASURE.search(log)
    if bad:
        fail(f"a measure failed on {deck.name}: {bad.group(0)}")
    return time.monotonic() - started


def figures(folder, runs, vdd):
    """The whole run's figure lines from the parts' waveforms (mux0.raw, ...)."""
    done = [mux_post.Run(mux_post.waves(str(folder / f"mux{k}.raw")), vdd, f"mux{k}.raw") for k in range(len(runs))]
    for k, run in enumerate(done[:-1]):
        end = float(runs[k][1] - runs[k][2]) * 1e-9
        if not end - float(TAIL_NS) * 1e-9 < run.changes[-1] < end:
            fail(f"part {k} does not end with the next part's first select change")
    for run in done[1:]:
        if abs(run.tp / done[0].tp - 1) > 1e-6:
            fail(f"the PLL period differs between parts: {run.tp} and {done[0].tp} s")
    end = done[-1].end_figures()
    delay = 0.5 * (end["delay_rise"] + end["delay_fall"])
    events, errors, shortest = 0, 0, None
    for k, run in enumerate(done):
        judged, wrong = run.windows(delay, handed_on=k < len(done) - 1)
        events, errors = events + judged, errors + wrong
        phase = run.shortest_phase()
        if shortest is None or phase[0] < shortest[0]:
            shortest = phase + (k,)
    print("mux: shortest phase %.1f ps, %s, from %.4f ns of part %d" % (shortest[0] * 1e12, shortest[1],
          shortest[2] * 1e9, shortest[3]), file=sys.stderr)
    return mux_post.figure_lines(shortest[0], done[-1].tp, events, end, errors)


def main():
    head, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (head and netlist and vdd):
        fail("runs under signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD)")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    text = DECK.read_text()
    match = re.search(r"(?m)^\.param .*\btstop=(\S+)", text)
    if not match:
        fail(f"{DECK.name} sets no tstop")
    lines, sources = parse(text)
    runs = parts(sources, ns(match[1]))
    decks = []
    for k, (start, end, shift) in enumerate(runs):
        deck = folder / f"mux{k}.sp"
        deck.write_text(part_deck(lines, sources, head, netlist, k, start, end, shift))
        (folder / f"mux{k}.raw").unlink(missing_ok=True)
        decks.append(deck)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        seconds = list(pool.map(lambda deck: simulate(folder, deck), decks))

    print(figures(folder, runs, float(vdd)))
    # each part's wall time (s), and the bench's core time with its ngspice runs (min)
    for k, s in enumerate(seconds):
        print(f"mux_part{k}_s = {s:.1f}")
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"mux_core_min = {sum(u.ru_utime + u.ru_stime for u in used) / 60:.2f}")


if __name__ == "__main__":
    main()
