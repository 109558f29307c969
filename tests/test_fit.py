"""model/fit.py and model/vco_div.va: synthetic curves, the module's edges, the fit against vco_ring.

The fast cases take a few seconds; the ring case runs vco_ring at tt (two ngspice processes at a
time, about 80 s).
"""

import os
import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import measure  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402

VDD = 1.8
TAP_V = (0.30 + 0.05 * np.arange(11)) * VDD


def exponential(f0=400e6, k=3.0, v0=0.9):
    """f = f0 exp(k (v - v0)): ln f is a straight line, which the form holds exactly."""
    return lambda v: f0 * np.exp(k * (np.asarray(v) - v0))


# ---- fit_band on synthetic curves ----

def test_straight_log_curve_is_exact():
    truth = exponential()
    band = fit.fit_band(truth(TAP_V), VDD)
    v = np.linspace(0.1, 1.8, 97)
    assert np.allclose(band.f(v), truth(v), rtol=1e-9)
    assert np.allclose(band.kvco(v), 3.0 * truth(v), rtol=1e-9)
    assert max(abs(c) for c in band.c) < 1e-9


def test_spline_of_the_form_is_recovered():
    # a natural spline on the form's knots for a ring that runs from tap 0 (knots 0, 3 .. 11, 13),
    # about band 0's curve at tt (0.9 to 948 MHz)
    c = np.zeros(14)
    c[[0, 3, 4, 5, 6, 7, 8, 9, 10]] = [-0.0162, 0.0039, 0.018, -0.0151, 0.0397, -0.0195, -0.0007, -0.0032, -0.007]
    c[11], c[13] = np.linalg.solve([[1, 1], [11, 13]], [-c.sum(), -(c @ np.arange(14))])
    truth = fit.Band(VDD, 9.43, 2.2, tuple(c))
    band = fit.fit_band(truth.f(TAP_V), VDD)
    assert np.allclose(band.c, c, atol=1e-9)
    assert band.a == pytest.approx(9.43, abs=1e-9) and band.b == pytest.approx(2.2, abs=1e-9)
    v = np.linspace(0.0, 1.8, 181)
    assert np.allclose(band.f(v), truth.f(v), rtol=1e-9)
    assert np.allclose(band.kvco(v), truth.kvco(v), rtol=1e-9)


def test_kvco_is_the_slope():
    band = fit.fit_band([1e6, 6e6, 30e6, 106e6, 265e6, 468e6, 660e6, 808e6, 910e6, 979e6, 1029e6], VDD)
    v = np.linspace(0.4, 1.6, 25)
    h = 1e-6
    assert np.allclose(band.kvco(v), (band.f(v + h) - band.f(v - h)) / (2 * h), rtol=1e-5)


def test_fit_passes_through_every_tap():
    f_taps = np.array([1e6, 6e6, 30e6, 106e6, 265e6, 468e6, 660e6, 808e6, 910e6, 979e6, 1029e6])
    assert np.allclose(fit.fit_band(f_taps, VDD).f(TAP_V), f_taps, rtol=1e-12)


def test_a_factor_of_two_in_a_tap_is_seen():
    # doubled where the curve still rises (9.5 times a tap step): the fit follows the tap, 2x the
    # true curve there
    truth = exponential(k=25.0)
    f_taps = truth(TAP_V)
    f_taps[1] *= 2
    band = fit.fit_band(f_taps, VDD)
    assert band.f(TAP_V[1]) / truth(TAP_V[1]) == pytest.approx(2.0, rel=1e-9)
    # doubled where the curve rises 1.3 times a tap step, so that it then falls: refused
    f_taps = exponential(k=3.0)(TAP_V)
    f_taps[6] *= 2
    with pytest.raises(ValueError, match="not rising"):
        fit.fit_band(f_taps, VDD)


@pytest.mark.parametrize("count", [10, 12, 0])
def test_wrong_tap_count_is_refused(count):
    with pytest.raises(ValueError, match="11 tap frequencies"):
        fit.fit_band(np.linspace(1e8, 1e9, count), VDD)


