"""The jitter budget's equations at 800 MHz: the ring's impulse sensitivity from kicked edge times,
phase noise from it (Hajimiri and Lee), the edges' noise, each source through the closed loop, and
the integral over the specification's band. The runs that feed them are model/noise.py's."""

import numpy as np

import measure
import smallsignal
import trim

BOLTZMANN = 1.380649e-23

# ---- the figure ----
F1, F2 = 10e3, 12.5e6          # integration band, Hz (the specification's jitter row)
GRID = np.concatenate([[F1], np.logspace(np.log10(F1), np.log10(F2), 63)[1:-1], [F2]])   # 20 points a decade
FREF = trim.FREF

# ---- the ring's impulse sensitivity ----
SETTLE = 2           # cycles after a kick whose edges the fit leaves out (amplitude recovery)
STAGES = 5

def loglog(f, x, values):
    """values given at x, at f, linear in log-log (every value > 0); f within x."""
    values = np.maximum(np.asarray(values, dtype=float), 1e-300)
    if f[0] < x[0] * (1 - 1e-9) or f[-1] > x[-1] * (1 + 1e-9):
        raise ValueError("the noise sweep does not span the budget's band")
    return np.exp(np.interp(np.log(f), np.log(x), np.log(values)))


# ---- the impulse sensitivity from edge times ----

def kick_steps(edges, kicks, settle):
    """Each kick's step in edge time (s), by one least-squares fit over the whole record.

    The edges t_j (one a cycle, j counted over the record) are fitted as
        t_j = t0 + j T + sum_k dt_k [t_j > tk_k],
    leaving out the edges within `settle` cycles after each kick (the amplitude's recovery).
    Between two kicks, and before the first, at least 3 edges must stay. Returns (dt, T, rms of
    the fit's residual).
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or kicks.ndim != 1 or edges.size < 8 or kicks.size < 1:
        raise ValueError("kick_steps: 8 edges and one kick at least")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(kicks))):
        raise ValueError("kick_steps: a time is not finite")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise ValueError("kick_steps: edge or kick times are not strictly increasing")
    period = float(np.median(np.diff(edges)))
    if kicks[0] <= edges[0] or kicks[-1] >= edges[-1]:
        raise ValueError("kick_steps: a kick lies outside the edge record")
    after = edges[:, None] > kicks[None, :]
    recovering = np.any(after & (edges[:, None] <= kicks[None, :] + settle * period), axis=1)
    segment = np.sum(after, axis=1)
    for k in range(kicks.size + 1):
        if np.sum((segment == k) & ~recovering) < 3:
            raise ValueError(f"kick_steps: fewer than 3 settled edges after kick {k - 1}")
    j = np.arange(edges.size, dtype=float)
    design = np.column_stack([np.ones_like(j), j, after.astype(float)])[~recovering]
    coef, *_ = np.linalg.lstsq(design, edges[~recovering], rcond=None)
    residual = edges[~recovering] - design @ coef
    steps = coef[2:]
    if np.any(np.abs(steps) > 0.1 * coef[1]):
        raise ValueError("kick_steps: a step over a tenth of a period: the kicks are not small")
    return steps, float(coef[1]), float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(kicks, crossings, period):
    """Phase (rad, 0 to 2 pi) of each kick after the last reference crossing before it."""
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    i = np.searchsorted(crossings, kicks) - 1
    if np.any(i < 0):
        raise ValueError("kick_phases: a kick comes before the first reference crossing")
    lag = kicks - crossings[i]
    if np.any(lag >= 1.05 * period):
        raise ValueError("kick_phases: a reference crossing is missing before a kick")
    return 2 * np.pi * np.clip(lag / period, 0.0, 1.0 - 1e-12)


def isf(steps, charges, period):
    """The impulse sensitivity (rad/C) of each kick: h = -2 pi dt / (T q); earlier edges are a lead."""
    return -2 * np.pi * np.asarray(steps) / (period * np.asarray(charges))


def periodic(x, xs, ys):
    """ys given at phases xs, at phases x, linear between them over one period (2 pi)."""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    if xs.size < 4 or xs.shape != ys.shape:
        raise ValueError("periodic: four points at least, one value each")
    order = np.argsort(xs)
    if np.max(np.diff(np.concatenate([xs[order], [xs[order][0] + 2 * np.pi]]))) > 2 * np.pi / 4:
        raise ValueError("periodic: the phases leave a gap of over a quarter cycle")
    return np.interp(x, xs[order], ys[order], period=2 * np.pi)


def linearity(x_single, h_single, x_double, h_double):
    """Largest |h(2q) - h(q)| at the doubled kicks' phases, over the largest |h(q)|."""
    expected = periodic(x_double, x_single, h_single)
    return float(np.max(np.abs(np.asarray(h_double) - expected)) / np.max(np.abs(h_single)))


