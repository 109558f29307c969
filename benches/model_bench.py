"""The `model` bench: ring and blocks at the corner, the loop over every N and band, the budget; the
`crossings` bench: the same loop alone, at the crossings of the supply and temperature ranges."""

import os
import pathlib
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import cosim  # noqa: E402
import fit  # noqa: E402
import noise  # noqa: E402
import ring  # noqa: E402
import smallsignal  # noqa: E402
import spice  # noqa: E402
import trim  # noqa: E402

WORKERS = 2          # ngspice processes side by side
N_OPERATING = 32     # 800 MHz
# Two decks side by side: the bottom taps (1 to 250 MHz at tt) and the rest (250 to 1400 MHz), each
# point starting from its deck's period, so that most points need one or two runs
RING_DECKS = ((range(0, 4), 1 / 50e6), (range(4, trim.TAPS), 1 / 800e6))


def fail(message):
    spice.fail(message, "model bench")


def note(message):
    spice.note(message, "model bench")


def characterise_ring(folder, vdd):
    """{band: frequency at each preset tap, Hz}: vco_ring alone at every band and tap."""
    groups = [([(band, tap) for band in range(trim.BANDS) for tap in taps], guess) for taps, guess in RING_DECKS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(lambda k: ring.ring_points(folder, groups[k][0], vdd, groups[k][1], f"model_ring{k}"),
                              range(len(groups))))
    points = {point: f for part in found for point, f in part.items()}
    curves = {band: [points[(band, tap)] for tap in range(trim.TAPS)] for band in range(trim.BANDS)}
    for band, f_taps in curves.items():
        try:
            trim._checked_curve(f_taps)
        except ValueError as error:
            fail(f"band {band}: {error} (MHz by tap: {' '.join(f'{f / 1e6:.1f}' for f in f_taps)})")
    return curves


def slopes(curves, vdd):
    """kvco_at(band, v), Hz/V: the slope of model/fit.py's fitted curve."""
    fitted = {band: fit.fit_band(f_taps, vdd) for band, f_taps in curves.items()}
    note("Kvco: the slope of model/fit.py's fitted curve at the lock point")
    return lambda band, v: float(fitted[band].kvco(v))


def operating_point(curves, vdd, n=N_OPERATING):
    """The logic's choice at N: band (search at the preset, window-end recount), pair, code, v_lock."""
    f_preset = [curves[band][trim.PRESET] for band in range(trim.BANDS)]
    band = trim.nearest_band(f_preset, n)
    end = curves[band][-1] if band == trim.BANDS - 1 else curves[band][0]
    if trim.out_of_range(band, f_preset[band], end, n):
        fail(f"out_of_range at N = {n}: band {band} misses {n * trim.FREF / 1e6:g} MHz at the window's end")
    try:
        choice = trim.locate_and_trim(curves[band], n, vdd)
    except ValueError as error:
        fail(f"the logic would stop at N = {n}: {error}")
    return choice | {"band": band, "n": n}


def jitter_figures(folder, op, block, kvco):
    """The jitter budget at the operating point (model/noise.py's runs, model/jitter.py's equations)."""
    where = folder / "jitter"
    where.mkdir(exist_ok=True)
    result = noise.budget(where, op["band"], op["v_lock"], kvco, op["code"],
                          (block["icp_up"] + block["icp_dn"]) / 2, block["r"], block["c1"], block["c2"],
                          op["n"], block["t_reset"])
    return noise.figures(result)


LOCK_NS = (16, 24, 32)   # and the N nearest a band edge
LOCK_STOP = 50e-6        # each cold start's run
LOCK_WORKERS = int(os.environ.get("MODEL_LOCK_WORKERS", "4"))   # cold starts at once


