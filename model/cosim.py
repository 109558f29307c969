"""The model's loop with pll_ctrl through d_cosim: deck, testbench build, run, and lock time."""

import os
import pathlib
import re
import subprocess
from dataclasses import dataclass, field

import numpy as np

import fit
import spice

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
TESTBENCH = ROOT / "benches" / "logic_tb.sv"
RTL_LIST = ROOT / "rtl" / "pll_ctrl.f"
OSDI = ROOT / "build" / "model" / "vco_bands.osdi"
SOURCE = HERE / "vco_bands.va"

# testbench cases (benches/logic_tb.sv)
CASES = {"cold": 0, "lock": 1, "unreachable": 2, "dead_ring": 3, "stop_in_lock": 4,
         "stop_in_band": 5, "stop_in_trim": 6, "long_outage": 7, "second_loss": 8,
         "offset_sweep": 9, "new_n": 10, "bypass": 11, "straps": 12, "bus": 13,
         "presetn_one": 14, "presetn_two": 15, "rst_one": 16, "rst_two": 17, "stop_in_close": 18,
         "freq_step": 19, "freq_step_large": 20}

RESET_RELEASE = 100e-9   # the testbench releases rst_n here
SETTLE_WINDOW = 400e-12  # lock: the PFD's phase error within this of its final value
FINAL_SPAN = 2e-6        # the final value: the median over this last span
TMAX = 1e-9              # step limit
TEDGE = 100e-12          # the logic's edges into the model
TR_FB = 100e-12          # fb's rise time
ILEAK = 2e-6             # the testbench's droop of vctrl
TIMEOUT_S = 1800


class CosimError(RuntimeError):
    """A run that could not be made or read."""


@dataclass(frozen=True)
class Loop:
    """The model's figures at one corner: the eight bands (None: a ring that does not run)."""
    vdd: float
    bands: tuple
    iu: float
    r: float
    c1: float
    c2: float
    t_reset: float
    kup: float = 1.0
    kdn: float = 1.0
    fref: float = 25e6
    weights: tuple = (1, 2, 4, 8, 16, 32)   # each code bit's current in units of iu


@dataclass
class Result:
    checks: list = field(default_factory=list)    # (name, passed)
    events: list = field(default_factory=list)    # (t s, name, value text)
    done: bool = False
    wave: dict = field(default_factory=dict)
    seconds: float = 0.0


def rtl_files():
    if not RTL_LIST.exists():
        raise CosimError(f"{RTL_LIST} is missing")
    files = [ROOT / line.strip() for line in RTL_LIST.read_text().splitlines() if line.strip()]
    for path in files:
        if not path.exists():
            raise CosimError(f"{path} is missing")
    return files


def osdi_path():
    if not OSDI.exists():
        raise CosimError(f"{OSDI} is missing: run make model")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise CosimError(f"{OSDI} is older than {SOURCE}: run make model")
    return OSDI


def build(folder, name, case, n, fref, params=None):
    """Compile the testbench and pll_ctrl for one case with Icarus, with the testbench's real
    parameters in params (a case's frequency step); returns the .vvp path."""
    if case not in CASES:
        raise CosimError(f"no testbench case {case}")
    vvp = folder / f"{name}.vvp"
    half_ns = 0.5e9 / fref
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", "logic_tb",
               f"-Plogic_tb.CASE={CASES[case]}", f"-Plogic_tb.N={int(n)}", f"-Plogic_tb.HALF={half_ns:.6f}",
               *(f"-Plogic_tb.{key}={float(value):.6f}" for key, value in (params or {}).items()),
               *map(str, rtl_files()), str(TESTBENCH)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
    if done.returncode != 0 or errors or not vvp.exists():
        raise CosimError(f"iverilog failed (exit {done.returncode}): {errors[:3]}")
    return vvp


def curve_lines(loop):
    lines = []
    for j, band in enumerate(loop.bands):
        if band is None:
            # a ring that does not run: 1 Hz everywhere
            card = f"vdd={loop.vdd:.17g} a=0 b=0"
        else:
            card = " ".join(f"{key}={value:.17g}" for key, value in band.params.items())
        lines += [f".model curve{j} paced_curve {card}", f"Ncurve{j} vctrl f{j} curve{j}"]
    return "\n".join(lines)


def deck(folder, name, loop, case, n, t_stop, vvp):
    if len(loop.bands) != 8:
        raise CosimError(f"the model needs eight bands, not {len(loop.bands)}")
    data = folder / f"{name}.txt"
    fields = {"CASE": case, "N": int(n), "T_RESET": f"{loop.t_reset:.6g}", "IU": f"{loop.iu:.6g}",
              "KUP": f"{loop.kup:.6g}", "KDN": f"{loop.kdn:.6g}", "R": f"{loop.r:.6g}",
              "C1": f"{loop.c1:.6g}", "C2": f"{loop.c2:.6g}", "VVP": vvp, "VDD": f"{loop.vdd:.6g}",
              "IDEAL": HERE / "ideal.spice", "OSDI": osdi_path(), "CURVES": curve_lines(loop),
              "FREF": f"{loop.fref:.6g}", "TR": f"{TR_FB:g}", "VHALF": f"{loop.vdd / 2:.6g}",
              "WEIGHTS": " ".join(f"w{k}={w:.6g}" for k, w in enumerate(loop.weights)),
              "TEDGE": f"{TEDGE:g}", "ILEAK": f"{ILEAK:g}", "TMAX": f"{TMAX:g}",
              "TSTOP": f"{t_stop:.6g}", "DATA": data}
    text = (HERE / "cosim.sp").read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    if left := re.findall(r"@[A-Z_0-9]+@", text):
        raise CosimError(f"cosim.sp: the template left {left} unfilled")
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path, data


