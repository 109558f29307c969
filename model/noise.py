"""The jitter budget's runs at the corner: the ring kicked with charge (its impulse sensitivity) and
.noise at its cycle's bias points, the mirror, the pump, and the divider's and PFD's edges; each
source then goes through the closed loop by model/jitter.py's equations (budget)."""

import os
import pathlib
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import divider  # noqa: E402
import jitter  # noqa: E402
import measure  # noqa: E402
import smallsignal  # noqa: E402
import spice  # noqa: E402
import trim  # noqa: E402

# ---- the sweeps ----
NOISE_SWEEP = "dec 5 1e3 1e8"  # every .noise here; its top point stands for the white floor

# ---- the ring's impulse sensitivity ----
STEPS = 200          # trap steps a ring cycle (the tool facts: 200 for jitter)
KICKS = 36           # kicks of Q_KICK, one every CYCLES_APART cycles, phases spread over a cycle
DOUBLE_EVERY = 6     # after every 6th of them, a kick of 2 Q_KICK at the same phase (linearity)
EMPTY_EVERY = 6      # and an empty kick (no charge, the same breakpoints) half a step later
Q_KICK = 4e-15       # C; about 1% of the swing's charge on a ring node (75 fF wire, gates, drains)
CYCLES_APART = 6
WARM = 20            # cycles before the first kick: vp settles with a time constant of about 3
LINEARITY_MAX = 0.1  # largest departure of a doubled kick from twice the single one, of the peak
SAMPLES = 50         # bias points over the cycle for .noise
DV = 2e-3            # V, central differences at the bias points
KVCO_AGREEMENT = (0.7, 1.4)   # the sensitivity's quasi-static tuning gain over the curve's slope

# ---- the divider and the PFD ----
TEDGE = 60e-12       # ideal pulse edges ahead of the kit-cell drivers
EDGE_STEPS = 200     # trap steps an 800 MHz cycle in the edge run
# The paths whose transitions time the edges, each node's first crossing after the edge that
# starts it. The divider: its critical path to fb (cells/div23.spice, Critical path): clk, cell 0
# (bb, out), cell 1 (bb, out), cell 2's modout (mn, modout), fb's two inverters. The PFD: the
# kit flip-flop's clock-to-Q path (CLK, its two clock inverters a_27_47# and a_193_47#, the slave
# a_1108_47#, the output inverter's input a_1283_21#, Q), the output gate and its two branches,
# and the pump's gating; its pulse ends through the same gates from rstb. The reset path itself
# (nab, b, rstb) ends up and dn alike and is left out.
DIV_PATH = ("xdiv.x0.bb", "xdiv.c1", "xdiv.x1.bb", "xdiv.c2", "xdiv.x2.mn", "xdiv.m2", "xdiv.fbb", "fb")
FLOP_PATH = ("a_27_47#", "a_193_47#", "a_1108_47#", "a_1283_21#")
PULSE_END = {"up": ("xpfd.xu", "xpfd.au", "upn", "xpfd.tu", "up", "xcp.up_i", "xcp.upn_i"),
             "dn": ("xpfd.xd", "xpfd.ad", "dnn", "xpfd.td", "dn", "xcp.dn_i", "xcp.dnn_i")}
PULSE_START = {"up": tuple(f"xpfd.xfu.{node}" for node in FLOP_PATH) + ("xpfd.qu",) + PULSE_END["up"],
               "dn": tuple(f"xpfd.xfd.{node}" for node in FLOP_PATH) + ("xpfd.qd",) + PULSE_END["dn"]}

TIMEOUT_S = 1200


def corner_temp():
    value = os.environ.get("SIGNOFF_TEMP")
    return float(value) if value else float(spice.DEV_TEMP)


def fail(message):
    spice.fail(message, "jitter")


def note(message):
    spice.note(message, "jitter")


# ---- ngspice's binary raw files ----