def lock_figures(folder, curves, vdd, block):
    """lock_us: cold starts of the model's loop with pll_ctrl through d_cosim (model/cosim.py), on
    the bands fitted here and the block runs' figures, at N = 16, 24, 32 and the N nearest a band
    edge of the search. A run that does not lock prints lock_us as failed."""
    bands = tuple(fit.fit_band(curves[band], vdd) for band in range(trim.BANDS))
    unit = 1e-6
    weights = tuple(block["icp"](1 << k) / unit for k in range(6))
    mean = (block["icp_up"] + block["icp_dn"]) / 2
    loop = cosim.Loop(vdd=vdd, bands=bands, iu=unit, weights=weights, kup=block["icp_up"] / mean,
                      kdn=block["icp_dn"] / mean, r=block["r"], c1=block["c1"], c2=block["c2"],
                      t_reset=block["t_reset"])
    edge = trim.band_edge_n([curves[band][trim.PRESET] for band in range(trim.BANDS)],
                            [n for n in range(16, 33) if n not in LOCK_NS])
    ns = [*LOCK_NS, *([edge] if edge else [])]
    if edge is None:
        note("no N between 16 and 32 lies at a band edge of the search at this corner")

    def cold(n):
        try:
            result = cosim.run(folder / "lock" / f"n{n}", f"cold_n{n}", loop, "cold", n, LOCK_STOP)
        except cosim.CosimError as error:
            fail(f"cold start at N = {n}: {error}")
        return n, cosim.lock_time(result, vdd, LOCK_STOP), result

    with ThreadPoolExecutor(max_workers=LOCK_WORKERS) as pool:
        runs = list(pool.map(cold, ns))
    figures, worst = {}, 0.0
    for n, lock, result in runs:
        parts = ", ".join(f"{key} {value * 1e6:.2f} us" if value is not None else f"{key} none"
                          for key, value in (("flag", lock["flag_s"]), ("output", lock["enable_s"]),
                                             ("phase settled", lock["settle_s"])))
        checks = [name for name, passed in result.checks if not passed]
        note(f"cold start at N = {n}{' (band edge)' if n == edge else ''}: {parts}; "
             f"testbench checks failed: {checks or 'none'}; {result.seconds:.0f} s")
        if lock["lock_s"] is None:
            worst = None
        elif worst is not None:
            worst = max(worst, lock["lock_s"])
        if lock["lock_s"] is not None:
            figures[f"lock_us_n{n}"] = lock["lock_s"] * 1e6
    figures["lock_edge_n"] = edge or 0
    return figures, worst


def cost():
    """CPU seconds of this process and its finished children (the ngspice runs)."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def table(pairs, fails):
    """The sweep, one line a pair, for the run's log."""
    lines = ["   N band taps   dC code  v_lock V  Kvco MHz/V  Icp uA  fc MHz  PM deg  f3dB MHz  PMs deg  fc16 MHz"]
    for p in pairs:
        lines.append(f"  {p['n']:2d}   {p['band']}  {p['tap_lo']:2d}-{p['tap_hi']:<2d} {p['dc']:4d}  {p['code']:3d}"
                     f"  {p['v_lock']:8.4f}  {p['kvco'] / 1e6:10.1f}  {p['icp'] * 1e6:6.2f}  {p['fc'] / 1e6:6.3f}"
                     f"  {p['pm']:6.2f}  {p['f3db'] / 1e6:8.3f}  {p['pm_sampled']:7.2f}  {p['fc16'] / 1e6:8.3f}")
    for f in fails:
        lines.append(f"  {f['n']:2d}   {f['band']}  trim_fail: dC = {f['dc']} below {trim.DC_MIN}")
    return "\n".join(lines)