def extract_isf(edges, crossings, kicks, charges, settle=SETTLE):
    """The impulse sensitivity of a node from one kicked record.

    edges: times of one edge a cycle at the output; crossings: the kicked node's rising mid-rail
    crossings (phase 0); kicks and charges: each kick's centroid (s) and charge (C). Kicks of no
    charge measure the step that the kicks' breakpoints alone make in the simulator's time steps;
    their mean is taken from every step. Kicks of 2 Q check linearity against the single ones.
    Returns the single and double kicks' phases and h (rad/C), the artifact, its spread, the
    linearity (of the peak), the period and the fit's residual.
    """
    charges = np.asarray(charges, dtype=float)
    steps, period, residual = kick_steps(edges, kicks, settle)
    phases = kick_phases(kicks, crossings, period)
    empty = charges == 0
    if np.sum(empty) < 2:
        raise ValueError("extract_isf: two empty kicks at least")
    artifact, spread = float(np.mean(steps[empty])), float(np.std(steps[empty]))
    charged = ~empty
    q = np.min(charges[charged])
    single = np.abs(charges[charged] - q) <= 1e-6 * q
    if not np.all(single | (np.abs(charges[charged] - 2 * q) <= 1e-6 * q)):
        raise ValueError("extract_isf: kicks of one charge and its double only")
    h = isf(steps[charged] - artifact, charges[charged], period)
    x = phases[charged]
    if np.sum(single) < 8 or np.sum(~single) < 1:
        raise ValueError("extract_isf: eight single kicks and one double at least")
    error = linearity(x[single], h[single], x[~single], h[~single])
    return {"phases": x, "h": h, "single": single, "artifact": artifact, "artifact_spread": spread,
            "linearity": error, "period": period, "residual": residual}


# ---- phase noise from the impulse sensitivity (Hajimiri and Lee) ----

def ring_phase_noise(f, h, s_white, s_flicker, stages=STAGES):
    """The free-running ring's phase noise S_phi(f), rad^2/Hz one-sided, from one stage's samples.

    h (rad/C) is the sensitivity of the stage's output node to charge, at SAMPLES phases spread
    evenly over the cycle; s_white (A^2/Hz, one a phase) is the node's white noise current and
    s_flicker[d, phase, f] (A^2/Hz) each device's flicker current into it. A noise current
    i(t) = alpha(x) n(t) gives dphi/dt = h(x) i(t), so
        white:   S_phi = mean_x(h^2 S_w) / (2 pi f)^2           (the rms of h alpha, h folds every harmonic)
        flicker: S_phi = sum_d mean_x(h sqrt(S_fl,d))^2 / (2 pi f)^2   (only the mean of h alpha is slow)
    and the stages, alike but for a shift in time, add their powers.
    """
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=float)
    s_white = np.asarray(s_white, dtype=float)
    s_flicker = np.asarray(s_flicker, dtype=float)
    if h.ndim != 1 or s_white.shape != h.shape or s_flicker.ndim != 3 or s_flicker.shape[1:] != (h.size, f.size):
        raise ValueError("ring_phase_noise: h, s_white (phases) and s_flicker (devices, phases, f) disagree")
    if np.any(s_white < 0) or np.any(s_flicker < 0) or not np.all(np.isfinite(s_flicker)):
        raise ValueError("ring_phase_noise: a negative or non-finite noise density")
    white = np.mean(h ** 2 * s_white)
    flicker = np.sum(np.mean(h[None, :, None] * np.sqrt(s_flicker), axis=1) ** 2, axis=0)
    return stages * (white + flicker) / (2 * np.pi * f) ** 2