def read_raw(path):
    """The vectors of a binary raw file (ngspice `write`, one plot): {name: array}, real plots only."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ValueError(f"{path} is missing")
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise ValueError(f"{path} is not a binary raw file")
    lines = data[:mark].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        if fields["Flags"].strip() != "real":
            raise ValueError(f"{path}: only real plots are read, not {fields['Flags'].strip()}")
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        first = lines.index("Variables:") + 1
        names = [line.split()[1] for line in lines[first:first + count]]
    except (KeyError, ValueError, IndexError) as error:
        raise ValueError(f"{path}: a garbled header ({error})")
    body = np.frombuffer(data[mark + 8:], dtype="<f8")
    if len(names) != count or body.size != count * points or points < 1:
        raise ValueError(f"{path}: {body.size} numbers for {count} vectors of {points} points")
    table = body.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return {name.lower(): table[:, i] for i, name in enumerate(names)}


def noise_parts(raw):
    """A .noise plot (sqrnoise): frequency, the output's density, and each device's flicker, A^2/Hz."""
    if "frequency" not in raw or "onoise_spectrum" not in raw:
        raise ValueError("the noise plot lacks frequency or onoise_spectrum (was pts_per_summary given?)")
    flicker = {name[:-len("1overf") - 1]: value for name, value in raw.items()
               if name.startswith("onoise") and name.endswith("1overf")}
    if not flicker:
        raise ValueError("the noise plot holds no device's flicker term")
    return raw["frequency"], raw["onoise_spectrum"], flicker


# ---- simulations ----

def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def ngspice(deck, folder, text, data=None, timeout=TIMEOUT_S):
    deck = folder / deck
    deck.write_text(text)
    return spice.simulate(deck, folder, data, timeout)


def ring_lines(band, v_lock, vdd, ac=False):
    """vco_ring alone at (band, v_lock), out into 20 fF (the divider's clock input and the mux)."""
    b = bits(band, 3)
    return f"""Vdd vdd 0 {vdd:g}
Vc vctrl 0 dc {v_lock:.6g}{' ac 1' if ac else ''}
Vb0 b0 0 {b[0] * vdd:g}
Vb1 b1 0 {b[1] * vdd:g}
Vb2 b2 0 {b[2] * vdd:g}
Xring vctrl b0 b1 b2 out vdd 0 vco_ring
Cout out 0 20f"""


def kick_plan():
    """(cycle, charge) of each kick: KICKS of Q_KICK with phases spread over a cycle, a kick of
    2 Q_KICK after every DOUBLE_EVERY-th at the same phase, and an empty kick after every
    EMPTY_EVERY-th, half a phase step later."""
    plan = []
    for k in range(KICKS):
        fraction = k / KICKS
        plan.append((fraction, Q_KICK))
        if k % DOUBLE_EVERY == DOUBLE_EVERY // 2:
            plan.append((fraction, 2 * Q_KICK))
        if k % EMPTY_EVERY == 0:
            plan.append((fraction + 0.5 / KICKS, 0.0))
    return [(WARM + i * CYCLES_APART + fraction, charge) for i, (fraction, charge) in enumerate(plan)]


def ring_transient(folder, band, v_lock, vdd, guess):
    """The kicked ring: its period, its waveforms and the kicks' centroids and charges."""
    plan = kick_plan()
    points = ["0 0"]
    # each kick: one step up, two flat, one down (3 steps' worth of charge)
    for cycles, charge in plan:
        at = f"{cycles:.6f}*tper"
        amp = f"{charge:g}/(3*tper/{STEPS})"
        points.append(f"{{{at}}} 0 {{{at}+tper/{STEPS}}} {{{amp}}} {{{at}+3*tper/{STEPS}}} {{{amp}}} "
                      f"{{{at}+4*tper/{STEPS}}} 0")
    pwl = "\n+ ".join(points)
    stop = int(plan[-1][0]) + CYCLES_APART + 1
    vth = vdd / 2
    probes = "v(out) v(xring.n1) v(xring.n2) v(xring.n3) v(xring.n4) v(xring.n5) v(xring.vp)"
    text = f"""PACED-RING jitter: vco_ring alone at its lock point, charge kicks into its first stage's output
{spice.header({"vco_ring"})}
.param tper={guess:.6g}
{ring_lines(band, v_lock, vdd)}
Ikick 0 xring.n1 pwl({pwl})
.ic v(xring.n1)=0
.save {probes}
.option method=trap
.control
* vectors that outlive an analysis live in the const plot
let tmax = 0
let tstop = 0
let tp = 0
* the period at the lock point first, then the kicks placed on it
let const.tmax = {guess / STEPS:.6g}
tran $&const.tmax {WARM * guess:.6g} 0 $&const.tmax
meas tran ta when v(out)={vth:g} rise={WARM - 8}
meas tran tb when v(out)={vth:g} rise={WARM - 1}
let const.tp = (tb - ta)/7
echo "jitter_period $&const.tp"
alterparam tper = $&const.tp
reset
let const.tmax = const.tp/{STEPS}
let const.tstop = {stop}*const.tp
tran $&const.tmax $&const.tstop 0 $&const.tmax
set filetype=binary
write ring_kicks.raw {probes}
.endc
.end
"""
    log = ngspice("ring_kicks.sp", folder, text, folder / "ring_kicks.raw")
    found = re.findall(r"^jitter_period (\S+)\s*$", log, re.M)
    if len(found) != 1:
        fail(f"the kicked ring printed no period; see {folder / 'ring_kicks.log'}")
    period = float(found[0])
    if not 0.5 * guess < period < 2 * guess:
        fail(f"the ring runs at {1 / period / 1e6:.1f} MHz at {v_lock:.4f} V, far from {1 / guess / 1e6:.1f} MHz")
    raw = read_raw(folder / "ring_kicks.raw")
    kicks = np.array([(cycles + 2.0 / STEPS) * period for cycles, _ in plan])  # centroid of the trapezoid
    charges = np.array([charge for _, charge in plan])
    return period, raw, kicks, charges


def ring_sensitivity(folder, band, v_lock, vdd, guess):
    """The first stage's output node: its ISF from the kicks, and the bias points of a clean cycle."""
    period, raw, kicks, charges = ring_transient(folder, band, v_lock, vdd, guess)
    t = raw["time"]
    vth = vdd / 2
    edges = measure.crossings(t, raw["v(out)"], vth)
    reference = measure.crossings(t, raw["v(xring.n1)"], vth)
    edges = edges[edges > (WARM - 8) * period]
    try:
        found = jitter.extract_isf(edges, reference, kicks, charges)
    except ValueError as error:
        fail(f"the kicked ring's edges: {error}")
    if found["linearity"] > LINEARITY_MAX:
        fail(f"doubled kicks depart {100 * found['linearity']:.1f}% of the peak from twice the single ones: not linear")
    fitted = found["period"]
    note(f"ring at {1 / fitted / 1e6:.2f} MHz; {np.sum(charges > 0)} kicks, largest step "
         f"{np.max(np.abs(found['h'])) * Q_KICK * fitted / (2 * np.pi) * 1e12:.3f} ps at {Q_KICK * 1e15:g} fC; "
         f"empty kicks {found['artifact'] * 1e15:.0f} +- {found['artifact_spread'] * 1e15:.0f} fs (taken off); "
         f"fit residual {found['residual'] * 1e15:.0f} fs; doubled kicks within {100 * found['linearity']:.1f}% of the peak")

    # a clean cycle before the first kick, from an n1 rising crossing
    start = reference[np.argmin(np.abs(reference - (WARM - 2) * period))]
    x = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    at = start + fitted * x / (2 * np.pi)
    nodes = {name: np.interp(at, t, raw[f"v(xring.{name})"]) for name in ("n1", "n2", "n3", "n4", "n5", "vp")}
    return found | {"x": x, "nodes": nodes, "h_samples": jitter.periodic(x, found["phases"], found["h"])}


def ring_noise(folder, band, v_lock, vdd, bias):
    """.noise of the first stage's output current at each bias point, with every ring node held.

    Per point: the node's white and per-device flicker current densities, and the node currents'
    derivatives in vp and vctrl (central differences, the other nodes held). At the first point
    also the short-circuit noise current of vp (the mirror).
    """
    nodes = bias["nodes"]
    holds = "\n".join(f"Vh{i} xring.n{i} 0 dc 0" for i in range(1, 6))
    lines = []
    for j in range(SAMPLES):
        sets = [f"alter vh{i} dc = {nodes[f'n{i}'][j]:.6g}" for i in range(1, 6)]
        vp = nodes["vp"][j]
        sets.append(f"alter vhp dc = {vp:.6g}")
        lines += [f"* bias point {j}", *sets]
        for case, what in (("base", ""), ("vp_up", f"alter vhp dc = {vp + DV:.6g}"),
                           ("vp_down", f"alter vhp dc = {vp - DV:.6g}"),
                           ("vc_up", f"alter vhp dc = {vp:.6g}\nalter vc dc = {v_lock + DV:.6g}"),
                           ("vc_down", f"alter vc dc = {v_lock - DV:.6g}")):
            if what:
                lines.append(what)
            # the perturbed points print their change from the base point (echo keeps 6 digits)
            if case == "base":
                lines += ["op", "let const.ia = i(vh1)", "let const.ib = i(vhp)",
                          f'echo "jitter_op {j} {case} $&const.ia $&const.ib"']
            else:
                lines += ["op", "let a = i(vh1) - const.ia", "let b = i(vhp) - const.ib",
                          f'echo "jitter_op {j} {case} $&a $&b"']
        lines += [f"alter vc dc = {v_lock:.6g}", f"noise v(s1) vc {NOISE_SWEEP} 1", "setplot previous",
                  f"write ring_noise_{j}.raw"]
        if j == 0:
            lines += [f"noise v(sp) vc {NOISE_SWEEP} 1", "setplot previous", "write ring_vp.raw"]
        lines.append("destroy all")
    text = f"""PACED-RING jitter: vco_ring at the bias points of its cycle, every ring node held
{spice.header({"vco_ring"})}
{ring_lines(band, v_lock, vdd, ac=True)}
{holds}
Vhp xring.vp 0 dc 0
Hs1 s1 0 Vh1 1
Hsp sp 0 Vhp 1
* KLU breaks .noise (the tool facts): the default sparse solver
.options sparse
.control
set sqrnoise
set filetype=binary
let ia = 0
let ib = 0
{chr(10).join(lines)}
.endc
.end
"""
    datas = [folder / f"ring_noise_{j}.raw" for j in range(SAMPLES)] + [folder / "ring_vp.raw"]
    log = ngspice("ring_noise.sp", folder, text, datas)
    if "Using SPARSE" not in log or "Using KLU" in log:
        fail("the ring's .noise did not run on the sparse solver (KLU breaks .noise)")
    ops = {}
    for j, case, a, b in re.findall(r"^jitter_op (\d+) (\w+) (\S+) (\S+)\s*$", log, re.M):
        ops[(int(j), case)] = (float(a), float(b))
    if len(ops) != 5 * SAMPLES:
        fail(f"the ring's bias points printed {len(ops)} operating points, not {5 * SAMPLES}")
    g = {key: np.array([(ops[(j, f"{key}_up")][0] - ops[(j, f"{key}_down")][0]) / (2 * DV) for j in range(SAMPLES)])
         for key in ("vp", "vc")}
    vp_node = np.array([(ops[(j, "vp_up")][1] - ops[(j, "vp_down")][1]) / (2 * DV) for j in range(SAMPLES)])
    vp_from_vc = np.array([(ops[(j, "vc_up")][1] - ops[(j, "vc_down")][1]) / (2 * DV) for j in range(SAMPLES)])
    current = np.array([ops[(j, "base")][0] for j in range(SAMPLES)])

    white, flicker, names = np.zeros(SAMPLES), [], None
    for j in range(SAMPLES):
        path = folder / f"ring_noise_{j}.raw"
        try:
            freq, total, parts = noise_parts(read_raw(path))
        except ValueError as error:
            fail(f"{path}: {error}")
        names = names or sorted(parts)
        if sorted(parts) != names:
            fail(f"{path}: other devices than at the first bias point")
        white[j] = max(total[-1] - sum(parts[d][-1] for d in names), 0.0)
        flicker.append([jitter.loglog(jitter.GRID, freq, parts[d]) for d in names])
        path.unlink()
    try:
        freq, total, parts = noise_parts(read_raw(folder / "ring_vp.raw"))
    except ValueError as error:
        fail(f"ring_vp.raw: {error}")
    return {"white": white, "flicker": np.transpose(np.array(flicker), (1, 0, 2)), "devices": names,
            "g_vp": g["vp"], "g_vc": g["vc"], "current": current,
            "vp_conductance": -float(np.mean(vp_node)), "vp_current_per_vc": float(np.mean(vp_from_vc)),
            "vp_noise": jitter.loglog(jitter.GRID, freq, total)}


def ring_budget(folder, band, v_lock, vdd, f0):
    """The free-running ring's phase noise: its five stages, and its mirror through vp.

    Left out: correlation between devices (each device's noise is its own); differences between
    the stages (the first is sampled and the five taken alike, a shift in time apart); the
    starving and leg nodes' own sensitivity (they are left to their operating point with the ring
    nodes held, so their devices' noise reaches the output node quasi-statically); a change of
    sign over the cycle in a device's transfer to the node (.noise gives magnitudes); the white
    floor above the sweep (its 100 MHz value stands for the harmonics that fold); vp's own pole
    (its noise is taken as a slow change of all five stages alike); the band-bit inverters' noise
    as common to the stages; the tap buffer, its dummies and everything after it; supply and
    substrate noise.
    """
    bias = ring_sensitivity(folder, band, v_lock, vdd, 1.0 / f0)
    noise = ring_noise(folder, band, v_lock, vdd, bias)
    h = bias["h_samples"]
    stages = jitter.ring_phase_noise(jitter.GRID, h, noise["white"], noise["flicker"])

    # vp moves every stage alike, slowly: dw = 5 mean(h dI/dvp) dvp, and vp's noise voltage is
    # the mirror's noise current over vp's conductance, so S_phi = (dw/dvp)^2 S_i / g^2 / (2 pi f)^2
    g_node = noise["vp_conductance"]
    if g_node <= 0:
        fail(f"vp's conductance reads {g_node:g} S: the mirror is not biased")
    w_per_vp = jitter.STAGES * np.mean(h * noise["g_vp"])
    mirror = w_per_vp ** 2 * noise["vp_noise"] / g_node ** 2 / (2 * np.pi * jitter.GRID) ** 2

    # the quasi-static tuning gain from the same sensitivity, a check on its scale and sign
    dvp_dvc = noise["vp_current_per_vc"] / g_node
    kvco_isf = jitter.STAGES * np.mean(h * (noise["g_vc"] + noise["g_vp"] * dvp_dvc)) / (2 * np.pi)
    return {"stages": stages, "mirror": mirror, "kvco_isf": kvco_isf, "bias": bias, "noise": noise,
            "dvp_dvc": dvp_dvc}


def pump_noise(folder, code, v_lock, vdd):
    """cp at its code with up and dn both on into vctrl held at the lock point: its noise current
    into vctrl (white, flicker), and the up and dn currents alone."""
    c = bits(code, 6)
    sources = "\n".join(f"Vc{i} c{i} 0 {c[i] * vdd:g}" for i in range(6))
    text = f"""PACED-RING jitter: cp at its code, both sources into vctrl held at the lock point
{spice.header({"cp", "bias"})}
Vdd vdd 0 {vdd:g}
Ven en 0 {vdd:g}
Vup up 0 {vdd:g}
Vupn upn 0 0
Vdn dn 0 {vdd:g}
Vdnn dnn 0 0
{sources}
Xbias en nbias vdd 0 bias
Xcp up upn dn dnn en c0 c1 c2 c3 c4 c5 nbias vctrl vdd 0 cp
Vh vctrl 0 dc {v_lock:.6g}
Hs s 0 Vh 1
Vin in 0 dc 0 ac 1
* KLU breaks .noise (the tool facts): the default sparse solver
.options sparse
.control
set sqrnoise
set filetype=binary
op
let a = i(vh)
echo "jitter_pump both $&a"
alter vdn dc = 0
alter vdnn dc = {vdd:g}
op
let a = i(vh)
echo "jitter_pump up $&a"
alter vup dc = 0
alter vupn dc = {vdd:g}
alter vdn dc = {vdd:g}
alter vdnn dc = 0
op
let a = i(vh)
echo "jitter_pump dn $&a"
alter vup dc = {vdd:g}
alter vupn dc = 0
noise v(s) vin {NOISE_SWEEP} 1
setplot previous
write pump_noise.raw
.endc
.end
"""
    log = ngspice("pump_noise.sp", folder, text, folder / "pump_noise.raw")
    if "Using SPARSE" not in log or "Using KLU" in log:
        fail("the pump's .noise did not run on the sparse solver (KLU breaks .noise)")
    found = dict(re.findall(r"^jitter_pump (\w+) (\S+)\s*$", log, re.M))
    if set(found) != {"both", "up", "dn"}:
        fail(f"the pump deck printed {sorted(found)}, not both, up and dn")
    try:
        freq, total, parts = noise_parts(read_raw(folder / "pump_noise.raw"))
    except ValueError as error:
        fail(f"pump_noise.raw: {error}")
    # the floor at the top of the sweep (less what flicker is left there) is white up to the
    # switches' speed; all above it at lower frequencies is slow: flicker and the amplifiers'
    # band-limited noise
    white = max(total[-1] - sum(parts.values())[-1], 0.0)
    slow = jitter.loglog(jitter.GRID, freq, np.maximum(total - white, 1e-300))
    return {"white": white, "flicker": slow, "up": float(found["up"]),
            "dn": -float(found["dn"]), "both": float(found["both"])}


def edge_deck(v_lock, code, n, vdd, f0, timing):
    """divider at f0 from its start state, PFD on fb and a reference that follows it, pump gating
    and bias: the circuit of the edge run (timing) or of its bias points (DC sources only)."""
    period = 1.0 / f0
    c, nb = bits(code, 6), bits(n, 6)
    statics = [f"Vn{i} n{i} 0 {nb[i] * vdd:g}" for i in range(6)] + [f"Vc{i} c{i} 0 {c[i] * vdd:g}" for i in range(6)]
    if timing:
        clock = (f"Vclk clki 0 pulse(0 {vdd:g} {period / 4 - TEDGE / 2:.6g} {TEDGE:g} {TEDGE:g} "
                 f"{period / 2 - TEDGE:.6g} {period:.6g})")
        release = (n - 4) * period
        rst = f"Vrst rst 0 pwl(0 {vdd:g} {release:.6g} {vdd:g} {release + TEDGE:.6g} 0)"
    else:
        clock, rst = "Vclk clki 0 dc 0", "Vrst rst 0 dc 0"
    text = f"""{spice.header({"div", "pfd", "cp", "bias"})}
Vdd vdd 0 {vdd:g}
Ven en 0 {vdd:g}
{chr(10).join(statics)}
* the clock at f0 through kit inverters (real edges); the reference is fb through two kit
* inverters, so it follows fb by their delay as in lock (the static phase error is of that order)
{clock}
Xk1 clki 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1
Xk2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
Xr1 fb 0 0 vdd vdd refb sky130_fd_sc_hd__inv_1
Xr2 refb 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
{rst}
Xdiv clk n0 n1 n2 n3 n4 n5 fb vdd 0 div
Xpfd ref fb rst up upn dn dnn vdd 0 pfd
Xbias en nbias vdd 0 bias
Xcp up upn dn dnn en c0 c1 c2 c3 c4 c5 nbias vctrl vdd 0 cp
Vctl vctrl 0 dc {v_lock:.6g}
"""
    if timing:
        level = {"H": f"{vdd:g}", "L": "0"}
        state = " ".join(f"v(xdiv.{node})={level[value]}" for node, value in divider.div_ic().items())
        ports = " ".join(f"v({node})={level[value]}" for node, value in divider.DIV_PORT_STATE.items())
        text += f".ic {ports} {state}\n"
    return text


def edge_timing(folder, v_lock, code, n, vdd, f0):
    """The edge run: from the divider's start state to the first fb edge and the PFD's pulses;
    only the last few ns, around the edges, are kept."""
    period = 1.0 / f0
    start = (n - 2) * period
    stop = (n + 0.25) * period + 2.6e-9
    text = f"""PACED-RING jitter: divider, PFD and pump gating near lock, for their edges' timing noise
{edge_deck(v_lock, code, n, vdd, f0, True)}
.option method=trap
.control
tran {period / EDGE_STEPS:.6g} {stop:.6g} {start:.6g} {period / EDGE_STEPS:.6g}
set filetype=binary
write edges.raw
.endc
.end
"""
    ngspice("edges.sp", folder, text, folder / "edges.raw")
    raw = read_raw(folder / "edges.raw")
    (folder / "edges.raw").unlink()
    return {name: value for name, value in raw.items() if not name.startswith("v(m.")}


def first_after(t, v, level, start, stop):
    """The first crossing of level (either way) after start, and its direction; None if none by stop."""
    up = measure.crossings(t, v, level, True)
    down = measure.crossings(t, v, level, False)
    found = [(tc, True) for tc in up if start < tc <= stop] + [(tc, False) for tc in down if start < tc <= stop]
    return min(found) if found else None


def edge_crossings(raw, vdd):
    """The path nodes' crossings in the edge run: the divider's fb edge from its clock edge, and the
    up and dn pulses' starts (from ref, fb) and ends (from rstb), with each transition's window."""
    t = raw["time"]
    vth = vdd / 2

    def wave(node):
        try:
            return raw[f"v({node})"]
        except KeyError:
            fail(f"the edge run has no node {node}: the path names are out of date with the cells")

    def cross(node, rising=True):
        return measure.crossings(t, wave(node), vth, rising)

    fb, ref, rstb = cross("fb"), cross("ref"), cross("xpfd.rstb", False)
    if fb.size != 1 or ref.size != 1 or rstb.size != 1:
        fail(f"the edge run shows {fb.size} fb, {ref.size} reference and {rstb.size} reset edges, one each expected")
    clk = cross("clk")
    clk = clk[clk < fb[0]]
    if clk.size < 1:
        fail("the edge run has no clock edge before fb's")
    paths = [("divider", DIV_PATH, clk[-1], fb[0])]
    for side, start in (("up", ref[0]), ("dn", fb[0])):
        paths.append((f"pfd_{side}", PULSE_START[side], start, rstb[0]))
        paths.append((f"pfd_{side}", PULSE_END[side], rstb[0], rstb[0] + 1e-9))
    found = []
    for block, nodes, start, stop in paths:
        for node in nodes:
            hit = first_after(t, wave(node), vth, start, stop)
            if hit is None:
                fail(f"{node} does not switch between {start * 1e9:.3f} and {stop * 1e9:.3f} ns in the edge run")
            found.append({"block": block, "node": node, "time": float(hit[0]), "rising": hit[1],
                          "window": jitter.transition_window(t, wave(node), hit[0], hit[1], vdd)})
    nodes = [name[2:-1] for name in raw if name.startswith("v(")]
    return nodes, found


def edge_noise(folder, v_lock, code, n, vdd, f0, fref):
    """Timing noise of the divider's fb edge and of the PFD's up and dn pulses (with the pump's
    gating logic), S_x(f) in s^2/Hz at the reference rate.

    Each node of the paths above is taken at its crossing, with every node of the circuit held
    there: the current that charges it (I) and the short-circuit noise current into it (S_w
    white, S_fl flicker), from .noise. A charge q on the node while it moves,
    over its window t_w from the start of its transition to the crossing, shifts the crossing by
    q / I, so each edge gets
        white:   sigma_t^2 = S_w t_w / (2 I^2),   S_x = 2 sigma_t^2 / fref (one sample a period)
        flicker: S_x(f) = (t_w / I)^2 S_fl(f)     (slow current over the window)
    The nodes' contributions add (a chain of delays). What the pump sees of the PFD is the
    difference of the up and dn pulses, so both pulses' starts and ends count.
    """
    raw = edge_timing(folder, v_lock, code, n, vdd, f0)
    nodes, found = edge_crossings(raw, vdd)
    t = raw["time"]
    fixed = {"vdd", "en", "clki", "rst", "vctrl", "0"} | {f"n{i}" for i in range(6)}
    fixed |= {f"c{i}" for i in range(6)}
    held = [node for node in nodes if node not in fixed]
    index = {node: i for i, node in enumerate(held)}
    lines = []
    for k, crossing in enumerate(found):
        at = crossing["time"]
        lines.append(f"* {crossing['block']} {crossing['node']}")
        for source, node in (("vclk", "clki"), ("vrst", "rst")):
            lines.append(f"alter {source} dc = {np.interp(at, t, raw[f'v({node})']):.6g}")
        lines += [f"alter vh{index[node]} dc = {np.interp(at, t, raw[f'v({node})']):.6g}" for node in held]
        target = index[crossing["node"]]
        lines += ["op", f"let a = i(vh{target})", f'echo "jitter_edge {k} $&a"',
                  f"noise v(s{target}) vin {NOISE_SWEEP} 1", "setplot previous", f"write edge_noise_{k}.raw",
                  "destroy all"]
    targets = sorted({index[crossing["node"]] for crossing in found})
    text = f"""PACED-RING jitter: divider, PFD and pump gating at their crossings, every node held
{edge_deck(v_lock, code, n, vdd, f0, False)}
{chr(10).join(f"Vh{i} {node} 0 dc 0" for node, i in index.items())}
{chr(10).join(f"Hs{i} s{i} 0 Vh{i} 1" for i in targets)}
Vin in 0 dc 0 ac 1
* KLU breaks .noise (the tool facts): the default sparse solver
.options sparse
.control
set sqrnoise
set filetype=binary
{chr(10).join(lines)}
.endc
.end
"""
    datas = [folder / f"edge_noise_{k}.raw" for k in range(len(found))]
    log = ngspice("edge_noise.sp", folder, text, datas)
    if "Using SPARSE" not in log or "Using KLU" in log:
        fail("the edges' .noise did not run on the sparse solver (KLU breaks .noise)")
    currents = {int(k): float(a) for k, a in re.findall(r"^jitter_edge (\d+) (\S+)\s*$", log, re.M)}
    if len(currents) != len(found):
        fail(f"the edges' bias points printed {len(currents)} currents, not {len(found)}")
    spectra = {"divider": np.zeros_like(jitter.GRID), "pfd": np.zeros_like(jitter.GRID)}
    rows = []
    for k, crossing in enumerate(found):
        path = folder / f"edge_noise_{k}.raw"
        try:
            freq, total, parts = noise_parts(read_raw(path))
        except ValueError as error:
            fail(f"{path}: {error}")
        path.unlink()
        flicker = sum(parts.values())
        white = max(total[-1] - flicker[-1], 0.0)
        current = abs(currents[k])
        if current <= 0:
            fail(f"{crossing['node']} carries no current at its crossing")
        window = crossing["window"]
        spectra["divider" if crossing["block"] == "divider" else "pfd"] += jitter.edge_spectrum(
            white, jitter.loglog(jitter.GRID, freq, flicker), window, current, fref)
        rows.append({**crossing, "current": current, "white": white,
                     "sigma_fs": 1e15 * np.sqrt(white * window / (2 * current ** 2))})
    with open(folder / "jitter_edges.csv", "w") as out:
        out.write("block,node,time_s,rising,window_s,current_a,white_a2hz,sigma_fs\n")
        for row in rows:
            out.write(f"{row['block']},{row['node']},{row['time']:.6e},{int(row['rising'])},{row['window']:.4e},"
                      f"{row['current']:.4e},{row['white']:.4e},{row['sigma_fs']:.3f}\n")
    widths = {side: measure.crossings(t, raw[f"v({side})"], vdd / 2, False)[-1]
              - measure.crossings(t, raw[f"v({side})"], vdd / 2, True)[-1] for side in ("up", "dn")}
    return spectra, rows, widths


# ---- the budget ----


def budget(folder, band, v_lock, kvco, code, icp, r, c1, c2, n, t_reset, fref=jitter.FREF, workers=1):
    """Integrated jitter (ps, F1 to F2) at the output by source, and the total, at this corner.

    Arguments, all at the corner that signoff gives (or the developer's tt):
        folder   the run folder (pathlib.Path); decks, logs and jitter_spectra.csv go there
        band     the band that the logic chooses for n fref (0..7)
        v_lock   V, vctrl where vco_ring alone runs at n fref in that band
        kvco     Hz/V, the ring's local slope at v_lock
        code     the pump code from the trim (1..63)
        icp      A, the pump current at that code and v_lock (mean of up and dn)
        r, c1, c2  ohm, F, the filter as the lpf cell gives them at this corner
        n        divide ratio (32 at 800 MHz)
        t_reset  s, the PFD's reset pulse: both sources drive vctrl for this long each period
        workers  2 runs the ring beside the pump and the edges (two ngspice processes at a time)
    The reference is taken as ideal (noiseless). Returns, in ps: ring (ring_stages and
    ring_mirror), filter_r, pump, divider, pfd, div_pfd and total (the root sum of squares of
    SOURCES); and checks: kvco_isf (Hz/V), ring_mhz, linearity, pump_up, pump_dn (A), up_width,
    dn_width (s), l_ring_1mhz (dBc/Hz, free-running), seconds (wall time).
    """
    started = time.time()
    vdd, temp = spice.corner_vdd(), corner_temp()
    f0 = n * fref
    folder = pathlib.Path(folder)

    with ThreadPoolExecutor(max_workers=max(1, min(workers, 2))) as pool:
        ring_job = pool.submit(ring_budget, folder, band, v_lock, vdd, f0)
        if workers < 2:
            ring_job.result()
        pump = pump_noise(folder, code, v_lock, vdd)
        edges, rows, widths = edge_noise(folder, v_lock, code, n, vdd, f0, fref)
        ring = ring_job.result()
    sources = {"ring_stages": ring["stages"], "ring_mirror": ring["mirror"], "pump_white": pump["white"],
               "pump_flicker": pump["flicker"], "divider": edges["divider"], "pfd": edges["pfd"]}
    spectra = jitter.output_spectra(jitter.GRID, sources, kvco, icp, n, r, c1, c2, t_reset, temp, fref)
    result = jitter.integrate(jitter.GRID, spectra, f0)
    free = ring["stages"] + ring["mirror"]

    with open(folder / "jitter_spectra.csv", "w") as out:
        names = ["ring_stages", "ring_mirror", "filter_r", "pump", "divider", "pfd"]
        total = sum(spectra[name] for name in jitter.SOURCES)
        out.write("f_hz,ring_free_running_dbc_hz," + ",".join(f"{name}_dbc_hz" for name in names) + ",total_dbc_hz\n")
        for i, f in enumerate(jitter.GRID):
            row = [free[i], *(spectra[name][i] for name in names), total[i]]
            out.write(f"{f:.6g}," + ",".join(f"{jitter.dbc(value):.2f}" for value in row) + "\n")

    result |= {"kvco_isf": ring["kvco_isf"], "kvco": kvco, "ring_mhz": 1e-6 / ring["bias"]["period"],
               "linearity": ring["bias"]["linearity"], "pump_up": pump["up"], "pump_dn": pump["dn"],
               "up_width": widths["up"], "dn_width": widths["dn"], "seconds": time.time() - started,
               "l_ring_1mhz": float(np.interp(np.log(1e6), np.log(jitter.GRID), jitter.dbc(free)))}
    note(f"ring alone {result['ring_mhz']:.2f} MHz; ISF tuning gain {ring['kvco_isf'] / 1e9:.3f} GHz/V against "
         f"{kvco / 1e9:.3f} GHz/V; L(1 MHz) free-running {result['l_ring_1mhz']:.1f} dBc/Hz")
    # the sensitivity's scale and sign, checked against the tuning curve: a quasi-static estimate
    # that read within 11% at tt, ss and ff; a factor of 2 in it is a fault of the method
    if not KVCO_AGREEMENT[0] < ring["kvco_isf"] / kvco < KVCO_AGREEMENT[1]:
        fail(f"the impulse sensitivity's tuning gain {ring['kvco_isf'] / 1e9:.3f} GHz/V disagrees with the "
             f"tuning curve's {kvco / 1e9:.3f} GHz/V")
    note(f"pump up {pump['up'] * 1e6:.2f} uA, dn {pump['dn'] * 1e6:.2f} uA against icp {icp * 1e6:.2f} uA; "
         f"up and dn pulses {widths['up'] * 1e12:.0f} and {widths['dn'] * 1e12:.0f} ps against t_reset "
         f"{t_reset * 1e12:.0f} ps")
    note("jitter by source, ps: " + ", ".join(f"{name} {result[name]:.3f}" for name in
                                             ("ring_stages", "ring_mirror", *jitter.SOURCES, "total")))
    return result


def figures(result):
    """The model bench's lines: jitter_ps (the row's figure), each source's share (ps), and the
    impulse sensitivity's own checks."""
    return {"jitter_ps": result["total"], "jitter_ring_ps": result["ring"],
            "jitter_ring_stages_ps": result["ring_stages"], "jitter_ring_mirror_ps": result["ring_mirror"],
            "jitter_filter_r_ps": result["filter_r"], "jitter_pump_ps": result["pump"],
            "jitter_div_pfd_ps": result["div_pfd"], "jitter_divider_ps": result["divider"],
            "jitter_pfd_ps": result["pfd"], "jitter_isf_linearity_pct": 100 * result["linearity"],
            "jitter_isf_kvco_ratio": result["kvco_isf"] / result["kvco"]}


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

