"""The logic's band choice, tap pair, gain trim and lock point, as plain functions."""

import math
import pathlib
import re

import numpy as np

# The logic's constants come from its own package (rtl/pll_ctrl_pkg.sv), so that the model and
# pll_ctrl cannot drift apart: G, the code's clamp and floor, the count windows, the taps.
PACKAGE = pathlib.Path(__file__).resolve().parent.parent / "rtl" / "pll_ctrl_pkg.sv"


def _package_constants(path=PACKAGE):
    """{NAME: value} of the package's `localparam int NAME = VALUE;` lines."""
    text = pathlib.Path(path).read_text()
    return {m.group(1): int(m.group(2)) for m in re.finditer(r"localparam int (\w+) = (-?\d+);", text)}


def _constant(constants, name):
    if name not in constants:
        raise ImportError(f"{PACKAGE} holds no localparam int {name}")
    return constants[name]


_RTL = _package_constants()

FREF = 25e6            # reference, Hz
TAP0, TAP_STEP = 0.30, 0.05             # preset taps, fractions of Vdd
TAPS = _constant(_RTL, "TAPS")
PRESET = _constant(_RTL, "PRESET_TAP")  # the band search's tap: 0.55 Vdd
MB = _constant(_RTL, "MB")             # band and locate count window, reference cycles
MG = _constant(_RTL, "MG")             # trim count window, reference cycles
# The searches and the trim count fb with the divider at N_SEARCH whatever the target N; a ring at
# N fref then gives target(N) = MB N / N_SEARCH edges in MB cycles (N with MB = 16).
N_SEARCH = _constant(_RTL, "N_SEARCH")

# The trim constant. With fc = Icp R Kvco / (2 pi N), Icp = code Iu and the counts' difference
# at N, dC = MG Kvco (0.1 Vdd) / (N fref), code = G / dC holds fc at its nominal value when
#     G = 2 pi fc MG (0.1 Vdd) / (fref Iu R).
# The logic counts at N_SEARCH, dC16 = dC N / N_SEARCH, so code = G N / (N_SEARCH dC16).
# Iu = a Vdd / Rref (the architecture, The pump's reference current), so Vdd cancels, and Rref / R
# is a ratio of like resistors: G holds at every corner. Numbers, as designed at tt (1.8 V, 27 C),
# from one operating point of the bias and pump cells and the filter cell (build/loop/iu.sp):
#     fc = 1.1 MHz (the architecture, Budgets), MG = 64, fref = 25 MHz, Vdd = 1.8 V,
#     Iu = 39.93 uA / 16 = 2.4954 uA (code 16, up on, vctrl = 0.55 Vdd),
#     R  = 2.5004 k (the filter's res_high_po_1p41, l = 9.65 um),
#     G  = 2 pi 1.1e6 * 64 * 0.18 / (25e6 * 2.4954e-6 * 2500.4) = 510.4 for fc = 1.1 MHz.
# G is 420 (nominal fc 0.905 MHz). The trim's pair is centred on the lock point to a quarter tap
# step (trim_pair), so its secant stays within about 0.92 to 1.18 of the slope at the lock point;
# the codes are small (4 to 35), and their rounding spreads the trimmed loop further. On the
# crossings bench's curves and block figures at the twelve crossings of the supply and
# temperature ranges and at tt, both readings of the bandwidth hold 0.7 to 1.8 MHz for G = 382 to
# 467 over every N and band; 420 lies near the geometric centre of that window.
G = _constant(_RTL, "G")

CODE_MIN, CODE_MAX = _constant(_RTL, "CODE_MIN"), _constant(_RTL, "CODE_MAX")
CODE_FAIL = _constant(_RTL, "CODE_FAIL")
DC_FLOOR = _constant(_RTL, "DC_FLOOR")  # in 64 cycles: dC16 below DC_MIN is a dead or stuck ring
DC_MIN = DC_FLOOR * MG // 64            # trim_fail, code CODE_FAIL (the logic's DC_MIN)
BANDS = _constant(_RTL, "BANDS")


def tap_fraction(k):
    """The preset tap k as a fraction of Vdd."""
    if not 0 <= k < TAPS:
        raise ValueError(f"tap {k} is not one of 0 .. {TAPS - 1}")
    return round(TAP0 + TAP_STEP * k, 10)


def count(f, n, m, fref=FREF):
    """Whole fb edges in m reference cycles of a ring at f divided by n: floor(m f / (n fref))."""
    if f < 0 or n <= 0 or m <= 0:
        raise ValueError("count: f >= 0, n > 0 and m > 0 are needed")
    return int(math.floor(m * f / (n * fref) + 1e-9))


