"""model/run.py, model/top.py, benches/loop_long.py and benches/loop_bench.py: the block table, failures, the decks and the figures."""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import divider  # noqa: E402
import loop_bench  # noqa: E402
import loop_long  # noqa: E402
import spice  # noqa: E402
import top  # noqa: E402
import trim  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def subckts(path):
    """{name: [ports]} of the .subckt lines of a SPICE file (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", pathlib.Path(path).read_text())
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
            if "params:" in [w.lower() for w in words]:
                ports = words[2:[w.lower() for w in words].index("params:")]
            found[words[1]] = ports
    return found


def plain_env():
    """The environment of a developer's run: no signoff variables."""
    return {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}


def run_model(*args, env=None):
    return subprocess.run([sys.executable, str(ROOT / "model" / "run.py"), *args], cwd=ROOT,
                          env=env or plain_env(), capture_output=True, text=True, timeout=900)


# ---- the table ----

def test_table_wiring_is_pll_core():
    # Every block's instance line is pll_core's (cells/pll_core.spice) with vss as ground, and
    # its transistor subcircuit is the one pll_core instantiates.
    text = re.sub(r"\n\+", " ", (ROOT / "cells" / "pll_core.spice").read_text())
    core = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            core[words[0].lower()] = (["0" if w == "vss" else w for w in words[1:-1]], words[-1])
    assert len(core) == len(top.BLOCKS)
    for name, block in top.BLOCKS.items():
        inst, *nets = block.instance.split()
        assert inst in core, f"{name}: {inst} is not in pll_core"
        assert nets == core[inst][0], f"{name}: nets differ from pll_core"
        assert block.cell == core[inst][1], f"{name}: pll_core instantiates {core[inst][1]}"


def test_ideal_ports_are_the_architectures():
    ideal = subckts(ROOT / "model" / "ideal.spice")
    for name, block in top.BLOCKS.items():
        assert ideal[block.ideal] == block.ports.split(), f"{block.ideal} ports"
        assert len(block.instance.split()) - 1 == len(block.ports.split()), f"{name} instance"


@pytest.mark.parametrize("name", sorted(top.BLOCKS))
def test_cell_ports_are_the_architectures(name):
    # Where the transistor cell exists, its ports are the table's; a cell not yet built is a
    # listed miss until its helper delivers it.
    block = top.BLOCKS[name]
    path = ROOT / "cells" / f"{block.cell}.spice"
    if not path.exists():
        pytest.xfail(f"cells/{block.cell}.spice is not built yet")
    assert subckts(path)[block.cell] == block.ports.split()


# ---- failures exit non-zero and print no figure ----

def test_transistors_flag_takes_no_cell():
    # --transistors already runs every block as its cell: a --cell beside it is a usage error.
    done = run_model("--transistors", "--cell", "pfd")
    assert done.returncode != 0
    assert not [line for line in done.stdout.splitlines() if FIGURE.match(line)]


def test_only_belongs_to_the_loop_bench():
    done = run_model("--only", "settle")
    assert done.returncode != 0
    assert "--only belongs to --bench loop" in done.stderr
    assert not [line for line in done.stdout.splitlines() if FIGURE.match(line)]


def test_ring_probe_failures_only_are_expected():
    # The ring deck's probes may fail while a point is found; any other error line still fails.
    assert loop_long.RING_PROBES.match("Error: measure  tb  when(WHEN) : out of interval")
    assert loop_long.RING_PROBES.match("Error: measure  t3  when(WHEN) : out of interval")
    assert not loop_long.RING_PROBES.match("Error: measure  iavg  avg(AVG) : out of interval")
    assert not loop_long.RING_PROBES.match("Error: no such vector out")


def test_ngspice_error_fails(tmp_path):
    # A header that does not exist: ngspice cannot read the deck.
    env = plain_env() | {"SIGNOFF_HEADER": str(tmp_path / "none.spice"),
                         "SIGNOFF_NETLIST": str(tmp_path / "none2.spice"), "SIGNOFF_DIR": str(tmp_path)}
    done = run_model(env=env)
    assert done.returncode != 0
    assert not [line for line in done.stdout.splitlines() if FIGURE.match(line)]


def test_unparsed_line_fails(tmp_path):
    data = tmp_path / "loop.txt"
    data.write_text(" time v(ref) v(fb) v(clk_out) v(vctrl) i(vdd)\n"
                    " 0 0 0 0 0.99 0\n 1e-12 0 0 oops 0.99 0\n 2e-12 0 0 0 0.99 0\n")
    with pytest.raises(SystemExit) as stop:
        loop_long.read(data)
    assert stop.value.code != 0


