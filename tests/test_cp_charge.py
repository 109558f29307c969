"""benches/cp_charge.py on synthetic waveforms with known answers: the net charge of equal up and
dn pulses per cycle, as |Q| / Icp. Each case states its tolerance and why; the whole file runs in
well under a second.
"""

import os
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import cp_charge as cc  # noqa: E402

VDD = 1.8
PERIOD = 40e-9
START = 2e-9          # first pulse, as the bench
WIDTH = 400e-12       # pulse at the pins, half swing
EDGE = 30e-12         # 0 to Vdd at the pins
ICP = {16: 40e-6, 63: 157e-6}


def trapezoid_pulse(t, t0, width, edge, high):
    """0 before t0, a ramp of length edge up to high, a ramp down from t0 + width: the width at half
    height is width, and so is the area over high."""
    rise = np.clip((t - t0) / edge, 0, 1)
    fall = np.clip((t - (t0 + width)) / edge, 0, 1)
    return high * (rise - fall)


def waveforms(q_net, pulses=4, up_high=True, seed=1, dn_delay=0.0):
    """time, i(vvc), v(up), v(dn): up and dn pulses of WIDTH at half swing every PERIOD, and a
    current whose integral over each cycle is q_net (an up pulse of I*T and a dn pulse of
    -(I*T - q_net)), on irregular time steps as a simulator's."""
    rng = np.random.default_rng(seed)
    t_end = START + PERIOD * (pulses - 1) + 2e-9
    fine = []
    for k in range(pulses):
        t0 = START + k * PERIOD
        fine.append(np.linspace(t0 - 0.2e-9, t0 + 1.2e-9, 700))
    coarse = np.cumsum(0.05e-9 * (0.5 + rng.random(int(t_end / 0.05e-9) + 10)))
    t = np.unique(np.concatenate([[0.0], coarse[coarse < t_end], *fine, [t_end]]))
    v_up = np.zeros_like(t)
    v_dn = np.zeros_like(t)
    i = np.zeros_like(t)
    area_up = 10e-15
    for k in range(pulses):
        t0 = START + k * PERIOD
        # pins: a ramp of EDGE; the half-swing width is WIDTH
        v_up += trapezoid_pulse(t, t0 - EDGE / 2, WIDTH, EDGE, VDD)
        v_dn += trapezoid_pulse(t, t0 - EDGE / 2 + dn_delay, WIDTH, EDGE, VDD)
        # current: up then dn, each a trapezoid whose area is known exactly
        i += trapezoid_pulse(t, t0 + 50e-12, 300e-12, 40e-12, area_up / 300e-12)
        i -= trapezoid_pulse(t, t0 + 60e-12, 300e-12, 40e-12, (area_up - q_net) / 300e-12)
    if not up_high:
        v_up = VDD - v_up
    return t, i, v_up, v_dn


def write_case(folder, code, end, t, i, v_up, v_dn, header=" time i(vvc) v(up) v(dn)"):
    rows = np.column_stack([t, i, v_up, v_dn])
    with open(os.path.join(folder, "cp_charge_%d_%d.txt" % (code, end)), "w") as f:
        f.write(header + "\n")
        np.savetxt(f, rows, fmt="% .12e")


def write_log(folder, icp=ICP):
    lines = ["cp_iup_ua_code%d = %.5g" % (code, value * 1e6) for code, value in icp.items()]
    pathlib.Path(folder, "run.log").write_text("\n".join(["No. of Data Rows : 1"] + lines) + "\n")


def bench(folder, charges):
    """Writes the four cases with net charges {(code, end): q} and the log."""
    write_log(folder)
    for (code, end), q in charges.items():
        write_case(folder, code, end, *waveforms(q))


# ---- known answers ----

def test_charge_of_a_known_trapezoid():
    # the trapezoid's area is exact; the integral of piecewise-linear data is exact on its knots,
    # and the knots of the ramps lie on the fine grid only to within its step (2 ps): 1e-19 C
    t = np.linspace(0, 1e-9, 2001)
    i = trapezoid_pulse(t, 0.2e-9, 0.3e-9, 0.05e-9, 100e-6)
    assert cc.charge(t, i, 0.0, 1e-9) == pytest.approx(100e-6 * 0.3e-9, abs=1e-19)


def test_cycle_charges_known_net(tmp_path):
    q = 0.4e-15
    q_cycles, up_w, dn_w = cc.cycle_charges(dict(zip(["time", "i(vvc)", "v(up)", "v(dn)"], waveforms(q))), VDD)
    # three whole cycles between four pulses; each holds q to the trapezoidal rule on corners of
    # the current that fall between samples 2 ps apart (4 corners of 40 ps ramps a pulse): 1e-18 C,
    # 0.025 ps at 40 uA
    assert len(q_cycles) == 3
    assert q_cycles == pytest.approx([q] * 3, abs=1e-18)
    assert up_w == pytest.approx(WIDTH, abs=0.5e-12)
    assert dn_w == pytest.approx(WIDTH, abs=0.5e-12)


def test_figures_known_offsets(tmp_path):
    charges = {(16, 30): 0.4e-15, (16, 80): -0.2e-15, (63, 30): 1.57e-15, (63, 80): -0.785e-15}
    bench(tmp_path, charges)
    got = dict(cc.figures(str(tmp_path), VDD))
    # |Q| / Icp: 10, 5, 10 and 5 ps; the worst is 10 ps
    assert got["cp_charge_ps_code16_at300"] == pytest.approx(10.0, abs=0.01)
    assert got["cp_charge_ps_code16_at800"] == pytest.approx(5.0, abs=0.01)
    assert got["cp_charge_ps_code63_at300"] == pytest.approx(10.0, abs=0.01)
    assert got["cp_charge_ps_code63_at800"] == pytest.approx(5.0, abs=0.01)
    assert got["cp_charge_offset_ps"] == pytest.approx(10.0, abs=0.01)
    assert got["cp_charge_fc_code16_at800"] == pytest.approx(-0.2, abs=0.001)
    assert got["cp_up_pulse_ps"] == pytest.approx(400.0, abs=0.5)
    # every cycle holds the same charge: no drift
    assert got["cp_charge_drift_ps"] == pytest.approx(0.0, abs=0.01)


