"""Tests of the jitter budget's arithmetic (model/jitter.py); no ngspice."""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import jitter  # noqa: E402
import noise  # noqa: E402
import smallsignal  # noqa: E402

F0 = 800e6
X = 2 * np.pi * np.arange(noise.SAMPLES) / noise.SAMPLES
F = jitter.GRID


# ---- phase noise from the impulse sensitivity ----

def test_white_noise_through_a_sinusoidal_isf():
    # h = h0 + h1 sin x: mean(h^2) = h0^2 + h1^2 / 2
    h0, h1, s = 2e11, 1.5e12, 4e-23
    h = h0 + h1 * np.sin(X)
    got = jitter.ring_phase_noise(F, h, np.full(X.size, s), np.zeros((1, X.size, F.size)))
    want = jitter.STAGES * (h0 ** 2 + h1 ** 2 / 2) * s / (2 * np.pi * F) ** 2
    assert np.allclose(got, want, rtol=1e-9)


def test_cyclostationary_white_noise_takes_the_rms_of_the_effective_isf():
    # h = h1 cos x, S_w(x) = S (1 + cos x)^2: mean(cos^2 (1 + cos)^2) = 1/2 + 3/8
    h1, s = 1e12, 1e-23
    got = jitter.ring_phase_noise(F, h1 * np.cos(X), s * (1 + np.cos(X)) ** 2, np.zeros((1, X.size, F.size)))
    want = jitter.STAGES * h1 ** 2 * s * 7 / 8 / (2 * np.pi * F) ** 2
    assert np.allclose(got, want, rtol=1e-9)


def test_flicker_takes_the_mean_of_the_effective_isf():
    h0, h1, k = 3e10, 1.2e12, 1e-18
    flicker = np.broadcast_to(k / F, (1, X.size, F.size))
    # stationary: only h0 counts, a sine of zero mean gives nothing
    got = jitter.ring_phase_noise(F, h0 + h1 * np.sin(X), np.zeros(X.size), flicker)
    assert np.allclose(got, jitter.STAGES * h0 ** 2 * k / F / (2 * np.pi * F) ** 2, rtol=1e-9)
    # amplitude 1 + sin x on h1 sin x: mean(h1 sin x (1 + sin x)) = h1 / 2
    modulated = flicker * ((1 + np.sin(X)) ** 2)[None, :, None]
    got = jitter.ring_phase_noise(F, h1 * np.sin(X), np.zeros(X.size), modulated)
    assert np.allclose(got, jitter.STAGES * (h1 / 2) ** 2 * k / F / (2 * np.pi * F) ** 2, rtol=1e-9)


def test_devices_add_their_flicker_as_powers():
    k, h0 = 1e-18, 5e11
    one = np.broadcast_to(k / F, (1, X.size, F.size))
    two = np.broadcast_to(k / F, (2, X.size, F.size))
    h = np.full(X.size, h0)
    single = jitter.ring_phase_noise(F, h, np.zeros(X.size), one)
    assert np.allclose(jitter.ring_phase_noise(F, h, np.zeros(X.size), two), 2 * single, rtol=1e-12)


# ---- jitter from a phase-noise spectrum ----

def test_jitter_of_a_20_db_a_decade_spectrum():
    a = 1e3   # S_phi = a / f^2, rad^2/Hz
    want = math.sqrt(a * (1 / jitter.F1 - 1 / jitter.F2)) / (2 * math.pi * F0) * 1e12
    assert jitter.jitter_ps(F, a / F ** 2, F0) == pytest.approx(want, rel=1e-6)


def test_jitter_of_a_30_db_a_decade_spectrum():
    a = 1e8   # S_phi = a / f^3
    want = math.sqrt(a / 2 * (1 / jitter.F1 ** 2 - 1 / jitter.F2 ** 2)) / (2 * math.pi * F0) * 1e12
    assert jitter.jitter_ps(F, a / F ** 3, F0) == pytest.approx(want, rel=1e-6)


def test_a_doubled_noise_density_is_root_two_in_jitter():
    base = jitter.jitter_ps(F, 1e3 / F ** 2, F0)
    assert jitter.jitter_ps(F, 2e3 / F ** 2, F0) == pytest.approx(math.sqrt(2) * base, rel=1e-9)


def test_a_band_outside_the_spectrum_is_refused():
    with pytest.raises(ValueError):
        jitter.jitter_ps(F[5:], 1e3 / F[5:] ** 2, F0)


# ---- the ISF from a kicked edge record ----