def target(n):
    """The searches' count target at the target N: MB N / N_SEARCH edges in MB cycles."""
    return MB // N_SEARCH * n


def nearest_band(f_preset, n, fref=FREF):
    """The band the search keeps: the one whose frequency at the PRESET tap is nearest n fref.

    f_preset[b] is band b's frequency there, all BANDS of them (0 for a ring that does not run).
    The logic's binary search over monotonic bands, then its comparison of neighbours, ends there
    (its counts at N_SEARCH are proportional to the frequency, so the nearest count is the nearest
    frequency, up to the counts' whole edges).
    """
    f_preset = [float(x) for x in f_preset]
    if len(f_preset) != BANDS or not all(np.isfinite(f_preset)) or min(f_preset) < 0:
        raise ValueError(f"nearest_band: {BANDS} frequencies >= 0 are needed, one a band")
    target = n * fref
    return int(np.argmin([abs(f - target) for f in f_preset]))


def out_of_range(band, f_band_preset, f_band_end, n, fref=FREF):
    """The window-end recount: True when the logic would set out_of_range.

    The counts are over MB cycles at N_SEARCH, against target(n). Only band 7 counting low at the
    PRESET tap is counted again at the top tap, f_band_end its frequency there; only band 0
    counting high, at the bottom tap. Out of range when that count still misses the target by 2 or
    more. Any other band is in range.
    """
    c, t = count(f_band_preset, N_SEARCH, MB, fref), target(n)
    if band == BANDS - 1 and c < t:
        return count(f_band_end, N_SEARCH, MB, fref) <= t - 2
    if band == 0 and c > t:
        return count(f_band_end, N_SEARCH, MB, fref) >= t + 2
    return False


def _checked_curve(f_taps):
    """The band's curve, one frequency a tap: finite, >= 0, rising wherever the ring runs.

    A tap where the ring does not run reads 0 (the logic counts no edge there); such taps may
    only lie at the bottom of the window.
    """
    f = np.asarray(f_taps, dtype=float)
    if f.shape != (TAPS,) or not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError(f"the tuning curve must hold {TAPS} frequencies >= 0, one a tap")
    running = f > 0
    if not np.any(running):
        raise ValueError("the ring runs at no tap of the band")
    first = int(np.argmax(running))
    if not np.all(running[first:]) or np.any(np.diff(f[first:]) <= 0):
        raise ValueError("the tuning curve is not rising with vctrl wherever the ring runs")
    return f


def lock_voltage(f_taps, target, vdd):
    """vctrl (V) where the curve crosses target, linear between the two taps around it."""
    f = _checked_curve(f_taps)
    if not f[0] <= target <= f[-1]:
        raise ValueError(f"the target {target:g} Hz is outside the band's {f[0]:g} .. {f[-1]:g} Hz")
    k = min(int(np.searchsorted(f, target, side="right")) - 1, TAPS - 2)
    x = tap_fraction(k) + TAP_STEP * (target - f[k]) / (f[k + 1] - f[k])
    return x * vdd


def locate(f_taps, n, fref=FREF):
    """LOCATE's end on the band's curve: (nlo, c_below, c_above). nlo is the first tap whose count
    over MB at N_SEARCH reaches target(n) (TAPS where none does), c_below and c_above the counts at
    taps nlo - 1 and nlo (None off the window). The logic's binary search over rising counts ends
    there and holds those two counts."""
    f = _checked_curve(f_taps)
    counts = [count(x, N_SEARCH, MB, fref) for x in f]
    t = target(n)
    nlo = next((k for k, c in enumerate(counts) if c >= t), TAPS)
    return nlo, counts[nlo - 1] if nlo > 0 else None, counts[nlo] if nlo < TAPS else None


def trim_pair(nlo, c_below, c_above, n):
    """(tap_lo, tap_hi, tap m) from LOCATE's end, as the logic takes them.

    The lock point lies between taps nlo - 1 and nlo, at p = (target - c_below) / (c_above -
    c_below) of the way in counts. The pair is centred on it to a quarter of a tap step: taps
    nlo - 2 and nlo (centred on nlo - 1) for p < 1/4, nlo - 1 and nlo + 1 for p > 3/4, else the two
    taps around it. A secant's error grows with the distance of the lock point from the pair's
    centre, and the ring's curve bends hardest in the lower half of the window. m is the tap
    nearer the lock point in counts, the preset that CLOSE holds. A lock point outside the window
    takes the last step at that end.
    """
    if nlo <= 0:
        return 0, 1, 0
    if nlo >= TAPS:
        return TAPS - 2, TAPS - 1, TAPS - 1
    t = target(n)
    below, span = t - c_below, c_above - c_below
    if not 0 < below <= span:
        raise ValueError(f"LOCATE's counts {c_below} and {c_above} do not bracket the target {t}")
    m = nlo - 1 if below <= c_above - t else nlo
    if 4 * below < span and nlo >= 2:
        return nlo - 2, nlo, m
    if 4 * below > 3 * span and nlo <= TAPS - 2:
        return nlo - 1, nlo + 1, m
    return nlo - 1, nlo, m