def test_too_few_edges_fails():
    # A stopped oscillator: the reference runs, clk_out stays low.
    t = np.arange(0, 5.1e-6, 50e-12)
    q = (t * top.FREF) % 1.0
    w = {"t": t, "ref": np.where(q < 0.5, 1.8, 0.0), "fb": np.zeros_like(t), "out": np.zeros_like(t),
         "vctrl": np.full_like(t, 0.99), "i": np.zeros_like(t)}
    with pytest.raises(SystemExit) as stop:
        loop_long.figures(w, 0.0, 1.8)
    assert stop.value.code != 0


# ---- the behavioural loop ----

def test_behavioural_loop_locks():
    # The ideal ring's line gives the pump code by the trim formula (the lock on tap 5, so taps 4
    # and 6 count 92 and 164 at 16: dC16 72, code 420 x 32 / (16 x 72) = 11.7: 12) and the lock at V0. Started 5 mV above it on C2 and the reference
    # 100 ps after the first fb edge; after 3 us:
    #   |freq_error_ppm| <= 1   the brief's lock criterion;
    #   phase_error_ps <= 2     ideal blocks with one edge shape at ref and fb give 0; what is
    #                           left is settling and the integrator (0.06 ps measured);
    #   spur_dbc <= -60         an ideal matched pump leaves no ripple; the figure is the
    #                           numerical floor at 50 steps a cycle (-75 dBc measured; -111 dBc
    #                           at 5 ps steps), far below the budget's -45 dBc;
    #   duty 49.5 .. 50.5 %     the ideal ring's wave is symmetric (49.99 measured).
    done = run_model()
    assert done.returncode == 0, done.stderr
    values = {m[1]: float(m[2]) for m in map(FIGURE.match, done.stdout.splitlines()) if m}
    assert set(values) == {"freq_error_ppm", "phase_error_ps", "phase_offset_ps", "spur_dbc",
                           "duty_min_pct", "loop_band", "loop_code", "loop_dc", "loop_vlock_v",
                           "loop_run_s"}
    assert abs(values["freq_error_ppm"]) <= 1.0
    assert values["phase_error_ps"] <= 2.0
    assert values["phase_error_ps"] == pytest.approx(abs(values["phase_offset_ps"]))
    assert values["spur_dbc"] <= -60.0
    assert 49.5 <= values["duty_min_pct"] <= 50.5
    assert (values["loop_code"], values["loop_dc"]) == (12, 72)
    assert values["loop_vlock_v"] == pytest.approx(top.V0, abs=1e-6)


# ---- the logic's choice (model/trim.py) on synthetic tuning curves with known answers ----

def line(f_mid, slope, vdd=1.8):
    """A straight tuning curve through f_mid at 0.55 Vdd, slope in Hz/V, at every tap (0 below 0)."""
    return [max(0.0, f_mid + slope * (trim.tap_fraction(k) - 0.55) * vdd) for k in range(trim.TAPS)]


def test_count_is_whole_edges():
    assert trim.count(800e6, 32, 64) == 64          # exactly 64: no rounding down to 63
    assert trim.count(812.4e6, 32, 64) == 64        # 64.99
    assert trim.count(812.5e6, 32, 64) == 65
    assert trim.count(0.0, 32, 16) == 0
    with pytest.raises(ValueError):
        trim.count(800e6, 0, 64)


def test_nearest_band():
    mhz = [500, 560, 620, 680, 740, 790, 840, 900]
    assert trim.nearest_band([f * 1e6 for f in mhz], 32) == 5       # 790 is 10 MHz off, 840 is 40
    assert trim.nearest_band([f * 1e6 for f in mhz], 16) == 0       # 400 MHz: below every band
    assert trim.nearest_band([f * 1e6 for f in mhz], 36) == 7       # 900 MHz
    with pytest.raises(ValueError):
        trim.nearest_band([800e6] * 7, 32)


