"""The loop's small-signal form: open loop, crossover, phase margin, closed-loop -3 dB, the sampled
loop, closed-loop transfers, sweep.

The loop (the architecture, Model), with Kvco in Hz/V so that the PFD's 1/(2 pi) and the
oscillator's 2 pi cancel:

    G(s) = Icp Z(s) Kvco / (s N)
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))

With tz = R C1, tp = R C1 C2 / (C1 + C2) and K = Icp Kvco / (N (C1 + C2)),

    G(s) = K (1 + s tz) / (s^2 (1 + s tp))

Crossover. |G(j w)|^2 = K^2 (1 + u tz^2) / (u^2 (1 + u tp^2)) with u = w^2, so |G| = 1 where

    tp^2 u^3 + u^2 - K^2 tz^2 u - K^2 = 0.

Its coefficients change sign once, so it has exactly one positive root (Descartes): one
crossover fc = sqrt(u) / (2 pi). |G| falls with w everywhere (d ln|G| / d ln w =
(w tz)^2 / (1 + (w tz)^2) - 2 - (w tp)^2 / (1 + (w tp)^2) < -1).

Phase margin. arg G(j w) = -180 deg + atan(w tz) - atan(w tp), so

    PM = atan(wc tz) - atan(wc tp).

Closed-loop -3 dB. The output follows the reference as H = G / (1 + G), 1 at low frequency
(G grows without bound there). With G = num / den, num = K (1 + j w tz), den = -w^2 (1 + j w tp),
|H|^2 = 1/2 where 2 |num|^2 = |num + den|^2, that is

    tp^2 u^3 + (1 - 2 K tz tp) u^2 - (K^2 tz^2 + 2 K) u - K^2 = 0,

again one change of sign whatever the second coefficient's, so one positive root: f3db above
the peaking, where |H| falls through 0.707 for good.

The sampled loop. The pump delivers each reference cycle's charge Icp e_k (e_k the edge offset
at the PFD, s) in a pulse e_k long at the reference edge, so for small offsets an impulse that
the continuous form spreads over the cycle as a mean current. The exact loop is then the
impulse-invariant one: with h(t) the impulse response of G,

    h(t) = K t + K (tz - tp) (1 - exp(-t / tp)),   h(0) = 0,
    L(z) = T sum_k h(k T) z^-k
         = T K [T z / (z - 1)^2 + (tz - tp) (z / (z - 1) - z / (z - a))],  a = exp(-T / tp),

T = 1 / fref. Its margin is 180 deg + arg L(e^(j w T)) where |L| = 1, w below pi / T. (The
half-cycle delay of a sample-and-hold, G e^(-s T / 2), is not this loop's: the pump holds
nothing between edges.) A step of the reference by s gives the offsets
e_k = s - T sum_(j < k) e_j h((k - j) T) (model/stepfit.py fits the loop bench's steps with it).

Closed-loop transfers to the output phase (rad), for the jitter budget:
    from the phase at the PFD's inputs (reference, divider, PFD), rad/rad:  N G / (1 + G)
    from the oscillator's own phase, rad/rad:                               1 / (1 + G)
    from a noise current into vctrl (pump), rad/A:            2 pi Kvco Z(s) / (s (1 + G))
    from the filter resistor's noise voltage, rad/V:          s C1 / (1 + s R C1) times the
        above: a voltage vn in series with R drives vctrl as a current vn s C1 / (1 + s R C1)
        would, since vctrl = Z (i + vn / (R + 1 / (s C1))).
"""

import math

import numpy as np

import trim

N_ALL = range(16, 33)
CODE_UNTRIMMED = 16      # the code held for the gain spread before trim


def check(**values):
    """Every value finite and positive, else ValueError."""
    for name, value in values.items():
        try:
            good = math.isfinite(value) and value > 0
        except TypeError:
            good = False
        if not good:
            raise ValueError(f"{name} = {value!r}: a finite positive number is needed")


