"""model/cosim.py and the logic bench's inputs: edges, phase errors, lock time, logs and files."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import cosim  # noqa: E402
import logic  # noqa: E402
import make_cases  # noqa: E402
import trim  # noqa: E402

VDD = 1.8
FREF = 25e6


def square(t, edges, width):
    """0/VDD wave, high for `width` after each rising edge time, with 20 ps linear edges."""
    v = np.zeros_like(t)
    for e in edges:
        v += np.clip((t - e) / 20e-12, 0, 1) - np.clip((t - e - width) / 20e-12, 0, 1)
    return VDD * v


def grid(t_end, step=5e-12):
    return np.arange(0, t_end, step)


def test_rising_edges_interpolate_and_skip_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 0.0, 2.0])
    # rises through 0.5 at 0.5 and at 3.25; the fall at 1.5 is not an edge
    assert np.allclose(cosim.rising_edges(t, v, 0.5), [0.5, 3.25])


def test_phase_error_sign_and_size():
    t = grid(400e-9)
    ref_edges = 10e-9 + np.arange(9) / FREF
    ref = square(t, ref_edges, 20e-9)
    late = square(t, ref_edges + 150e-12, 20e-9)
    early = square(t, ref_edges - 400e-12, 20e-9)
    _, e_late = cosim.phase_errors(t, ref, late, VDD)
    _, e_early = cosim.phase_errors(t, ref, early, VDD)
    assert np.allclose(e_late, 150e-12, atol=1e-13)      # fb after ref reads positive
    assert np.allclose(e_early, -400e-12, atol=1e-13)


def synthetic(lock_at, sel_at, settle_at, t_end=12e-6, final=30e-12, lock_drops=False):
    """A Result whose phase error is 2 ns until settle_at and `final` after it."""
    t = np.arange(0, t_end, 20e-12)
    ref_edges = 20e-9 + np.arange(int((t_end - 60e-9) * FREF)) / FREF
    offsets = np.where(ref_edges < settle_at, 2e-9, final)
    wave = {"t": t, "ref": square(t, ref_edges, 20e-9), "fb": square(t, ref_edges + offsets, 20e-9),
            "vctrl": np.ones_like(t)}
    events = [(0.0, "lock", "0"), (0.0, "sel_pll", "0"), (lock_at, "lock", "1"), (sel_at, "sel_pll", "1")]
    if lock_drops:
        events.append((t_end - 1e-6, "lock", "0"))
    return cosim.Result(events=events, done=True, wave=wave)


@pytest.mark.parametrize("lock_at, sel_at, settle_at, latest", [
    (8e-6, 8.04e-6, 5e-6, 8.04e-6),       # the output enable is the latest
    (8e-6, 6e-6, 5e-6, 8e-6),             # the flag is the latest
    (5e-6, 5.04e-6, 9e-6, None),          # the phase is the latest: the first edge after 9 us
])
def test_lock_time_takes_the_latest_part(lock_at, sel_at, settle_at, latest):
    lock = cosim.lock_time(synthetic(lock_at, sel_at, settle_at), VDD, 12e-6)
    if latest is None:
        # the first reference edge after settle_at, at mid-rail (10 ps up its 20 ps ramp)
        latest = 20e-9 + np.ceil((settle_at - 20e-9) * FREF) / FREF + 10e-12
    assert lock["lock_s"] == pytest.approx(latest - cosim.RESET_RELEASE, abs=1e-12)
    assert lock["final_ps"] == pytest.approx(30, abs=0.1)


def test_lock_time_none_when_the_flag_ends_low_or_fb_is_missing():
    assert cosim.lock_time(synthetic(8e-6, 8.04e-6, 5e-6, lock_drops=True), VDD, 12e-6)["lock_s"] is None
    result = synthetic(8e-6, 8.04e-6, 5e-6)
    result.wave["fb"] = np.zeros_like(result.wave["fb"])
    assert cosim.lock_time(result, VDD, 12e-6)["lock_s"] is None


def test_parse_log_reads_checks_events_and_the_end():
    text = "\n".join(["@12.500 lock 1", "CHECK locked pass", "CHECK status fail", "CHECK garbled maybe",
                      "some ngspice line", "@20.000 apb write 00 00002001 err 0", "@30.000 done fails 1"])
    result = cosim.parse_log(text)
    assert result.checks == [("locked", True), ("status", False)]
    assert result.events[0] == (pytest.approx(12.5e-9), "lock", "1")
    assert result.events[1][1:] == ("apb", "write 00 00002001 err 0")
    assert result.done
    assert not cosim.parse_log("@1.0 lock 1").done


def test_read_wave_fails_on_missing_garbled_or_wrong_columns(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.read_wave(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(ref) v(fb) v(vctrl)\n 0 0 0 0\n 1e-9 0 x 0\n")
    with pytest.raises(cosim.CosimError):
        cosim.read_wave(garbled)
    wrong = tmp_path / "wrong.txt"
    wrong.write_text(" time v(ref) v(vctrl) v(fb)\n 0 0 0 0\n 1e-9 0 0 0\n")
    with pytest.raises(cosim.CosimError):
        cosim.read_wave(wrong)
    repeated = tmp_path / "repeated.txt"
    repeated.write_text(" time v(ref) v(fb) v(vctrl)\n 0 0 0 0\n 1e-9 1 0 0\n 1e-9 2 0 0\n 2e-9 3 0 0\n")
    wave = cosim.read_wave(repeated)
    assert list(wave["t"]) == [0, 1e-9, 2e-9] and list(wave["ref"]) == [0, 2, 3]


def test_build_refuses_an_unknown_case(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path, "x", "no_such_case", 32, FREF)


def test_band_edge_n_finds_the_closest_choice_in_either_order():
    # bands 50 MHz apart at the preset: at N = 21 (525 MHz) bands at 500 and 550 MHz count equally far
    f = [450e6 + 50e6 * b for b in range(8)]
    assert trim.band_edge_n(f, [20, 21, 22]) == 21
    assert trim.band_edge_n(f, [22, 21, 20]) == 21
    # targets beyond every band are skipped
    assert trim.band_edge_n(f, [33, 40]) is None
    with pytest.raises(ValueError):
        trim.band_edge_n(f[::-1], [21])


def test_the_trim_constants_come_from_the_logic(tmp_path):
    assert (trim.G, trim.CODE_MIN, trim.CODE_MAX, trim.DC_FLOOR, trim.MB, trim.MG) == (420, 4, 63, 8, 16, 64)
    assert (trim.N_SEARCH, trim.DC_MIN, trim.target(32)) == (16, 8, 32)
    package = tmp_path / "pkg.sv"
    package.write_text("package p;\n  localparam int G = 123;\nendpackage\n")
    constants = trim._package_constants(package)
    assert constants == {"G": 123}
    with pytest.raises(ImportError):
        trim._constant(constants, "MB")


def test_judge_fails_an_unfinished_run_or_a_failed_check():
    loop = cosim.Loop(vdd=VDD, bands=(None,) * 8, iu=2.5e-6, r=2.5e3, c1=240e-12, c2=15e-12, t_reset=350e-12)
    good = cosim.Result(checks=[("a", True)], done=True)
    assert logic.judge("x", loop, "bus", "plain", 1e-6, good)[0]
    assert not logic.judge("x", loop, "bus", "plain", 1e-6, cosim.Result(checks=[("a", True)], done=False))[0]
    assert not logic.judge("x", loop, "bus", "plain", 1e-6, cosim.Result(checks=[("a", False)], done=True))[0]
    assert not logic.judge("x", loop, "bus", "plain", 1e-6, cosim.Result(checks=[], done=True))[0]


def test_latency_is_judged_against_the_designs_count():
    # In LOCKED (state 7) ref_lost comes 2 unchanged samples plus LATENCY_EXTRA fb edges after the
    # last reference edge, with the pump off; one edge more or less, a pump still on, or no ref_lost fail.
    want = logic.WATCH_BY_STATE[7] + logic.LATENCY_EXTRA

    def result(count, pump="1", clean=1):
        return cosim.Result(events=[(1e-6, "latency", f"{count} state 7 clean {clean}"), (1e-6, "pump_at_loss", pump)])

    assert logic.judge_latency(result(want))[0]
    assert not logic.judge_latency(result(want + 1))[0]
    assert not logic.judge_latency(result(want - 1))[0]
    assert not logic.judge_latency(result(want, pump="0"))[0]
    assert not logic.judge_latency(cosim.Result(events=[]))[0]
    assert not logic.judge_latency(result(want, clean=0))[0]


def test_case_files_fail_on_a_missing_band(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * run at tt, 1.8 v, 27 c\n" + "".join(
        f'"vco curve of band {b} in MHz at Vctrl 0.30 to 0.80 Vdd: ' + " ".join(["1"] * 11) + '"\n'
        for b in range(7)))
    with pytest.raises(SystemExit):
        make_cases.curves(log)


def test_case_files_read_back():
    table = logic.read_pairs(ROOT / "tests" / "cases" / "vco_curves_tt.txt")
    assert table["vdd"] == [1.8] and all(len(table[f"band{b}"]) == 11 for b in range(8))
    blocks = logic.read_pairs(ROOT / "tests" / "cases" / "model_blocks_tt.txt")
    assert set(blocks) >= {"iu", "kup", "kdn", "r", "c1", "c2", "t_reset"}


def test_the_logics_choice_is_judged_against_model_trim():
    # On the tt curves at N = 32 model/trim.py keeps band 2 (band 3 lies within a count at 16, so
    # the search may keep either), tap m = 5 and code 9; the logic's last band, tap and code must be one
    # of those choices.
    blocks = logic.read_pairs(ROOT / "tests" / "cases" / "model_blocks_tt.txt")
    loop, _ = logic.loop_for("tt", blocks)
    choice = logic.model_choice(loop, 32)
    assert set(choice) == {2, 3} and choice[2] == ({5}, {9}, {(4, 6)})
    # at N = 16 LOCATE's counts, each one edge up or not, leave code 5 or 6 open on band 0
    assert logic.model_choice(loop, 16) == {0: ({4}, {5, 6}, {(3, 5)})}

    def result(band, tap, code):
        return cosim.Result(events=[(0.0, "band", "4"), (0.0, "code", "16"), (1e-6, "band", str(band)),
                                    (2e-6, "tap", str(tap)), (3e-6, "code", str(code))], done=True)

    assert logic.judge_choice(loop, 32, result(2, 5, 9))[0]
    assert not logic.judge_choice(loop, 32, result(2, 5, 10))[0]     # another code
    assert not logic.judge_choice(loop, 32, result(2, 4, 9))[0]      # another tap
    assert not logic.judge_choice(loop, 32, result(1, 5, 9))[0]      # a band the search cannot keep
    assert not logic.judge_choice(loop, 32, cosim.Result(events=[], done=True))[0]

    # where the testbench read the TRIM register, its pair must be the model's too
    def with_pair(text):
        got = result(2, 5, 9)
        got.events.append((4e-6, "trim_pair", text))
        return got

    assert logic.judge_choice(loop, 32, with_pair("4 6"))[0]
    assert not logic.judge_choice(loop, 32, with_pair("4 5"))[0]     # the taps around the lock point
    assert not logic.judge_choice(loop, 32, with_pair("5 6"))[0]
    assert not logic.judge_choice(loop, 32, with_pair("4"))[0]       # garbled