def test_window_end_recount():
    # Counts over 16 cycles at 16: a ring at f counts f / 25 MHz; the target at N = 32 is 32.
    # Band 7 counting low at the preset (700 MHz: 28 of 32) is counted again at the top tap.
    assert not trim.out_of_range(7, 700e6, 900e6, 32)     # reaches the target there
    assert not trim.out_of_range(7, 700e6, 790e6, 32)     # 31.6: 31, a miss of 1
    assert trim.out_of_range(7, 700e6, 760e6, 32)         # 30.4: 30, a miss of 2
    # Band 0 counting high (900 MHz: 36) is counted again at the bottom tap.
    assert not trim.out_of_range(0, 900e6, 820e6, 32)     # 32.8: 32
    assert not trim.out_of_range(0, 900e6, 840e6, 32)     # 33.6: 33, a miss of 1
    assert trim.out_of_range(0, 900e6, 850e6, 32)         # 34, a miss of 2
    # At N = 16 the target is 16 and a count is 16 f / (16 x 25 MHz): 370 MHz counts 14.8, a miss of 2
    assert not trim.out_of_range(7, 350e6, 380e6, 16)     # 15.2: 15
    assert trim.out_of_range(7, 350e6, 370e6, 16)
    # Any other band, or band 7 not counting low, is in range whatever its top.
    assert not trim.out_of_range(7, 805e6, 0.0, 32)
    assert not trim.out_of_range(3, 500e6, 0.0, 32)


def test_lock_voltage_on_a_line_and_between_taps():
    f = line(800e6, 2.0e9)
    assert trim.lock_voltage(f, 800e6, 1.8) == pytest.approx(0.99, abs=1e-12)
    # 850 MHz lies 50 MHz above tap 5 on a 2 GHz/V line: 25 mV above 0.99 V.
    assert trim.lock_voltage(f, 850e6, 1.8) == pytest.approx(1.015, abs=1e-12)
    # A bent curve: linear between the two taps around the target only.
    bent = [100e6, 200e6, 300e6, 400e6, 500e6, 600e6, 700e6, 900e6, 1000e6, 1100e6, 1200e6]
    # between tap 6 (700 MHz, 0.60 Vdd) and tap 7 (900 MHz, 0.65 Vdd): a quarter of the step
    assert trim.lock_voltage(bent, 750e6, 2.0) == pytest.approx((0.60 + 0.0125) * 2.0, abs=1e-12)
    assert trim.lock_voltage(bent, 1200e6, 2.0) == pytest.approx(1.6, abs=1e-12)   # the top tap
    assert trim.lock_voltage(bent, 100e6, 2.0) == pytest.approx(0.6, abs=1e-12)    # the bottom tap
    with pytest.raises(ValueError):
        trim.lock_voltage(bent, 1300e6, 2.0)


def test_curve_checks():
    dead_bottom = [0.0, 0.0] + [100e6 * k for k in range(1, 10)]
    assert trim.lock_voltage(dead_bottom, 800e6, 1.0) == pytest.approx(0.75, abs=1e-12)   # tap 9
    with pytest.raises(ValueError):
        trim.lock_voltage([0.0] * 11, 800e6, 1.8)                    # dead everywhere
    with pytest.raises(ValueError):
        trim.lock_voltage([100e6 * k for k in range(1, 11)] + [1000e6], 800e6, 1.8)   # flat at the top
    with pytest.raises(ValueError):
        trim.lock_voltage([100e6, 0.0] + [100e6 * k for k in range(2, 11)], 800e6, 1.8)  # dead inside
    with pytest.raises(ValueError):
        trim.lock_voltage(line(800e6, 2e9)[:10], 800e6, 1.8)        # ten taps


def test_pair_centred_on_the_lock_point():
    # A straight line of 2 GHz/V at 1.8 V: 180 MHz, 7.2 counts at 16 over MB, a tap step. N = 32
    # (800 MHz, 32 counts). (tap_lo, tap_hi, m) from where the lock point lies between two taps.
    assert trim.bracket_pair(line(800e6, 2e9), 32) == (4, 6, 5)       # on tap 5 (counts 24, 32)
    assert trim.bracket_pair(line(780e6, 2e9), 32) == (4, 6, 5)       # 5.11 steps (31, 38): p = 1/7
    assert trim.bracket_pair(line(764e6, 2e9), 32) == (5, 6, 5)       # 5.20 steps (30, 37): p = 2/7
    assert trim.bracket_pair(line(710e6, 2e9), 32) == (5, 6, 6)       # 5.50 steps (28, 35): p = 4/7
    assert trim.bracket_pair(line(656e6, 2e9), 32) == (5, 7, 6)       # 5.80 steps (26, 33): p = 6/7
    # at the window's ends the pair keeps to the window
    assert trim.bracket_pair(line(1682e6, 2e9), 32) == (0, 1, 0)      # 0.10 steps (31, 38): p = 1/7
    assert trim.bracket_pair(line(-64e6, 2e9), 32) == (9, 10, 10)     # 9.80 steps (26, 33): p = 6/7
    assert trim.bracket_pair(line(1700e6, 2e9), 32) == (0, 1, 0)      # tap 0 already counts 32
    assert trim.bracket_pair(line(-200e6, 2e9), 32) == (9, 10, 10)    # no tap reaches 32


