"""The measurements on synthetic signals with known answers (the specification, Acceptance).

Each case states its tolerance and why. Fixed seeds; the whole file runs in seconds.
"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import measure as m  # noqa: E402

F_REF = 25e6
F_OUT = 800e6


def pm_carrier(beta, f_c=F_OUT, f_m=F_REF, theta=0.3, periods=50, steps=50, jitter_steps=True, seed=1):
    """Samples of sin(2 pi f_c t + beta sin(2 pi f_m t + theta)) over whole modulation periods.

    steps samples a carrier cycle; with jitter_steps the sample times are irregular (as a
    simulator's), each step between 0.5 and 1.5 of nominal.
    """
    rng = np.random.default_rng(seed)
    h = 1.0 / (f_c * steps)
    n = int(periods / f_m / h) + 2
    dt = h * (0.5 + rng.random(n)) if jitter_steps else np.full(n, h)
    t = np.concatenate([[0.0], np.cumsum(dt)])
    t = t[t <= periods / f_m + 2 * h]
    v = np.sin(2 * np.pi * f_c * t + beta * np.sin(2 * np.pi * f_m * t + theta))
    return t, v


def window(edges, t0, periods, f_ref=F_REF):
    return edges[(edges >= t0) & (edges < t0 + periods / f_ref)]


# ---- crossings ----

def test_crossings_ramp_exact():
    # A straight line is interpolated exactly: tolerance 1e-18 s (rounding).
    t = np.linspace(0.0, 1e-9, 11)
    v = 1.8 * t / 1e-9
    assert m.crossings(t, v, 0.9) == pytest.approx([0.5e-9], abs=1e-18)
    assert m.crossings(t, v, 0.9, rising=False).size == 0


def test_crossings_sine_both_senses():
    # sin at 100 samples a cycle: zero crossings within 1e-4 of a cycle (the chord's error).
    f = 1e9
    t = 1.234e-12 + np.arange(500) / (f * 100)  # 1.234 ps to 4.991 ns
    v = np.sin(2 * np.pi * f * t)
    up = m.crossings(t, v, 0.0)
    down = m.crossings(t, v, 0.0, rising=False)
    assert up.size == 4 and down.size == 5
    assert np.max(np.abs(up * f - np.round(up * f))) < 1e-4
    assert np.max(np.abs(down * f - 0.5 - np.round(down * f - 0.5))) < 1e-4


# ---- freq_error_ppm ----

@pytest.mark.parametrize("ppm", [0.0, 1.0, -37.0, 250.0])
def test_freq_error_known_ppm_edges(ppm):
    # Ideal edges: exact to 1e-6 ppm (rounding of 2 us of edge times).
    ref = 3e-6 + np.arange(51) / F_REF
    t_out = 1 / (F_OUT * (1 + ppm * 1e-6))
    out = 3e-6 + 17e-12 + np.arange(int(2e-6 / t_out)) * t_out
    assert m.freq_error_ppm(out, ref, 32) == pytest.approx(ppm, abs=1e-6)


def test_freq_error_from_waveform():
    # 12.5 ppm carrier sampled irregularly at 50 points a cycle, edges from crossings: the chord
    # error (below 0.1 ps an edge) over 2 us is below 0.1 ppm.
    t, v = pm_carrier(0.0, f_c=F_OUT * (1 + 12.5e-6))
    out = m.crossings(t, v, 0.0)
    ref = np.arange(51) / F_REF
    assert m.freq_error_ppm(out, ref, 32) == pytest.approx(12.5, abs=0.1)


def test_freq_error_too_few_edges():
    with pytest.raises(ValueError):
        m.freq_error_ppm([1e-9], [0.0, 40e-9], 32)


# ---- phase_error_s ----

@pytest.mark.parametrize("offset_ps", [123.0, -45.0, 0.0])
def test_phase_error_known_static_offset(offset_ps):
    # fb = ref + offset + 2 ps rms white jitter (seed 3) on 50 pairs: the mean is off by
    # 2 ps / sqrt(50) = 0.28 ps rms, so 1.5 ps (over 5 sigma).
    rng = np.random.default_rng(3)
    ref = 3e-6 + np.arange(51) / F_REF
    fb = ref[:50] + offset_ps * 1e-12 + 2e-12 * rng.standard_normal(50)
    assert m.phase_error_s(ref, fb) * 1e12 == pytest.approx(offset_ps, abs=1.5)


def test_phase_error_exact_and_lag_sign():
    # No jitter: exact to 1e-6 ps; positive when fb lags.
    ref = np.arange(10) / F_REF
    assert m.phase_error_s(ref, ref[2:7] + 50e-12) * 1e12 == pytest.approx(50.0, abs=1e-6)
    assert m.phase_error_s(ref, ref[2:7] - 50e-12) < 0


def test_phase_error_no_pairs():
    with pytest.raises(ValueError):
        m.phase_error_s([0.0, 40e-9], [1e-6])


# ---- spur_dbc ----

@pytest.mark.parametrize("beta", [1e-3, 0.01, 0.05])
def test_spur_pm_carrier_known_level(beta):
    # sin carrier, phase deviation beta at 25 MHz: sideband 20 log10(beta/2) (-66.0, -46.0,
    # -32.0 dBc). Edges from crossings of irregular samples at 50 a cycle; 50 whole periods.
    # Tolerance 0.1 dB: the chord error (< 0.06 ps an edge) against a 0.2 ps deviation at 1e-3.
    t, v = pm_carrier(beta)
    edges = window(m.crossings(t, v, 0.0), 0.0, 50)
    assert m.spur_dbc(edges, F_REF) == pytest.approx(20 * np.log10(beta / 2), abs=0.1)


@pytest.mark.parametrize("ppm", [-80.0, 30.0])
def test_spur_with_frequency_offset(ppm):
    # A carrier off by tens of ppm (its phase a ramp, taken out by the line fit): -46.0 dBc
    # within 0.1 dB.
    t, v = pm_carrier(0.01, f_c=F_OUT * (1 + ppm * 1e-6))
    edges = window(m.crossings(t, v, 0.0), 0.0, 50)
    assert m.spur_dbc(edges, F_REF) == pytest.approx(20 * np.log10(0.005), abs=0.1)


def test_spur_with_harmonic_and_random_jitter():
    # Edge times with 0.01 rad at f_ref, 0.02 rad at 2 f_ref (another harmonic) and 0.2 ps rms
    # white jitter (seed 5): the first harmonic reads -46.0 dBc within 0.3 dB. The white part
    # gives each fit coefficient about 0.2 ps x 2 pi f_c x sqrt(2/1600) = 3.6e-5 rad rms on a
    # 0.01 rad line, 0.03 dB; 0.3 dB is about 9 sigma.
    rng = np.random.default_rng(5)
    k = np.arange(1600)
    t = k / F_OUT
    phi = 0.01 * np.sin(2 * np.pi * F_REF * t + 1.0) + 0.02 * np.cos(2 * np.pi * 2 * F_REF * t)
    edges = t - phi / (2 * np.pi * F_OUT) + 0.2e-12 * rng.standard_normal(k.size)
    assert m.spur_dbc(edges, F_REF) == pytest.approx(20 * np.log10(0.005), abs=0.3)


def test_spur_clean_carrier_is_far_down():
    # No modulation: only the chord error and rounding remain; far below -100 dBc.
    t, v = pm_carrier(0.0)
    edges = window(m.crossings(t, v, 0.0), 0.0, 50)
    assert m.spur_dbc(edges, F_REF) < -100


def test_spur_needs_two_reference_periods():
    with pytest.raises(ValueError):
        m.spur_dbc(np.arange(40) / F_OUT, F_REF)


# ---- rms_jitter_from_pn ----

def test_pn_white_closed_form():
    # L = -110 dBc/Hz flat from 10 kHz to 12.5 MHz: A = 1e-11 (f2 - f1), sigma = sqrt(2A)/(2 pi f0).
    # Exact (power law 0): relative 1e-12.
    f = np.array([1e3, 1e5, 1e7, 1e8])
    l = np.full(4, -110.0)
    sigma = np.sqrt(2 * 1e-11 * (12.5e6 - 1e4)) / (2 * np.pi * F_OUT)
    assert m.rms_jitter_from_pn(f, l, 1e4, 12.5e6, F_OUT) == pytest.approx(sigma, rel=1e-12)


def test_pn_one_over_f2_closed_form():
    # L = -90 dBc/Hz at 100 kHz falling 20 dB a decade, given at four points: S = S0 (fa/f)^2,
    # A = S0 fa^2 (1/f1 - 1/f2), exact for log interpolation: relative 1e-9.
    f = np.array([1e3, 1e5, 1e6, 1e8])
    l = -90.0 - 20 * np.log10(f / 1e5)
    area = 1e-9 * 1e5**2 * (1 / 1e4 - 1 / 12.5e6)
    sigma = np.sqrt(2 * area) / (2 * np.pi * F_OUT)
    assert m.rms_jitter_from_pn(f, l, 1e4, 12.5e6, F_OUT) == pytest.approx(sigma, rel=1e-9)


def test_pn_shaped_two_segments():
    # -80 dBc/Hz at 10 kHz falling 30 dB/decade to 1 MHz (-140), then flat at -140 dBc/Hz:
    # A = S0 fa^3 / 2 (1/f1^2 - 1/fk^2) + Sk (f2 - fk), f1 = 20 kHz, fk = 1 MHz, f2 = 12.5 MHz
    # (f1 inside the first segment, interpolated). Relative 1e-9.
    f = np.array([1e4, 1e6, 1e7, 1e8])
    l = np.array([-80.0, -140.0, -140.0, -140.0])
    area = 1e-8 * 1e4**3 / 2 * (1 / 2e4**2 - 1 / 1e6**2) + 1e-14 * (12.5e6 - 1e6)
    sigma = np.sqrt(2 * area) / (2 * np.pi * F_OUT)
    assert m.rms_jitter_from_pn(f, l, 2e4, 12.5e6, F_OUT) == pytest.approx(sigma, rel=1e-9)


def test_pn_one_over_f_segment():
    # Slope -10 dB/decade (S ~ 1/f, the log case): A = S0 fa ln(f2/f1). Relative 1e-9.
    f = np.array([1e3, 1e8])
    l = -100.0 - 10 * np.log10(f / 1e3)
    area = 1e-10 * 1e3 * np.log(12.5e6 / 1e4)
    sigma = np.sqrt(2 * area) / (2 * np.pi * F_OUT)
    assert m.rms_jitter_from_pn(f, l, 1e4, 12.5e6, F_OUT) == pytest.approx(sigma, rel=1e-9)


def test_pn_band_outside_data():
    with pytest.raises(ValueError):
        m.rms_jitter_from_pn([1e5, 1e7], [-100, -120], 1e4, 12.5e6, F_OUT)


# ---- rms_jitter_from_edges ----

def test_edges_white_jitter_band():
    # 2^16 edges at 800 MHz, 1 ps rms white time error (seed 7): one-sided PSD 2 sigma^2 / fs, so
    # the band 1 to 100 MHz holds sigma^2 (f2 - f1) / (fs / 2): 0.3518 ps. About 8000 bins in
    # the band: the estimate's spread is about 0.6%; tolerance 3%.
    rng = np.random.default_rng(7)
    k = np.arange(2**16)
    edges = 1e-6 + k / F_OUT + 1e-12 * rng.standard_normal(k.size)
    want = 1e-12 * np.sqrt((100e6 - 1e6) / (F_OUT / 2))
    assert m.rms_jitter_from_edges(edges, F_OUT, 1e6, 100e6) == pytest.approx(want, rel=0.03)


def test_edges_band_limited_tones():
    # Sinusoidal time error 2 ps at 3.1 MHz (inside 0.5 to 12.5 MHz) and 5 ps at 40 MHz and
    # 8 ps at 100 kHz (outside), plus 0.05 ps white (seed 11): the band holds 2/sqrt(2) ps and
    # the white part's 0.05 ps x sqrt(12 MHz/400 MHz) = 0.009 ps. A 100 kHz wander of 8 ps
    # would read 5.7 ps if it leaked: Hann keeps it out. Tolerance 2%.
    rng = np.random.default_rng(11)
    k = np.arange(2**15)
    t = k / F_OUT
    x = (2e-12 * np.sin(2 * np.pi * 3.1e6 * t + 0.4) + 5e-12 * np.sin(2 * np.pi * 40e6 * t)
         + 8e-12 * np.sin(2 * np.pi * 1e5 * t + 1.1) + 0.05e-12 * rng.standard_normal(k.size))
    want = np.hypot(2e-12 / np.sqrt(2), 0.05e-12 * np.sqrt(12e6 / 400e6))
    assert m.rms_jitter_from_edges(1e-6 + t + x, F_OUT, 0.5e6, 12.5e6) == pytest.approx(want, rel=0.02)


def test_edges_agree_with_phase_noise():
    # The same white jitter both ways: x white with sigma_x gives S_phi = (2 pi f0)^2 2 sigma_x^2
    # / fs one-sided, L = S_phi / 2; rms_jitter_from_pn over that flat L must match the edges'
    # figure within 3% (the estimate's spread, as above).
    rng = np.random.default_rng(13)
    k = np.arange(2**16)
    sigma_x = 0.5e-12
    edges = k / F_OUT + sigma_x * rng.standard_normal(k.size)
    l_flat = 10 * np.log10((2 * np.pi * F_OUT) ** 2 * 2 * sigma_x**2 / F_OUT / 2)
    from_pn = m.rms_jitter_from_pn([1e5, 1e9], [l_flat, l_flat], 1e6, 200e6, F_OUT)
    assert m.rms_jitter_from_edges(edges, F_OUT, 1e6, 200e6) == pytest.approx(from_pn, rel=0.03)


def test_edges_record_too_short():
    # 2 us of edges cannot resolve 10 kHz: an error, not a smaller figure.
    with pytest.raises(ValueError):
        m.rms_jitter_from_edges(np.arange(1600) / F_OUT, F_OUT, 1e4, 12.5e6)


# ---- duty_min_pct ----

def trapezoid(duty, period=1.25e-9, edge=50e-12, cycles=40, step=12.5e-12):
    """A 0..1.8 V trapezoid with linear edges, high duty*period between the 50% points."""
    t = np.arange(0.0, cycles * period, step)
    p = np.mod(t, period)
    high = duty * period
    v = np.interp(p, [0, edge, high, high + edge, period], [0, 1.8, 1.8, 0, 0])
    return t + edge / 2, v  # shift so the 50% point of the rise sits at 0 mod period


@pytest.mark.parametrize("duty,want", [(0.42, 42.0), (0.5, 50.0), (0.58, 42.0)])
def test_duty_known_percent(duty, want):
    # Linear edges interpolated exactly: 1e-6 % (rounding).
    t, v = trapezoid(duty)
    assert m.duty_min_pct(t, v, 0.9) == pytest.approx(want, abs=1e-6)


def test_duty_one_short_pulse_is_the_figure():
    # One period with a 30% high phase among 50% ones: the worst period is the figure.
    t, v = trapezoid(0.5)
    period = 1.25e-9
    k = np.floor((t - 25e-12) / period)
    p = np.mod(t - 25e-12, period)
    v = np.where(k == 17, np.where(p < 0.3 * period, 1.8, 0.0), v)
    t2 = np.linspace(t[0], t[-1], 200001)
    v2 = np.interp(t2, t, v)
    assert m.duty_min_pct(t2, v2, 0.9) == pytest.approx(30.0, abs=0.3)


def test_duty_needs_a_period():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        m.duty_min_pct(t, np.sin(2 * np.pi * 1e9 * t), 0.0)


# ---- mean_power_w ----

def test_power_whole_periods():
    # i = 3 mA + 2 mA sin over whole periods at 200 points a cycle, vdd 1.8 V: 5.4 mW; the
    # trapezoid on a sine over whole periods is exact to rounding: 1e-12 W.
    t = np.linspace(0, 10e-9, 2001)
    i = 3e-3 + 2e-3 * np.sin(2 * np.pi * 1e9 * t)
    assert m.mean_power_w(t, i, 1.8) == pytest.approx(5.4e-3, abs=1e-12)


def test_power_pulses_trapezoid():
    # 10 mA for 20% of each 1 ns period on linear edges of 10 ps: mean current 2 mA exactly
    # (trapezoid exact on a piecewise-linear current): 3.6 mW at 1.8 V, 1e-12 W.
    t = np.arange(0, 20e-9 + 1e-15, 1e-12)
    p = np.mod(t, 1e-9)
    i = np.interp(p, [0, 10e-12, 200e-12, 210e-12, 1e-9], [0, 10e-3, 10e-3, 0, 0])
    assert m.mean_power_w(t, i, 1.8) == pytest.approx(3.6e-3, abs=1e-12)


def test_paired_tail_starts_after_the_last_slip():
    ref = np.arange(0, 2001e-9, 40e-9)
    locked = np.arange(160e-9, 2001e-9, 40e-9) + 10e-12
    # pull-in: fb edges 30 ns apart; the one at 60 ns lies half a period from both neighbours and
    # the one at 30 ns meets the same reference edge as it, so the tail starts at 90 ns
    fb = np.r_[0.0, 30e-9, 60e-9, 90e-9, 120e-9, locked]
    assert m.paired_tail(ref, fb) == 3
    assert m.paired_tail(ref, locked) == 0
    # a last edge that does not pair leaves no tail
    assert m.paired_tail(ref, np.r_[locked[:-1], locked[-1] + 25e-9]) == locked.size
    with pytest.raises(ValueError):
        m.paired_tail(ref, fb[::-1])
