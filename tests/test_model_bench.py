"""benches/model_bench.py: the 800 MHz operating point as the logic chooses it, and its failures."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
import trim  # noqa: E402

VDD = 1.8
V = np.array([trim.tap_fraction(k) for k in range(trim.TAPS)])


def bands(scale):
    """Eight straight curves, band b from (300 + 40 b) to (700 + 80 b) MHz, times scale."""
    return {b: list(scale * (300e6 + 40e6 * b + (400e6 + 40e6 * b) * (V - V[0]) / (V[-1] - V[0])))
            for b in range(trim.BANDS)}


def test_operating_point_is_the_logics_choice():
    curves = bands(1.0)
    op = model_bench.operating_point(curves, VDD)
    preset = [curves[b][trim.PRESET] for b in range(trim.BANDS)]
    # band b runs 500 + 60 b MHz at 0.55 Vdd: band 5 is nearest 800 MHz; the rest as trim.py
    assert op["band"] == int(np.argmin(np.abs(np.array(preset) - 800e6))) == 5
    expected = trim.locate_and_trim(curves[5], 32, VDD)
    assert (op["code"], op["tap_lo"], op["tap_hi"]) == (expected["code"], expected["tap_lo"], expected["tap_hi"])
    assert op["v_lock"] == pytest.approx(expected["v_lock"], rel=1e-12)
    assert op["n"] == 32


def test_operating_point_out_of_range_fails():
    # every band too slow even at 0.80 Vdd: the logic sets out_of_range, the bench prints nothing
    with pytest.raises(SystemExit):
        model_bench.operating_point(bands(0.5), VDD)


def test_sweep_table_lists_trim_fails():
    pair = {"n": 20, "band": 3, "tap_lo": 4, "tap_hi": 6, "dc": 30, "code": 17, "v_lock": 1.0, "kvco": 2e9,
            "icp": 42e-6, "fc": 1.1e6, "pm": 62.5, "f3db": 1.65e6, "pm_sampled": 61.3, "fc16": 1.0e6}
    text = model_bench.table([pair], [{"n": 28, "band": 2, "dc": 1}])
    assert "trim_fail: dC = 1" in text.splitlines()[-1]
    assert len(text.splitlines()) == 3