def impedance(f, r, c1, c2):
    """Z(j 2 pi f) of the filter, ohm."""
    check(r=r, c1=c1, c2=c2)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(f, icp, kvco, n, r, c1, c2):
    """G(j 2 pi f) = Icp Z Kvco / (s N); icp in A, kvco in Hz/V."""
    check(icp=icp, kvco=kvco, n=n)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * impedance(f, r, c1, c2) * kvco / (s * n)


def crossover(icp, kvco, n, r, c1, c2):
    """fc (Hz), where |G| = 1: the positive root of tp^2 u^3 + u^2 - K^2 tz^2 u - K^2 = 0."""
    check(icp=icp, kvco=kvco, n=n, r=r, c1=c1, c2=c2)
    tz, tp = r * c1, r * c1 * c2 / (c1 + c2)
    gain = icp * kvco / (n * (c1 + c2))
    poly = np.array([tp ** 2, 1.0, -(gain * tz) ** 2, -gain ** 2])
    return frequency_of(poly)


def frequency_of(poly):
    """f (Hz) from the cubic in u = w^2: its greatest positive real root, Newton-polished."""
    roots = np.roots(poly)
    u = max(root.real for root in roots if abs(root.imag) <= 1e-9 * abs(root) and root.real > 0)
    for _ in range(3):
        u -= np.polyval(poly, u) / np.polyval(np.polyder(poly), u)
    return math.sqrt(u) / (2 * math.pi)


def phase_margin(fc, r, c1, c2):
    """PM (deg) at fc: atan(wc tz) - atan(wc tp)."""
    check(fc=fc, r=r, c1=c1, c2=c2)
    w = 2 * math.pi * fc
    return math.degrees(math.atan(w * r * c1) - math.atan(w * r * c1 * c2 / (c1 + c2)))


def loop(icp, kvco, n, r, c1, c2):
    """(fc in Hz, PM in deg)."""
    fc = crossover(icp, kvco, n, r, c1, c2)
    return fc, phase_margin(fc, r, c1, c2)


def closed_loop_3db(icp, kvco, n, r, c1, c2):
    """f3db (Hz), where |G / (1 + G)| falls through 1/sqrt(2): the positive root of
    tp^2 u^3 + (1 - 2 K tz tp) u^2 - (K^2 tz^2 + 2 K) u - K^2 = 0."""
    check(icp=icp, kvco=kvco, n=n, r=r, c1=c1, c2=c2)
    tz, tp = r * c1, r * c1 * c2 / (c1 + c2)
    gain = icp * kvco / (n * (c1 + c2))
    return frequency_of(np.array([tp ** 2, 1.0 - 2 * gain * tz * tp, -((gain * tz) ** 2 + 2 * gain), -gain ** 2]))


def gain_for(fc, r, c1, c2):
    """K = Icp Kvco / (N (C1 + C2)), 1/s^2, of the loop that crosses over at fc (Hz)."""
    check(fc=fc, r=r, c1=c1, c2=c2)
    w = 2 * math.pi * fc
    tz, tp = r * c1, r * c1 * c2 / (c1 + c2)
    return w ** 2 * math.sqrt((1 + (w * tp) ** 2) / (1 + (w * tz) ** 2))


def impulse_response(t, gain, r, c1, c2):
    """h(t) of G(s) = K (1 + s tz) / (s^2 (1 + s tp)), 1/s: K t + K (tz - tp) (1 - exp(-t / tp))."""
    tz, tp = r * c1, r * c1 * c2 / (c1 + c2)
    t = np.asarray(t, dtype=float)
    return gain * t + gain * (tz - tp) * (1 - np.exp(-t / tp))


def sampled_open_loop(f, gain, r, c1, c2, fref):
    """L(e^(j 2 pi f / fref)) of the impulse-invariant loop (module docstring)."""
    check(gain=gain, r=r, c1=c1, c2=c2, fref=fref)
    tz, tp = r * c1, r * c1 * c2 / (c1 + c2)
    period = 1 / fref
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) * period)
    a = math.exp(-period / tp)
    return period * gain * (period * z / (z - 1) ** 2 + (tz - tp) * (z / (z - 1) - z / (z - a)))