@pytest.mark.parametrize("bad", [np.nan, np.inf, -1e6])
def test_garbled_tap_is_refused(bad):
    f_taps = exponential()(TAP_V)
    f_taps[4] = bad
    with pytest.raises(ValueError, match="finite"):
        fit.fit_band(f_taps, VDD)


def test_falling_curve_is_refused():
    with pytest.raises(ValueError, match="not rising"):
        fit.fit_band(exponential()(TAP_V)[::-1], VDD)


def test_flat_step_is_refused():
    f_taps = exponential()(TAP_V)
    f_taps[8] = f_taps[7]
    with pytest.raises(ValueError, match="not rising"):
        fit.fit_band(f_taps, VDD)


def test_dead_taps_at_the_bottom_are_no_points():
    truth = exponential()
    f_taps = truth(TAP_V)
    f_taps[:2] = 0.0
    band = fit.fit_band(f_taps, VDD)
    assert np.allclose(band.f(TAP_V[2:]), f_taps[2:], rtol=1e-12)
    assert band.c[0] == 0.0 and band.c[1] == 0.0
    # below the lowest running tap: the straight ln f tail, falling, never zero
    tail = band.f(TAP_V[:2])
    assert np.all(tail > 0) and tail[0] < tail[1] < f_taps[2]
    assert np.allclose(tail, truth(TAP_V[:2]), rtol=1e-9)


def test_a_dead_tap_above_a_running_one_is_refused():
    f_taps = exponential()(TAP_V)
    f_taps[5] = 0.0
    with pytest.raises(ValueError, match="stops"):
        fit.fit_band(f_taps, VDD)


def test_too_few_running_taps_are_refused():
    f_taps = exponential()(TAP_V)
    f_taps[:9] = 0.0
    with pytest.raises(ValueError, match="fewer than 3"):
        fit.fit_band(f_taps, VDD)


def test_curve_extends_rising_outside_the_window():
    band = fit.fit_band([1e6, 6e6, 30e6, 106e6, 265e6, 468e6, 660e6, 808e6, 910e6, 979e6, 1029e6], VDD)
    v = np.linspace(0.0, 2.0, 401)
    assert np.all(np.diff(band.f(v)) > 0) and np.all(band.kvco(v) > 0)
    # straight in ln f above 0.85 Vdd
    slope = np.diff(np.log(band.f(np.array([0.9, 1.0, 1.1]) * VDD)))
    assert slope[0] == pytest.approx(slope[1], rel=1e-9)


# ---- the osdi ----

def test_missing_osdi_is_refused(tmp_path):
    source = tmp_path / "vco_div.va"
    source.write_text("// source\n")
    with pytest.raises(FileNotFoundError, match="run make model"):
        fit.osdi_path(tmp_path / "vco_div.osdi", source)


def test_stale_osdi_is_refused(tmp_path):
    source, osdi = tmp_path / "vco_div.va", tmp_path / "vco_div.osdi"
    source.write_text("// source\n")
    osdi.write_text("binary\n")
    os.utime(osdi, (time.time() - 100, time.time() - 100))
    with pytest.raises(FileNotFoundError, match="older.*run make model"):
        fit.osdi_path(osdi, source)
    os.utime(osdi, None)
    assert fit.osdi_path(osdi, source) == osdi


def test_deck_lines_load_once_and_place_the_module():
    band = fit.fit_band(exponential()(TAP_V), VDD)
    text = fit.deck_lines(band, 24, 25e6, 10e-9, 50e-12, 500.0, name="osc", nodes=("vc", "fbx", "ph"))
    assert text.splitlines()[:3] == [".control", f"pre_osdi {fit.osdi_path()}", ".endc"]
    assert text.splitlines()[-1] == "Nosc vc fbx ph osc_band"
    card = dict(word.split("=") for word in text.splitlines()[3].split()[3:])
    assert int(card["n"]) == 24 and float(card["tfirst"]) == 10e-9 and float(card["c12"]) == band.c[12]
    assert float(card["a"]) == band.a and set(card) == set(band.params) | {"n", "fref", "tfirst", "tr", "rout"}
    assert "pre_osdi" not in fit.deck_lines(band, 24, 25e6, 10e-9, 50e-12, 500.0, load=False)
    with pytest.raises(ValueError, match="three nodes"):
        fit.deck_lines(band, 24, 25e6, 10e-9, 50e-12, 500.0, nodes=("vc", "fb"))


