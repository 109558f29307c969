"""Tests of the ring's sizing script (the specification, Acceptance: a chain of known delay, a swapped
edge and a missing netlist). They need python3 with numpy and pytest, and ngspice; not the kit."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
import size_ring  # noqa: E402

VDD = 1.8
TD = 37e-12          # s, the delay of one ideal stage
TOLERANCE = 0.005    # relative: the measured td is within 0.5% of TD


def ideal_chain_deck(td, stages=size_ring.CHAIN_CELLS):
    """A chain of ideal inverting stages of delay td each: an inverting B-source into a matched
    lossless line of delay td. Same node names and wrdata file as the sizing script's chain."""
    lines = ["* ideal chain of known delay", f"Vin c0 0 pulse(0 {VDD} 50p 40p 40p 1n 4n)"]
    for k in range(1, stages + 1):
        lines += [f"B{k} x{k} 0 V = {VDD} - v(c{k - 1})", f"T{k} x{k} 0 c{k} 0 Z0=50 TD={td}", f"R{k} c{k} 0 50"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"tran 1p 2.5n 0 1p", f"wrdata chain.dat v(c{size_ring.CHAIN_FROM}) v(c{size_ring.CHAIN_TO})",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_known_delay_chain_in_ngspice(tmp_path):
    """(a) The delay measurement on a chain whose delay is known exactly gives that delay."""
    size_ring.run_ngspice(ideal_chain_deck(TD), tmp_path / "chain.sp")
    td = size_ring.cell_delay(size_ring.read_waves(tmp_path / "chain.dat"), VDD)
    assert td == pytest.approx(TD, rel=TOLERANCE)


def test_known_delay_synthetic_edges():
    """(a) Synthetic ramps: ten stages of 50 ps between the nodes give td = 50 ps, rise and fall alike."""
    t = np.linspace(0, 4e-9, 40001)

    def ramp(start, rise):
        return np.clip((t - start) / rise, 0, 1)

    v_in = VDD * (ramp(0.5e-9, 60e-12) - ramp(2.0e-9, 60e-12))
    v_out = VDD * (ramp(1.0e-9, 60e-12) - ramp(2.5e-9, 60e-12))
    waves = {"time": t, f"v(c{size_ring.CHAIN_FROM})": v_in, f"v(c{size_ring.CHAIN_TO})": v_out}
    assert size_ring.cell_delay(waves, VDD) == pytest.approx(50e-12, rel=1e-6)


def test_swapped_edge_raises():
    """(b) An output edge of the wrong polarity for ten inversions is an error, not a number."""
    edges_in = [(1.0e-9, +1), (3.0e-9, -1)]
    edges_out = [(1.5e-9, -1), (3.5e-9, +1)]
    with pytest.raises(size_ring.SwappedEdge, match="inversions"):
        size_ring.chain_delay(edges_in, edges_out, inversions=10)


def test_swapped_edge_in_waves_raises():
    """(b) Waves whose output node is the inverse of what ten inversions give (nodes mixed up)."""
    t = np.linspace(0, 4e-9, 4001)
    v_in = VDD * ((t > 0.5e-9) & (t < 2.0e-9))
    v_out = VDD * ~((t > 1.0e-9) & (t < 2.5e-9))
    waves = {"time": t, f"v(c{size_ring.CHAIN_FROM})": v_in, f"v(c{size_ring.CHAIN_TO})": v_out}
    with pytest.raises(size_ring.EdgeError):
        size_ring.cell_delay(waves, VDD)


def test_wrongly_paired_edges_raise():
    """(b) An extra output edge (a glitch) or a missing one does not give a delay."""
    with pytest.raises(size_ring.EdgeError):
        size_ring.chain_delay([(1e-9, +1)], [(1.2e-9, +1), (1.3e-9, -1)], inversions=10)
    with pytest.raises(size_ring.MissingEdge):
        size_ring.chain_delay([(1e-9, +1), (2e-9, -1)], [(1.2e-9, +1)], inversions=10)


def test_missing_netlist_exits_and_writes_nothing(tmp_path):
    """(c) A missing cell netlist: the script exits with an error naming the file, and writes nothing."""
    missing = tmp_path / "cells" / "vco_cell.spice"
    out, report = tmp_path / "build" / "sizing", tmp_path / "report.txt"
    done = subprocess.run([sys.executable, str(ROOT / "sizing" / "size_ring.py"), "--cell", str(missing),
                           "--out", str(out), "--report", str(report)], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert str(missing) in done.stderr
    assert "missing netlist" in done.stderr
    assert sorted(p.name for p in tmp_path.iterdir()) == []


def test_dichotomy_finds_longest_l_meeting_target():
    """The dichotomy on a known falling f(L) stops within its resolution, on the side that meets the target."""
    calls = []

    def f_of_l(l):
        calls.append(l)
        return 1e9 * 0.15 / l

    l, f, _ = size_ring.dichotomy(f_of_l, 880e6, 0.15, 0.6, iterations=12)
    assert f >= 880e6
    assert l == pytest.approx(0.15 / 0.88, abs=(0.6 - 0.15) / 2 ** 12)
    assert len(calls) == 14
    with pytest.raises(size_ring.SizingError, match="impossible"):
        size_ring.dichotomy(f_of_l, 2e9, 0.15, 0.6, iterations=4)


def test_cell_sizes_are_substituted():
    """The chain is built from the committed cell netlist, with the unit's sizes put in."""
    text = size_ring.read_netlist(size_ring.CELL)
    sized = size_ring.size_cell(text, 0.42, 2.5, 0.2)
    unit = size_ring.cell_unit(sized)
    assert (unit["wn"], unit["wp"], unit["l"]) == (0.42, 2.5, 0.2)
    switches = [line for line in size_ring.logical_lines(sized) if (d := size_ring.device(line)) and d[1][1].startswith("b")]
    assert switches and all("L=0.15" in line for line in switches)


def test_mirror_follows_the_unit():
    """The ring's mirror in the chain: its NMOS segments take the unit's sizes, its PMOS diode the unit's Wp at
    the unit's L plus the drawn offset; a ring without the diode stops the sizing."""
    text = size_ring.read_netlist(size_ring.RING)
    offset = size_ring.mirror_offset(text)
    assert 0 <= offset < 0.1
    lines = size_ring.mirror(size_ring.size_ring(text, 0.42, 2.5, 0.2))
    found = [size_ring.device(line) for line in lines]
    segments = [d for d in found if d[2] == "n"]
    diode = [d for d in found if d[2] == "p"]
    assert len(segments) >= 2 and len(diode) == 1
    assert all(size_ring.parameter(d[3], "W") == 0.42 and size_ring.parameter(d[3], "L") == 0.2 for d in segments)
    assert size_ring.parameter(diode[0][3], "W") == 2.5
    assert size_ring.parameter(diode[0][3], "L") == pytest.approx(0.2 + offset, abs=1e-6)
    assert diode[0][1][:3] == ["vp", "vp", "vdd"]
    no_diode = "\n".join(line for line in text.split("\n") if not line.startswith("XMP1"))
    with pytest.raises(size_ring.SizingError, match="mirror"):
        size_ring.mirror(no_diode)


def test_wire_load_sums_every_capacitor_on_the_stage_node():
    text = "\n".join([".subckt vco_ring vctrl b0 b1 b2 out vdd vss", "C1 n1 vss 10f", "C2 n2 n1 2.5f",
                      "C3 n2 vss 40f", "X1 n1 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.41 l=0.155", "C4 vss n1 1e-15",
                      ".ends"])
    assert size_ring.wire_load(text) == pytest.approx(13.5e-15)
    with pytest.raises(size_ring.SizingError):
        size_ring.wire_load("C1 n2 vss 10f")
