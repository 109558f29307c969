"""The divider's start state, read from the table in cells/div.spice."""

import pathlib

DIV_CELL = pathlib.Path(__file__).resolve().parent.parent / "cells" / "div.spice"

# fb is a port of div, so it is set on the net that it drives
DIV_PORT_STATE = {"fb": "H"}


def div_ic(cell=DIV_CELL):
    """The state just after an fb rising edge, with clk low: inner node -> 'H' (vdd) or 'L' (0).

    The table's '.' entries (the transparent p-latches of cells 3 and 4) are left out, for the
    operating point to set.
    """
    lines = [line.lstrip("*").strip() for line in cell.read_text().splitlines() if line.startswith("*")]
    try:
        first = next(i for i, line in enumerate(lines) if line.startswith("top of div:"))
    except StopIteration:
        raise SystemExit(f"divider: {cell} documents no start state ('top of div:')")
    words = (lines[first].removeprefix("top of div:") + " " + lines[first + 1].split(";")[0]).split()
    state = dict(zip(words[0::2], words[1::2], strict=True))
    header = lines[first + 2].split()
    if header[0] != "cell":
        raise SystemExit(f"divider: {cell}: no 'cell' line under 'top of div:'")
    nodes = header[1:header.index("(cells")] if "(cells" in header else header[1:]
    for line in lines[first + 3:first + 8]:
        words = line.split()
        for node, level in zip(nodes, words[1:1 + len(nodes)], strict=True):
            if level != ".":
                state[f"{words[0]}.{node}"] = level
    if len(state) < 13 + 5 * 6 or set(state.values()) - {"H", "L"}:
        raise SystemExit(f"divider: {cell}: the start-state table does not read as H and L")
    return state
