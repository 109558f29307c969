"""The model's block figures at the corner: pump currents, filter, PFD reset pulse, divider delay."""

import re

import numpy as np

import measure
import spice
import trim
from divider import div_ic   # the divider's documented start state, read from cells/div.spice

# ---- pump ----
BITS = (1, 2, 4, 8, 16, 32)   # one code a bit: Icp(code) is the sum of its bits' currents
CODES = range(1, 64)      # every code the DAC takes
# One static state a level. A code step swings the reference's gate line pg through the DAC
# units' gate charge, and its amplifier needs about 1.6 us to recover (notes/failures/model-pump-code-step.md);
# bit 5's 32 units take 6.2 us at ss (notes/failures/model-pump-bit5-hold.md).
HOLD = 10e-6
WINDOW = 200e-9           # each level read as its mean over this, at the end of its hold
EDGE = 20e-9              # control steps between levels
PUMP_TMAX = 20e-9
SETTLE = 1e-3             # the two last windows of a level agree to this share

# ---- filter ----
F_LOW, F_MID, F_HIGH = 1e3, 1e6, 100e6
FIT_LOW = 1e-3            # |Y model - Y read| / |Y read| at F_LOW

# ---- PFD ----
PFD_PERIOD = 1 / trim.FREF
PFD_CYCLES = 2
PFD_AGREE = 2e-12         # the last two cycles' widths agree to this

# ---- divider ----
DIV_N = 32
DIV_F = 800e6
DIV_PERIODS = 2           # division cycles in the run: the first from the start state, one more
DIV_STEPS = 50
DIV_AGREE = 2e-12

TIMEOUT_S = 900
VALUE = re.compile(r"^block_value (\w+) (\S+)\s*$", re.M)


def bits(value, width=6):
    return [(value >> i) & 1 for i in range(width)]


def values(text, names, deck):
    """The deck's `block_value NAME number` lines: {name: float}; each name once, each finite."""
    found = {}
    for name, word in VALUE.findall(text):
        if name in found:
            spice.fail(f"{deck.name} printed {name} twice")
        try:
            found[name] = float(word)
        except ValueError:
            spice.fail(f"{deck.name} printed '{word}' for {name}")
        if not np.isfinite(found[name]):
            spice.fail(f"{deck.name} printed {word} for {name}")
    missing = [name for name in names if name not in found]
    if missing:
        spice.fail(f"{deck.name} printed no {missing[:4]}; see {deck.with_suffix('.log')}")
    return found


def pwl(levels, vdd):
    """A PWL source's points for a list of 0/1 levels, one a HOLD, with EDGE steps between."""
    points = [(0.0, levels[0])]
    for i in range(1, len(levels)):
        if levels[i] != levels[i - 1]:
            points += [(i * HOLD, levels[i - 1]), (i * HOLD + EDGE, levels[i])]
    return "pwl(" + " ".join(f"{t:.6g} {v * vdd:.6g}" for t, v in points) + ")"


# ---- pump ----

def pump_levels(code):
    """The pump run's states in order: (side, code), UP at each bit and at code, then DN."""
    codes = list(BITS) + ([code] if code not in BITS else [])
    return [(side, c) for side in ("up", "dn") for c in codes]


def pump_job(folder, vdd, code, v_lock):
    levels = pump_levels(code)
    ups = [1 if side == "up" else 0 for side, _ in levels]
    dns = [1 - u for u in ups]
    sources = [f"Vup up 0 {pwl(ups, vdd)}", f"Vupn upn 0 {pwl([1 - u for u in ups], vdd)}",
               f"Vdn dn 0 {pwl(dns, vdd)}", f"Vdnn dnn 0 {pwl([1 - d for d in dns], vdd)}"]
    for k in range(len(BITS)):
        sources.append(f"Vc{k} c{k} 0 {pwl([bits(c)[k] for _, c in levels], vdd)}")
    measures = []
    for i in range(len(levels)):
        end = (i + 1) * HOLD
        measures += [f"meas tran last{i} avg i(vvc) from={end - WINDOW:.6g} to={end:.6g}",
                     f"meas tran before{i} avg i(vvc) from={end - 2 * WINDOW:.6g} to={end - WINDOW:.6g}",
                     f'echo "block_value pump_last{i} $&last{i}"',
                     f'echo "block_value pump_before{i} $&before{i}"']
    fields = {"HEADER": spice.header({"cp", "bias"}), "HOLD": f"{HOLD:g}", "WINDOW": f"{WINDOW:g}",
              "V_LOCK": f"{v_lock:.6g}", "SOURCES": "\n".join(sources), "TMAX": f"{PUMP_TMAX:g}",
              "TSTOP": f"{len(levels) * HOLD:.6g}", "MEASURES": "\n".join(measures)}
    deck = spice.fill("blocks_pump.sp", fields, folder / "blocks_pump.sp")
    return deck, levels


