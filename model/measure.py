"""Measurements on waveforms and edge times (SI units); input with no honest figure raises ValueError."""

import numpy as np


def _edges(edges, least, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise ValueError(f"{what}: {edges.size} edges, at least {least} needed")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{what}: edge times are not strictly increasing")
    return edges


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, rising (or falling), by linear interpolation.

    A crossing lies between samples i and i+1 when v[i] < level <= v[i+1] (rising) or
    v[i] > level >= v[i+1] (falling); its time is t[i] + (level - v[i]) (t[i+1] - t[i]) /
    (v[i+1] - v[i]). t need not be uniform (simulator time points). Returns an array in s.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise ValueError("crossings: t and v must be 1-d arrays of the same length, 2 or more")
    a, b = v[:-1], v[1:]
    if rising:
        i = np.nonzero((a < level) & (b >= level))[0]
    else:
        i = np.nonzero((a > level) & (b <= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def _mean_frequency(edges):
    """Whole periods between the first and last edge over their time: (n - 1) / (t_last - t_0)."""
    return (edges.size - 1) / (edges[-1] - edges[0])


def freq_error_ppm(out_edges, ref_edges, n):
    """Output frequency error against n times the reference, in ppm.

    f_out = (K - 1) / (t_out[K-1] - t_out[0]) over the K output edges (whole periods between the
    first and last edge), f_ref likewise over the reference edges, and
    error = (f_out / (n f_ref) - 1) * 1e6  [ppm].
    Both edge lists should span the same window; 2 edges each at least.
    """
    out = _edges(out_edges, 2, "freq_error_ppm, output")
    ref = _edges(ref_edges, 2, "freq_error_ppm, reference")
    if n <= 0:
        raise ValueError("freq_error_ppm: n must be positive")
    return (_mean_frequency(out) / (n * _mean_frequency(ref)) - 1.0) * 1e6


def phase_error_s(ref_edges, fb_edges):
    """Static phase error: the mean of (t_fb - t_ref) over paired edges, in s.

    Each feedback edge is paired with its nearest reference edge; positive when the feedback
    lags the reference. Feedback edges farther than half a mean reference period from every
    reference edge (outside the reference record) are left out; at least one pair is needed.
    """
    ref = _edges(ref_edges, 2, "phase_error_s, reference")
    fb = _edges(fb_edges, 1, "phase_error_s, feedback")
    half = 0.5 * (ref[-1] - ref[0]) / (ref.size - 1)
    j = np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)
    nearest = np.where(np.abs(fb - ref[j - 1]) <= np.abs(fb - ref[j]), ref[j - 1], ref[j])
    diff = fb - nearest
    diff = diff[np.abs(diff) <= half]
    if diff.size == 0:
        raise ValueError("phase_error_s: no feedback edge lies within half a period of a reference edge")
    return float(np.mean(diff))


def _time_error(edges):
    """Time error of each edge against the least-squares straight line t = t0 + k T (s), and T."""
    k = np.arange(edges.size, dtype=float)
    a = np.vstack([np.ones_like(k), k]).T
    (t0, period), *_ = np.linalg.lstsq(a, edges, rcond=None)
    return edges - (t0 + k * period), period


def spur_dbc(out_edges, f_ref, harmonics=None):
    """Reference spur from output edge times: the sideband at f_ref of a phase-modulated carrier, dBc.

    x_k = t_k - (t0 + k T) is each edge's time error against the best-fit straight line (T the
    mean period), and phi_k = -2 pi x_k / T its phase error in rad, sampled at the edge times t_k
    (non-uniform: each sample at its own time). A least-squares fit of
        phi(t) = c0 + c1 t + sum_h [a_h cos(2 pi h f_ref t) + b_h sin(2 pi h f_ref t)]
    over h = 1 .. H (H by default every harmonic below half the edge rate, at most 16) gives the
    phase deviation at f_ref, phi_peak = sqrt(a_1^2 + b_1^2). A carrier phase-modulated by
    phi_peak sin(2 pi f_ref t) has sidebands J1/J0 ~ phi_peak / 2 (small phi_peak), so the spur is
        20 log10(phi_peak / 2)  [dBc], at the first harmonic (f_ref).
    The edges should span whole reference periods (the sine terms are then orthogonal); at least
    two reference periods and eight edges are needed.
    """
    edges = _edges(out_edges, 8, "spur_dbc")
    if f_ref <= 0:
        raise ValueError("spur_dbc: f_ref must be positive")
    x, period = _time_error(edges)
    span = edges[-1] - edges[0]
    if span * f_ref < 2.0:
        raise ValueError(f"spur_dbc: the edges span {span * f_ref:.2f} reference periods, 2 needed")
    if harmonics is None:
        harmonics = max(1, min(16, int(np.floor(0.5 / (period * f_ref) - 1e-9))))
    phi = -2.0 * np.pi * x / period
    tc = edges - 0.5 * (edges[0] + edges[-1])  # centred time keeps the fit well conditioned
    columns = [np.ones_like(tc), tc / span]
    for h in range(1, harmonics + 1):
        w = 2.0 * np.pi * h * f_ref * tc
        columns += [np.cos(w), np.sin(w)]
    a = np.vstack(columns).T
    if a.shape[1] >= a.shape[0]:
        raise ValueError("spur_dbc: more fit terms than edges")
    coef, *_ = np.linalg.lstsq(a, phi, rcond=None)
    peak = float(np.hypot(coef[2], coef[3]))
    if peak == 0.0:
        raise ValueError("spur_dbc: no phase deviation at f_ref at all (exactly zero): a level of -inf dBc")
    return 20.0 * np.log10(peak / 2.0)


def rms_jitter_from_pn(f, l_dbc_hz, f1, f2, f0):
    """Integrated rms jitter (s) from a single-sideband phase-noise spectrum L(f) in dBc/Hz.

    Between given points L is interpolated linearly in dB against log f (a power law on each
    segment), and S(f) = 10^(L/10) is integrated exactly on each segment from f1 to f2:
        A = integral_f1^f2 10^(L(f)/10) df,   sigma = sqrt(2 A) / (2 pi f0)  [s].
    f1 and f2 must lie within the given frequencies (no extrapolation); f strictly increasing.
    """
    f = np.asarray(f, dtype=float)
    l = np.asarray(l_dbc_hz, dtype=float)
    if f.ndim != 1 or f.shape != l.shape or f.size < 2:
        raise ValueError("rms_jitter_from_pn: f and L must be 1-d arrays of the same length, 2 or more")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("rms_jitter_from_pn: f must be positive and strictly increasing")
    if not (f[0] <= f1 < f2 <= f[-1]):
        raise ValueError(f"rms_jitter_from_pn: band {f1:g} to {f2:g} Hz is not within {f[0]:g} to {f[-1]:g} Hz")
    if f0 <= 0:
        raise ValueError("rms_jitter_from_pn: f0 must be positive")
    lf = np.log(f)

    def level(x):
        return np.interp(np.log(x), lf, l)

    inner = (f > f1) & (f < f2)
    fs = np.concatenate([[f1], f[inner], [f2]])
    ls = np.concatenate([[level(f1)], l[inner], [level(f2)]])
    fa, fb = fs[:-1], fs[1:]
    sa = 10.0 ** (ls[:-1] / 10.0)
    slope = (ls[1:] - ls[:-1]) / 10.0 / np.log10(fb / fa)  # S = sa (f/fa)^slope on the segment
    ratio = fb / fa
    p = slope + 1.0
    flat = np.abs(p) < 1e-9
    seg = np.where(flat, sa * fa * np.log(ratio), sa * fa * (ratio ** np.where(flat, 1.0, p) - 1.0) / np.where(flat, 1.0, p))
    area = float(np.sum(seg))
    return np.sqrt(2.0 * area) / (2.0 * np.pi * f0)


def rms_jitter_from_edges(edges, f0, f1, f2):
    """Integrated rms jitter (s) from edge times, over the offset band f1 to f2.

    x_k = t_k - (t0 + k T) is the time error against the least-squares straight line (T the mean
    period; the edge rate fs = 1/T is the sample rate of x, taken as uniform since the error is
    far below T). With a Hann window w_k over the K edges, the one-sided power spectral density is
        S_x(f_m) = 2 |sum_k w_k x_k e^(-2 pi i m k / K)|^2 / (fs sum_k w_k^2)  [s^2/Hz],
    f_m = m fs / K (the bin at 0 and at fs/2 not doubled), and
        sigma = sqrt( sum_{f1 <= f_m <= f2} S_x(f_m) fs / K )  [s].
    Hann's sidelobes keep a wander below f1 from leaking into the band; a tone spreads over about
    three bins, so a band edge within two bins of a tone reads part of it. f0 is the nominal
    carrier frequency: the edges' own rate must lie within 1% of it. f1 must be at least two bins
    (2 fs / K) so the band does not reach into the detrended wander, and f2 at most fs / 2.
    """
    edges = _edges(edges, 16, "rms_jitter_from_edges")
    x, period = _time_error(edges)
    fs = 1.0 / period
    if abs(fs / f0 - 1.0) > 0.01:
        raise ValueError(f"rms_jitter_from_edges: the edge rate {fs:g} Hz is not f0 = {f0:g} Hz")
    k = x.size
    df = fs / k
    if f1 < 2.0 * df:
        raise ValueError(f"rms_jitter_from_edges: f1 = {f1:g} Hz needs a record of {2.0 / f1:g} s or more (bins of {df:g} Hz)")
    if not (f1 < f2 <= fs / 2.0):
        raise ValueError(f"rms_jitter_from_edges: band {f1:g} to {f2:g} Hz is not below fs/2 = {fs / 2:g} Hz")
    w = np.hanning(k + 2)[1:-1]  # no zero end points
    spec = np.abs(np.fft.rfft(w * x)) ** 2 / (fs * np.sum(w * w))
    spec[1:] *= 2.0
    if k % 2 == 0:
        spec[-1] /= 2.0
    freqs = np.arange(spec.size) * df
    band = (freqs >= f1) & (freqs <= f2)
    if not np.any(band):
        raise ValueError("rms_jitter_from_edges: no frequency bin in the band")
    return float(np.sqrt(np.sum(spec[band]) * df))


def duty_min_pct(t, v, level):
    """The shorter of the high and low phases, in percent of the period, worst over whole periods.

    Rising and falling crossings of level (linear interpolation); each whole period runs from one
    rising crossing to the next and holds one falling crossing: high = t_fall - t_rise,
    low = t_rise_next - t_fall, and the figure is min over periods of min(high, low) / period * 100
    [%]. At least one whole period is needed; a period without exactly one falling edge is an error.
    """
    rise = crossings(t, v, level, rising=True)
    fall = crossings(t, v, level, rising=False)
    if rise.size < 2:
        raise ValueError(f"duty_min_pct: {rise.size} rising edges, 2 needed for a whole period")
    worst = np.inf
    for r0, r1 in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > r0) & (fall < r1)]
        if inside.size != 1:
            raise ValueError(f"duty_min_pct: {inside.size} falling edges between rising edges at {r0:g} and {r1:g} s")
        period = r1 - r0
        worst = min(worst, (inside[0] - r0) / period, (r1 - inside[0]) / period)
    return 100.0 * worst


