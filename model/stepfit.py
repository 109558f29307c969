"""fc fitted to a step response: the linear sampled loop, with one parameter.

The loop bench's step response r_k (measure.step_response: edges 0 .. CYCLES, in fractions of
the reference's step) is read against the impulse-invariant loop of model/smallsignal.py. Each
reference edge the pump delivers the charge of that edge's offset, and the loop's impulse
response h(t) (of G(s) = K (1 + s tz) / (s^2 (1 + s tp))) moves fb by it from then on:

    r_0 = 1,   r_k = 1 - T sum_(j < k) r_j h((k - j) T),   T = 1 / fref.

tz = R C1 and tp = R C1 C2 / (C1 + C2) come from the model's filter at the corner; the one free
parameter is the loop's gain K, named by the crossover fc of the continuous loop that it gives
(smallsignal.gain_for). fc is the one whose r_k lies nearest the measured ones by least squares
over every edge: a log-spaced grid from FC_LOW to FC_HIGH, then a golden-section search in the
grid's best cell. The transistors' fc against the model's is the specification's agreement:

    step_fc_error_pct = 100 |fc_transistors / fc_model - 1|.
"""

import math

import numpy as np

import smallsignal

FC_LOW, FC_HIGH = 0.05e6, 10e6   # the fit's range of fc, Hz
GRID = 241                       # log-spaced fc on that range
GOLDEN_STEPS = 60


def response(fc, r, c1, c2, fref, cycles):
    """r_0 .. r_cycles of the sampled loop that crosses over at fc, for a reference step of 1."""
    gain = smallsignal.gain_for(fc, r, c1, c2)
    period = 1 / fref
    h = period * smallsignal.impulse_response(period * np.arange(cycles + 1), gain, r, c1, c2)
    out = np.empty(cycles + 1)
    for k in range(cycles + 1):
        out[k] = 1.0 - float(np.dot(out[:k], h[k:0:-1]))
    return out


def _measured(values):
    r = np.asarray(values, dtype=float)
    if r.ndim != 1 or r.size < 3 or not np.all(np.isfinite(r)):
        raise ValueError("stepfit: the step response must be at least three finite numbers, edge 0 first")
    return r


def fit_fc(values, r, c1, c2, fref):
    """(fc in Hz, rms of the fit's residual in fractions of the step) for the response values."""
    measured = _measured(values)
    smallsignal.check(r=r, c1=c1, c2=c2, fref=fref)
    cycles = measured.size - 1

    def cost(log_fc):
        return float(np.sum((response(math.exp(log_fc), r, c1, c2, fref, cycles) - measured) ** 2))

    grid = np.linspace(math.log(FC_LOW), math.log(FC_HIGH), GRID)
    costs = [cost(x) for x in grid]
    best = int(np.argmin(costs))
    if best in (0, GRID - 1):
        raise ValueError(f"stepfit: the best fc lies at the end of {FC_LOW / 1e6:g} .. {FC_HIGH / 1e6:g} MHz "
                         "(no loop of this form is near the response)")
    lo, hi = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    a, b = hi - ratio * (hi - lo), lo + ratio * (hi - lo)
    cost_a, cost_b = cost(a), cost(b)
    for _ in range(GOLDEN_STEPS):
        if cost_a <= cost_b:
            hi, b, cost_b = b, a, cost_a
            a = hi - ratio * (hi - lo)
            cost_a = cost(a)
        else:
            lo, a, cost_a = a, b, cost_b
            b = lo + ratio * (hi - lo)
            cost_b = cost(b)
    log_fc = 0.5 * (lo + hi)
    return math.exp(log_fc), math.sqrt(cost(log_fc) / measured.size)


def error_pct(fc_transistors, fc_model):
    """100 |fc_transistors / fc_model - 1|."""
    smallsignal.check(fc_transistors=fc_transistors, fc_model=fc_model)
    return 100.0 * abs(fc_transistors / fc_model - 1)


def figures(r_transistors, r_model, r, c1, c2, fref):
    """The loop bench's fc figures: each response's fitted fc (MHz), their disagreement (%), and
    each fit's rms residual (% of the step)."""
    fc_t, rms_t = fit_fc(r_transistors, r, c1, c2, fref)
    fc_m, rms_m = fit_fc(r_model, r, c1, c2, fref)
    return {"step_fc_transistor_mhz": fc_t / 1e6, "step_fc_model_mhz": fc_m / 1e6,
            "step_fc_error_pct": error_pct(fc_t, fc_m),
            "step_fc_fit_rms_transistor_pct": 100 * rms_t, "step_fc_fit_rms_model_pct": 100 * rms_m}