def bracket_pair(f_taps, n, fref=FREF):
    """The trim's pair and tap m on the band's curve for N: (tap_lo, tap_hi, tap m)."""
    return trim_pair(*locate(f_taps, n, fref), n)


def pair_counts(f_taps, lo, hi, fref=FREF):
    """The pair's counts over MG at N_SEARCH, as the logic counts them: (c_lo, c_hi)."""
    return count(f_taps[lo], N_SEARCH, MG, fref), count(f_taps[hi], N_SEARCH, MG, fref)


def dc16(c_lo, c_hi, steps):
    """The pair's count difference over 0.1 Vdd, the pair steps tap steps apart (1 or 2)."""
    if steps not in (1, 2):
        raise ValueError(f"the pair is 1 or 2 tap steps wide, not {steps}")
    return (c_hi - c_lo) * (2 // steps)


def trim_code(c_lo, c_hi, n, steps):
    """Pump code from the pair's counts over MG at N_SEARCH, the pair steps tap steps apart, for
    the target N: code = clamp(round(G N / (N_SEARCH dC16)), CODE_MIN, CODE_MAX), dC16 = dc16().

    round is half up, in whole numbers as the logic divides: floor((G N + 8 dC16) / (16 dC16)).
    dC16 below DC_MIN raises ValueError (trim_fail).
    """
    dc = dc16(c_lo, c_hi, steps)
    if dc < DC_MIN:
        raise ValueError(f"trim_fail: dC16 = {dc} is below {DC_MIN} (a dead or stuck ring)")
    half = N_SEARCH // 2
    return min(max((G * n + half * dc) // (N_SEARCH * dc), CODE_MIN), CODE_MAX)


def locate_and_trim(f_taps, n, vdd, fref=FREF):
    """In the chosen band (its curve at every tap): the pair and tap m, the pair's counts over MG
    at N_SEARCH and dC16 over 0.1 Vdd, the pump code for N and the lock voltage. Raises ValueError
    for trim_fail or a target outside the band.
    """
    f_target = n * fref
    lo, hi, m = bracket_pair(f_taps, n, fref)
    c_lo, c_hi = pair_counts(f_taps, lo, hi, fref)
    return {"tap_lo": lo, "tap_hi": hi, "tap": m, "c_lo": c_lo, "c_hi": c_hi, "dc": dc16(c_lo, c_hi, hi - lo),
            "code": trim_code(c_lo, c_hi, n, hi - lo), "v_lock": lock_voltage(f_taps, f_target, vdd)}


def pair_slope(choice, vdd):
    """The secant of the trim's pair on the chosen band's curve, Hz/V (choice from locate_and_trim
    with its f_taps)."""
    lo, hi = choice["tap_lo"], choice["tap_hi"]
    return (choice["f_taps"][hi] - choice["f_taps"][lo]) / ((hi - lo) * TAP_STEP * vdd)


def band_edge_n(f_preset, ns, fref=FREF):
    """Of the divide ratios ns, the one whose target lies nearest a band edge of the search: where
    the two bands around it count equally far from target(n) at the PRESET tap, so that the choice
    between them is closest (in the logic's counts, at N_SEARCH). f_preset[b] is band b's frequency there. Ratios whose target lies
    beyond every band have no edge and are skipped; None if none is left.
    """
    f_preset = [float(x) for x in f_preset]
    if len(f_preset) != BANDS or np.any(np.diff(f_preset) <= 0):
        raise ValueError(f"band_edge_n: {BANDS} preset frequencies rising with the band are needed")
    best, best_margin = None, None
    for n in ns:
        counts, t = [MB * f / (N_SEARCH * fref) for f in f_preset], target(n)
        above = [b for b in range(BANDS) if counts[b] >= t]
        if not above or above[0] == 0:
            continue
        k = above[0]
        margin = abs((t - counts[k - 1]) - (counts[k] - t))
        if best_margin is None or margin < best_margin:
            best, best_margin = int(n), margin
    return best
