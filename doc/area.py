"""The datasheet's area table: the drawn ring and the logic as drawn, every other block estimated.

    python3 doc/area.py RING_GDS LOGIC_CORE_UM2

RING_GDS is `make layout`'s build/layout/vco_ring.gds (its bounding box is the ring's area);
LOGIC_CORE_UM2 the flow bench's core_area_um2. Every other block is an estimate from its
schematic (cells/), summed device by device:
  - MOSFETs: m * nf * W/nf * (L + 2 * 0.6 um), the gate and a contacted diffusion each side;
  - cap_mim_m3_1: m * (w + 1.2) * (l + 1.2), the plate and half the spacing to its neighbours;
  - res_high_po_* and res_xhigh_po_*: (width + 1.5) * (l + 4.4), the body, its implant margins
    and contact heads;
  - standard cells: their size in the kit's LEF;
and the transistor part scaled by the drawn ring's own ratio of drawn area to that same sum over
its devices (wiring, wells, taps and spacing), the passive part by 1.1. Prints a Markdown table.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
BLOCKS = ["div", "pfd", "cp", "lpf", "vpreset", "bias", "outbuf", "clkmux"]
RES_WIDTH = {"1p41": 1.41, "0p35": 0.35, "0p69": 0.69, "2p85": 2.85, "5p73": 5.73}


def lef_sizes():
    sizes, name = {}, None
    for line in LEF.read_text().splitlines():
        m = re.match(r"\s*MACRO (\S+)", line)
        if m:
            name = m.group(1)
        m = re.match(r"\s*SIZE ([0-9.]+) BY ([0-9.]+)", line)
        if m and name:
            sizes[name] = float(m.group(1)) * float(m.group(2))
    return sizes


def subckts():
    """Every .subckt in cells/: name -> (parameters, instance lines)."""
    out = {}
    for path in CELLS.glob("*.spice"):
        lines, cur, params = [], None, {}
        text = path.read_text().replace("\n+", " ")
        for line in text.splitlines():
            s = line.strip()
            low = s.lower()
            if low.startswith(".subckt"):
                cur, lines = s.split()[1], []
                params = {k.lower(): value(v, {}) for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", s)}
            elif low.startswith(".param") and cur:
                for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", s[6:]):
                    params[k.lower()] = value(v, params)
            elif low.startswith(".ends") and cur:
                out[cur] = (params, lines)
                cur = None
            elif cur and low.startswith("x"):
                lines.append(s)
    return out


def value(text, params):
    text = text.strip("{}'")
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3, "m": 1e-3}
    m = re.fullmatch(r"([0-9.eE+-]+)([unpfkm]?)", text)
    if m:
        return float(m.group(1)) * (scale[m.group(2)] if m.group(2) else 1)
    return float(eval(text, {"__builtins__": {}, "int": int}, dict(params)))


def area(name, cells, sizes, seen=(), given=None):
    """(transistor um2, passive um2, standard-cell um2) of one subckt, children included;
    `given` holds the instance's parameters."""
    params, lines = cells[name]
    params = {**params, **(given or {})}
    mos = passive = std = 0.0
    for line in lines:
        words = re.sub(r"'[^']*'|\{[^}]*\}", "x", line).split()
        kv = {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)", line)}
        names = [w for w in words[1:] if "=" not in w and not w.startswith(("'", "{"))]
        model = names[-1] if names else None   # the last name before the parameters
        if model is None or not (model.startswith("sky130") or model in cells):
            sys.exit(f"doc/area.py: no model in {line!r}")
        p = dict(params)
        get = lambda key, default=None: value(kv[key], p) if key in kv else default  # noqa: E731
        m = get("m", 1.0)
        if "__nfet" in model or "__pfet" in model:
            w, l_ = get("w"), get("l")
            mos += m * w * (l_ + 1.2)
        elif "cap_mim" in model:
            passive += m * (get("w") + 1.2) * (get("l") + 1.2)
        elif "res_high_po" in model or "res_xhigh_po" in model:
            suffix = model.rsplit("_", 1)[1]
            width = RES_WIDTH[suffix] if suffix in RES_WIDTH else get("w")
            passive += m * (width + 1.5) * (get("l") + 4.4)
        elif model in sizes:
            std += m * sizes[model]
        elif model in cells and model not in seen:
            given = {k: get(k) for k in kv if k not in ("m", "mult")}
            a, b, c = area(model, cells, sizes, seen + (name,), given)
            mos, passive, std = mos + m * a, passive + m * b, std + m * c
        else:
            sys.exit(f"doc/area.py: unknown device {model} in {name}")
    return mos, passive, std


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    import klayout.db as db
    layout = db.Layout()
    layout.read(sys.argv[1])
    box = layout.top_cell().dbbox()
    ring_drawn = box.width() * box.height()
    logic = float(sys.argv[2])
    cells, sizes = subckts(), lef_sizes()
    ring_mos, ring_passive, ring_std = area("vco_ring", cells, sizes)
    k = ring_drawn / (ring_mos + ring_std)
    print(f"The drawn ring: {ring_drawn:.0f} um2 against {ring_mos + ring_std:.0f} um2 of devices "
          f"by this script's rule (device areas with a contacted diffusion each side), a ratio of {k:.2f}: its stacks share diffusion.\n")
    print("| block | area, um2 | how |")
    print("|---|---|---|")
    print(f"| vco_ring | {ring_drawn:.0f} | drawn (layout/, its bounding box) |")
    total = ring_drawn
    for name in BLOCKS:
        mos, passive, std = area(name, cells, sizes)
        est = k * (mos + std) + 1.1 * passive
        total += est
        parts = [f"devices {mos + std:.0f} x {k:.2f}"] + ([f"passives {passive:.0f} x 1.1"] if passive else [])
        print(f"| {name} | {est:.0f} | estimated: {', '.join(parts)} |")
    total += logic
    print(f"| pll_ctrl | {logic:.0f} | drawn by the flow (its core area) |")
    print(f"| total | {total:.0f} | the sum, no floorplan margin |")


if __name__ == "__main__":
    main()