def synthetic_record(h_of_x, charges, step_offset=0.0, double_gain=2.0, recovery=3e-12):
    """A ring of period T whose edges step by -h(x) q T / (2 pi) at each kick (phase x after the
    reference crossing), every step also moved by step_offset (the breakpoints' artifact); doubled
    kicks step double_gain times a single one; the edges within SETTLE cycles of a kick are off by
    a decaying recovery that the fit must leave out."""
    period, delay = 1.25e-9, 0.3e-9          # output edges lag the node's crossings
    cycles = [cycle for cycle, _ in noise.kick_plan()]
    kicks = np.array(cycles) * period
    q = min(c for c in charges if c > 0)
    crossings, edges, offset, k = [], [], 0.0, 0
    true = []
    for j in range(int(cycles[-1]) + noise.CYCLES_APART + 1):
        base = j * period + offset
        while k < len(kicks) and kicks[k] < base + period and kicks[k] >= base:
            x = 2 * np.pi * (kicks[k] - base) / period
            gain = double_gain / 2 if abs(charges[k] - 2 * q) < 1e-6 * q else 1.0
            step = -h_of_x(x) * charges[k] * gain * period / (2 * np.pi) + step_offset
            true.append((x, h_of_x(x)))
            offset += step
            k += 1
        crossings.append(base)
    crossings = np.array(crossings)
    edges = []
    for j, c in enumerate(crossings):
        # the crossing of this cycle, once past every kick before it, plus the delay
        t = c + delay
        since = kicks[kicks < t]
        if since.size and t - since[-1] <= jitter.SETTLE * period:
            t += recovery * math.exp(-(t - since[-1]) / period)
        edges.append(t)
    return np.array(edges), crossings, kicks, np.array(charges, dtype=float), true


def plan_charges(q=noise.Q_KICK):
    return [charge / noise.Q_KICK * q for _, charge in noise.kick_plan()]


def shape(x):
    return 2e11 + 1.5e12 * np.sin(x) + 4e11 * np.cos(2 * x)


def test_isf_extraction_on_a_synthetic_record():
    edges, crossings, kicks, charges, true = synthetic_record(shape, plan_charges(), step_offset=0.2e-12)
    found = jitter.extract_isf(edges, crossings, kicks, charges)
    x, h = found["phases"], found["h"]
    assert np.max(np.abs(h - shape(x))) < 2e-3 * np.max(np.abs(shape(x)))
    assert found["artifact"] == pytest.approx(0.2e-12, rel=1e-3)
    assert found["linearity"] < 0.01
    assert found["period"] == pytest.approx(1.25e-9, rel=1e-4)


def test_isf_extraction_catches_a_nonlinear_doubled_kick():
    edges, crossings, kicks, charges, _ = synthetic_record(shape, plan_charges(), double_gain=2.5)
    assert jitter.extract_isf(edges, crossings, kicks, charges)["linearity"] > 0.1


def test_a_factor_of_two_in_the_charge_is_caught():
    edges, crossings, kicks, charges, _ = synthetic_record(shape, plan_charges())
    right = jitter.extract_isf(edges, crossings, kicks, charges)
    wrong = jitter.extract_isf(edges, crossings, kicks, 2 * charges)
    assert np.allclose(wrong["h"], right["h"] / 2, rtol=1e-9)
    # and the phase noise then reads a quarter, far outside the closed form's tolerance
    h = jitter.periodic(X, right["phases"], right["h"])
    h_wrong = jitter.periodic(X, wrong["phases"], wrong["h"])
    s = np.full(X.size, 1e-23)
    zero = np.zeros((1, X.size, F.size))
    ratio = jitter.ring_phase_noise(F, h_wrong, s, zero) / jitter.ring_phase_noise(F, h, s, zero)
    assert np.allclose(ratio, 0.25, rtol=1e-6)


def test_the_output_edges_order_the_sign():
    # a positive charge that makes edges earlier is a lead: h > 0
    edges, crossings, kicks, charges, _ = synthetic_record(lambda x: 1e12 + 0 * x, plan_charges())
    assert np.all(jitter.extract_isf(edges, crossings, kicks, charges)["h"] > 0)
    steps, _, _ = jitter.kick_steps(edges, kicks, jitter.SETTLE)
    assert np.all(steps[charges > 0] < 0)


