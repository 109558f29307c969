"""The loop bench's step figures, per-cycle offsets, phase spur and settling time on synthetic runs."""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import measure as m  # noqa: E402

T_REF = 40e-9
STEP = 1e-9
# a loop of about 1.1 MHz: 16% of the step after five cycles, through zero near the seventh
RESPONSE = np.array([1.0, 0.93, 0.78, 0.58, 0.36, 0.16, 0.03, -0.08, -0.14, -0.16, -0.15])


def run(offset, response, drift=0.0, step=STEP):
    """Offsets e_k at the PFD of a run: static offset, a start-frequency drift, and the step's response."""
    k = np.arange(m.CYCLES + 1)
    return offset + drift * k + step * np.asarray(response)


# ---- step figures ----

def test_known_response():
    lock = run(12e-12, np.zeros(11), drift=0.3e-12)
    step = run(12e-12, RESPONSE, drift=0.3e-12)
    r = m.step_response(step, lock, STEP)
    assert r == pytest.approx(RESPONSE, abs=1e-9)
    got = m.step_figures(r, r)
    assert got["step_residual_pct"] == pytest.approx(15.0, abs=1e-6)
    assert got["step_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert got["correction_sign"] == 1


def test_dead_pump_is_no_correction():
    # No pump current: both runs drift alike from -1002 ps to -994 ps and the step stays whole.
    lock = run(-2e-12, np.zeros(11), drift=0.8e-12)
    step = run(-2e-12, np.ones(11), drift=0.8e-12)
    r = m.step_response(step, lock, STEP)
    got = m.step_figures(r, RESPONSE)
    assert got["step_residual_pct"] == pytest.approx(100.0, abs=1e-6)
    assert got["correction_sign"] == -1
    assert got["step_error_pct"] == pytest.approx(116.0, abs=1e-6)   # at edge 9: 1 - (-0.16)


def test_wrong_sign_grows():
    grows = 1.0 + 0.05 * np.arange(11)
    r = m.step_response(run(0.0, grows), run(0.0, np.zeros(11)), STEP)
    got = m.step_figures(r, r)
    assert got["step_residual_pct"] == pytest.approx(150.0, abs=1e-6)
    assert got["correction_sign"] == -1


def test_exact_model_with_another_static_offset():
    # Transistors 250 ps static offset, model 19 ps: the same dynamics read as no error.
    rt = m.step_response(run(250e-12, RESPONSE), run(250e-12, np.zeros(11)), STEP)
    rm = m.step_response(run(19e-12, RESPONSE, drift=-0.5e-12), run(19e-12, np.zeros(11), drift=-0.5e-12), STEP)
    assert m.step_figures(rt, rm)["step_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_model_twice_as_fast_is_caught():
    # The model's response after edge 0 is the transistors' at twice the cycle count.
    fast = np.concatenate([[1.0], RESPONSE[2::2], np.full(5, -0.15)])
    rt = m.step_response(run(0.0, RESPONSE), run(0.0, np.zeros(11)), STEP)
    rm = m.step_response(run(0.0, fast), run(0.0, np.zeros(11)), STEP)
    want = 100.0 * np.max(np.abs(RESPONSE - fast))
    got = m.step_figures(rt, rm)
    assert got["step_error_pct"] == pytest.approx(want, abs=1e-6)
    assert got["step_error_pct"] == pytest.approx(55.0, abs=1e-6)   # edge 3: 0.58 against 0.03
    # worst in both orders
    assert m.step_figures(rm, rt)["step_error_pct"] == pytest.approx(want, abs=1e-6)


def test_half_the_gain_is_caught():
    # A model whose deviation from the step is half the transistors' (half the pump current).
    half = 1.0 - 0.5 * (1.0 - RESPONSE)
    rt = m.step_response(run(0.0, RESPONSE), run(0.0, np.zeros(11)), STEP)
    rm = m.step_response(run(0.0, half), run(0.0, np.zeros(11)), STEP)
    assert m.step_figures(rt, rm)["step_error_pct"] == pytest.approx(50.0 * 1.16, abs=1e-6)


def test_step_of_twice_the_size_is_refused():
    with pytest.raises(ValueError, match="starts at"):
        m.step_response(run(0.0, 2 * RESPONSE), run(0.0, np.zeros(11)), STEP)
    with pytest.raises(ValueError, match="starts at"):
        m.step_response(run(0.0, 0.5 * RESPONSE), run(0.0, np.zeros(11)), STEP)


def test_swapped_runs_are_refused():
    step, lock = run(5e-12, RESPONSE), run(5e-12, np.zeros(11))
    with pytest.raises(ValueError, match="starts at"):
        m.step_response(lock, step, STEP)
    with pytest.raises(ValueError, match="starts at"):
        m.step_response(step, lock, -STEP)      # the reference late, not early


def test_residual_is_the_last_edge_not_the_largest():
    late = RESPONSE.copy()
    late[-1] = 0.02
    got = m.step_figures(late, late)
    assert got["step_residual_pct"] == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("bad", [
    np.zeros(10),                               # short: ten offsets, eleven needed
    np.zeros(12),                               # long
    np.zeros((11, 1)),                          # not one row
    np.array([0.0] * 10 + [np.nan]),            # garbled
    np.array([0.0] * 10 + [np.inf]),
])
def test_garbled_or_short_input_is_refused(bad):
    good = run(0.0, np.zeros(11))
    with pytest.raises(ValueError):
        m.step_response(good + STEP, bad, STEP)
    with pytest.raises(ValueError):
        m.step_figures(bad, RESPONSE)
    with pytest.raises(ValueError):
        m.step_figures(RESPONSE, bad)


def test_text_input_is_refused():
    with pytest.raises(ValueError):
        m.step_response(["1e-9"] * 10 + ["x"], np.zeros(11), STEP)


def test_zero_step_is_refused():
    with pytest.raises(ValueError):
        m.step_response(np.zeros(11), np.zeros(11), 0.0)


# ---- offsets per cycle ----

def test_edge_offsets_known_and_sign():
    ref = 10e-9 + T_REF * np.arange(20)
    want = 7e-12 + 1e-12 * np.arange(11)
    fb = ref[3:14] + want
    assert m.edge_offsets_s(ref, fb, 11) == pytest.approx(want, abs=1e-18)
    # fb ahead of ref reads negative
    assert m.edge_offsets_s(ref, ref[3:14] - want, 11) == pytest.approx(-want, abs=1e-18)


def test_edge_offsets_missing_edge_is_refused():
    ref = 10e-9 + T_REF * np.arange(20)
    fb = np.delete(ref[3:15], 4) + 5e-12
    with pytest.raises(ValueError, match="consecutive"):
        m.edge_offsets_s(ref, fb, 11)
    with pytest.raises(ValueError, match="of a period"):
        m.edge_offsets_s(ref, ref[3:14] + 0.3 * T_REF, 11)
    assert m.edge_offsets_s(ref, ref[3:14] + 0.3 * T_REF, 11, within=0.45) == pytest.approx(np.full(11, 0.3 * T_REF))
    with pytest.raises(ValueError):
        m.edge_offsets_s(ref, ref[3:10], 11)      # too few fb edges


# ---- half windows ----

def test_halves_differ():
    assert not m.halves_differ(10.0, 10.9)
    assert m.halves_differ(10.0, 11.2)
    assert m.halves_differ(11.2, 10.0)          # both orders
    assert m.halves_differ(-60.0, -53.0)
    assert not m.halves_differ(-60.0, -55.0)
    with pytest.raises(ValueError):
        m.halves_differ(np.nan, 1.0)


# ---- spur from the excess phase ----

@pytest.mark.parametrize("beta", [1e-2, 1e-3, 1e-4])
def test_phase_spur_known_level(beta):
    # phase = beta sin(2 pi fref t + 0.4) rad on a ramp (a frequency error), irregular time points
    rng = np.random.default_rng(3)
    t = np.concatenate([[0.0], np.cumsum(1e-10 * (0.5 + rng.random(8000)))])
    t = t[t <= 20 * T_REF]
    t = np.append(t, 20 * T_REF)
    cycles = (beta * np.sin(2 * np.pi * t / T_REF + 0.4) + 3e5 * t) / (2 * np.pi)
    got = m.spur_dbc_from_phase(t, cycles, 1 / T_REF)
    assert got == pytest.approx(20 * np.log10(beta / 2), abs=0.05)


def test_phase_spur_ignores_a_harmonic():
    t = np.linspace(0.0, 10 * T_REF, 20001)
    cycles = (1e-3 * np.cos(2 * np.pi * t / T_REF) + 5e-3 * np.cos(4 * np.pi * t / T_REF)) / (2 * np.pi)
    assert m.spur_dbc_from_phase(t, cycles, 1 / T_REF) == pytest.approx(20 * np.log10(0.5e-3), abs=0.05)


def test_phase_spur_needs_whole_periods():
    t = np.linspace(0.0, 2.5 * T_REF, 1001)
    with pytest.raises(ValueError, match="whole periods"):
        m.spur_dbc_from_phase(t, np.sin(t / T_REF), 1 / T_REF)
    t = np.linspace(0.0, T_REF, 1001)
    with pytest.raises(ValueError):
        m.spur_dbc_from_phase(t, np.sin(t / T_REF), 1 / T_REF)
    with pytest.raises(ValueError):
        m.spur_dbc_from_phase(t, np.full(t.size, np.nan), 1 / T_REF)


# ---- settling time ----

def test_settle_time_last_excursion():
    t = T_REF * np.arange(10)
    e = np.array([900, 500, -300, 100, 450, 350, 20, 15, 12, 10]) * 1e-12
    assert m.settle_time_s(t, e, 10e-12, 400e-12) == pytest.approx(t[5])    # 450 ps at edge 4 is outside
    assert m.settle_time_s(t, e, 10e-12, 500e-12) == pytest.approx(t[1])    # 900 ps at edge 0 only
    assert m.settle_time_s(t, e, 10e-12, 1e-9) == pytest.approx(t[0])      # inside from the start


def test_settle_time_not_settled_is_refused():
    t = T_REF * np.arange(10)
    e = np.array([10, 12, 15, 20, 350, 450, 100, -300, 500, 900]) * 1e-12
    with pytest.raises(ValueError, match="not settled"):
        m.settle_time_s(t, e, 10e-12, 400e-12)
    with pytest.raises(ValueError):
        m.settle_time_s(t[:5], e, 10e-12, 400e-12)