SAMPLED_POINTS = 4001   # log-spaced points from fc / 20 to fref / 2 for the sampled crossover


def sampled_margin(icp, kvco, n, r, c1, c2, fref=trim.FREF):
    """(fc of the sampled loop in Hz, its phase margin in deg): |L| = 1 below fref / 2, the first
    crossing up from fc / 20, by bisection; the phase unwrapped up from there."""
    check(icp=icp, kvco=kvco, n=n, r=r, c1=c1, c2=c2, fref=fref)
    gain = icp * kvco / (n * (c1 + c2))
    fc = crossover(icp, kvco, n, r, c1, c2)
    if fc >= fref / 2:
        raise ValueError(f"the loop crosses over at {fc:g} Hz, beyond half the reference {fref / 2:g} Hz")
    f = np.logspace(math.log10(fc / 20), math.log10(fref / 2 * (1 - 1e-9)), SAMPLED_POINTS)
    loop_gain = sampled_open_loop(f, gain, r, c1, c2, fref)
    below = np.nonzero(np.abs(loop_gain) < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the sampled loop's gain does not fall through 1 below half the reference")
    k = int(below[0])
    lo, hi = f[k - 1], f[k]
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(sampled_open_loop(mid, gain, r, c1, c2, fref)) >= 1 else (lo, mid)
    fs = math.sqrt(lo * hi)
    phase = np.unwrap(np.angle(np.append(loop_gain[:k], sampled_open_loop(fs, gain, r, c1, c2, fref))))
    return fs, 180.0 + math.degrees(phase[-1])


# ---- closed-loop transfers to the output phase ----

def from_input(f, icp, kvco, n, r, c1, c2):
    """N G / (1 + G): output phase per phase at the PFD's inputs (reference, divider, PFD)."""
    g = open_loop(f, icp, kvco, n, r, c1, c2)
    return n * g / (1 + g)


def from_oscillator(f, icp, kvco, n, r, c1, c2):
    """1 / (1 + G): output phase per phase of the oscillator's own noise."""
    return 1 / (1 + open_loop(f, icp, kvco, n, r, c1, c2))


def from_current(f, icp, kvco, n, r, c1, c2):
    """2 pi Kvco Z / (s (1 + G)): output phase (rad) per current into vctrl (A)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    g = open_loop(f, icp, kvco, n, r, c1, c2)
    return 2 * np.pi * kvco * impedance(f, r, c1, c2) / (s * (1 + g))


def from_resistor(f, icp, kvco, n, r, c1, c2):
    """s C1 / (1 + s R C1) times from_current: output phase (rad) per volt in series with R."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return s * c1 / (1 + s * r * c1) * from_current(f, icp, kvco, n, r, c1, c2)


# ---- the sweep over every N and band ----

def local_slope(f_taps, vdd, v):
    """df/dv (Hz/V) at v: the parabola through the three taps nearest v, differentiated."""
    f = np.asarray(f_taps, dtype=float)
    x = np.array([trim.tap_fraction(k) * vdd for k in range(trim.TAPS)])
    m = min(max(int(round((v / vdd - trim.TAP0) / trim.TAP_STEP)), 1), trim.TAPS - 2)
    (x0, x1, x2), (f0, f1, f2) = x[m - 1:m + 2], f[m - 1:m + 2]
    return (f0 * (2 * v - x1 - x2) / ((x0 - x1) * (x0 - x2))
            + f1 * (2 * v - x0 - x2) / ((x1 - x0) * (x1 - x2))
            + f2 * (2 * v - x0 - x1) / ((x2 - x0) * (x2 - x1)))


def holds(f_taps, target):
    """The band's range, its curve from 0.30 to 0.80 Vdd, holds the target."""
    return f_taps[0] <= target <= f_taps[-1]


def sweep(curves, vdd, icp, r, c1, c2, kvco_at, n_all=N_ALL, fref=trim.FREF):
    """Every (N, band) whose band holds N fref: the logic's pair and code, Kvco there, fc, PM.

    curves: {band: frequencies at the TAPS preset taps, Hz}; icp: code -> A; kvco_at(band, v):
    the band's slope at vctrl = v, Hz/V. Returns (pairs, fails): a dict a pair (n, band, tap_lo,
    tap_hi, c_lo, c_hi, dc (dC16 over 0.1 Vdd), code, v_lock, kvco, icp, fc, pm, f3db, pm_sampled, and fc16, pm16 at the
    code held at 16), and a dict a trim_fail (n, band, dc), which has no loop and stands in no figure.
    """
    check(vdd=vdd, r=r, c1=c1, c2=c2)
    if not curves:
        raise ValueError("no band's curve is given")
    pairs, fails = [], []
    for n in n_all:
        target = n * fref
        for band in sorted(curves):
            f_taps = [float(x) for x in curves[band]]
            trim._checked_curve(f_taps)
            if not holds(f_taps, target):
                continue
            lo, hi, _ = trim.bracket_pair(f_taps, n, fref)
            c_lo, c_hi = trim.pair_counts(f_taps, lo, hi, fref)
            dc = trim.dc16(c_lo, c_hi, hi - lo)
            try:
                code = trim.trim_code(c_lo, c_hi, n, hi - lo)
            except ValueError:
                fails.append({"n": n, "band": band, "dc": dc})
                continue
            v_lock = trim.lock_voltage(f_taps, target, vdd)
            kvco = kvco_at(band, v_lock)
            check(kvco=kvco, icp=icp(code), icp16=icp(CODE_UNTRIMMED))
            fc, pm = loop(icp(code), kvco, n, r, c1, c2)
            f3db = closed_loop_3db(icp(code), kvco, n, r, c1, c2)
            _, pm_sampled = sampled_margin(icp(code), kvco, n, r, c1, c2, fref)
            fc16, pm16 = loop(icp(CODE_UNTRIMMED), kvco, n, r, c1, c2)
            pairs.append({"n": n, "band": band, "tap_lo": lo, "tap_hi": hi, "c_lo": c_lo, "c_hi": c_hi,
                          "dc": dc, "code": code, "v_lock": v_lock, "kvco": kvco,
                          "icp": icp(code), "fc": fc, "pm": pm, "f3db": f3db, "pm_sampled": pm_sampled,
                          "fc16": fc16, "pm16": pm16})
    return pairs, fails


def extremes(pairs, key):
    """(largest pair, least pair) by pairs[key]; the first of equals."""
    if not pairs:
        raise ValueError("no (N, band) pair to judge")
    values = [p[key] for p in pairs]
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"a pair's {key} is not a number")
    return pairs[int(np.argmax(values))], pairs[int(np.argmin(values))]


def spread(pairs, key):
    """max / min of pairs[key], with the pair at each end."""
    high, low = extremes(pairs, key)
    return high[key] / low[key], high, low


def summary(pairs):
    """The model bench's loop figures over the pairs, each with the pair behind it."""
    widest, narrowest = extremes(pairs, "fc")
    _, least_margin = extremes(pairs, "pm")
    widest3, narrowest3 = extremes(pairs, "f3db")
    _, least_sampled = extremes(pairs, "pm_sampled")
    before, before_high, before_low = spread(pairs, "fc16")
    after, _, _ = spread(pairs, "fc")
    return {"bw_min": narrowest, "bw_max": widest, "pm_min": least_margin,
            "bw3db_min": narrowest3, "bw3db_max": widest3, "pm_sampled_min": least_sampled,
            "spread_before": (before, before_high, before_low), "spread_after": (after, widest, narrowest)}