def test_sign_of_the_net_charge(tmp_path):
    # more dn than up: the signed charge is negative, |Q| / Icp is the same as for the opposite sign
    bench(tmp_path, {(16, 30): -0.4e-15, (16, 80): 0.4e-15, (63, 30): 0.0, (63, 80): 0.0})
    got = dict(cc.figures(str(tmp_path), VDD))
    assert got["cp_charge_fc_code16_at300"] == pytest.approx(-0.4, abs=0.001)
    assert got["cp_charge_fc_code16_at800"] == pytest.approx(0.4, abs=0.001)
    assert got["cp_charge_ps_code16_at300"] == pytest.approx(got["cp_charge_ps_code16_at800"], abs=0.01)


def test_drift_reads_the_change_from_the_cycle_before(tmp_path):
    bench(tmp_path, {(16, 30): 0.0, (16, 80): 0.0, (63, 30): 0.0, (63, 80): 0.0})
    t, i, v_up, v_dn = waveforms(0.0)
    # 0.2 fC more in the last cycle only (a pulse not yet settled): 5 ps at 40 uA, read as drift
    last = t > START + 2 * PERIOD + 1e-9
    i = i + np.where(last, trapezoid_pulse(t, START + 3 * PERIOD - 20e-9, 1e-9, 0.1e-9, 0.2e-15 / 1e-9), 0)
    write_case(tmp_path, 16, 30, t, i, v_up, v_dn)
    got = dict(cc.figures(str(tmp_path), VDD))
    assert got["cp_charge_drift_ps"] == pytest.approx(5.0, abs=0.05)
    assert got["cp_charge_ps_code16_at300"] == pytest.approx(5.0, abs=0.05)


# ---- swapped edges: the bench's drive turned over must fail, not read ----

def test_inverted_up_pulses_fail(tmp_path):
    write_log(tmp_path)
    data = dict(zip(["time", "i(vvc)", "v(up)", "v(dn)"], waveforms(0.0, up_high=False)))
    with pytest.raises(cc.BenchError, match="up and dn|pulses"):
        cc.cycle_charges(data, VDD)


def test_up_and_dn_apart_fail():
    data = dict(zip(["time", "i(vvc)", "v(up)", "v(dn)"], waveforms(0.0, dn_delay=200e-12)))
    with pytest.raises(cc.BenchError, match="start together"):
        cc.cycle_charges(data, VDD)


# ---- garbled or missing input ----

def test_missing_case_file_fails(tmp_path):
    bench(tmp_path, {(16, 30): 0.0, (16, 80): 0.0, (63, 30): 0.0})
    with pytest.raises(cc.BenchError, match="cp_charge_63_80"):
        cc.figures(str(tmp_path), VDD)


def test_missing_pump_current_fails(tmp_path):
    bench(tmp_path, {(16, 30): 0.0, (16, 80): 0.0, (63, 30): 0.0, (63, 80): 0.0})
    write_log(tmp_path, {16: 40e-6})
    with pytest.raises(cc.BenchError, match="code 63"):
        cc.figures(str(tmp_path), VDD)


def test_garbled_table_fails(tmp_path):
    bench(tmp_path, {(16, 30): 0.0, (16, 80): 0.0, (63, 30): 0.0, (63, 80): 0.0})
    path = tmp_path / "cp_charge_16_30.txt"
    text = path.read_text().split("\n")
    text[500] = text[500].replace("e-", "x-", 1)
    path.write_text("\n".join(text))
    with pytest.raises(cc.BenchError):
        cc.figures(str(tmp_path), VDD)


def test_missing_column_fails(tmp_path):
    write_log(tmp_path)
    t, i, v_up, v_dn = waveforms(0.0)
    for code, end in cc.CASES:
        rows = np.column_stack([t, i, v_up])
        with open(tmp_path / ("cp_charge_%d_%d.txt" % (code, end)), "w") as f:
            f.write(" time i(vvc) v(up)\n")
            np.savetxt(f, rows)
    with pytest.raises(cc.BenchError, match="v\\(dn\\)"):
        cc.figures(str(tmp_path), VDD)


def test_time_going_back_fails(tmp_path):
    t, i, v_up, v_dn = waveforms(0.0)
    t = t.copy()
    t[100], t[101] = t[101], t[100]
    write_case(tmp_path, 16, 30, t, i, v_up, v_dn)
    with pytest.raises(cc.BenchError, match="time does not increase"):
        cc.read_wrdata(str(tmp_path / "cp_charge_16_30.txt"))


def test_too_few_pulses_fail():
    t, i, v_up, v_dn = waveforms(0.0, pulses=2)
    with pytest.raises(cc.BenchError, match="pulses"):
        cc.cycle_charges({"time": t, "i(vvc)": i, "v(up)": v_up, "v(dn)": v_dn}, VDD)


def test_main_exits_nonzero_on_a_failed_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert cc.main() == 1
    assert "cp_charge:" in capsys.readouterr().err


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    bench(tmp_path, {(16, 30): 0.4e-15, (16, 80): 0.0, (63, 30): 0.0, (63, 80): 0.0})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert cc.main() == 0
    out = capsys.readouterr().out
    assert "cp_charge_offset_ps = 10" in out