def pump_result(text, deck, levels, code):
    """Currents by state, settled; Icp(code) for every code from the bits (UP and DN means)."""
    found = values(text, [f"pump_{w}{i}" for i in range(len(levels)) for w in ("last", "before")], deck)
    current = {}
    for i, (side, c) in enumerate(levels):
        last, before = found[f"pump_last{i}"], found[f"pump_before{i}"]
        # the source's current: + into vctrl for UP; DN draws it out
        value = last if side == "up" else -last
        if not value > 0:
            spice.fail(f"{deck.name}: the pump's {side} current at code {c} reads {value:g} A")
        if abs(last - before) > SETTLE * abs(last):
            spice.fail(f"{deck.name}: the {side} current at code {c} is still moving "
                       f"({before:g} then {last:g} A)")
        current[(side, c)] = value
    table = {}
    for side in ("up", "dn"):
        table[side] = {k: sum(current[(side, b)] for b, on in zip(BITS, bits(k)) if on) for k in CODES}
    return current, table


# ---- filter ----

def lpf_job(folder):
    fields = {"HEADER": spice.header({"lpf"}), "F_LOW": f"{F_LOW:g}", "F_MID": f"{F_MID:g}",
              "F_HIGH": f"{F_HIGH:g}"}
    return spice.fill("blocks_lpf.sp", fields, folder / "blocks_lpf.sp")


def filter_admittance(f, r, c1, c2):
    """Y(j 2 pi f) = j w C2 + j w C1 / (1 + j w R C1)."""
    s = 2j * np.pi * f
    return s * c2 + s * c1 / (1 + s * r * c1)


def solve_filter(y_mid, y_high, f_mid=F_MID, f_high=F_HIGH, rounds=50):
    """R, C1, C2 from the admittance at f_mid (near crossover) and f_high (above the pole).

    Above the pole the branch R + 1/(s C1) is nearly 1/R, real: C2 is Im(Y)/w there less the
    branch's small share. With C2 known, the branch is 1/(Y - s C2) at f_mid: R is its real
    part and C1 comes from its imaginary part. Repeated until it holds; exact for the filter's
    topology at both frequencies.
    """
    w_mid, w_high = 2 * np.pi * f_mid, 2 * np.pi * f_high
    if not all(np.isfinite([y_mid, y_high])) or y_mid.real <= 0 or y_high.imag <= 0:
        raise ValueError(f"the filter's admittance reads {y_mid}, {y_high}")
    r, c1, c2 = 1 / y_high.real, y_mid.imag / w_mid, 0.0
    for _ in range(rounds):
        branch = 1j * w_high * c1 / (1 + 1j * w_high * r * c1)
        c2_next = (y_high.imag - branch.imag) / w_high
        branch = 1 / (y_mid - 1j * w_mid * c2_next)
        r, c1 = branch.real, -1 / (w_mid * branch.imag)
        if abs(c2_next - c2) <= 1e-12 * abs(c2_next):
            c2 = c2_next
            break
        c2 = c2_next
    else:
        raise ValueError("the filter's R, C1, C2 did not settle")
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise ValueError(f"the filter reads R {r:g}, C1 {c1:g}, C2 {c2:g}: not all positive")
    return float(r), float(c1), float(c2)


def lpf_result(text, deck):
    found = values(text, [f"lpf_{part}_{point}" for part in ("re", "im") for point in ("lo", "mid", "hi")],
                   deck)
    y = {point: complex(found[f"lpf_re_{point}"], found[f"lpf_im_{point}"]) for point in ("lo", "mid", "hi")}
    try:
        r, c1, c2 = solve_filter(y["mid"], y["hi"])
    except ValueError as error:
        spice.fail(f"{deck.name}: {error}")
    error = abs(filter_admittance(F_LOW, r, c1, c2) - y["lo"]) / abs(y["lo"])
    if error > FIT_LOW:
        spice.fail(f"{deck.name}: R {r:g}, C1 {c1:g}, C2 {c2:g} miss the admittance at {F_LOW:g} Hz "
                   f"by {100 * error:.3f} %")
    return r, c1, c2, error


