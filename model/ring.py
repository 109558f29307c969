"""vco_ring alone at the corner: its frequency at (band, vctrl) points, one short transient a point."""

import re

import numpy as np

import spice
import trim

TRIES = 6            # runs a ring point may take before it is called dead
# A period counts only when measured at 50 steps of itself, within this fraction, so that trap's
# error (0.22 to 0.27% low against 200 steps at 0.47 to 1.35 GHz) is the same at every point to
# about 0.04%, whatever guess a point started from.
STEP_MATCH = 0.07
TIMEOUT_S = 900
# The first stage's output held low in the operating point (as the vco bench); the tap buffer
# then starts low, as the divider's start state wants its clock.
KICK = {"n1": "L"}
# The ring deck's probes may fail while a point is being found (model/ring.sp): those lines only.
PROBES = re.compile(r"^Error: measure\s+(ta|tb|t2|t3)\s+when\(WHEN\) : out of interval\s*$")


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def fraction(where):
    """vctrl of a point as a fraction of vdd: a tap (int) or the fraction itself (float)."""
    if isinstance(where, (bool, np.bool_)):
        raise ValueError(f"a point's vctrl is a tap or a fraction of vdd, not {where!r}")
    if isinstance(where, (int, np.integer)):
        return trim.tap_fraction(int(where))
    if isinstance(where, (float, np.floating)) and 0.0 <= where <= 1.0:
        return float(where)
    raise ValueError(f"a point's vctrl is a tap or a fraction of vdd in 0 .. 1, not {where!r}")


def ring_point_lines(index, band, where, vdd, guess):
    """The control lines of one tuning point (see model/ring.sp)."""
    b = bits(band, 3)
    x = fraction(where)
    return f"""* point {index}: band {band}, vctrl {x:.6g} Vdd
alter vb0 dc = {b[0] * vdd:g}
alter vb1 dc = {b[1] * vdd:g}
alter vb2 dc = {b[2] * vdd:g}
alter vc dc = {x * vdd:.6g}
let const.tg = {guess:.6g}
let const.tries = 0
let const.done = 0
while const.done = 0
  let const.tstop = 12*const.tg
  let const.tmax = const.tg/50
  tran $&const.tmax $&const.tstop 0 $&const.tmax
  let ta = -1
  let tb = -1
  let t2 = -1
  let t3 = -1
  meas tran ta when v(out)=$&const.vth rise=3
  meas tran tb when v(out)=$&const.vth rise=9
  if tb > 0
    let tper = (tb - ta)/6
    let dev = abs(tper/const.tg - 1)
    if dev > {STEP_MATCH}
      let const.tg = tper
    else
      let fpt = 1/tper
      echo "ring_point {index} $&fpt"
      let const.done = 1
    end
  else
    meas tran t2 when v(out)=$&const.vth rise=1
    meas tran t3 when v(out)=$&const.vth rise=2
    if t3 > 0
      let const.tg = 1.05*(t3 - t2)
    else
      let const.tg = 8*const.tg
    end
  end
  let const.tries = const.tries + 1
  if const.tries >= {TRIES}
    if const.done = 0
      echo "ring_point {index} dead"
      let const.done = 1
    end
  end
  destroy all
end
"""


def ring_points(folder, points, vdd, guess, name):
    """Frequencies (Hz) of vco_ring alone at points [(band, vctrl)], 0.0 where it does not run.

    vctrl is a tap (int, 0 .. 10) or any fraction of vdd (float, 0 .. 1). guess: the period (s)
    the search starts from, one for all points or one a point.
    """
    guesses = np.broadcast_to(np.asarray(guess, dtype=float), (len(points),))
    if not np.all(np.isfinite(guesses)) or np.any(guesses <= 0):
        raise ValueError(f"guess must be periods > 0, one for all points or one a point, not {guess!r}")
    for band, _ in points:
        if isinstance(band, (bool, np.bool_)) or not isinstance(band, (int, np.integer)) \
                or not 0 <= band < trim.BANDS:
            raise ValueError(f"band {band!r} is not one of 0 .. {trim.BANDS - 1}")
    lines = [ring_point_lines(i, band, where, vdd, g) for i, ((band, where), g) in enumerate(zip(points, guesses))]
    levels = {"H": f"{vdd:.6g}", "L": "0"}
    kick = " ".join(f"v(xring.{node})={levels[value]}" for node, value in KICK.items())
    deck = spice.fill("ring.sp", {"HEADER": spice.header({"vco_ring"}), "KICK": kick, "VTH": f"{vdd / 2:.6g}",
                            "TRIES": TRIES, "POINTS": "\n".join(lines)}, folder / f"{name}.sp")
    text = spice.simulate(deck, folder, None, TIMEOUT_S, PROBES)
    found = dict(re.findall(r"^ring_point (\d+) (\S+)\s*$", text, re.M))
    result = {}
    for i, point in enumerate(points):
        word = found.get(str(i))
        if word is None:
            spice.fail(f"the ring deck printed no result for point {i} {point}; see {deck.with_suffix('.log')}")
        try:
            value = 0.0 if word == "dead" else float(word)
        except ValueError:
            spice.fail(f"the ring deck printed '{word}' for point {i} {point}")
        if not np.isfinite(value) or value < 0:
            spice.fail(f"the ring deck printed {value} for point {i} {point}")
        result[point] = value
    return result