def loop_sweep(folder, vdd):
    """The ring, the 800 MHz operating point, the blocks there and the loop over every N and band."""
    curves = characterise_ring(folder, vdd)
    for band, f_taps in curves.items():
        note(f"band {band}, MHz by tap: " + " ".join(f"{f / 1e6:.1f}" for f in f_taps))
    op = operating_point(curves, vdd)
    kvco_at = slopes(curves, vdd)
    kvco = kvco_at(op["band"], op["v_lock"])

    try:
        block = blocks.characterise(folder, vdd, op["code"], op["v_lock"], WORKERS)
    except ValueError as error:
        fail(str(error))
    note(f"blocks: Icp up {block['icp_up'] * 1e6:.4g} uA, dn {block['icp_dn'] * 1e6:.4g} uA at code {op['code']}; "
         f"R {block['r']:.6g} ohm, C1 {block['c1'] * 1e12:.5g} pF, C2 {block['c2'] * 1e12:.5g} pF; "
         f"reset pulse up {block['t_up'] * 1e12:.4g} ps, dn {block['t_dn'] * 1e12:.4g} ps; "
         f"divider delay {block['t_div'] * 1e12:.4g} ps")
    note("Icp by code, uA: " + " ".join(f"{block['icp'](k) * 1e6:.4g}" for k in blocks.CODES))

    try:
        pairs, fails = smallsignal.sweep(curves, vdd, block["icp"], block["r"], block["c1"], block["c2"], kvco_at)
        loop = smallsignal.summary(pairs)
        fc_op, pm_op = smallsignal.loop(block["icp"](op["code"]), kvco, op["n"], block["r"], block["c1"],
                                        block["c2"])
    except ValueError as error:
        fail(str(error))
    note("the sweep (N, band), the logic's pair and code, the slope at the lock point:\n" + table(pairs, fails))
    for f in fails:
        note(f"trim_fail at N = {f['n']}, band {f['band']}: dC = {f['dc']} (no loop; counted in trim_fail_pairs)")
    return {"curves": curves, "op": op, "kvco": kvco, "block": block, "pairs": pairs, "fails": fails,
            "loop": loop, "fc_op": fc_op, "pm_op": pm_op}


def loop_figures(sweep):
    """The bandwidth, margin and gain spread figures over the sweep, each with its (N, band)."""
    loop = sweep["loop"]
    low, high, margin = loop["bw_min"], loop["bw_max"], loop["pm_min"]
    low3, high3, sampled = loop["bw3db_min"], loop["bw3db_max"], loop["pm_sampled_min"]
    before, before_high, before_low = loop["spread_before"]
    return {
        "bw_min_mhz": low["fc"] / 1e6, "bw_min_n": low["n"], "bw_min_band": low["band"],
        "bw_max_mhz": high["fc"] / 1e6, "bw_max_n": high["n"], "bw_max_band": high["band"],
        "pm_min_deg": margin["pm"], "pm_min_n": margin["n"], "pm_min_band": margin["band"],
        "bw3db_min_mhz": low3["f3db"] / 1e6, "bw3db_min_n": low3["n"], "bw3db_min_band": low3["band"],
        "bw3db_max_mhz": high3["f3db"] / 1e6, "bw3db_max_n": high3["n"], "bw3db_max_band": high3["band"],
        "pm_sampled_min_deg": sampled["pm_sampled"], "pm_sampled_min_n": sampled["n"],
        "pm_sampled_min_band": sampled["band"],
        "gain_spread_before": before,
        "gain_spread_before_max_n": before_high["n"], "gain_spread_before_max_band": before_high["band"],
        "gain_spread_before_min_n": before_low["n"], "gain_spread_before_min_band": before_low["band"],
        "gain_spread_after": loop["spread_after"][0],
        "pairs": len(sweep["pairs"]), "trim_fail_pairs": len(sweep["fails"]),
    }


