"""model/run.py: its block table, its failures, and the behavioural loop's figures.

The loop case runs ngspice once (about 35 s); the others take a second.
"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import divider  # noqa: E402
import run  # noqa: E402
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
    assert len(core) == len(run.BLOCKS)
    for name, block in run.BLOCKS.items():
        inst, *nets = block.instance.split()
        assert inst in core, f"{name}: {inst} is not in pll_core"
        assert nets == core[inst][0], f"{name}: nets differ from pll_core"
        assert block.cell == core[inst][1], f"{name}: pll_core instantiates {core[inst][1]}"


def test_ideal_ports_are_the_architectures():
    ideal = subckts(ROOT / "model" / "ideal.spice")
    for name, block in run.BLOCKS.items():
        assert ideal[block.ideal] == block.ports.split(), f"{block.ideal} ports"
        assert len(block.instance.split()) - 1 == len(block.ports.split()), f"{name} instance"


@pytest.mark.parametrize("name", sorted(run.BLOCKS))
def test_cell_ports_are_the_architectures(name):
    # Where the transistor cell exists, its ports are the table's; a cell not yet built is a
    # listed miss until its helper delivers it.
    block = run.BLOCKS[name]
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


def test_ring_probe_failures_only_are_expected():
    # The ring deck's probes may fail while a point is found; any other error line still fails.
    assert run.RING_PROBES.match("Error: measure  tb  when(WHEN) : out of interval")
    assert run.RING_PROBES.match("Error: measure  t3  when(WHEN) : out of interval")
    assert not run.RING_PROBES.match("Error: measure  iavg  avg(AVG) : out of interval")
    assert not run.RING_PROBES.match("Error: no such vector out")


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
        run.read(data)
    assert stop.value.code != 0


def test_too_few_edges_fails():
    # A stopped oscillator: the reference runs, clk_out stays low.
    t = np.arange(0, 5.1e-6, 50e-12)
    q = (t * run.FREF) % 1.0
    w = {"t": t, "ref": np.where(q < 0.5, 1.8, 0.0), "fb": np.zeros_like(t), "out": np.zeros_like(t),
         "vctrl": np.full_like(t, 0.99), "i": np.zeros_like(t)}
    with pytest.raises(SystemExit) as stop:
        run.figures(w, 0.0, 1.8)
    assert stop.value.code != 0


# ---- the behavioural loop ----

def test_behavioural_loop_locks():
    # The ideal ring's line gives the pump code by the trim formula (taps 4 and 6 count 46 and
    # 82: dC 36, code 14) and the lock at V0. Started 5 mV above it on C2 and the reference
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
    assert (values["loop_code"], values["loop_dc"]) == (14, 36)
    assert values["loop_vlock_v"] == pytest.approx(run.V0, abs=1e-6)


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
    # Band 7 counting low at the preset (700 MHz: 14 of 16) is counted again at the top tap.
    assert not trim.out_of_range(7, 700e6, 900e6, 32)     # reaches the target there
    assert not trim.out_of_range(7, 700e6, 760e6, 32)     # 15.2: 15, a miss of 1
    assert trim.out_of_range(7, 700e6, 740e6, 32)         # 14.8: 14, a miss of 2
    # Band 0 counting high (900 MHz: 18) is counted again at the bottom tap.
    assert not trim.out_of_range(0, 900e6, 840e6, 32)     # 16.8: 16
    assert not trim.out_of_range(0, 900e6, 880e6, 32)     # 17.6: 17, a miss of 1
    assert trim.out_of_range(0, 900e6, 900e6, 32)         # 18, a miss of 2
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


def test_bracket_pair_around_the_nearest_tap():
    assert trim.bracket_pair(line(800e6, 2e9), 800e6) == (4, 6)      # lock on tap 5
    assert trim.bracket_pair(line(800e6, 2e9), 835e6) == (4, 6)      # 0.5597 Vdd: tap 5 nearest
    assert trim.bracket_pair(line(800e6, 2e9), 850e6) == (4, 6)      # 0.5639 Vdd: tap 5 nearest
    assert trim.bracket_pair(line(800e6, 2e9), 900e6) == (5, 7)      # 0.5778 Vdd: tap 6 nearest
    low = line(1300e6, 2e9)                                          # lock near 0.41 Vdd
    assert trim.bracket_pair(low, 800e6) == (1, 3)
    assert trim.bracket_pair(line(1700e6, 2e9), 800e6) == (0, 2)     # 0.30 Vdd: tap 0, clamped to 1
    f = line(300e6, 2e9)                                             # 0.689 Vdd: tap 8 nearest
    assert trim.bracket_pair(f, 800e6) == (7, 9)
    f = line(100e6, 2.2e9)                                           # 0.727 Vdd: tap 9 nearest
    assert trim.bracket_pair(f, 800e6) == (8, 10)
    f = line(-189.9e6, 2.2e9)                                        # 0.79997 Vdd: tap 10, clamped to 9
    assert trim.bracket_pair(f, 800e6) == (8, 10)


def test_trim_code():
    assert trim.trim_code(46, 82) == 14       # 510 / 36 = 14.17
    assert trim.trim_code(41, 81) == 13       # 510 / 40 = 12.75
    assert trim.trim_code(0, 60) == 9         # 8.5 rounds half up (not to even)
    assert trim.trim_code(0, 17) == 30        # 30.0
    assert trim.trim_code(0, 16) == 31        # 31.9: clamped
    assert trim.trim_code(0, 200) == 4        # 2.55: clamped
    assert trim.trim_code(10, 10 + trim.DC_FLOOR) == 31   # the floor itself still trims
    with pytest.raises(ValueError, match="trim_fail"):
        trim.trim_code(50, 50 + trim.DC_FLOOR - 1)


def test_trim_constant_is_its_derivation():
    # G = 2 pi fc Mg (0.1 Vdd) / (fref Iu R) with the pump and filter as designed at tt.
    g = 2 * np.pi * 1.1e6 * trim.MG * 0.1 * 1.8 / (trim.FREF * 2.4954e-6 * 2500.4)
    assert trim.G == round(g)
    # At the nominal gain (2.5 GHz/V, N = 32) it gives fc = 1.1 MHz within the quantisation.
    dc = trim.MG * 2.5e9 * 0.18 / (32 * trim.FREF)
    code = trim.G / dc
    fc = code * 2.4954e-6 * 2500.4 * 2.5e9 / (2 * np.pi * 32)
    assert fc == pytest.approx(1.1e6, rel=2e-3)


def test_whole_choice_on_the_ideal_line():
    f = [run.ideal_ring(trim.tap_fraction(k), 1.8) for k in range(trim.TAPS)]
    got = trim.locate_and_trim(f, 32, 1.8)
    assert (got["tap_lo"], got["tap_hi"], got["c_lo"], got["c_hi"], got["code"]) == (4, 6, 46, 82, 14)
    assert got["v_lock"] == pytest.approx(run.V0, abs=1e-12)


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
    assert set(divider.DIV_PORT_STATE) <= set(run.BLOCKS["div"].ports.split())
    assert run.BLOCKS["div"].cell_ic == divider.div_ic()


def test_div_start_state_is_the_div_bench_state(tmp_path):
    # The divider's bench starts every case from the table in cells/div.spice, read by the same
    # reader as the loop: its .ic line holds exactly that state, and a changed table changes it.
    import importlib.util
    spec = importlib.util.spec_from_file_location("div_bench", ROOT / "benches" / "div.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)

    def start(cell):
        deck = bench.divider_deck([], 1.8, [(400e6, 16)], cell)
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
        run.div_ic(cell)


def test_core_ic_uses_core_port_names():
    # Inside pll_core, a block's inner node is under xcore.; a net that is a port of pll_core
    # (fb, vctrl) is set by its own name.
    _, ic = run.instances(set(run.BLOCKS), core=True)
    assert ic["fb"] == f"{run.corner_vdd():.6g}"
    assert ic["xcore.xvco.n1"] == "0"
    # x4.mn is H in the table that cells/div.spice documents (x4.md, H in an older copy, is L)
    assert ic["xcore.xdiv.x4.mn"] == f"{run.corner_vdd():.6g}"
    assert ic["xcore.xdiv.x4.md"] == "0"
    assert all(k.startswith("xcore.") or k in run.CORE_PORTS for k in ic)