def test_pair_slope_over_its_own_width():
    # the secant of the pair, whichever its width: 2 GHz/V on the straight line
    for f_mid in (800e6, 710e6, 656e6):
        got = trim.locate_and_trim(line(f_mid, 2e9), 32, 1.8)
        assert trim.pair_slope(got | {"f_taps": line(f_mid, 2e9)}, 1.8) == pytest.approx(2e9, rel=1e-12)
    bent = [1e6 * k * k for k in range(1, 12)]
    choice = {"tap_lo": 4, "tap_hi": 5, "f_taps": bent}
    assert trim.pair_slope(choice, 2.0) == pytest.approx((36e6 - 25e6) / 0.1, rel=1e-12)
    choice["tap_hi"] = 6
    assert trim.pair_slope(choice, 2.0) == pytest.approx((49e6 - 25e6) / 0.2, rel=1e-12)


def test_trim_pair_from_the_counts():
    # LOCATE's end as the logic holds it: the first tap nlo that counts N, the counts at nlo - 1 and nlo
    assert trim.trim_pair(6, 24, 32, 32) == (5, 7, 6)     # p = 1: the target on tap 6, centred on it
    assert trim.trim_pair(6, 31, 39, 32) == (4, 6, 5)     # p = 1/8: centred on tap 5
    assert trim.trim_pair(6, 30, 38, 32) == (5, 6, 5)     # p = 2/8, not under a quarter
    assert trim.trim_pair(6, 26, 34, 32) == (5, 6, 6)     # p = 6/8, not over three quarters
    assert trim.trim_pair(6, 25, 33, 32) == (5, 7, 6)     # p = 7/8: centred on tap 6
    assert trim.trim_pair(1, 31, 39, 32) == (0, 1, 0)     # p = 1/8, no tap below 0
    assert trim.trim_pair(10, 25, 33, 32) == (9, 10, 10)  # p = 7/8, no tap above 10
    assert trim.trim_pair(0, None, 40, 32) == (0, 1, 0)
    assert trim.trim_pair(11, 20, None, 32) == (9, 10, 10)
    for below, above in ((32, 40), (20, 31), (33, 31)):   # counts that do not bracket the target
        with pytest.raises(ValueError):
            trim.trim_pair(6, below, above, 32)