def dbc(s_phi):
    """L(f) in dBc/Hz from S_phi (rad^2/Hz, one-sided): L = S_phi / 2."""
    return 10 * np.log10(np.maximum(np.asarray(s_phi, dtype=float), 1e-300) / 2)


def jitter_ps(f, s_phi, f0):
    """rms jitter (ps) of S_phi over F1 to F2, by measure.rms_jitter_from_pn."""
    return measure.rms_jitter_from_pn(f, dbc(s_phi), F1, F2, f0) * 1e12


# ---- the divider's and the PFD's edges ----

def transition_window(t, v, t_cross, rising, vdd):
    """From the start of a node's transition (10% of the swing, or its last turning point if
    later) to its mid-rail crossing, s."""
    i = int(np.searchsorted(t, t_cross))
    sign = 1 if rising else -1
    k = i - 1
    while k > 0 and sign * (v[k] - v[k - 1]) > 0 and sign * (v[k - 1] - (0.1 * vdd if rising else 0.9 * vdd)) > 0:
        k -= 1
    return float(t_cross - t[k])


def edge_spectrum(white, flicker, window, current, fref):
    """S_x (s^2/Hz) of one edge a reference period from one node: white sigma^2 = S_w t_w / (2 I^2)
    spread to 2 sigma^2 / fref, and flicker (t_w / I)^2 S_fl(f) (see edge_noise)."""
    if not (window > 0 and current > 0 and fref > 0) or white < 0 or np.any(np.asarray(flicker) < 0):
        raise ValueError("edge_spectrum: a window, current and rate > 0, and densities >= 0, are needed")
    return white * window / current ** 2 / fref + (window / current) ** 2 * np.asarray(flicker)


# ---- the budget ----

def output_spectra(f, sources, kvco, icp, n, r, c1, c2, t_reset, temp, fref=FREF):
    """Each source's phase noise at the output, S_phi (rad^2/Hz one-sided), through its
    closed-loop transfer (model/smallsignal.py). sources, at f:
        ring_stages, ring_mirror  the free-running ring's S_phi, rad^2/Hz
        pump_white, pump_flicker  the pump's noise current into vctrl with both sources on, A^2/Hz
        divider, pfd              timing noise at the PFD's inputs, S_x in s^2/Hz
    The pump drives vctrl only during the reset pulse, a share d = t_reset fref of each period:
    its white noise is gated to d S_w, and its slow (flicker) noise to d^2 S_fl, its mean over
    the period. The filter resistor gives 4 k T R. The reference is taken as noiseless.
    """
    loop = (icp, kvco, n, r, c1, c2)
    oscillator = np.abs(smallsignal.from_oscillator(f, *loop)) ** 2
    duty = t_reset * fref
    pump = duty * sources["pump_white"] + duty ** 2 * sources["pump_flicker"]
    timing = np.abs(smallsignal.from_input(f, *loop)) ** 2 * (2 * np.pi * fref) ** 2
    spectra = {
        "ring_stages": sources["ring_stages"] * oscillator,
        "ring_mirror": sources["ring_mirror"] * oscillator,
        "filter_r": 4 * BOLTZMANN * (temp + 273.15) * r * np.abs(smallsignal.from_resistor(f, *loop)) ** 2,
        "pump": pump * np.abs(smallsignal.from_current(f, *loop)) ** 2,
        "divider": sources["divider"] * timing,
        "pfd": sources["pfd"] * timing,
    }
    spectra["ring"] = spectra["ring_stages"] + spectra["ring_mirror"]
    return spectra


SOURCES = ("ring", "filter_r", "pump", "divider", "pfd")


def integrate(f, spectra, f0):
    """Each spectrum's jitter (ps), div_pfd, and the total: the root sum of squares of SOURCES."""
    result = {name: jitter_ps(f, spectrum, f0) for name, spectrum in spectra.items()}
    result["div_pfd"] = float(np.hypot(result["divider"], result["pfd"]))
    result["total"] = float(np.sqrt(sum(result[name] ** 2 for name in SOURCES)))
    return result