def mean_power_w(t, i_supply, vdd):
    """Mean supply power over the window, in W: vdd * integral(i dt) / (t_end - t_0), trapezoidal.

    i_supply is the current the supply delivers (positive out of its + terminal: pass -i(vdd) of
    an ngspice source). The window should hold whole periods of the signal.
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i_supply, dtype=float)
    if t.shape != i.shape or t.ndim != 1 or t.size < 2 or t[-1] <= t[0]:
        raise ValueError("mean_power_w: t and i must be 1-d arrays of one length over a window")
    charge = float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))
    return vdd * charge / (t[-1] - t[0])


# ---- the loop bench's runs: offsets per cycle, the step response, the settling run ----

def edge_offsets_s(ref_edges, fb_edges, count, within=0.25):
    """e_k = t_fb[k] - t_ref(k) for the first count fb edges, each with its nearest reference edge, s.

    Positive when fb lags. Each pair must lie within `within` of the mean reference period and
    the fb edges must meet consecutive reference edges (a missing or extra edge is an error).
    """
    ref = _edges(ref_edges, 2, "edge_offsets_s, reference")
    fb = _edges(fb_edges, count, "edge_offsets_s, feedback")[:count]
    limit = within * (ref[-1] - ref[0]) / (ref.size - 1)
    j = np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)
    j = np.where(np.abs(fb - ref[j - 1]) <= np.abs(fb - ref[j]), j - 1, j)
    e = fb - ref[j]
    if np.any(np.abs(e) > limit):
        raise ValueError(f"edge_offsets_s: an fb edge lies more than {within:g} of a period from every reference edge")
    if np.any(np.diff(j) != 1):
        raise ValueError("edge_offsets_s: the fb edges do not meet consecutive reference edges")
    return e


def paired_tail(ref_edges, fb_edges, within=0.45):
    """Index of the first fb edge of the longest tail of fb edges that pair with consecutive
    reference edges, each within `within` of a period: the edges after a pull-in's last cycle
    slip. 0 when every edge pairs; fb_edges.size when the last one does not."""
    ref = _edges(ref_edges, 2, "paired_tail, reference")
    fb = np.asarray(fb_edges, dtype=float)
    if fb.ndim != 1 or not np.all(np.isfinite(fb)) or np.any(np.diff(fb) <= 0):
        raise ValueError("paired_tail: the fb edges must be finite and rising")
    limit = within * (ref[-1] - ref[0]) / (ref.size - 1)
    j = np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)
    j = np.where(np.abs(fb - ref[j - 1]) <= np.abs(fb - ref[j]), j - 1, j)
    good = np.abs(fb - ref[j]) <= limit
    start = fb.size
    while start > 0 and good[start - 1] and (start == fb.size or j[start] - j[start - 1] == 1):
        start -= 1
    return start


CYCLES = 10            # cycles of the ten-cycle runs: the response is read at edges 0 .. CYCLES
START_TOLERANCE = 0.1  # the response at edge 0, as a fraction of the step, lies within this of 1
NO_CORRECTION_PCT = 1.0  # a residual within this of 100% of the step is no correction


def _trajectory(e, what, cycles):
    e = np.asarray(e, dtype=float)
    if e.ndim != 1 or e.size != cycles + 1:
        raise ValueError(f"{what}: {e.size} offsets, {cycles + 1} needed (edges 0 .. {cycles})")
    if not np.all(np.isfinite(e)):
        raise ValueError(f"{what}: an offset is not a number")
    return e


def step_response(e_step, e_lock, step_s, cycles=CYCLES):
    """The response to a reference step, in fractions of the step: r_k = (e_step[k] - e_lock[k]) / step.

    e_step and e_lock are the offsets at the PFD (edge_offsets_s) of the run with the step and of
    the run in lock from the same start, edges 0 .. cycles; step_s is the step in s (the
    reference early is a positive step: fb then lags by it). What the two runs share (the static
    offset, a start frequency error) drops out. In its first cycle a loop of about 1 MHz
    bandwidth moves fb by far less than a tenth of the step, so r_0 must lie within
    START_TOLERANCE of 1: anything else is swapped runs, a wrong sign or a wrong step.
    """
    a = _trajectory(e_step, "step_response, step run", cycles)
    b = _trajectory(e_lock, "step_response, in-lock run", cycles)
    if not np.isfinite(step_s) or step_s == 0:
        raise ValueError("step_response: the step must be a non-zero number")
    r = (a - b) / step_s
    if abs(r[0] - 1.0) > START_TOLERANCE:
        raise ValueError(f"step_response: the response starts at {r[0]:.3g} of the step, not 1 "
                         "(swapped runs, a wrong sign or a wrong step)")
    return r


def step_figures(r_transistors, r_model, cycles=CYCLES):
    """The step figures from the two responses (step_response), edges 0 .. cycles.

        step_error_pct     100 max_k |r_transistors[k] - r_model[k]|
        step_residual_pct  100 |r_transistors[cycles]|, what is left after the last cycle
        correction_sign    +1 when that residual is below 100% by more than NO_CORRECTION_PCT,
                           else -1 (a dead pump leaves 100%; a wrong sign, more)
    """
    rt = _trajectory(r_transistors, "step_figures, transistors", cycles)
    rm = _trajectory(r_model, "step_figures, model", cycles)
    residual = 100.0 * abs(rt[-1])
    return {"step_error_pct": 100.0 * float(np.max(np.abs(rt - rm))),
            "step_residual_pct": residual,
            "correction_sign": 1 if residual < 100.0 - NO_CORRECTION_PCT else -1}


def halves_differ(first, second, fraction=0.1):
    """True when two half-window figures differ by more than fraction of the larger magnitude."""
    if not (np.isfinite(first) and np.isfinite(second)):
        raise ValueError("halves_differ: a half-window figure is not a number")
    return abs(first - second) > fraction * max(abs(first), abs(second))


def spur_dbc_from_phase(t, phase_cycles, f_ref):
    """Reference spur from an excess phase waveform (in carrier cycles), dBc.

    The phase phi(t) = 2 pi phase_cycles(t), sampled at simulator time points over whole
    reference periods, less its straight line (least squares), gives the sine and cosine parts at
    f_ref by trapezoidal integration over the record:
        a = (2 / T) integral phi cos(2 pi f_ref t) dt,   b likewise with sin,   T the record,
    and the spur is 20 log10(sqrt(a^2 + b^2) / 2), the sideband of a carrier phase-modulated by
    that tone (as spur_dbc). The record must span 2 or more whole reference periods (within 1%).
    """
    t = np.asarray(t, dtype=float)
    p = np.asarray(phase_cycles, dtype=float)
    if t.shape != p.shape or t.ndim != 1 or t.size < 16 or not np.all(np.isfinite(p)):
        raise ValueError("spur_dbc_from_phase: t and the phase must be 1-d arrays of one length, 16 or more")
    if np.any(np.diff(t) <= 0):
        raise ValueError("spur_dbc_from_phase: time is not strictly increasing")
    if f_ref <= 0:
        raise ValueError("spur_dbc_from_phase: f_ref must be positive")
    periods = (t[-1] - t[0]) * f_ref
    if periods < 2 - 0.01 or abs(periods - round(periods)) > 0.01:
        raise ValueError(f"spur_dbc_from_phase: the record spans {periods:.3f} reference periods, "
                         "whole periods and 2 or more needed")
    phi = 2.0 * np.pi * p
    tc = t - 0.5 * (t[0] + t[-1])
    slope, offset = np.polyfit(tc, phi, 1)
    phi = phi - (offset + slope * tc)
    w = 2.0 * np.pi * f_ref * tc
    span = t[-1] - t[0]
    a = 2.0 / span * np.trapezoid(phi * np.cos(w), t)
    b = 2.0 / span * np.trapezoid(phi * np.sin(w), t)
    peak = float(np.hypot(a, b))
    if peak == 0.0:
        raise ValueError("spur_dbc_from_phase: no phase deviation at f_ref at all (exactly zero)")
    return 20.0 * np.log10(peak / 2.0)


def settle_time_s(t_ref, e, final, band):
    """The first reference edge from which every later offset stays within band of final, s.

    t_ref[k] is the reference edge of the offset e[k]. The last offset must itself lie within the
    band (a run that has not settled by its end raises ValueError).
    """
    t_ref = np.asarray(t_ref, dtype=float)
    e = np.asarray(e, dtype=float)
    if t_ref.shape != e.shape or t_ref.ndim != 1 or t_ref.size < 2 or not np.all(np.isfinite(e)):
        raise ValueError("settle_time_s: t_ref and e must be 1-d arrays of one length, 2 or more")
    outside = np.nonzero(np.abs(e - final) > band)[0]
    if outside.size and outside[-1] == e.size - 1:
        raise ValueError("settle_time_s: the last offset is outside the band: not settled")
    return float(t_ref[0] if outside.size == 0 else t_ref[outside[-1] + 1])
