"""layout/canonical.py: one order for Magic's extraction, whatever order Magic wrote."""
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "canonical.py"
BODY = ["X0 n1 vctrl a_1# vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.155 M=42",
        "X1 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.41 l=0.155 M=42",
        "X2 a_1# vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.155 M=42",
        "C0 n1 vss 1.5f", "C1 vdd n2 0.2f", "C2 n1 n2 0.03f **FLOATING"]


def write(path, body):
    path.write_text("* SPICE3 file created from vco_ring.ext\n\n.subckt vco_ring vctrl out vdd vss\n"
                    + "\n".join(body) + "\n.ends\n")


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_any_order_gives_one_file(tmp_path):
    outputs = set()
    for seed in range(5):
        body = BODY[:]
        random.Random(seed).shuffle(body)
        path = tmp_path / f"n{seed}.spice"
        write(path, body)
        assert run(path).returncode == 0
        outputs.add(path.read_text())
    assert len(outputs) == 1
    text = outputs.pop()
    # the same elements: three devices, three capacitors, values kept
    assert text.count("\nX") == 3 and text.count("\nC") == 3
    assert "n1 n2 0.03f **FLOATING" in text and text.rstrip().endswith(".ends")


@pytest.mark.parametrize("body", [["R0 n1 n2 10"], []])
def test_unordered_element_or_empty_fails(tmp_path, body):
    path = tmp_path / "bad.spice"
    write(path, body)
    assert run(path).returncode != 0