def test_short_or_garbled_records_are_refused():
    edges, crossings, kicks, charges, _ = synthetic_record(shape, plan_charges())
    with pytest.raises(ValueError):
        jitter.kick_steps(edges[:5], kicks[:1], jitter.SETTLE)
    with pytest.raises(ValueError):
        jitter.kick_steps(edges[::-1], kicks, jitter.SETTLE)
    with pytest.raises(ValueError):
        jitter.kick_steps(edges, np.append(kicks, edges[-1] + 1e-9), jitter.SETTLE)
    with pytest.raises(ValueError):
        bad = edges.copy()
        bad[10] = np.nan
        jitter.kick_steps(bad, kicks, jitter.SETTLE)
    with pytest.raises(ValueError):
        # two kicks in one cycle leave no settled edge between them
        jitter.kick_steps(edges, np.sort(np.append(kicks, kicks[3] + 0.2e-9)), jitter.SETTLE)
    with pytest.raises(ValueError):
        jitter.extract_isf(edges, crossings, kicks, np.where(charges == 0, noise.Q_KICK, charges))
    with pytest.raises(ValueError):
        jitter.kick_phases(kicks, crossings[crossings > kicks[0] + 1e-9], 1.25e-9)
    with pytest.raises(ValueError):
        jitter.periodic(X, np.array([0.1, 0.2, 0.3, 0.4, 0.5]), np.ones(5))


def test_large_steps_are_not_small_kicks():
    edges, crossings, kicks, charges, _ = synthetic_record(shape, plan_charges(q=5e-13))
    with pytest.raises(ValueError):
        jitter.kick_steps(edges, kicks, jitter.SETTLE)


# ---- the noise densities' inputs ----

def test_shapes_and_signs_of_noise_inputs_are_checked():
    h = np.ones(X.size)
    with pytest.raises(ValueError):
        jitter.ring_phase_noise(F, h, np.ones(X.size - 1), np.zeros((1, X.size, F.size)))
    with pytest.raises(ValueError):
        jitter.ring_phase_noise(F, h, -np.ones(X.size), np.zeros((1, X.size, F.size)))
    with pytest.raises(ValueError):
        jitter.ring_phase_noise(F, h, np.ones(X.size), np.zeros((X.size, F.size)))


def write_raw(path, names, rows, flags="real"):
    head = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes())


def test_raw_file_round_trip_and_noise_parts(tmp_path):
    f = np.array([1e3, 1e4, 1e5])
    names = ["frequency", "onoise_spectrum", "onoise.m.x1.m1", "onoise.m.x1.m1.1overf", "onoise.m.x1.m1.id"]
    rows = np.column_stack([f, 3e-22 / f + 1e-24, 3e-22 / f + 1e-24, 3e-22 / f, np.full(3, 1e-24)])
    write_raw(tmp_path / "a.raw", names, rows)
    raw = noise.read_raw(tmp_path / "a.raw")
    freq, total, flicker = noise.noise_parts(raw)
    assert list(flicker) == ["onoise.m.x1.m1"]
    assert np.allclose(flicker["onoise.m.x1.m1"], 3e-22 / f)
    assert np.allclose(total - flicker["onoise.m.x1.m1"], 1e-24)


