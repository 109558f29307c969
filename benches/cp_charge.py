"""Switched charge of the pump: the net charge into vctrl of equal up and dn pulses, per reference
cycle in steady state, and the static timing offset it costs the loop, t_q = |Q_net| / Icp.

benches/cp.sp holds vctrl at each end of the window and drives up and dn together with
pulses of 400 ps every 40 ns. For each case it writes cp_charge_<code>_<end>.txt (wrdata with
one time column: time, i(vvc), v(up), v(dn)) and prints the pump's current at 0.55 Vdd as
cp_iup_ua_code<code> in its log, run.log. The cycles are found from the pulses at the pump's
pins: cycle k runs from LEAD before the k-th rising edge of up to LEAD before the next one, and
the figure is the last whole cycle's. The loop cancels a net charge Q per cycle by a static
phase offset of Q / Icp.
"""

import os
import re
import sys

import numpy as np

CASES = [(16, 30), (16, 80), (63, 30), (63, 80)]   # (code, vctrl in % of Vdd)
LEAD = 1e-9                # a cycle opens this long before up's rising edge (both edges inside it)
PULSE_S = (300e-12, 500e-12)   # the pulses the bench applies: about 400 ps at the pins
SKEW_S = 50e-12            # up and dn start together
MIN_EDGES = 3              # two whole cycles: the last is read, the one before shows it is steady

trapezoid = getattr(np, "trapezoid", None) or np.trapz


class BenchError(Exception):
    pass


def read_wrdata(path):
    """{column name in lower case: array} of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as f:
            names = f.readline().lower().split()
            rows = np.loadtxt(f, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError("%s: %s" % (path, error)) from None
    if not names or names[0] != "time" or rows.shape[1] != len(names) or rows.shape[0] < 10:
        raise BenchError("%s: not a wrdata table of %s (%d rows)" % (path, " ".join(names) or "nothing", rows.shape[0]))
    if not np.all(np.isfinite(rows)):
        raise BenchError("%s: holds a value that is not a number" % path)
    data = {name: rows[:, k] for k, name in enumerate(names)}
    if np.any(np.diff(data["time"]) <= 0):
        raise BenchError("%s: time does not increase" % path)
    return data


def crossings(t, v, level):
    """Times where v crosses level (linear interpolation), and the direction (+1 rising)."""
    above = v > level
    i = np.nonzero(above[1:] != above[:-1])[0]
    tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return tc, np.where(above[i + 1], 1, -1)


def pulses(t, v, level):
    """(rise, width) of each whole high pulse of v at level."""
    tc, d = crossings(t, v, level)
    rise = tc[d > 0]
    fall = tc[d < 0]
    out = [(r, f[0] - r) for r in rise for f in [fall[fall > r]] if f.size]
    return np.array([p[0] for p in out]), np.array([p[1] for p in out])


def charge(t, i, t0, t1):
    """Integral of i over [t0, t1], the ends interpolated."""
    if t0 < t[0] or t1 > t[-1]:
        raise BenchError("the window %.3f to %.3f ns lies outside the run (%.3f to %.3f ns)"
                         % (t0 * 1e9, t1 * 1e9, t[0] * 1e9, t[-1] * 1e9))
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    ii = np.concatenate([[np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]])
    return float(trapezoid(ii, tt))


def cycle_charges(data, vdd):
    """Charges into vctrl of each whole cycle (C), and the up and dn widths of the last one (s)."""
    t = data["time"]
    for name in ("i(vvc)", "v(up)", "v(dn)"):
        if name not in data:
            raise BenchError("no column %s" % name)
    up_r, up_w = pulses(t, data["v(up)"], vdd / 2)
    dn_r, dn_w = pulses(t, data["v(dn)"], vdd / 2)
    if up_r.size < MIN_EDGES or up_r.size != dn_r.size:
        raise BenchError("%d up and %d dn pulses, not %d or more of each" % (up_r.size, dn_r.size, MIN_EDGES))
    if np.any(np.abs(up_r - dn_r) > SKEW_S):
        raise BenchError("up and dn do not start together (%.1f ps apart)" % (np.max(np.abs(up_r - dn_r)) * 1e12))
    for name, w in (("up", up_w), ("dn", dn_w)):
        if np.any((w < PULSE_S[0]) | (w > PULSE_S[1])):
            raise BenchError("%s pulses of %s ps, outside %g to %g ps" % (
                name, ", ".join("%.1f" % x for x in w * 1e12), PULSE_S[0] * 1e12, PULSE_S[1] * 1e12))
    periods = np.diff(up_r)
    if np.ptp(periods) > 5e-12:
        raise BenchError("the pulses do not come at one period (%s ns)" % ", ".join("%.4f" % p for p in periods * 1e9))
    q = [charge(t, data["i(vvc)"], a - LEAD, b - LEAD) for a, b in zip(up_r[:-1], up_r[1:])]
    return np.array(q), float(up_w[-2]), float(dn_w[-2])


def icp_from_log(text):
    """{code: Iup at 0.55 Vdd in A} from the lines cp_iup_ua_code<code> = <uA> of the bench's log."""
    found = {}
    for code, value in re.findall(r"(?m)^cp_iup_ua_code(\d+)\s*=\s*(\S+)\s*$", text):
        try:
            found[int(code)] = float(value) * 1e-6
        except ValueError:
            raise BenchError("cp_iup_ua_code%s reads %r" % (code, value)) from None
    return found


def figures(run_dir, vdd):
    """The figures, as [(name, value)]."""
    try:
        log = open(os.path.join(run_dir, "run.log"), errors="replace").read()
    except OSError as error:
        raise BenchError("the bench's log: %s" % error) from None
    icp = icp_from_log(log)
    out, worst, drift, widths = [], 0.0, 0.0, []
    for code, end in CASES:
        if not icp.get(code, 0) > 0:
            raise BenchError("no positive pump current for code %d in run.log" % code)
        path = os.path.join(run_dir, "cp_charge_%d_%d.txt" % (code, end))
        try:
            q, up_w, dn_w = cycle_charges(read_wrdata(path), vdd)
        except BenchError as error:
            raise BenchError("%s: %s" % (os.path.basename(path), error)) from None
        tq = abs(q[-1]) / icp[code]
        worst = max(worst, tq)
        drift = max(drift, abs(q[-1] - q[-2]) / icp[code])
        widths.append((up_w, dn_w))
        tag = "code%d_at%03d" % (code, end * 10)
        out.append(("cp_charge_fc_" + tag, q[-1] * 1e15))
        out.append(("cp_charge_ps_" + tag, tq * 1e12))
    w = np.array(widths)
    out.append(("cp_up_pulse_ps", float(np.mean(w[:, 0])) * 1e12))
    out.append(("cp_dn_pulse_ps", float(np.mean(w[:, 1])) * 1e12))
    out.append(("cp_charge_drift_ps", drift * 1e12))
    out.append(("cp_charge_offset_ps", worst * 1e12))
    return out


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        result = figures(run_dir, vdd)
    except (KeyError, ValueError):
        print("cp_charge: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    except BenchError as error:
        print("cp_charge: %s" % error, file=sys.stderr)
        return 1
    # Signed charge (positive: net up) and |Q| / Icp of the last whole cycle, each code and end;
    # the pulses' widths at the pump's pins (half swing, mean of the four cases); the largest change
    # of |Q| / Icp from the cycle before (the cycle is steady); and the worst case, the row's figure.
    for name, value in result:
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
