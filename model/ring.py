"""vco_ring alone at the corner: its frequency at (band, tap) points, one short transient a point."""

import re

import numpy as np

import spice
import trim

TRIES = 5            # runs a ring point may take before it is called dead
TIMEOUT_S = 900
# The first stage's output held low in the operating point (as the vco bench); the tap buffer
# then starts low, as the divider's start state wants its clock.
KICK = {"n1": "L"}
# The ring deck's probes may fail while a point is being found (model/ring.sp): those lines only.
PROBES = re.compile(r"^Error: measure\s+(ta|tb|t2|t3)\s+when\(WHEN\) : out of interval\s*$")


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def ring_point_lines(index, band, tap, vdd, guess):
    """The control lines of one tuning point (see model/ring.sp)."""
    b = bits(band, 3)
    return f"""* point {index}: band {band}, tap {tap} ({trim.tap_fraction(tap):.2f} Vdd)
alter vb0 dc = {b[0] * vdd:g}
alter vb1 dc = {b[1] * vdd:g}
alter vb2 dc = {b[2] * vdd:g}
alter vc dc = {trim.tap_fraction(tap) * vdd:.6g}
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
    if tper < 0.7*const.tg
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
    """Frequencies (Hz) of vco_ring alone at points [(band, tap)], 0.0 where it does not run."""
    lines = [ring_point_lines(i, band, tap, vdd, guess) for i, (band, tap) in enumerate(points)]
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