def test_trim_code():
    # counts at 16 over 0.1 Vdd; at N = 16 the code is G / dC16, at N it is G N / (16 dC16)
    assert trim.G == 420
    assert trim.trim_code(46, 82, 16, 2) == 12        # 420 / 36 = 11.67
    assert trim.trim_code(41, 79, 16, 2) == 11        # 420 / 38 = 11.05
    assert trim.trim_code(0, 17, 16, 2) == 25         # 24.7
    assert trim.trim_code(0, 13, 16, 2) == 32         # 32.3: bit 5 on
    assert trim.trim_code(0, 9, 16, 2) == 47          # 46.7
    assert trim.trim_code(0, 200, 16, 2) == 4         # 2.1: clamped
    assert trim.trim_code(92, 164, 32, 2) == 12       # 420 x 32 / (16 x 72) = 11.67: as 420 / 36 at 32
    assert trim.trim_code(0, 54, 24, 2) == 12         # 420 x 24 / (16 x 54) = 11.67: as 420 / 36 at 24
    assert trim.trim_code(0, 26, 32, 2) == 32         # 32.3
    # a pair one tap step wide counts half the difference: dC16 is twice it
    assert trim.trim_code(46, 64, 16, 1) == trim.trim_code(46, 82, 16, 2) == 12
    assert trim.trim_code(41, 60, 16, 1) == 11        # dC16 38
    assert trim.trim_code(0, 27, 24, 1) == 12         # dC16 54
    assert trim.trim_code(10, 10 + trim.DC_MIN, 32, 2) == 63   # the floor itself still trims
    assert trim.trim_code(10, 10 + trim.DC_MIN // 2, 32, 1) == 63
    with pytest.raises(ValueError, match="trim_fail"):
        trim.trim_code(50, 50 + trim.DC_MIN - 1, 32, 2)
    with pytest.raises(ValueError, match="trim_fail"):
        trim.trim_code(50, 50 + trim.DC_MIN // 2 - 1, 32, 1)
    with pytest.raises(ValueError):
        trim.trim_code(0, 40, 32, 3)                  # a pair is 1 or 2 tap steps wide
    # 8.5 rounds half up (not to even): 420 x 16 / (16 dC16) = 8.5 at dC16 = 49.41 has no whole
    # dC16; at N = 17, 420 x 17 / (16 x 105) = 4.25, at N = 32, 420 x 32 / (16 x 80) = 10.5
    assert trim.trim_code(0, 80, 32, 2) == 11
    assert trim.trim_code(0, 40, 32, 1) == 11


def test_trim_code_clamps_at_the_top_code():
    # A dC16 whose G N / (16 dC16) rounds above 63 takes 63, the six-bit DAC's top code.
    assert trim.CODE_MAX == 63
    assert trim.trim_code(0, 12, 32, 2) == 63         # 70.0: clamped
    assert trim.trim_code(0, 10, 32, 2) == 63         # 84.0: clamped
    assert trim.trim_code(20, 32, 32, 2) == trim.trim_code(0, 12, 32, 2)
    assert trim.trim_code(0, 14, 32, 2) == 60         # 60.0: below the clamp


def test_controls_carry_six_code_bits():
    lines = top.controls(2, 57).splitlines()
    code = {line.split()[1]: line.split()[3] for line in lines if line.startswith("Vcode")}
    assert code == {"code0": "{1*vdd}", "code1": "{0*vdd}", "code2": "{0*vdd}", "code3": "{1*vdd}",
                    "code4": "{1*vdd}", "code5": "{1*vdd}"}


def test_trim_constant_is_its_derivation():
    # G = 2 pi fc Mg (0.1 Vdd) / (fref Iu R) with the pump and filter as designed at tt, for the
    # nominal fc of 0.905 MHz (model/trim.py: both bandwidth readings over every N, band, corner
    # and crossing of the ranges).
    g = 2 * np.pi * 0.905e6 * trim.MG * 0.1 * 1.8 / (trim.FREF * 2.4954e-6 * 2500.4)
    assert trim.G == round(g)
    # At the nominal gain (2.5 GHz/V, N = 32) it gives that fc within the quantisation.
    dc = trim.MG * 2.5e9 * 0.18 / (32 * trim.FREF)
    code = trim.G / dc
    fc = code * 2.4954e-6 * 2500.4 * 2.5e9 / (2 * np.pi * 32)
    assert fc == pytest.approx(0.905e6, rel=2e-3)


def test_whole_choice_on_the_ideal_line():
    f = [top.ideal_ring(trim.tap_fraction(k), 1.8) for k in range(trim.TAPS)]
    got = trim.locate_and_trim(f, 32, 1.8)
    assert (got["tap_lo"], got["tap_hi"], got["tap"], got["c_lo"], got["c_hi"], got["code"]) == (4, 6, 5, 92, 164, 12)
    assert got["v_lock"] == pytest.approx(top.V0, abs=1e-12)


# ---- the start state ----

def test_div_start_state_names_real_nodes():
    # Every node of the divider's documented start state (read from cells/div.spice) is a net of
    # cells/div.spice or an inner node of cells/div23.spice, and each level is H or L.
    div = (ROOT / "cells" / "div.spice").read_text()
    div23 = (ROOT / "cells" / "div23.spice").read_text()
    nets = {w for line in div.splitlines() if line[:1].upper() == "X" for w in line.split()[1:]}
    inner = {w for line in div23.splitlines() if line[:1].upper() == "X" for w in line.split()[1:]}
    cells = {line.split()[0].lower() for line in div.splitlines() if line[:1].upper() == "X"}
    for node, value in divider.div_ic().items():
        assert value in ("H", "L"), node
        if "." in node:
            cell, name = node.split(".")
            assert cell in cells and name in inner, node
        else:
            assert node in nets, node
    assert set(divider.DIV_PORT_STATE) <= set(top.BLOCKS["div"].ports.split())
    assert top.BLOCKS["div"].cell_ic == divider.div_ic()


def test_div_start_state_is_the_div_bench_state(tmp_path):
    # The divider's bench starts every case from the table in cells/div.spice, read by the same
    # reader as the loop: its .ic line holds exactly that state, and a changed table changes it.
    import importlib.util
    spec = importlib.util.spec_from_file_location("div_bench", ROOT / "benches" / "div.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)

    def start(cell):
        deck = bench.divider_deck([], 1.8, [(0, 400e6, 16)], cell)
        line = next(line for line in deck.splitlines() if line.startswith(".ic "))
        return dict(word.split("=") for word in line.split()[1:])

    want = {f"v(xdut.{node})": "1.8" if level == "H" else "0" for node, level in divider.div_ic().items()}
    want |= {f"v({net})": "1.8" if level == "H" else "0" for net, level in divider.DIV_PORT_STATE.items()}
    assert start(divider.DIV_CELL) == want
    changed = tmp_path / "div.spice"
    changed.write_text(divider.DIV_CELL.read_text().replace("c1 H  c2 H", "c1 L  c2 H", 1))
    assert start(changed)["v(xdut.c1)"] == "0"


def test_div_start_state_without_table_is_an_error(tmp_path):
    # A divider netlist that documents no start state stops the script with a clear message.
    cell = tmp_path / "div.spice"
    cell.write_text("* a divider\n.subckt div clk fb vdd vss\n.ends\n")
    with pytest.raises(SystemExit, match="documents no start state"):
        divider.div_ic(cell)


def test_core_ic_uses_core_port_names():
    # Inside pll_core, a block's inner node is under xcore.; a net that is a port of pll_core
    # (fb, vctrl) is set by its own name.
    _, ic = top.instances(set(top.BLOCKS), core=True)
    assert ic["fb"] == f"{spice.corner_vdd():.6g}"
    assert ic["xcore.xvco.n1"] == "0"
    # x4.mn is H in the table that cells/div.spice documents (x4.md, H in an older copy, is L)
    assert ic["xcore.xdiv.x4.mn"] == f"{spice.corner_vdd():.6g}"
    assert ic["xcore.xdiv.x4.md"] == "0"
    assert all(k.startswith("xcore.") or k in top.CORE_PORTS for k in ic)


# ---- the loop bench: decks ----

CHOICE = {"band": 7, "code": 13}


def test_ten_cycle_deck(tmp_path):
    # The reference's source crosses mid-rail at t_src0 (its 100 ps ramp starts 50 ps before),
    # through the kit buffer on its own supply; vctrl starts below vc1 by the start kick.
    deck = loop_bench.ten_cycle_deck(tmp_path, "lock", "in lock", CHOICE, 0.9911676, 39.7e-9, 0.48e-6,
                                    loop_bench.TEN_VECTORS, tmp_path / "lock.txt", kick=350e-6)
    text = deck.read_text()
    assert "Vrefsrc ref_src 0 pulse(0 {vdd} 3.965e-08 1e-10 1e-10 1.99e-08 4e-08)" in text
    assert "Xrefbuf ref_src 0 0 vddref vddref ref sky130_fd_sc_hd__clkbuf_4" in text
    assert "v(vctrl)=0.9908176 v(vc1)=0.9911676" in text
    assert "tran 2.5e-11 4.8e-07 0 2.5e-11" in text
    assert "vdd#branch" in text and "v(xcore.clk)" in text


def test_kit_buffer_must_be_in_signoffs_netlist(tmp_path, monkeypatch):
    # Under signoff the bench lists the reference buffer in `cell`; a netlist without it fails.
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pfd ref fb\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(SystemExit):
        loop_bench.kit_cells(["sky130_fd_sc_hd__clkbuf_4"])
    netlist.write_text(".subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X\n.ends\n")
    loop_bench.kit_cells(["sky130_fd_sc_hd__clkbuf_4"])


# ---- the loop bench: measurements on synthetic runs ----

VDD = 1.8
T_REF = 1 / top.FREF
EDGE = 50e-12


def square(edges, high, t_end):
    """A 0/VDD wave of linear EDGE ramps whose rising edges cross mid-rail at `edges`, high for
    `high` s; sampled at every ramp's ends and on a 200 ps grid."""
    rise = np.asarray(edges)
    fall = rise + high
    corners = np.concatenate([rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2])
    t = np.unique(np.concatenate([np.arange(0.0, t_end, 200e-12), corners[(corners > 0) & (corners < t_end)]]))
    v = np.zeros_like(t)
    for r, f in zip(rise, fall):
        v += np.clip((t - r) / EDGE + 0.5, 0, 1) - np.clip((t - f) / EDGE + 0.5, 0, 1)
    return t, VDD * v


def on(t, wave):
    return np.interp(t, *wave)


def ten_cycle_waves(fb_shift=None, offset=-15e-12):
    """A run in lock: ref from 39.7 ns, fb `offset` after it, clk at 32 fref, clk_out = clk."""
    ref = 39.7e-9 + T_REF * np.arange(13)
    fb = ref[:12] + offset
    if fb_shift:
        fb[fb_shift[0]] += fb_shift[1]
    clk_edges = fb[0] - 0.4e-9 + np.arange(-31, 12 * 32) / (32 * top.FREF)
    t = np.unique(np.concatenate([square(ref, T_REF / 2, 0.48e-6)[0], square(fb, 2.5e-9, 0.48e-6)[0],
                                  square(clk_edges, 0.625e-9, 0.48e-6)[0]]))
    clk = on(t, square(clk_edges, 0.625e-9, 0.48e-6))
    return {"t": t, "ref": on(t, square(ref, T_REF / 2, 0.48e-6)), "fb": on(t, square(fb, 2.5e-9, 0.48e-6)),
            "out": clk, "clk": clk, "vctrl": np.full_like(t, 0.99), "i": np.full_like(t, -2.8e-3)}


def test_ten_cycle_figures_known():
    e, got = loop_bench.ten_cycle_measure(ten_cycle_waves(), VDD, -12e-12)
    assert e == pytest.approx(np.full(11, -15e-12), abs=0.01e-12)
    assert got["start_error_ps"] == pytest.approx(-3.0, abs=0.01)
    assert got["offset_ps"] == pytest.approx(-15.0, abs=0.01)
    assert got["count_errors"] == 0
    assert abs(got["freq_error_ppm"]) < 1
    assert got["duty_min_pct"] == pytest.approx(50.0, abs=0.1)
    assert got["power_mw"] == pytest.approx(5.04, rel=1e-6)


def test_ten_cycle_wrong_count_is_counted():
    # fb's fifth edge one clk period early: the periods before and after it hold 31 and 33.
    _, got = loop_bench.ten_cycle_measure(ten_cycle_waves(fb_shift=(5, -1.25e-9)), VDD, -15e-12)
    assert got["count_errors"] == 2


def settle_waves(final=-15e-12, start=1e-9, tau=0.4e-6, ppm=3.0, beta=1e-3, wobble=0.0):
    """A settling run: fb's offset decays from start + final to final (and alternates by wobble);
    the module's excess phase phx ramps by ppm and carries a tone of beta rad (at the carrier) at fref."""
    ref = 10.1e-9 + T_REF * np.arange(150)
    fb = ref + final + start * np.exp(-(ref - ref[0]) / tau) + wobble * (-1.0) ** np.arange(150)
    t_ref, v_ref = square(ref, T_REF / 2, 6e-6)
    t_fb, v_fb = square(fb, 20e-9, 6e-6)
    t = np.unique(np.concatenate([t_ref, t_fb]))
    phx = ppm * 1e-6 * top.FREF * t + beta / (2 * np.pi * top.N) * np.sin(2 * np.pi * top.FREF * t + 0.3)
    return {"t": t, "ref": on(t, (t_ref, v_ref)), "fb": on(t, (t_fb, v_fb)), "phx": phx,
            "vctrl": np.full_like(t, 0.99)}


def test_settle_figures_known():
    got = loop_bench.settle_measure(settle_waves(), VDD)
    # what is left of the decay over the last 2 us: 1 ns exp(-4 us / 0.4 us) = 0.05 ps at most
    assert got["settle_offset_ps"] == pytest.approx(-15.0, abs=0.05)
    assert got["settle_phase_error_ps"] == pytest.approx(15.0, abs=0.05)
    assert got["settle_freq_error_ppm"] == pytest.approx(3.0, abs=0.01)
    assert got["settle_spur_dbc"] == pytest.approx(20 * np.log10(0.5e-3), abs=0.1)
    # 1 ns exp(-t / 0.4 us) falls below 400 ps at 0.3665 us: the next reference edge, 0.4 us
    assert got["settle_us"] == pytest.approx(0.4, abs=1e-6)


def test_settle_not_settled_fails():
    # fb still swings by 1 ns from cycle to cycle at the end of the run
    with pytest.raises(SystemExit):
        loop_bench.settle_measure(settle_waves(wobble=0.5e-9), VDD)


def test_settling_halves_past_a_step_whose_edges_do_not_pair(monkeypatch):
    # 500 ps: no pairing (None); 250 and 125 ps agree within 2 ps: the 125 ps run stands
    offsets = {500: None, 250: -21.9, 125: -21.0, 62.5: -20.9}
    def once(folder, choice, band_fit, tap, tmax, index):
        x = offsets[round(tmax * 1e12, 1)]
        return None if x is None else {"settle_offset_ps": x}
    monkeypatch.setattr(loop_bench, "settle_once", once)
    got = loop_bench.settling(None, None, None, None)
    assert got["settle_offset_ps"] == -21.0 and got["settle_tmax_ps"] == pytest.approx(125)


def test_settling_fails_when_no_step_pairs(monkeypatch):
    monkeypatch.setattr(loop_bench, "settle_once", lambda *args: None)
    with pytest.raises(SystemExit):
        loop_bench.settling(None, None, None, None)


def test_row_figure_from_the_settling_run_when_halves_differ():
    assert loop_bench.stood_for("phase_error", 20.0, [19.5, 20.5], 15.0) == (20.0, 0)
    assert loop_bench.stood_for("phase_error", 20.0, [14.0, 26.0], 15.0) == (15.0, 1)
    assert loop_bench.stood_for("spur", -60.0, [-55.0, -66.0], -70.0) == (-70.0, 1)


def test_start_step_known():
    t = np.linspace(0, 16e-9, 40001)
    clk = np.arange(0.5e-9, 16e-9, 1.25e-9)
    v = 0.99 + 350e-6 * (1 / 17 + 16 / 17 * np.exp(-t / 40e-9)) + 200e-6 * np.sin(2 * np.pi * 800e6 * (t - 0.5e-9))
    kick, tau = loop_bench.start_step(t, v, clk, 0.99)
    assert kick == pytest.approx(350e-6, abs=2e-6)
    assert tau == pytest.approx(40e-9, rel=0.05)
    with pytest.raises(ValueError):
        loop_bench.start_step(t, v, clk[:8], 0.99)


def fitted_band():
    import fit
    f = np.array([2.4, 16.4, 75.9, 241.2, 513.5, 796.3, 1019.2, 1167.7, 1260.9, 1322.8, 1366.6]) * 1e6
    return fit.fit_band(f, 1.8)


def test_settle_deck(tmp_path):
    # CLOSE's state: vctrl and vc1 on tap 5 (0.55 Vdd), the reference's source edge at 20 ns and
    # the module's first fb edge at 30 ns, high before (fref (0 - tfirst) = -3/4).
    deck = loop_bench.settle_deck(tmp_path, "settle0", CHOICE, fitted_band(), 5, 500e-12, tmp_path / "s.txt")
    text = deck.read_text()
    assert ".ic v(vctrl)=0.990000 v(vc1)=0.990000" in text
    assert "Vrefsrc ref_src 0 pulse(0 {vdd} 1.995e-08 1e-10 1e-10 1.99e-08 4e-08)" in text
    assert float(text.split("tfirst=")[1].split()[0]) == pytest.approx(30e-9, abs=1e-18)
    assert ".option reltol=1e-4" in text and "tran 5e-10 6e-06 0 5e-10" in text
    for name in loop_bench.SETTLE_BLOCKS:
        assert top.BLOCKS[name].instance in text
    assert "xvco" not in text and "xdiv" not in text


def test_model_deck_carries_the_block_figures(tmp_path, monkeypatch):
    # The model's step case: reset pulse, UP and DN at the code, R, C1, C2 from the block runs,
    # the divider's delay in the module's first edge, and the reference 1 ns early.
    written = {}

    def fake(deck, folder, data, kind, cost):
        written["text"] = deck.read_text()
        raise SystemExit(0)

    monkeypatch.setattr(loop_bench, "simulate", fake)
    blocks = {"icp_up": 33e-6, "icp_dn": 32e-6, "t_reset": 340e-12, "t_div": 0.4e-9,
              "r": 2500.0, "c1": 242e-12, "c2": 15.1e-12}
    with pytest.raises(SystemExit):
        loop_bench.model_run(tmp_path, "m", "step", CHOICE, fitted_band(), blocks, -15e-12, loop_bench.STEP)
    text = written["text"]
    assert "ideal_pfd td_rst=3.4e-10" in text
    assert "ideal_cp iu=2.5e-06 kup=1.015384615 kdn=0.984615385" in text
    assert "ideal_lpf r=2500 c1=2.42e-10 c2=1.51e-11" in text
    # first fb edge at 30.4 ns; the reference 15 ps after it less the 1 ns step
    assert "ideal_ref t0=2.9415e-08" in text
