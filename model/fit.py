"""The model's oscillator: one band's curve fitted from vco_ring's taps, and the module's deck lines."""

import pathlib
from dataclasses import dataclass

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
SOURCE = HERE / "vco_div.va"
OSDI = ROOT / "build" / "model" / "vco_div.osdi"
MODULE = "paced_vcodiv"

TAP0, TAP_STEP, TAPS = 0.30, 0.05, 11   # the preset taps, fractions of vdd (model/trim.py)
ORIGIN = TAP0 - 2 * TAP_STEP              # x = 0, two taps below the window
KNOTS = TAPS + 3                          # k = 0 .. 13
MIN_RUNNING = 3                           # taps where the ring runs, for a curve with a bend
CHECKS = 20                               # checks of Kvco > 0 a tap step


# The band's curve, as model/vco_div.va evaluates it:
#   x       = (vctrl / vdd - 0.20) / 0.05              the taps 0.30 .. 0.80 Vdd at x = 2 .. 12
#   ln f(x) = a + b x + sum_k c_k (x - k)+^3           knots k in 0 .. 13, c_k = 0 off the knots
#   sum_k c_k = sum_k c_k k = 0                        natural: ln f is straight beyond the knots
#   Kvco    = df/dvctrl = f (b + 3 sum_k c_k (x - k)+^2) / (0.05 vdd)
# ln f, not f: the starved ring's frequency grows about exponentially at the bottom of the window
# (band 0 at tt 7 times over its first tap step) and saturates at the top. The spline passes
# through every tap where the ring runs. Its knots are the inner running taps, two taps below the
# lowest and one above the highest (notes/failures/fit-spline-ends.md, fit-band0-bottom.md): the
# bottom bends hardest, and the farther knot lets it. Below the lowest knot ln f goes on
# straight, an exponential tail that never reaches zero, like the starving legs' subthreshold
# current, and above 0.85 Vdd straight at the top slope. A tap where the ring does not run reads
# 0 (model/ring.py) and is no data point; such taps may only lie at the bottom.

@dataclass(frozen=True)
class Band:
    """One band's fitted curve: f(v) in Hz, kvco(v) in Hz/V, params for model/vco_div.va."""
    vdd: float
    a: float
    b: float
    c: tuple     # c_0 .. c_12, 0 off the knots

    def _x(self, v):
        return (np.asarray(v, dtype=float) / self.vdd - ORIGIN) / TAP_STEP

    def f(self, v):
        x = self._x(v)
        return np.exp(self.a + self.b * x + sum(ck * np.maximum(x - k, 0.0) ** 3 for k, ck in enumerate(self.c)))

    def kvco(self, v):
        x = self._x(v)
        slope = self.b + sum(3 * ck * np.maximum(x - k, 0.0) ** 2 for k, ck in enumerate(self.c))
        return self.f(v) * slope / (TAP_STEP * self.vdd)

    @property
    def params(self):
        """The module's curve parameters: vdd, a, b, c0 .. c13."""
        return {"vdd": self.vdd, "a": self.a, "b": self.b} | {f"c{k}": ck for k, ck in enumerate(self.c)}


def mhz(f):
    return "MHz " + " ".join(f"{x / 1e6:.6g}" for x in f)


def fit_band(f_taps, vdd):
    """Fit one band from its frequencies (Hz) at the 11 taps, 0 where the ring does not run."""
    f = np.asarray(f_taps, dtype=float)
    if f.shape != (TAPS,):
        raise ValueError(f"a band's curve needs {TAPS} tap frequencies, not {f.size}")
    if not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError(f"tap frequencies must be finite and >= 0: {mhz(f)}")
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be > 0, not {vdd}")
    running = np.flatnonzero(f > 0)
    if running.size < MIN_RUNNING:
        raise ValueError(f"the ring runs at {running.size} taps, fewer than {MIN_RUNNING}")
    first = int(running[0])
    if running.size != TAPS - first:
        raise ValueError(f"the ring stops at a tap above one where it runs: {mhz(f)}")
    if np.any(np.diff(f[first:]) <= 0):
        raise ValueError(f"the curve is not rising where the ring runs: {mhz(f)}")

    # natural cubic spline in truncated powers: m values, m knots, two end conditions
    x = np.arange(first, TAPS) + 2.0
    knots = np.r_[x[0] - 2, x[1:-1], x[-1] + 1]
    m = x.size
    system = np.zeros((m + 2, m + 2))
    system[:m, 0] = 1.0
    system[:m, 1] = x
    system[:m, 2:] = np.maximum(x[:, None] - knots[None, :], 0.0) ** 3
    system[m, 2:] = 1.0
    system[m + 1, 2:] = knots
    solution = np.linalg.solve(system, np.r_[np.log(f[first:]), 0.0, 0.0])
    c = np.zeros(KNOTS)
    c[knots.astype(int)] = solution[2:]
    band = Band(float(vdd), float(solution[0]), float(solution[1]), tuple(float(ck) for ck in c))

    # rising over every cubic piece: Kvco is the loop's gain
    steps = int(knots[-1] - knots[0]) * CHECKS
    grid = (ORIGIN + TAP_STEP * np.linspace(knots[0], knots[-1], steps + 1)) * vdd
    if np.any(band.kvco(grid) <= 0):
        raise ValueError(f"the fitted curve falls between two taps: {mhz(f)}")
    return band


def osdi_path(osdi=OSDI, source=SOURCE):
    """The compiled module; missing or older than its source fails ("run make model")."""
    osdi, source = pathlib.Path(osdi), pathlib.Path(source)
    if not osdi.exists():
        raise FileNotFoundError(f"{osdi} is missing: run make model")
    if osdi.stat().st_mtime < source.stat().st_mtime:
        raise FileNotFoundError(f"{osdi} is older than {source}: run make model")
    return osdi


def deck_lines(band, n, fref, tfirst, tr, rout, name="vcodiv", nodes=("vctrl", "fb", "phx"), load=True):
    """A deck's lines for one module: a .control section that loads the osdi (pre_osdi; once a
    deck, so load=False for a second module), the band's .model card and the instance
    N<name> on nodes (vctrl, fb, phx). tfirst holds the divider's clk-to-fb delay too."""
    if len(nodes) != 3:
        raise ValueError(f"the module has three nodes (vctrl, fb, phx), not {nodes}")
    values = band.params | {"n": int(n), "fref": fref, "tfirst": tfirst, "tr": tr, "rout": rout}
    card = " ".join(f"{key}={value:.17g}" for key, value in values.items())
    lines = [".control", f"pre_osdi {osdi_path()}", ".endc"] if load else []
    return "\n".join(lines + [f".model {name}_band {MODULE} {card}", f"N{name} {' '.join(nodes)} {name}_band"])
