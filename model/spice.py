"""ngspice plumbing shared by the model's scripts: corner header, templates, runs, data files."""

import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent

# children that a listed cell instantiates (outside signoff the decks include them too)
CHILDREN = {"vco_ring": ("vco_cell",), "div": ("div23",)}

# developer's corner outside signoff
DEV_VDD, DEV_TEMP = 1.8, 27


def fail(message, who="model"):
    print(f"{who}: {message}", file=sys.stderr)
    sys.exit(1)


def note(message, who="model"):
    print(f"{who}: {message}", file=sys.stderr)


def under_signoff():
    """signoff's header and netlist files, or None outside signoff."""
    head, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if head or netlist:
        if not (head and netlist):
            fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must both be set under signoff")
        return head, netlist
    return None


def corner_vdd():
    value = os.environ.get("SIGNOFF_VDD")
    return float(value) if value else DEV_VDD


def corner_temp():
    value = os.environ.get("SIGNOFF_TEMP")
    return float(value) if value else DEV_TEMP


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or "tt"


def run_folder(name):
    """signoff's folder for this run, or build/model/NAME outside signoff."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / name)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def header(cells, core=False):
    """The corner's lines: signoff's header and netlist, or the developer's tt with these cells.

    core: then cells/pll_core.spice, the level above the leaves (not listed in signoff).
    """
    lines = []
    given = under_signoff()
    if given:
        lines += [f'.include "{given[0]}"', f'.include "{given[1]}"']
    else:
        lines += [f".param vdd={DEV_VDD:g}", f".temp {DEV_TEMP:g}"]
        if cells:
            pdk = os.environ.get("PDK_ROOT")
            if not pdk:
                fail("PDK_ROOT is not set: a transistor block needs the kit's models")
            lines.append(f'.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" tt')
            lines.append(f'.include "{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"')
            for name in sorted(cells):
                for cell in (name, *CHILDREN.get(name, ())):
                    path = ROOT / "cells" / f"{cell}.spice"
                    if not path.exists():
                        fail(f"{path} is missing")
                    lines.append(f'.include "{path}"')
    if core:
        lines.append(f'.include "{ROOT / "cells" / "pll_core.spice"}"')
    return "\n".join(lines)


def fill(template, fields, deck):
    """Write deck from model/TEMPLATE with each @KEY@ replaced; every key must be filled."""
    text = (HERE / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    if left := re.findall(r"@[A-Z_0-9]+@", text):
        fail(f"{template}: the template left {left} unfilled")
    deck.write_text(text)
    return deck


ERRORS = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|undefined parameter|too (few|many) parameters|could not find|"
                    r"unknown subckt|singular matrix", re.I | re.M)


def simulate(deck, folder, data=None, timeout=900, expected=None):
    """Run ngspice on deck; fail on an error line, a non-zero exit, a time-out or no data file.

    expected: a compiled pattern of error lines that the deck expects (a probe that may fail).
    Returns the log's text.
    """
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:  # under signoff its own start-up file is used
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    datas = [] if data is None else [data] if isinstance(data, (str, pathlib.Path)) else list(data)
    for path in datas:
        pathlib.Path(path).unlink(missing_ok=True)
    log = pathlib.Path(deck).with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        fail(f"ngspice ran over {timeout} s on {deck}")
    text = done.stdout + done.stderr
    log.write_text(text)
    found = [line.strip() for line in text.splitlines() if ERRORS.search(line)
             and not (expected is not None and expected.match(line.strip()))]
    if done.returncode != 0 or found:
        fail(f"ngspice failed (exit {done.returncode}): {found[:3]}; see {log}")
    for path in datas:
        if not pathlib.Path(path).exists():
            fail(f"ngspice wrote no {path}; see {log}")
    return text


def simulate_all(jobs, workers=2):
    """Run several simulate(**job) side by side, one ngspice process each; their logs in order."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(lambda job: simulate(**job), jobs))


def read_table(data, want, keys=None):
    """A wrdata table (set wr_singlescale, wr_vecnames): {key: column}, time first.

    want: the vector names after 'time', as ngspice writes them; keys: the names returned
    (default 't' and want).
    """
    data = pathlib.Path(data)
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
    keys = keys or ("t", *want[1:])
    return dict(zip(keys, rows.T))


def figure_lines(values):
    """The figures as signoff reads them, one `name = number` line each; a non-finite one fails."""
    for name, value in values.items():
        if not np.isfinite(value):
            fail(f"{name} is not a number ({value})")
    return "\n".join(f"{name} = {value:.6g}" for name, value in values.items())
