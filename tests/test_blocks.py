"""model/blocks.py: the filter's solution, the divider's delay, the pump's readings, bad inputs."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402

R, C1, C2 = 2.5e3, 242e-12, 15.1e-12


# ---- the filter ----

def test_filter_solved_exactly():
    y_mid = blocks.filter_admittance(blocks.F_MID, R, C1, C2)
    y_high = blocks.filter_admittance(blocks.F_HIGH, R, C1, C2)
    r, c1, c2 = blocks.solve_filter(y_mid, y_high)
    assert (r, c1, c2) == (pytest.approx(R, rel=1e-9), pytest.approx(C1, rel=1e-9), pytest.approx(C2, rel=1e-9))


def test_filter_capacitors_not_swapped():
    # C1 and C2 of another ratio come back in their places
    y_mid = blocks.filter_admittance(blocks.F_MID, 1.4e3, 30e-12, 120e-12)
    y_high = blocks.filter_admittance(blocks.F_HIGH, 1.4e3, 30e-12, 120e-12)
    r, c1, c2 = blocks.solve_filter(y_mid, y_high)
    assert (r, c1, c2) == (pytest.approx(1.4e3, rel=1e-9), pytest.approx(30e-12, rel=1e-9),
                           pytest.approx(120e-12, rel=1e-9))


@pytest.mark.parametrize("y_mid, y_high", [(complex("nan"), 1e-3 + 1e-2j), (-4e-4 + 2e-4j, 4e-4 + 1e-2j),
                                           (4e-4 + 2e-4j, 4e-4 - 1e-2j)])
def test_filter_garbled_refused(y_mid, y_high):
    with pytest.raises(ValueError):
        blocks.solve_filter(y_mid, y_high)


# ---- the divider's delay ----

def divider_waves(delay, n=32, f=800e6, periods=2, off_by=0, points=20):
    """clk from t = 0 (first rising edge at a quarter period) and fb rising `delay` after clk's
    (k n + off_by)-th rising edge, k = 1 .. periods, sampled `points` a clock period."""
    period = 1 / f
    t = np.arange(0, (0.25 + n * periods) * period + 1.5e-9, period / points)
    phase = (t / period - 0.25) % 1.0
    clk = np.where(phase < 0.5, 1.8, 0.0)
    fb = np.zeros_like(t)
    for k in range(1, periods + 1):
        rise = (0.25 + k * n + off_by - 1) * period + delay
        fb[(t >= rise) & (t < rise + 4 * period)] = 1.8
    return t, clk, fb


def test_divider_delay_known():
    t, clk, fb = divider_waves(360e-12, points=400)
    assert blocks.div_delay(t, clk, fb, 1.8) == pytest.approx(360e-12, abs=3e-12)


@pytest.mark.parametrize("off_by", [-1, 1])
def test_divider_one_clock_off_refused(off_by):
    # an fb edge after clk's 31st or 33rd edge is not the divider's count of 32
    t, clk, fb = divider_waves(360e-12, off_by=off_by, points=400)
    with pytest.raises(ValueError):
        blocks.div_delay(t, clk, fb, 1.8)


def test_divider_missing_edge_refused():
    t, clk, fb = divider_waves(360e-12, periods=1, points=400)
    with pytest.raises(ValueError):
        blocks.div_delay(t, clk, fb, 1.8)


# ---- the pump's readings ----

def pump_text(levels, up_unit=2.5e-6, dn_unit=2.4e-6, moving=0.0):
    lines = []
    for i, (side, code) in enumerate(levels):
        value = code * (up_unit if side == "up" else -dn_unit)
        lines += [f"block_value pump_last{i} {value:.9g}", f"block_value pump_before{i} {value * (1 + moving):.9g}"]
    return "\n".join(lines) + "\n"


def test_pump_table_and_signs():
    levels = blocks.pump_levels(13)
    assert levels[:7] == [("up", 1), ("up", 2), ("up", 4), ("up", 8), ("up", 16), ("up", 32), ("up", 13)]
    current, table = blocks.pump_result(pump_text(levels), pathlib.Path("pump.sp"), levels, 13)
    assert current[("up", 13)] == pytest.approx(13 * 2.5e-6)
    assert current[("dn", 13)] == pytest.approx(13 * 2.4e-6)
    assert table["up"][63] == pytest.approx(63 * 2.5e-6)
    assert table["dn"][5] == pytest.approx(5 * 2.4e-6)
    assert sorted(table["up"]) == list(range(1, 64))


def test_pump_code_on_a_bit_not_repeated():
    assert blocks.pump_levels(16) == [(side, c) for side in ("up", "dn") for c in blocks.BITS]


def test_pump_wrong_sign_refused():
    # DN read as a current into vctrl is a wiring or sign fault
    levels = blocks.pump_levels(13)
    with pytest.raises(SystemExit):
        blocks.pump_result(pump_text(levels, dn_unit=-2.4e-6), pathlib.Path("pump.sp"), levels, 13)


def test_pump_unsettled_refused():
    levels = blocks.pump_levels(13)
    with pytest.raises(SystemExit):
        blocks.pump_result(pump_text(levels, moving=0.01), pathlib.Path("pump.sp"), levels, 13)


@pytest.mark.parametrize("text", ["block_value pump_last0 2.5e-6\n", "block_value pump_last0 abc\n",
                                  "block_value pump_last0 nan\nblock_value pump_before0 nan\n"])
def test_values_missing_or_garbled_refused(text):
    with pytest.raises(SystemExit):
        blocks.values(text, ["pump_last0", "pump_before0"], pathlib.Path("pump.sp"))


def test_characterise_refuses_bad_arguments(tmp_path):
    with pytest.raises(ValueError):
        blocks.characterise(tmp_path, 1.8, 0, 0.99)
    with pytest.raises(ValueError):
        blocks.characterise(tmp_path, 1.8, 13, 1.9)
