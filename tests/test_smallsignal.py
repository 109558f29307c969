"""model/smallsignal.py: a loop of known crossover and margin, the sweep, the spread, bad inputs."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import smallsignal as ss  # noqa: E402
import trim  # noqa: E402

# The textbook loop. With tz = R C1, tp = tz / b and b = 1 + C1/C2, the phase
# atan(w tz) - atan(w tp) peaks at the geometric mean of zero and pole, w = sqrt(b) / tz, where
# it is atan(sqrt b) - atan(1 / sqrt b) = atan((b - 1) / (2 sqrt b)). There
# |G| = K sqrt(1 + b) / (w^2 sqrt(1 + 1/b)) = K sqrt(b) / w^2 with K = Icp Kvco / (N (C1 + C2)),
# so the loop crosses over at that w when Icp = N (C1 + C2) sqrt(b) / (Kvco tz^2).
R, C1, C2 = 2.5e3, 240e-12, 15e-12
N, KVCO = 32, 2.5e9
B = 1 + C1 / C2
W_OPT = math.sqrt(B) / (R * C1)
FC_OPT = W_OPT / (2 * math.pi)
PM_OPT = math.degrees(math.atan((B - 1) / (2 * math.sqrt(B))))
ICP_OPT = N * (C1 + C2) * math.sqrt(B) / (KVCO * (R * C1) ** 2)


def test_textbook_crossover_and_margin():
    # b = 17: fc = 1.094 MHz, PM = 62.74 deg, Icp = 37.4 uA (the architecture's first cut)
    assert FC_OPT == pytest.approx(1.09369e6, rel=1e-5)
    assert ICP_OPT == pytest.approx(37.38e-6, rel=1e-3)
    assert PM_OPT == pytest.approx(62.74, abs=0.01)
    fc, pm = ss.loop(ICP_OPT, KVCO, N, R, C1, C2)
    assert fc == pytest.approx(FC_OPT, rel=1e-9)
    assert pm == pytest.approx(PM_OPT, abs=1e-9)


def test_open_loop_at_crossover():
    fc, pm = ss.loop(ICP_OPT, KVCO, N, R, C1, C2)
    g = ss.open_loop(fc, ICP_OPT, KVCO, N, R, C1, C2)
    assert abs(g) == pytest.approx(1.0, rel=1e-9)
    assert 180 + math.degrees(np.angle(g)) == pytest.approx(pm, abs=1e-9)


@pytest.mark.parametrize("icp, kvco", [(2 * ICP_OPT, KVCO), (ICP_OPT, 2 * KVCO), (ICP_OPT / 2, KVCO)])
def test_factor_of_two_moves_the_loop(icp, kvco):
    fc, pm = ss.loop(icp, kvco, N, R, C1, C2)
    assert abs(fc / FC_OPT - 1) > 0.3
    assert PM_OPT - pm > 2


def test_swapped_capacitors_move_the_loop():
    fc, pm = ss.loop(ICP_OPT, KVCO, N, R, C2, C1)
    assert pm < 20
    assert abs(fc / FC_OPT - 1) > 0.3


def test_crossover_against_a_dense_grid():
    # a loop away from the optimum: |G| read off 2e5 log-spaced points agrees with the root
    icp, kvco, n = 60e-6, 0.6e9, 20
    fc = ss.crossover(icp, kvco, n, 1.4e3, 212e-12, 13.3e-12)
    f = np.logspace(4, 8, 200001)
    g = np.abs(ss.open_loop(f, icp, kvco, n, 1.4e3, 212e-12, 13.3e-12))
    assert np.all(np.diff(g) < 0)
    assert fc == pytest.approx(f[np.argmin(np.abs(g - 1))], rel=1e-4)


def test_closed_loop_transfers():
    args = (ICP_OPT, KVCO, N, R, C1, C2)
    low, high = 1e3, 1e9
    # the PFD's input reaches the output times N in band, nothing far out; the ring the reverse
    assert abs(ss.from_input(low, *args)) == pytest.approx(N, rel=1e-3)
    assert abs(ss.from_input(high, *args)) < 1e-3 * N
    assert abs(ss.from_oscillator(low, *args)) < 1e-4
    assert abs(ss.from_oscillator(high, *args)) == pytest.approx(1, rel=1e-3)
    f = np.logspace(3, 8, 51)
    s = 2j * np.pi * f
    g = ss.open_loop(f, *args)
    # a current into vctrl is a phase error of 2 pi i / Icp at the PFD
    np.testing.assert_allclose(ss.from_current(f, *args), 2 * np.pi / ICP_OPT * ss.from_input(f, *args), rtol=1e-12)
    # the resistor's voltage with the pump open: vctrl = vn C1 / (C1 + C2 + s R C1 C2)
    expected = C1 / (C1 + C2 + s * R * C1 * C2) * 2 * np.pi * KVCO / s / (1 + g)
    np.testing.assert_allclose(ss.from_resistor(f, *args), expected, rtol=1e-12)


@pytest.mark.parametrize("bad", [{"r": -2.5e3}, {"c1": float("nan")}, {"c2": 0.0}, {"icp": float("inf")},
                                 {"kvco": -1e9}, {"n": 0}, {"r": "2.5k"}, {"c1": None}])
def test_garbled_loop_refused(bad):
    values = {"icp": ICP_OPT, "kvco": KVCO, "n": N, "r": R, "c1": C1, "c2": C2} | bad
    with pytest.raises(ValueError):
        ss.loop(**values)


# ---- the closed-loop -3 dB and the sampled loop ----

@pytest.mark.parametrize("icp, kvco, n", [(ICP_OPT, KVCO, N), (60e-6, 0.6e9, 20), (10e-6, 2.5e9, 32),
                                          (4 * ICP_OPT, KVCO, N)])
def test_closed_loop_3db_against_a_dense_grid(icp, kvco, n):
    # |H| = |N G / (1 + G)| / N read off 2e5 log-spaced points: the last point at or above 0.707
    f3db = ss.closed_loop_3db(icp, kvco, n, R, C1, C2)
    f = np.logspace(3, 9, 200001)
    h = np.abs(ss.from_input(f, icp, kvco, n, R, C1, C2)) / n
    assert h[0] == pytest.approx(1, rel=1e-3)
    last = np.nonzero(h >= 1 / math.sqrt(2))[0][-1]
    assert f3db == pytest.approx(f[last], rel=1e-4)
    assert abs(ss.from_input(f3db, icp, kvco, n, R, C1, C2)) / n == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_closed_loop_3db_at_the_optimum():
    # at PM 62.7 deg the -3 dB lies about 1.5 times above the crossover (the architecture, Model)
    fc, _ = ss.loop(ICP_OPT, KVCO, N, R, C1, C2)
    assert ss.closed_loop_3db(ICP_OPT, KVCO, N, R, C1, C2) / fc == pytest.approx(1.53, abs=0.01)


def test_gain_for_gives_its_crossover():
    for fc in (0.3e6, 1.1e6, 3e6):
        gain = ss.gain_for(fc, R, C1, C2)
        icp = gain * N * (C1 + C2) / KVCO
        assert ss.crossover(icp, KVCO, N, R, C1, C2) == pytest.approx(fc, rel=1e-9)


def test_sampled_loop_is_the_alias_sum_of_the_continuous_one():
    # impulse sampling: L(e^(j w T)) = sum_k G(j (w + k ws)); h(0) = 0, so no half term at t = 0
    fref = 25e6
    gain = ICP_OPT * KVCO / (N * (C1 + C2))
    f = np.array([0.1e6, 1.1e6, 5e6, 12e6])
    k = np.arange(-200000, 200001)
    expected = [np.sum(ss.open_loop(x + k * fref, ICP_OPT, KVCO, N, R, C1, C2)) for x in f]
    np.testing.assert_allclose(ss.sampled_open_loop(f, gain, R, C1, C2, fref), expected, rtol=1e-4)


def test_impulse_response_inverts_the_open_loop():
    # h damped by exp(-t / 1 us) and Fourier-summed (trapezoids) is G at s = j w + 1 / 1 us
    gain = ICP_OPT * KVCO / (N * (C1 + C2))
    dt, f, tau = 0.02e-9, 1.1e6, 1e-6
    t = np.arange(0, 40e-6, dt)
    y = ss.impulse_response(t, gain, R, C1, C2) * np.exp(-t / tau - 2j * np.pi * f * t)
    numeric = (np.sum(y) - 0.5 * (y[0] + y[-1])) * dt
    s = 2j * np.pi * f + 1 / tau
    tz, tp = R * C1, R * C1 * C2 / (C1 + C2)
    assert abs(numeric / (gain * (1 + s * tz) / (s ** 2 * (1 + s * tp))) - 1) < 1e-4


def test_sampled_margin_near_the_continuous_one():
    # at fc / fref = 0.044 the sampled loop loses one to two degrees (not the 8 of a half-cycle delay)
    fc, pm = ss.loop(ICP_OPT, KVCO, N, R, C1, C2)
    fs, pms = ss.sampled_margin(ICP_OPT, KVCO, N, R, C1, C2, 25e6)
    assert 0.5 < pm - pms < 2.5
    assert fs == pytest.approx(fc, rel=0.03)
    # far above the loop the sampling does not matter; near it the margin goes
    assert ss.sampled_margin(ICP_OPT, KVCO, N, R, C1, C2, 2.5e9)[1] == pytest.approx(pm, abs=0.05)
    assert ss.sampled_margin(ICP_OPT, KVCO, N, R, C1, C2, 5e6)[1] < pm - 5


def closed_loop_radius(fc, fref):
    """The largest |z| of the sampled loop's closed-loop poles, 1 + L(z) = 0, with
    L = T K [T z (z - a) + (tz - tp) (1 - a) z (z - 1)] / ((z - 1)^2 (z - a))."""
    period, tz, tp = 1 / fref, R * C1, R * C1 * C2 / (C1 + C2)
    a, gain = math.exp(-period / tp), ss.gain_for(fc, R, C1, C2)
    den = np.polymul(np.polymul([1, -1], [1, -1]), [1, -a])
    num = period * gain * (period * np.array([1, -a, 0]) + (tz - tp) * (1 - a) * np.array([1, -1, 0]))
    return max(abs(np.roots(np.polyadd(den, num))))


@pytest.mark.parametrize("fc", [1e6, 3e6, 5e6, 7e6])
def test_sampled_margin_agrees_with_the_closed_loop_poles(fc):
    # up to about fref / 3.5 the sampled loop is stable, with less margin than the continuous one
    icp = ss.gain_for(fc, R, C1, C2) * N * (C1 + C2) / KVCO
    _, pms = ss.sampled_margin(icp, KVCO, N, R, C1, C2, 25e6)
    assert 0 < pms < ss.loop(icp, KVCO, N, R, C1, C2)[1]
    assert closed_loop_radius(fc, 25e6) < 1


def test_sampled_loop_beyond_its_limit_is_refused():
    # at fc = 8 MHz the gain stays above 1 to half the reference, where the phase is -180 deg:
    # unstable (a closed-loop pole outside the unit circle), though the continuous margin is 27 deg
    icp = ss.gain_for(8e6, R, C1, C2) * N * (C1 + C2) / KVCO
    assert ss.loop(icp, KVCO, N, R, C1, C2)[1] > 25
    assert closed_loop_radius(8e6, 25e6) > 1
    with pytest.raises(ValueError):
        ss.sampled_margin(icp, KVCO, N, R, C1, C2, 25e6)


# ---- the sweep on synthetic curves ----

VDD = 1.8
V = np.array([trim.tap_fraction(k) * VDD for k in range(trim.TAPS)])


def line(f_low, f_high):
    """A straight curve from f_low at 0.30 Vdd to f_high at 0.80 Vdd."""
    return list(f_low + (f_high - f_low) * (V - V[0]) / (V[-1] - V[0]))


CURVES = {0: line(300e6, 600e6), 1: line(500e6, 900e6), 2: line(690e6, 710e6)}
IU = 2.5e-6


def icp(code):
    return code * IU


def kvco_at(band, v):
    return ss.local_slope(CURVES[band], VDD, v)


def test_sweep_pairs_taken_and_skipped():
    pairs, fails = ss.sweep(CURVES, VDD, icp, R, C1, C2, kvco_at)
    taken = {(p["n"], p["band"]) for p in pairs}
    # band 0 holds 400 .. 600 MHz (N 16 .. 24), band 1 500 .. 800 (N 20 .. 32), band 2 only 700 (N 28)
    assert taken == {(n, 0) for n in range(16, 25)} | {(n, 1) for n in range(20, 33)}
    assert fails == [{"n": 28, "band": 2, "dc": fails[0]["dc"]}]
    assert fails[0]["dc"] < trim.DC_MIN


def test_sweep_pair_by_hand():
    # N = 24 in band 0: the lock at 600 MHz is the top tap, which counts 24 at 16 over MB (tap 9:
    # 22, so p = 1); the pair keeps to the window: taps 9 and 10, one step wide
    pairs, _ = ss.sweep(CURVES, VDD, icp, R, C1, C2, kvco_at)
    p = next(p for p in pairs if (p["n"], p["band"]) == (24, 0))
    f = CURVES[0]
    assert (p["tap_lo"], p["tap_hi"]) == (9, 10)
    c_lo = math.floor(64 * f[9] / (16 * 25e6) + 1e-9)
    c_hi = math.floor(64 * f[10] / (16 * 25e6) + 1e-9)
    assert (p["c_lo"], p["c_hi"]) == (c_lo, c_hi) == (91, 96)
    # dC16 over 0.1 Vdd is twice the pair's difference: 10; G N / (16 dC16) = 420 x 24 / 160 = 63.0
    assert p["dc"] == 10
    assert p["code"] == min(max(math.floor(trim.G * 24 / (16 * 2 * (c_hi - c_lo)) + 0.5), 4), 63) == 63
    slope = 300e6 / (0.5 * VDD)
    assert p["kvco"] == pytest.approx(slope, rel=1e-12)
    assert p["v_lock"] == pytest.approx(0.8 * VDD, rel=1e-12)
    assert p["fc"] == pytest.approx(ss.crossover(63 * IU, slope, 24, R, C1, C2), rel=1e-12)
    assert p["fc16"] == pytest.approx(ss.crossover(16 * IU, slope, 24, R, C1, C2), rel=1e-12)


def test_sweep_takes_the_slope_it_is_given():
    pairs, _ = ss.sweep(CURVES, VDD, icp, R, C1, C2, lambda band, v: 2 * kvco_at(band, v))
    twice = {(p["n"], p["band"]): p["kvco"] for p in pairs}
    pairs, _ = ss.sweep(CURVES, VDD, icp, R, C1, C2, kvco_at)
    for p in pairs:
        assert twice[(p["n"], p["band"])] == pytest.approx(2 * p["kvco"], rel=1e-12)


def test_local_slope_of_a_parabola():
    f = list(1e9 * (V - 0.3) ** 2 + 1e8)
    for v in (0.6, 0.9, 1.17, 1.4):
        assert ss.local_slope(f, VDD, v) == pytest.approx(2e9 * (v - 0.3), rel=1e-9)


@pytest.mark.parametrize("garble", ["nan", "falling", "short", "dead_kvco", "negative_r", "empty"])
def test_sweep_refuses_garbled_input(garble):
    curves, slope, r = dict(CURVES), kvco_at, R
    if garble == "nan":
        curves[1] = CURVES[1][:5] + [float("nan")] + CURVES[1][6:]
    elif garble == "falling":
        curves[1] = CURVES[1][::-1]
    elif garble == "short":
        curves[1] = CURVES[1][:10]
    elif garble == "dead_kvco":
        slope = lambda band, v: float("nan")  # noqa: E731
    elif garble == "negative_r":
        r = -R
    elif garble == "empty":
        curves = {}
    with pytest.raises(ValueError):
        ss.sweep(curves, VDD, icp, r, C1, C2, slope)


# ---- the spread and the extremes ----

def pairs_of(values):
    return [{"n": 16 + i, "band": i % 8, "fc": fc, "fc16": 2 * fc, "pm": 60 - i, "f3db": 1.5 * fc,
             "pm_sampled": 59 - i} for i, fc in enumerate(values)]


@pytest.mark.parametrize("values", [[1.0e6, 3.0e6, 2.0e6], [2.0e6, 3.0e6, 1.0e6], [3.0e6, 1.0e6, 2.0e6]])
def test_spread_picks_both_ends(values):
    pairs = pairs_of(values)
    ratio, high, low = ss.spread(pairs, "fc")
    assert ratio == pytest.approx(3.0)
    assert high["fc"] == 3.0e6 and high is pairs[values.index(3.0e6)]
    assert low["fc"] == 1.0e6 and low is pairs[values.index(1.0e6)]


def test_summary_names_each_end():
    pairs = pairs_of([1.2e6, 0.8e6, 1.6e6])
    pairs[0]["fc16"] = 5e6   # the untrimmed spread's ends lie elsewhere than the trimmed ones
    result = ss.summary(pairs)
    assert result["bw_min"] is pairs[1] and result["bw_max"] is pairs[2]
    assert result["pm_min"] is pairs[2]
    assert result["bw3db_min"] is pairs[1] and result["bw3db_max"] is pairs[2]
    assert result["pm_sampled_min"] is pairs[2]
    before, high, low = result["spread_before"]
    assert (before, high, low) == (pytest.approx(5e6 / 1.6e6), pairs[0], pairs[1])
    assert result["spread_after"][0] == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[], [1e6, float("nan")]])
def test_spread_refuses_nothing_and_nan(values):
    with pytest.raises(ValueError):
        ss.spread(pairs_of(values), "fc")
