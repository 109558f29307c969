"""The analog top's names and start state that the decks share: pll_core's nets and ports, each
block's ideal and transistor instance with its .ic, the control bits, the loop's numbers (N, the
step limit), and the logic's choice (band, code, lock voltage) where a run starts."""

import pathlib
import sys
from dataclasses import dataclass, field

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import ring  # noqa: E402
import spice  # noqa: E402
import trim  # noqa: E402
from divider import DIV_PORT_STATE, div_ic  # noqa: E402

fail = spice.fail
note = spice.note

# ---- the loop's numbers (the architecture, Budgets) ----
FREF = trim.FREF     # reference, Hz
N = 32               # divide ratio: 800 MHz
IU = 2.5e-6          # ideal pump's unit current, A (the transistor pump's is 2.495 uA at tt)
F0, V0, KVCO = 800e6, 0.99, 2.5e9   # ideal ring: f = F0 + KVCO (vctrl - V0), 0 below its start
R, C1, C2 = 2.5e3, 240e-12, 15e-12  # ideal filter
TD_RST = 300e-12     # ideal PFD's reset delay

# ---- the run ----
T_HOLD = 2e-9        # pfd_rst and rst_n held this long, then released in T_EDGE
T_EDGE = 100e-12
TMAX = 1.0 / (50 * N * FREF)  # trap, 50 steps a VCO cycle


@dataclass
class Block:
    """One leaf of the loop: its instance in pll_core's wiring, ideal and transistor forms."""
    ports: str                    # the architecture's ports, in order (Blocks and ports)
    instance: str                 # "xname net net ...", one net a port
    ideal: str                    # subcircuit in model/ideal.spice
    cell: str                     # subcircuit in cells/<cell>.spice (as signoff lists it)
    ideal_params: str = ""        # instance parameters of the ideal form
    ideal_ic: dict = field(default_factory=dict)  # .ic of the ideal form's state, inner node -> value
    cell_ic: dict = field(default_factory=dict)   # .ic of the transistor form's state ('H', 'L': vdd, 0)
    children: tuple = ()          # cells the transistor form instantiates (outside signoff)
    cell_port_ic: dict = field(default_factory=dict)  # .ic of the transistor form on its ports' nets


# The divider's start state is the table in cells/div.spice, read by model/divider.py for the
# loop and for the divider's own bench alike.
DIV_STATE = "cells/div.spice documents (just after an fb rising edge, clk low)"


RING_KICK = ring.KICK

# Each block's ideal and transistor instantiation, in one place. The nets are pll_core's
# (cells/pll_core.spice); tests/test_run.py checks that they agree.
BLOCKS = {
    "bias": Block("en nbias vdd vss", "xbias bias_en nbias vdd 0", "ideal_bias", "bias"),
    "pfd": Block("ref fb rst up upn dn dnn vdd vss", "xpfd ref fb pfd_rst up upn dn dnn vdd 0",
                 "ideal_pfd", "pfd", f"td_rst={TD_RST:g}"),
    "cp": Block("up upn dn dnn en c0 c1 c2 c3 c4 c5 nbias vctrl vdd vss",
                "xcp up upn dn dnn cp_en code0 code1 code2 code3 code4 code5 nbias vctrl vdd 0",
                "ideal_cp", "cp", f"iu={IU:g}"),
    "lpf": Block("vctrl vc1 vss", "xlpf vctrl vc1 0", "ideal_lpf", "lpf",
                 f"r={R:g} c1={C1:g} c2={C2:g}"),
    "vpreset": Block("vctrl vc1 en t0 t1 t2 t3 vdd vss", "xvp vctrl vc1 vp_en vp_t0 vp_t1 vp_t2 vp_t3 vdd 0",
                     "ideal_vpreset", "vpreset"),
    "vco_ring": Block("vctrl b0 b1 b2 out vdd vss", "xvco vctrl band0 band1 band2 clk vdd 0",
                      "ideal_vco_ring", "vco_ring", f"f0={F0:g} v0={V0:g} kvco={KVCO:g}",
                      {"ph": "0"}, RING_KICK, children=("vco_cell",)),
    "div": Block("clk n0 n1 n2 n3 n4 n5 fb vdd vss", "xdiv clk n0 n1 n2 n3 n4 n5 fb vdd 0",
                 "ideal_div", "div", "", {"c": "0", "m": "0"}, div_ic(), children=("div23",),
                 cell_port_ic=DIV_PORT_STATE),
    "clkmux": Block("clk_pll clk_ref sel_pll sel_ref rst_n out vdd vss",
                    "xmux clk ref sel_pll sel_ref rst_n mux_out vdd 0", "ideal_clkmux", "clkmux"),
    "outbuf": Block("in out vdd vss", "xob mux_out clk_out vdd 0", "ideal_outbuf", "outbuf"),
}
IDEAL_DIV_STATE = "counts from 0 (its first fb edge on the N-th clock edge)"


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def controls(band, code):
    lines = []
    for name, value, width in (("band", band, 3), ("code", code, 6), ("n", N, 6), ("vp_t", 0, 4)):
        for i, bit in enumerate(bits(value, width)):
            lines.append(f"V{name}{i} {name}{i} 0 {{{bit}*vdd}}")
    return "\n".join(lines)