# ---- ring points ----

def test_ring_point_at_a_tap_or_a_fraction():
    assert "alter vc dc = 0.99\n" in ring.ring_point_lines(0, 3, 5, VDD, 1e-9)
    assert "alter vc dc = 0.945\n" in ring.ring_point_lines(0, 3, 0.525, VDD, 1e-9)
    assert "alter vb1 dc = 1.8\n" in ring.ring_point_lines(0, 3, 0.525, VDD, 1e-9)
    assert "alter vb2 dc = 0\n" in ring.ring_point_lines(0, 3, 0.525, VDD, 1e-9)


@pytest.mark.parametrize("where", [11, -1, 1.5, -0.1, True, "5", None])
def test_ring_point_outside_the_taps_or_vdd_is_refused(where):
    with pytest.raises(ValueError):
        ring.ring_point_lines(0, 3, where, VDD, 1e-9)


@pytest.mark.parametrize("points, guess", [([(8, 5)], 1e-9), ([(0.0, 5)], 1e-9), ([(0, 5), (1, 5)], [1e-9] * 3),
                                           ([(0, 5)], 0.0), ([(0, 5)], np.nan)])
def test_ring_points_garbled_call_is_refused(tmp_path, points, guess):
    with pytest.raises(ValueError):
        ring.ring_points(tmp_path, points, VDD, guess, "garbled")


def run_deck(folder, name, body, data=None, timeout=600):
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    return spice.simulate(deck, folder, data, timeout)


def test_module_edges_and_phase(tmp_path):
    # f = n fref (1 + 1e-3) at vctrl = 0.9 V: phx = 1e-3 fref t, and fb rises where
    # fref (t - tfirst) + phx crosses an integer, falls half a cycle later, 10-90% in tr
    n, fref, tfirst, tr = 32, 25e6, 7e-9, 60e-12
    offset = 1e-3
    band = fit.fit_band(exponential(f0=n * fref * (1 + offset), k=2.0, v0=0.9)(TAP_V), VDD)
    data = tmp_path / "edges.txt"
    text = run_deck(tmp_path, "edges", f"""paced_vcodiv edges and phase
Vc vctrl 0 0.9
{fit.deck_lines(band, n, fref, tfirst, tr, 500.0)}
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 4p 1u 0 4p
wrdata {data} v(fb) v(phx)
meas tran r1 when v(fb)=0.18 rise=10
meas tran r2 when v(fb)=1.62 rise=10
let rise = r2 - r1
echo "rise_time $&rise"
.endc
.end
""", data)
    table = spice.read_table(data, ["v(fb)", "v(phx)"], ("t", "fb", "phx"))
    t, fb, phx = table["t"], table["fb"], table["phx"]
    delta = fref * offset
    assert phx[0] == 0.0
    assert phx[-1] == pytest.approx(delta * t[-1], rel=1e-6)
    assert np.allclose(phx, delta * t, rtol=0, atol=1e-8)
    k = np.arange(25)
    rises = measure.crossings(t, fb, VDD / 2, rising=True)
    falls = measure.crossings(t, fb, VDD / 2, rising=False)
    assert rises.size == falls.size == 25
    assert np.allclose(rises, (k + fref * tfirst) / (fref + delta), rtol=0, atol=0.2e-12)
    assert np.allclose(falls, (k + 0.5 + fref * tfirst) / (fref + delta), rtol=0, atol=0.2e-12)
    rise = float(text.split("rise_time")[1].split()[0])
    assert rise == pytest.approx(tr, rel=0.02)


