"""model/stepfit.py: fc fitted to synthetic step responses of the sampled loop."""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import measure  # noqa: E402
import smallsignal as ss  # noqa: E402
import stepfit  # noqa: E402

# the filter at tt (model bench, blocks), the reference
R, C1, C2 = 2500.35, 242.04e-12, 15.129e-12
FREF = 25e6
CYCLES = measure.CYCLES


def response(fc):
    return stepfit.response(fc, R, C1, C2, FREF, CYCLES)


def fc_of_gain(gain):
    """The crossover of the loop of gain K: gain_for inverted by bisection."""
    lo, hi = 1e4, 1e8
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if ss.gain_for(mid, R, C1, C2) < gain else (lo, mid)
    return math.sqrt(lo * hi)


def pump_and_filter(fc, step=1e-9, dt=5e-12):
    """The loop in time, independent of the impulse response: the pump's current +-Icp for |e_k|
    after each reference edge into C2 parallel to R + C1, vctrl moving fb's phase; the offsets
    e_k at edges 0 .. CYCLES over the step."""
    kvco, n = 2.5e9, 32
    icp = ss.gain_for(fc, R, C1, C2) * n * (C1 + C2) / kvco
    period = 1 / FREF
    v2 = v1 = phase = 0.0     # vctrl (C2), C1's voltage, fb's advance in fb cycles
    out = []
    steps = int(round(period / dt))
    for _ in range(CYCLES + 1):
        e = step - phase / FREF
        out.append(e / step)
        for i in range(steps):
            current = math.copysign(icp, e) if i * dt < abs(e) else 0.0   # up early, dn late
            i_r = (v2 - v1) / R
            v2 += (current - i_r) * dt / C2
            v1 += i_r * dt / C1
            phase += kvco * v2 / n * dt
    return np.array(out)


@pytest.mark.parametrize("fc", [0.5e6, 0.85e6, 1.1e6, 1.4e6, 2.0e6])
def test_the_same_loop_fits_to_itself(fc):
    fitted, rms = stepfit.fit_fc(response(fc), R, C1, C2, FREF)
    assert fitted == pytest.approx(fc, rel=1e-6)
    assert rms < 1e-6
    assert stepfit.error_pct(fitted, fc) == pytest.approx(0, abs=1e-4)


def test_the_recursion_is_the_pump_and_filter_in_time():
    # 1 ns pulses on a 40 ns cycle: the impulse form is within a few tenths of a percent of the step
    np.testing.assert_allclose(pump_and_filter(1.1e6), response(1.1e6), atol=5e-3)
    fitted, _ = stepfit.fit_fc(pump_and_filter(1.1e6), R, C1, C2, FREF)
    assert fitted == pytest.approx(1.1e6, rel=0.01)


def test_the_architectures_reading_at_1_1_mhz():
    # about 16% of the step left after the tenth cycle, through zero between the sixth and seventh
    r = response(1.1e6)
    assert r[0] == 1
    assert abs(r[CYCLES]) == pytest.approx(0.163, abs=0.01)
    assert r[5] > 0 > r[6]


def test_a_loop_of_twice_the_gain_fails_the_row():
    fc = 1.1e6
    doubled = fc_of_gain(2 * ss.gain_for(fc, R, C1, C2))
    assert doubled / fc == pytest.approx(1.84, abs=0.05)
    figures = stepfit.figures(response(doubled), response(fc), R, C1, C2, FREF)
    assert figures["step_fc_error_pct"] > 20
    assert figures["step_fc_transistor_mhz"] == pytest.approx(doubled / 1e6, rel=1e-5)
    assert figures["step_fc_model_mhz"] == pytest.approx(fc / 1e6, rel=1e-5)
    same = stepfit.figures(response(fc), response(fc), R, C1, C2, FREF)
    assert same["step_fc_error_pct"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("factor", [0.7, 1.4])
def test_the_gains_that_the_step_error_passed_are_caught(factor):
    # the difference of the two responses stays under 20% of the step here; the fitted fc does not
    fc = 1.1e6
    other = fc_of_gain(factor * ss.gain_for(fc, R, C1, C2))
    assert 100 * np.max(np.abs(response(other) - response(fc))) < 20
    figures = stepfit.figures(response(other), response(fc), R, C1, C2, FREF)
    assert figures["step_fc_error_pct"] > 20


def test_a_noisy_response_still_fits():
    rng = np.random.default_rng(7)
    noisy = response(0.9e6) + rng.normal(0, 0.01, CYCLES + 1)
    fitted, rms = stepfit.fit_fc(noisy, R, C1, C2, FREF)
    assert fitted == pytest.approx(0.9e6, rel=0.05)
    assert 0.003 < rms < 0.03


def test_no_loop_of_this_form_is_refused():
    # a dead pump: nothing corrects, the best fc is the range's lowest
    with pytest.raises(ValueError):
        stepfit.fit_fc(np.ones(CYCLES + 1), R, C1, C2, FREF)


@pytest.mark.parametrize("bad", [[1.0, 0.5], [1.0, float("nan"), 0.3, 0.1], [[1.0, 0.5, 0.2]], "1 0.5 0.2"])
def test_garbled_response_is_refused(bad):
    with pytest.raises((ValueError, TypeError)):
        stepfit.fit_fc(bad, R, C1, C2, FREF)


@pytest.mark.parametrize("bad", [{"r": -R}, {"c1": 0.0}, {"fref": float("nan")}])
def test_garbled_loop_is_refused(bad):
    values = {"r": R, "c1": C1, "c2": C2, "fref": FREF} | bad
    with pytest.raises(ValueError):
        stepfit.fit_fc(response(1e6), **values)