def header(cells, core=False):
    """The corner's lines (model/spice.py) for these blocks' cells."""
    return spice.header({BLOCKS[name].cell for name in cells}, core)


# ---- the logic's choice ----

def ideal_ring(fraction, vdd):
    """The ideal ring's frequency at vctrl = fraction * vdd (it stops where the line reaches 0)."""
    return max(0.0, F0 + KVCO * (fraction * vdd - V0))


def operating_point(transistor_ring, folder, vdd):
    """The band, the pump code and the lock voltage, chosen as the logic will (model/trim.py)."""
    target = N * FREF
    if transistor_ring:
        preset = ring.ring_points(folder, [(b, trim.PRESET) for b in range(trim.BANDS)], vdd, 1.0 / target,
                             "ring_bands")
        f_preset = [preset[(b, trim.PRESET)] for b in range(trim.BANDS)]
        band = trim.nearest_band(f_preset, N)
        note("ring at the preset, MHz by band: " + " ".join(f"{f / 1e6:.1f}" for f in f_preset))
        guess = 1.0 / f_preset[band] if f_preset[band] > 0 else 1.0 / target
        taps = [k for k in range(trim.TAPS) if k != trim.PRESET]
        curve = ring.ring_points(folder, [(band, k) for k in taps], vdd, guess, "ring_taps")
        f_taps = [f_preset[band] if k == trim.PRESET else curve[(band, k)] for k in range(trim.TAPS)]
    else:
        band = 0
        f_taps = [ideal_ring(trim.tap_fraction(k), vdd) for k in range(trim.TAPS)]
        f_preset = [f_taps[trim.PRESET]] * trim.BANDS
    note(f"band {band}, MHz by tap: " + " ".join(f"{f / 1e6:.1f}" for f in f_taps))
    end = f_taps[-1] if band == trim.BANDS - 1 else f_taps[0]
    if trim.out_of_range(band, f_preset[band], end, N):
        fail(f"out_of_range: band {band} misses N fref = {target / 1e6:g} MHz at the window's end")
    try:
        choice = trim.locate_and_trim(f_taps, N, vdd)
    except ValueError as error:
        fail(f"the logic would stop here: {error}")
    choice |= {"band": band, "f_taps": f_taps}
    note(f"taps {choice['tap_lo']} and {choice['tap_hi']} count {choice['c_lo']} and {choice['c_hi']} "
         f"(dC16 {choice['dc']} over 0.1 Vdd): code {choice['code']}; lock at {choice['v_lock']:.4f} V")
    return choice


# ---- pll_core's nets and the blocks' instances ----

# pll_core's ports: its nets that the deck sees by their own names (cells/pll_core.spice)
CORE_PORTS = set("""ref clk_out fb vctrl vc1 bias_en band0 band1 band2 code0 code1 code2 code3 code4 code5
cp_en pfd_rst n0 n1 n2 n3 n4 n5 vp_en vp_t0 vp_t1 vp_t2 vp_t3 sel_pll sel_ref rst_n vdd vss""".split())


def level(value, vdd):
    return {"H": f"{vdd:.6g}", "L": "0"}.get(value, value)


def instances(transistors, core=False):
    """The blocks' lines (behavioural template) and each form's .ic, node -> value.

    core: the blocks are inside pll_core (instance xcore): inner nodes under xcore., and a net
    that is one of pll_core's ports by its own name.
    """
    vdd = spice.corner_vdd()
    lines, ic = [], {}
    for name, block in BLOCKS.items():
        inst, *nets = block.instance.split()
        where = "xcore." if core else ""
        if name in transistors:
            lines.append(f"{block.instance} {block.cell}")
            state, on_ports = block.cell_ic, block.cell_port_ic
        else:
            lines.append(f"{block.instance} {block.ideal} {block.ideal_params}".rstrip())
            state, on_ports = block.ideal_ic, {}
        ic |= {f"{where}{inst}.{node}": level(value, vdd) for node, value in state.items()}
        for port, value in on_ports.items():
            net = dict(zip(block.ports.split(), nets, strict=True))[port]
            ic[net if (not core or net in CORE_PORTS) else f"xcore.{net}"] = level(value, vdd)
    return "\n".join(lines), ic