# ---- PFD ----

def code_sources(code, vdd):
    return "\n".join(f"Vc{k} c{k} 0 {bit * vdd:.6g}" for k, bit in enumerate(bits(code)))


def pfd_job(folder, vdd, code, v_lock):
    vth = vdd / 2
    t0 = 10e-9
    measures = []
    for k in range(PFD_CYCLES):
        start, stop = t0 + k * PFD_PERIOD - 2e-9, t0 + k * PFD_PERIOD + 8e-9
        for out in ("up", "dn"):
            measures += [f"meas tran {out}r{k} when v({out})={vth:.6g} rise=1 from={start:.6g} to={stop:.6g}",
                         f"meas tran {out}f{k} when v({out})={vth:.6g} fall=1 from={start:.6g} to={stop:.6g}",
                         f"let {out}w{k} = {out}f{k} - {out}r{k}",
                         f'echo "block_value pfd_{out}{k} $&{out}w{k}"']
    fields = {"HEADER": spice.header({"pfd", "cp", "bias"}), "TPER": f"{PFD_PERIOD:g}", "CYCLES": PFD_CYCLES,
              "V_LOCK": f"{v_lock:.6g}", "CODE_SOURCES": code_sources(code, vdd),
              "TSTOP": f"{t0 + (PFD_CYCLES - 1) * PFD_PERIOD + 10e-9:.6g}", "MEASURES": "\n".join(measures)}
    return spice.fill("blocks_pfd.sp", fields, folder / "blocks_pfd.sp")


def pfd_result(text, deck):
    names = [f"pfd_{out}{k}" for out in ("up", "dn") for k in range(PFD_CYCLES)]
    found = values(text, names, deck)
    last, before = PFD_CYCLES - 1, PFD_CYCLES - 2
    widths = {}
    for out in ("up", "dn"):
        width, earlier = found[f"pfd_{out}{last}"], found[f"pfd_{out}{before}"]
        if not 0 < width < PFD_PERIOD / 4:
            spice.fail(f"{deck.name}: the {out} pulse at zero offset reads {width:g} s")
        if abs(width - earlier) > PFD_AGREE:
            spice.fail(f"{deck.name}: the {out} pulse moves from {earlier:g} to {width:g} s between cycles")
        widths[out] = width
    return widths["up"], widths["dn"]


# ---- divider ----

def div_job(folder, vdd):
    period = 1 / DIV_F
    ic = {f"xdiv.{node}": level for node, level in div_ic().items()} | {"fb": "H"}
    levels = {"H": f"{vdd:.6g}", "L": "0"}
    n_sources = "\n".join(f"Vn{k} n{k} 0 {bit * vdd:.6g}" for k, bit in enumerate(bits(DIV_N, 6)))
    data = folder / "blocks_div.txt"
    fields = {"HEADER": spice.header({"div", "pfd"}), "N": DIV_N, "F_CLK_MHZ": f"{DIV_F / 1e6:g}",
              "PERIODS": DIV_PERIODS, "STEPS": DIV_STEPS, "T_FIRST": f"{0.25 * period - 50e-12:.6g}",
              "T_HIGH": f"{0.5 * period - 100e-12:.6g}", "T_CLK": f"{period:.6g}", "N_SOURCES": n_sources,
              "IC": " ".join(f"v({node})={levels[value]}" for node, value in ic.items()),
              "TMAX": f"{period / DIV_STEPS:.6g}",
              "TSTOP": f"{(0.25 + DIV_N * DIV_PERIODS) * period + 1.5e-9:.6g}", "DATA": data.name}
    return spice.fill("blocks_div.sp", fields, folder / "blocks_div.sp"), data