EVENT = re.compile(r"^@(\d+(?:\.\d*)?) (\S+)(?: (.*))?$")
CHECK = re.compile(r"^CHECK (\S+) (pass|fail)$")


def parse_log(text):
    """The testbench's lines: CHECK NAME pass|fail, and @T_NS NAME VALUE events."""
    result = Result()
    for line in text.splitlines():
        line = line.strip()
        if m := CHECK.match(line):
            result.checks.append((m.group(1), m.group(2) == "pass"))
        elif m := EVENT.match(line):
            result.events.append((float(m.group(1)) * 1e-9, m.group(2), m.group(3) or ""))
            if m.group(2) == "done":
                result.done = True
    return result


def read_wave(data):
    path = pathlib.Path(data)
    if not path.exists():
        raise CosimError(f"ngspice wrote no {path}")
    with path.open() as handle:
        names = handle.readline().split()
    if names != ["time", "v(ref)", "v(fb)", "v(vctrl)"]:
        raise CosimError(f"{path} has columns {names}")
    try:
        rows = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise CosimError(f"{path}: an unparsed line ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != 4 or not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) < 0):
        raise CosimError(f"{path}: rows not finite, of unequal width or out of order")
    # the digital events repeat a time point: keep its last row
    keep = np.r_[np.diff(rows[:, 0]) > 0, True]
    return dict(zip(("t", "ref", "fb", "vctrl"), rows[keep].T))


def run(folder, name, loop, case, n, t_stop, params=None):
    """Build and run one case; returns its Result. A failed run raises CosimError."""
    import time
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    vvp = build(folder, name, case, n, loop.fref, params)
    path, data = deck(folder, name, loop, case, n, t_stop, vvp)
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    data.unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise CosimError(f"ngspice ran over {TIMEOUT_S} s on {path}") from error
    text = done.stdout + done.stderr
    path.with_suffix(".log").write_text(text)
    found = [line.strip() for line in text.splitlines() if spice.ERRORS.search(line)]
    if done.returncode != 0 or found:
        raise CosimError(f"ngspice failed (exit {done.returncode}): {found[:3]}; see {path.with_suffix('.log')}")
    result = parse_log(text)
    result.wave = read_wave(data)
    result.seconds = time.monotonic() - start
    return result


def rising_edges(t, v, threshold):
    """Times where v rises through threshold, linear between the two points around it."""
    i = np.flatnonzero((v[:-1] < threshold) & (v[1:] >= threshold))
    return t[i] + (threshold - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def phase_errors(t, ref, fb, vdd, after=0.0):
    """(reference edge times, fb minus reference at the nearest fb edge) for edges after `after`."""
    t_ref = rising_edges(t, ref, vdd / 2)
    t_fb = rising_edges(t, fb, vdd / 2)
    t_ref = t_ref[t_ref > after]
    if t_ref.size == 0 or t_fb.size == 0:
        return t_ref, np.array([])
    k = np.clip(np.searchsorted(t_fb, t_ref), 1, t_fb.size - 1)
    nearest = np.where(np.abs(t_fb[k] - t_ref) < np.abs(t_fb[k - 1] - t_ref), t_fb[k], t_fb[k - 1])
    return t_ref, nearest - t_ref


def last_rise(events, name, t_end):
    """Time of the last rise of a logged flag that stays high to the end; None if it ends low."""
    t_rise, level = None, "0"
    for t, key, value in events:
        if key == name and t <= t_end:
            if value == "1" and level != "1":
                t_rise = t
            level = value
    return t_rise if level == "1" else None


def lock_time(result, vdd, t_end):
    """The latest of the lock flag, the output enabled and the phase error settled within 400 ps
    of its final value (the median over the last 2 us), from reset's release; None parts fail."""
    t_lock = last_rise(result.events, "lock", t_end)
    t_sel = last_rise(result.events, "sel_pll", t_end)
    w = result.wave
    t_ref, error = phase_errors(w["t"], w["ref"], w["fb"], vdd)
    last = t_ref > t_end - FINAL_SPAN
    if error.size != t_ref.size or np.count_nonzero(last) < 10:
        return {"lock_s": None, "flag_s": t_lock, "enable_s": t_sel, "settle_s": None, "final_ps": None}
    final = float(np.median(error[last]))
    outside = np.flatnonzero(np.abs(error - final) > SETTLE_WINDOW)
    t_settle = float(t_ref[outside[-1] + 1]) if outside.size and outside[-1] + 1 < t_ref.size else (
        float(t_ref[0]) if not outside.size else None)
    parts = [t_lock, t_sel, t_settle]
    total = None if any(p is None for p in parts) else max(parts) - RESET_RELEASE
    return {"lock_s": total, "flag_s": t_lock, "enable_s": t_sel, "settle_s": t_settle, "final_ps": final * 1e12}