def test_garbled_raw_files_are_refused(tmp_path):
    names = ["frequency", "onoise_spectrum"]
    write_raw(tmp_path / "short.raw", names, [[1.0, 2.0], [3.0, 4.0]])
    data = (tmp_path / "short.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-8])
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 1\n")
    write_raw(tmp_path / "complex.raw", names, [[1.0, 2.0]], flags="complex")
    write_raw(tmp_path / "nan.raw", names, [[1.0, np.nan]])
    for name in ("short.raw", "text.raw", "complex.raw", "nan.raw", "missing.raw"):
        with pytest.raises(ValueError):
            noise.read_raw(tmp_path / name)
    write_raw(tmp_path / "bare.raw", names, [[1.0, 2.0], [3.0, 4.0]])
    with pytest.raises(ValueError):
        noise.noise_parts(noise.read_raw(tmp_path / "bare.raw"))


def test_loglog_spans_the_band_only():
    x = np.array([1e3, 1e8])
    assert np.allclose(jitter.loglog(F, x, 1e-20 * (x / 1e3) ** -1), 1e-20 * (F / 1e3) ** -1, rtol=1e-9)
    with pytest.raises(ValueError):
        jitter.loglog(F, np.array([2e4, 1e8]), np.ones(2))


# ---- edges of the divider and the PFD ----

def test_edge_spectrum_closed_form():
    white, window, current, fref = 1e-23, 20e-12, 100e-6, 25e6
    sigma2 = white * window / (2 * current ** 2)
    flicker = 1e-19 / F
    got = jitter.edge_spectrum(white, flicker, window, current, fref)
    assert np.allclose(got, 2 * sigma2 / fref + (window / current) ** 2 * flicker, rtol=1e-12)
    assert np.allclose(jitter.edge_spectrum(white, flicker, window, 2 * current, fref), got / 4, rtol=1e-12)
    with pytest.raises(ValueError):
        jitter.edge_spectrum(white, flicker, window, 0.0, fref)


@pytest.mark.parametrize("rising", [True, False])
def test_transition_window_of_a_ramp(rising):
    vdd = 1.8
    t = np.linspace(0, 200e-12, 2001)
    ramp = np.clip((t - 50e-12) / 100e-12, 0, 1) * vdd     # 0 to vdd from 50 to 150 ps
    v = ramp if rising else vdd - ramp
    # from 10% (60 ps) to the mid-rail crossing (100 ps)
    assert jitter.transition_window(t, v, 100e-12, rising, vdd) == pytest.approx(40e-12, abs=0.2e-12)


# ---- through the loop ----

LOOP = dict(kvco=2.7e9, icp=32e-6, n=32, r=2.5e3, c1=242e-12, c2=15.1e-12, t_reset=340e-12, temp=27.0)


def sources(**given):
    zero = np.zeros(F.size)
    base = {"ring_stages": zero, "ring_mirror": zero, "pump_white": 0.0, "pump_flicker": zero,
            "divider": zero, "pfd": zero}
    return base | given


def test_the_filter_resistor_through_its_own_transfer():
    # 4 k T R in series with R: vctrl = vn C1 / (C1 + C2 + s R C1 C2), then 2 pi Kvco / s, and 1 / (1 + G)
    p = LOOP
    spectra = jitter.output_spectra(F, sources(), p["kvco"], p["icp"], p["n"], p["r"], p["c1"], p["c2"],
                                    p["t_reset"], p["temp"])
    s = 2j * np.pi * F
    g = smallsignal.open_loop(F, p["icp"], p["kvco"], p["n"], p["r"], p["c1"], p["c2"])
    vctrl = p["c1"] / (p["c1"] + p["c2"] + s * p["r"] * p["c1"] * p["c2"])
    want = 4 * 1.380649e-23 * 300.15 * p["r"] * np.abs(vctrl * 2 * np.pi * p["kvco"] / s / (1 + g)) ** 2
    assert np.allclose(spectra["filter_r"], want, rtol=1e-9)


def test_the_pump_is_gated_by_its_reset_pulse():
    p = dict(LOOP)
    white = jitter.output_spectra(F, sources(pump_white=1e-23), **p)["pump"]
    flicker = jitter.output_spectra(F, sources(pump_flicker=1e-19 / F), **p)["pump"]
    p["t_reset"] *= 2
    assert np.allclose(jitter.output_spectra(F, sources(pump_white=1e-23), **p)["pump"], 2 * white, rtol=1e-12)
    assert np.allclose(jitter.output_spectra(F, sources(pump_flicker=1e-19 / F), **p)["pump"], 4 * flicker,
                       rtol=1e-12)
    # at low offsets the loop passes the pump's current as phase N 2 pi / Icp
    d = LOOP["t_reset"] * jitter.FREF
    assert white[0] == pytest.approx(d * 1e-23 * (2 * np.pi * LOOP["n"] / LOOP["icp"]) ** 2, rel=0.02)


def test_timing_noise_at_the_pfd_reaches_the_output_times_2_pi_f0_below_the_bandwidth():
    s_x = np.full(F.size, 1e-30)
    spectra = jitter.output_spectra(F, sources(divider=s_x, pfd=2 * s_x), **LOOP)
    f0 = LOOP["n"] * jitter.FREF
    assert spectra["divider"][0] == pytest.approx((2 * np.pi * f0) ** 2 * 1e-30, rel=0.02)
    assert np.allclose(spectra["pfd"], 2 * spectra["divider"], rtol=1e-12)


def test_the_ring_is_high_passed_and_the_total_is_a_root_sum_of_squares():
    ring = 1e3 / F ** 2
    spectra = jitter.output_spectra(F, sources(ring_stages=ring, pump_white=1e-23), **LOOP)
    assert spectra["ring"][0] < 1e-2 * ring[0] and spectra["ring"][-1] == pytest.approx(ring[-1], rel=0.05)
    result = jitter.integrate(F, spectra, F0)
    assert result["total"] == pytest.approx(math.sqrt(result["ring"] ** 2 + result["pump"] ** 2
                                                      + result["filter_r"] ** 2), rel=1e-9)