def div_delay(t, clk, fb, vdd, n=DIV_N, f=DIV_F, periods=DIV_PERIODS):
    """The clk-to-fb delay: fb's rising edge after the clk rising edge that ends each N count.

    From the start state the k-th fb edge (k = 1, 2, ...) follows clk's (k N)-th rising edge.
    Every one must, each fb period must be N clk periods, and the last two delays must agree.
    """
    clk_up = measure.crossings(t, clk, vdd / 2)
    fb_up = measure.crossings(t, fb, vdd / 2)
    if fb_up.size != periods or clk_up.size < n * periods:
        raise ValueError(f"{fb_up.size} fb edges and {clk_up.size} clk edges, {periods} and "
                         f"{n * periods} or more expected")
    delays = np.array([fb_up[k] - clk_up[(k + 1) * n - 1] for k in range(periods)])
    if np.any(delays <= 0) or np.any(delays >= 1 / f):
        raise ValueError(f"fb does not follow the clk edge that ends its count: delays {delays}")
    if np.any(np.abs(np.diff(fb_up) * f - n) > 0.25):
        raise ValueError(f"fb periods of {np.diff(fb_up) * f} clk periods, not {n}")
    if abs(delays[-1] - delays[-2]) > DIV_AGREE:
        raise ValueError(f"the delay moves from {delays[-2]:g} to {delays[-1]:g} s")
    return float(delays[-1])


def div_result(data, vdd):
    w = spice.read_table(data, ["v(clk)", "v(fb)"], ("t", "clk", "fb"))
    try:
        return div_delay(w["t"], w["clk"], w["fb"], vdd)
    except ValueError as error:
        spice.fail(f"{data.name}: {error}")


# ---- all of them ----

def characterise(folder, vdd, code, v_lock, workers=2):
    """The block figures at the corner, from four short runs side by side (at most workers).

    code, v_lock: the pump's code and vctrl (the operating point the model is built around).
    Returns a dict:
        icp_up, icp_dn   A, UP and DN at code and v_lock (read at code itself)
        icp_mismatch     (icp_up - icp_dn) / their mean
        icp              function code -> A, the mean of UP and DN, summed over the code's bits
        icp_up_table, icp_dn_table   {code: A} for every code 1..63, summed over its bits
        icp_superposition  Icp(code) from the bits over its direct reading, less 1
        r, c1, c2        ohm, F (the filter cell at the corner)
        lpf_fit_low      the three's miss of the admittance at F_LOW, a share
        t_up, t_dn       s, the PFD's up and dn pulses at zero offset, loaded by the pump
        t_reset          s, their mean
        t_div            s, the divider's clk-to-fb delay at N = 32, 800 MHz
    """
    if code not in CODES:
        raise ValueError(f"code {code} is not one of 1 .. 63")
    if not 0 < v_lock < vdd:
        raise ValueError(f"v_lock {v_lock:g} V is outside 0 .. {vdd:g} V")
    pump_deck, levels = pump_job(folder, vdd, code, v_lock)
    lpf_deck = lpf_job(folder)
    pfd_deck = pfd_job(folder, vdd, code, v_lock)
    div_deck, div_data = div_job(folder, vdd)
    # the divider's run is the longest: the other three follow one another beside it
    jobs = [dict(deck=div_deck, folder=folder, data=div_data, timeout=TIMEOUT_S),
            dict(deck=pfd_deck, folder=folder, timeout=TIMEOUT_S),
            dict(deck=pump_deck, folder=folder, timeout=TIMEOUT_S),
            dict(deck=lpf_deck, folder=folder, timeout=TIMEOUT_S)]
    _, pfd_text, pump_text, lpf_text = spice.simulate_all(jobs, workers)

    current, table = pump_result(pump_text, pump_deck, levels, code)
    icp_up, icp_dn = current[("up", code)], current[("dn", code)]
    mean_table = {k: (table["up"][k] + table["dn"][k]) / 2 for k in CODES}

    def icp(k):
        if k not in mean_table:
            raise ValueError(f"code {k} is not one of 1 .. 63")
        return mean_table[k]

    r, c1, c2, fit = lpf_result(lpf_text, lpf_deck)
    t_up, t_dn = pfd_result(pfd_text, pfd_deck)
    return {"code": code, "v_lock": v_lock, "vdd": vdd,
            "icp_up": icp_up, "icp_dn": icp_dn, "icp_mismatch": (icp_up - icp_dn) / ((icp_up + icp_dn) / 2),
            "icp": icp, "icp_up_table": table["up"], "icp_dn_table": table["dn"],
            "icp_superposition": mean_table[code] / ((icp_up + icp_dn) / 2) - 1,
            "r": r, "c1": c1, "c2": c2, "lpf_fit_low": fit,
            "t_up": t_up, "t_dn": t_dn, "t_reset": (t_up + t_dn) / 2,
            "t_div": div_result(div_data, vdd)}
