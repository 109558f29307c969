"""benches/div.py: the judgement of fb against clk, the ring's frequency search, garbled raw files."""

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("div_bench", ROOT / "benches" / "div.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.8
NAMES = ["time", "v(clk)", "v(fb)"]


def waves(f, n, delay, high_periods=4, off_by=0, invert=False, points=40):
    """clk (first rising edge at a quarter period) and fb rising `delay` after clk's (k n + off_by)-th
    rising edge, high for `high_periods` clk periods, over the bench's run; invert swaps fb's sense.
    Edges are linear ramps of a twentieth of a period with a sample on each corner, so a crossing
    found by linear interpolation is exact."""
    period, ramp = 1 / f, 0.05 / f
    tstop = (0.25 + n * (bench.PERIODS + 1)) * period + 1.5e-9
    k = np.arange(int(tstop * f) + 1)
    clk_up, clk_dn = (0.25 + k) * period - ramp / 2, (0.75 + k) * period - ramp / 2
    fb_up = np.array([(0.25 + j * n + off_by - 1) * period + delay - ramp / 2
                      for j in range(1, bench.PERIODS + 2)])
    fb_dn = fb_up + high_periods * period
    corners = np.concatenate([e + d for e in (clk_up, clk_dn, fb_up, fb_dn) for d in (0, ramp)])
    t = np.unique(np.concatenate([np.arange(0, tstop, period / points), corners[corners < tstop]]))

    def level(ups, downs):
        v = np.zeros_like(t)
        for up, dn in zip(ups, downs):
            v += np.clip((t - up) / ramp, 0, 1) - np.clip((t - dn) / ramp, 0, 1)
        return VDD * v

    clk, fb = level(clk_up, clk_dn), level(fb_up, fb_dn)
    if invert:
        fb = VDD - fb
    return np.column_stack([t, clk, fb])


def test_judge_known_answer_at_a_low_frequency():
    # 2 kHz (the ring's band 0 at ss, -40 C), N = 32: right ratio, the delay and high time as made
    f, n = 2e3, 32
    ok, delay, highs, fb_up = bench.judge(NAMES, waves(f, n, 0.5e-6, points=400), f, n, VDD)
    assert ok
    assert delay == pytest.approx(0.5e-6, rel=0.02)
    assert min(highs) == pytest.approx(4 / f, rel=0.01)
    assert len(fb_up) == bench.PERIODS + 1


@pytest.mark.parametrize("off_by", [-1, 1])
def test_judge_one_clock_off_is_a_wrong_ratio(off_by):
    # fb every N + 1 or N - 1 clk periods (made here as a count of N + off_by from the start)
    f, n = 400e6, 16
    d = waves(f, n + off_by, 0.4e-9, points=60)
    ok, _, _, _ = bench.judge(NAMES, d, f, n, VDD)
    assert not ok


def test_judge_inverted_fb_is_not_the_right_edge():
    # fb's sense swapped: its rising edges come high_periods later, so the start delay moves by them
    f, n = 400e6, 16
    _, delay, highs, _ = bench.judge(NAMES, waves(f, n, 0.4e-9, invert=True, points=60), f, n, VDD)
    assert delay is None or abs(delay - 0.4e-9) > 3 / f
    assert all(h > 4 / f for h in highs)


def test_judge_no_fb_edges():
    f, n = 400e6, 16
    d = waves(f, n, 0.4e-9, points=60)
    d[:, 2] = 0.0
    ok, delay, highs, fb_up = bench.judge(NAMES, d, f, n, VDD)
    assert not ok and delay is None and highs == [] and len(fb_up) == 0


def write_raw(path, names, data):
    """An ngspice binary raw file of the form that the bench reads."""
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    head += ["Binary:"]
    path.write_bytes(("\n".join(head) + "\n").encode() + data.astype(np.float64).tobytes())


def test_readraw_round_trip(tmp_path):
    d = waves(400e6, 16, 0.4e-9)
    write_raw(tmp_path / "a.raw", NAMES, d)
    names, back = bench.readraw(tmp_path / "a.raw")
    assert names == NAMES and np.array_equal(back, d)


def test_readraw_truncated_fails(tmp_path):
    d = waves(400e6, 16, 0.4e-9)
    write_raw(tmp_path / "a.raw", NAMES, d)
    raw = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "a.raw").write_bytes(raw[:-100])
    with pytest.raises(SystemExit):
        bench.readraw(tmp_path / "a.raw")


# ---- the ring's frequency search, on a made-up ring ----

def fake_ring(monkeypatch, tmp_path, f_ring, edges_only_after=0.0):
    """Replace ngspice by a sine of f_ring (no edge before edges_only_after); the guesses tried."""
    tried = []

    def simulate(deck, folder, datas):
        text = deck.read_text()
        line = next(w for w in text.splitlines() if w.startswith("tran "))
        tmax, tstop = float(line.split()[1]), float(line.split()[2])
        tried.append(tstop / 11)
        step = tmax if edges_only_after >= tstop else min(tmax, 1 / f_ring / 50)
        t = np.arange(0, tstop, step)
        v = np.where(t >= edges_only_after, 0.5 * VDD * (1 - np.cos(2 * np.pi * f_ring * t)), 0.0)
        write_raw(folder / "div_ring.raw", ["time", "v(out)"], np.column_stack([t, v]))

    monkeypatch.setattr(bench, "simulate", simulate)
    return tried


def test_band0_search_finds_a_khz_ring(monkeypatch, tmp_path):
    # 2.3 kHz, a million times below the first guess: found within the tries, to 0.1%
    tried = fake_ring(monkeypatch, tmp_path, 2.3e3)
    f = bench.ring_band0([], VDD, tmp_path)
    assert f == pytest.approx(2.3e3, rel=1e-3)
    assert len(tried) <= bench.BAND0_TRIES


def test_band0_search_30_mhz(monkeypatch, tmp_path):
    fake_ring(monkeypatch, tmp_path, 30.8e6)
    assert bench.ring_band0([], VDD, tmp_path) == pytest.approx(30.8e6, rel=1e-3)


def test_band0_search_dead_ring_fails(monkeypatch, tmp_path):
    # a ring that never gives an edge: the bench stops, it never reports a frequency
    fake_ring(monkeypatch, tmp_path, 1e6, edges_only_after=1e9)
    with pytest.raises(SystemExit):
        bench.ring_band0([], VDD, tmp_path)


def test_band0_deck_sets_band_0_and_030_vdd(monkeypatch, tmp_path):
    fake_ring(monkeypatch, tmp_path, 30.8e6)
    bench.ring_band0([], VDD, tmp_path)
    deck = (tmp_path / "div_ring.sp").read_text()
    assert "Vc vctrl 0 0.54" in deck
    assert all(f"Vb{k} b{k} 0 0" in deck for k in range(3))