def main():
    start = time.monotonic()
    vdd = spice.corner_vdd()
    folder = spice.run_folder("blocks_model")
    note(f"corner {spice.corner_name()}, vdd {vdd:g} V, in {folder}")

    sweep = loop_sweep(folder, vdd)
    op, block, kvco = sweep["op"], sweep["block"], sweep["kvco"]
    jitter = jitter_figures(folder, op, block, kvco)
    lock, lock_worst = lock_figures(folder, sweep["curves"], vdd, block)

    figures = loop_figures(sweep) | {
        "op800_band": op["band"], "op800_code": op["code"], "op800_vlock_v": op["v_lock"],
        "op800_kvco_mhz_per_v": kvco / 1e6, "op800_fc_mhz": sweep["fc_op"] / 1e6, "op800_pm_deg": sweep["pm_op"],
        "icp_up_ua": block["icp_up"] * 1e6, "icp_dn_ua": block["icp_dn"] * 1e6,
        "icp_mismatch_pct": 100 * block["icp_mismatch"],
        "lpf_r_kohm": block["r"] / 1e3, "lpf_c1_pf": block["c1"] * 1e12, "lpf_c2_pf": block["c2"] * 1e12,
        "pfd_reset_ps": block["t_reset"] * 1e12, "div_delay_ps": block["t_div"] * 1e12,
    } | jitter | lock
    if lock_worst is not None:
        figures["lock_us"] = lock_worst * 1e6
    figures |= {"model_wall_s": time.monotonic() - start, "model_cpu_s": cost()}
    print(spice.figure_lines(figures))
    if lock_worst is None:
        print("lock_us = failed")


def crossings():
    """The `crossings` bench: the ring, the blocks and the loop over every N and band after trim,
    without the jitter budget and the cold starts, at whatever supply and temperature signoff sets."""
    start = time.monotonic()
    vdd = spice.corner_vdd()
    folder = spice.run_folder("blocks_crossings")
    note(f"corner {spice.corner_name()}, vdd {vdd:g} V, temperature {spice.corner_temp():g} C, in {folder}")
    sweep = loop_sweep(folder, vdd)
    figures = loop_figures(sweep) | {"crossings_wall_s": time.monotonic() - start, "crossings_cpu_s": cost()}
    print(spice.figure_lines(figures))


def jitter_alone(n):
    """The jitter budget alone at N (`python3 model/run.py --jitter N`), a development run: the
    logic's choice on vco_ring at the preset and in its band, the block runs, then the budget."""
    folder = spice.run_folder("jitter")
    vdd, target = spice.corner_vdd(), n * trim.FREF
    preset = ring.ring_points(folder, [(b, trim.PRESET) for b in range(trim.BANDS)], vdd, 1.0 / target, "ring_bands")
    f_preset = [preset[(b, trim.PRESET)] for b in range(trim.BANDS)]
    band = trim.nearest_band(f_preset, n)
    curve = ring.ring_points(folder, [(band, k) for k in range(trim.TAPS)], vdd, 1.0 / f_preset[band], "ring_taps")
    f_taps = [curve[(band, k)] for k in range(trim.TAPS)]
    op = operating_point({b: f_taps if b == band else [f_preset[b]] * trim.TAPS for b in range(trim.BANDS)}, vdd, n)
    kvco = slopes({band: f_taps}, vdd)(band, op["v_lock"])
    block = blocks.characterise(folder, vdd, op["code"], op["v_lock"], workers=1)
    icp = (block["icp_up"] + block["icp_dn"]) / 2
    note(f"{spice.corner_name()}: band {band}, code {op['code']}, v_lock {op['v_lock']:.4f} V, kvco "
         f"{kvco / 1e9:.3f} GHz/V, icp {icp * 1e6:.2f} uA, R {block['r']:.0f}, C1 {block['c1'] * 1e12:.1f} pF, "
         f"C2 {block['c2'] * 1e12:.2f} pF, t_reset {block['t_reset'] * 1e12:.0f} ps")
    started, cpu = time.time(), noise.cpu_seconds()
    result = noise.budget(folder, band, op["v_lock"], kvco, op["code"], icp, block["r"], block["c1"], block["c2"], n,
                          block["t_reset"])
    print(spice.figure_lines(noise.figures(result) | {"jitter_budget_s": time.time() - started,
                                                      "jitter_budget_cpu_s": noise.cpu_seconds() - cpu}))