# ---- the fit against vco_ring at tt ----
# Bands 0 and 7: the ends of the band code (K = 1 and 3), so the slowest and the fastest curves,
# the one most bent at the bottom of the window and the one most saturated at its top; at the
# extreme corners the loop locks in them near the window's ends. Points between taps: the
# lowest interval (where ln f bends most), the middle (in both bands' 400 to 800 MHz at tt) and
# the top interval (where the ring saturates).
BANDS = (0, 7)
POINTS = (0.325, 0.525, 0.775)
TOLERANCE = 0.01
N_CHECK = 16
# (band, fraction): measured error, for a point that misses (a listed miss, signoff/pending)
MISSES = {}


@pytest.fixture(scope="module")
def ring_and_module():
    """Each band's taps and check points on vco_ring, its fit, and n times the module's fb
    frequency at each check point: {(band, fraction): (ring Hz, module Hz, fit Hz)}."""
    fit.osdi_path()
    folder = spice.run_folder("fit_ring")
    with pytest.MonkeyPatch.context() as patch:
        for key in [k for k in os.environ if k.startswith("SIGNOFF_")]:
            patch.delenv(key)
        with ThreadPoolExecutor(max_workers=2) as pool:
            taps = list(pool.map(lambda b: ring.ring_points(folder, [(b, k) for k in range(11)], VDD, 1 / 500e6,
                                                            f"taps{b}"), BANDS))
        bands = {b: fit.fit_band([found[(b, k)] for k in range(11)], VDD) for b, found in zip(BANDS, taps)}
        with ThreadPoolExecutor(max_workers=2) as pool:
            checks = list(pool.map(lambda b: ring.ring_points(
                folder, [(b, x) for x in POINTS], VDD, [1 / float(bands[b].f(x * VDD)) for x in POINTS],
                f"check{b}"), BANDS))
        jobs, names = [], []
        for b in BANDS:
            for x in POINTS:
                period = N_CHECK / float(bands[b].f(x * VDD))
                name = f"module{b}_{round(x * 1e4)}"
                deck = folder / f"{name}.sp"
                deck.write_text(f"""paced_vcodiv at a constant vctrl: band {b}, {x} Vdd
Vc vctrl 0 {x * VDD!r}
{fit.deck_lines(bands[b], N_CHECK, 25e6, 0.25 / 25e6, period / 100, 500.0)}
.option method=trap
.control
tran {period / 400:.6g} {5.5 * period:.6g} 0 {period / 400:.6g}
meas tran t1 when v(fb)=0.9 rise=1
meas tran t5 when v(fb)=0.9 rise=5
let ffb = 4/(t5 - t1)
echo "fb_frequency $&ffb"
.endc
.end
""")
                jobs.append({"deck": deck, "folder": folder, "timeout": 300})
                names.append((b, x))
        logs = spice.simulate_all(jobs, workers=2)
    result = {}
    for (b, x), log in zip(names, logs):
        words = [line.split() for line in log.splitlines() if line.startswith("fb_frequency")]
        assert len(words) == 1, f"no fb frequency for band {b} at {x} Vdd"
        f_module = N_CHECK * float(words[0][1])
        result[(b, x)] = (checks[BANDS.index(b)][(b, x)], f_module, float(bands[b].f(x * VDD)))
    lines = [f"band {b} at {x} Vdd: ring {r / 1e6:.4f} MHz, module {m / 1e6:.4f} MHz, error {100 * (m / r - 1):+.3f} %"
             for (b, x), (r, m, _) in result.items()]
    (folder / "errors.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return result


def point_params():
    for b in BANDS:
        for x in POINTS:
            miss = MISSES.get((b, x))
            marks = [pytest.mark.xfail(reason=f"measured error {miss}", strict=True)] if miss else []
            yield pytest.param(b, x, marks=marks, id=f"band{b}-{x}Vdd")


@pytest.mark.parametrize("band, fraction", list(point_params()))
def test_module_matches_the_ring_within_1pct(ring_and_module, band, fraction):
    f_ring, f_module, f_fit = ring_and_module[(band, fraction)]
    assert f_ring > 0
    # the module evaluates the fit's curve
    assert f_module == pytest.approx(f_fit, rel=1e-5)
    assert abs(f_module / f_ring - 1) <= TOLERANCE, f"{100 * (f_module / f_ring - 1):+.3f} %"
