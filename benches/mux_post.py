"""Figures of the mux bench from its waveforms: Run reads one run of benches/mux.sp (benches/mux.py
runs its parts side by side); main() judges a whole run of the deck, written to mux.raw."""

import os
import sys

import numpy as np


def fail(msg):
    print("mux_post: " + msg, file=sys.stderr)
    sys.exit(1)


def read_raw(path):
    """ngspice binary raw file (real): {vector name: array}."""
    with open(path, "rb") as f:
        names, npts, nvars = [], None, None
        while True:
            line = f.readline()
            if not line:
                fail("%s ends before its data" % path)
            text = line.decode("ascii", "replace")
            if text.startswith("No. Variables:"):
                nvars = int(text.split(":")[1])
            elif text.startswith("No. Points:"):
                npts = int(text.split(":")[1])
            elif text.startswith("Flags:") and "complex" in text:
                fail("complex data in %s" % path)
            elif text.startswith("Variables:"):
                for _ in range(nvars):
                    names.append(f.readline().decode().split()[1].lower())
            elif text.startswith("Binary:"):
                break
        data = np.frombuffer(f.read(), dtype=np.float64)
    if nvars is None or npts is None or data.size != npts * nvars:
        fail("%s holds %d values, not %s points of %s vectors" % (path, data.size, npts, nvars))
    data = data.reshape(npts, nvars)
    return {n: data[:, i] for i, n in enumerate(names)}


def crossings(t, v, level):
    """Times where v crosses level (linear interpolation), and the direction (+1 rising)."""
    above = v > level
    i = np.nonzero(above[1:] != above[:-1])[0]
    tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return tc, np.where(above[i + 1], 1, -1)


trapezoid = getattr(np, "trapezoid", None) or np.trapz


def level_at(t, v, when):
    return np.interp(when, t, v)


def waves(path):
    """The vectors that the bench writes, checked."""
    if not os.path.exists(path):
        fail("no %s: the simulation did not write its waveforms" % path)
    w = read_raw(path)
    for n in ("time", "v(clk_out)", "v(clk_pll)", "v(clk_ref)", "v(sel_pll)", "v(sel_ref)", "i(vdm)"):
        if n not in w:
            fail("vector %s missing from %s" % (n, path))
    return w


class Run:
    """One run's crossings at vdd/2 and its select changes (edges of sel_pll and sel_ref within 1 ns
    are one change)."""

    def __init__(self, w, vdd, name="mux.raw"):
        self.w, self.vdd, self.name = w, vdd, name
        self.t = w["time"]
        self.half = vdd / 2
        self.out_t, self.out_d = crossings(self.t, w["v(clk_out)"], self.half)
        self.pll_t, self.pll_d = crossings(self.t, w["v(clk_pll)"], self.half)
        self.ref_t, self.ref_d = crossings(self.t, w["v(clk_ref)"], self.half)
        if len(self.pll_t) < 40 or len(self.ref_t) < 4:
            fail("%s: the clocks do not run (%d PLL and %d reference crossings)"
                 % (name, len(self.pll_t), len(self.ref_t)))
        self.pll_rise = self.pll_t[self.pll_d > 0]
        self.tp = float(np.median(np.diff(self.pll_rise)))
        if len(self.out_t) < 40:
            fail("%s: clk_out crosses vdd/2 only %d times" % (name, len(self.out_t)))
        edges = []
        for n in ("v(sel_pll)", "v(sel_ref)"):
            edges.extend(crossings(self.t, w[n], self.half)[0].tolist())
        edges.sort()
        self.changes = []
        for e in edges:
            if not self.changes or e - self.changes[-1] > 1e-9:
                self.changes.append(e)
        if not self.changes:
            fail("%s: no select change in the run" % name)

    def mode_at(self, when):
        p = level_at(self.t, self.w["v(sel_pll)"], when) > self.half
        r = level_at(self.t, self.w["v(sel_ref)"], when) > self.half
        return "ref" if r else ("pll" if p else "gated")

    def shortest_phase(self):
        """(seconds, high or low, start) of the shortest whole phase at the output: the phase before
        the first crossing (the reset state) and the one still open at the end of the run are not
        whole phases."""
        phases = np.diff(self.out_t)
        k = int(np.argmin(phases))
        return float(phases[k]), ("high" if self.out_d[k] > 0 else "low"), float(self.out_t[k])

    def end_figures(self):
        """Delay, duty and power over the last 16 PLL periods, which must lie in a PLL window."""
        t, w, tp = self.t, self.w, self.tp
        t_end = t[-1]
        if self.mode_at(t_end) != "pll" or t_end - self.changes[-1] < 20 * tp:
            fail("%s: the run does not end with 20 PLL periods passed" % self.name)
        pll_rise = self.pll_rise
        starts = pll_rise[(pll_rise < t_end - 1.5 * tp)]
        t0 = starts[-17]
        t1 = starts[-1]
        out_t, out_d = self.out_t, self.out_d
        o_rise = out_t[(out_d > 0) & (out_t > t0) & (out_t <= t1 + tp)]
        o_fall = out_t[(out_d < 0) & (out_t > t0) & (out_t <= t1 + tp)]
        pll_fall = self.pll_t[self.pll_d < 0]
        d_rise = [o - pll_rise[pll_rise < o][-1] for o in o_rise]
        d_fall = [o - pll_fall[pll_fall < o][-1] for o in o_fall]
        if len(d_rise) < 15 or len(d_fall) < 15:
            fail("%s: clk_out does not follow clk_pll at the end of the run" % self.name)
        highs = [f - r for r in o_rise for f in o_fall[o_fall > r][:1]]
        p_rise = pll_rise[(pll_rise > t0) & (pll_rise <= t1)]
        duty_in = float(np.mean([f - r for r in p_rise for f in pll_fall[pll_fall > r][:1]])) / tp
        m = (t >= t0) & (t <= t1)
        power = -float(trapezoid(w["i(vdm)"][m], t[m])) / (t[m][-1] - t[m][0]) * self.vdd
        return {"delay_rise": float(np.mean(d_rise)), "delay_fall": float(np.mean(d_fall)),
                "duty": float(np.mean(highs)) / tp, "duty_in": duty_in, "power": power}

    def windows(self, delay, handed_on=False):
        """(changes judged, windows in error): does the output carry the selected clock once each
        handover has had time to finish? Leaving or taking the PLL: 3 PLL periods; leaving or taking
        the reference: 2 reference periods (2 falling edges) plus 1 ns; a stop of the reference in
        that time adds its length. handed_on: the run's last change belongs to the next run, and
        only ends the window before it."""
        t, w, tp = self.t, self.w, self.tp
        ref_t, pll_t = self.ref_t, self.pll_t
        ref_rise = ref_t[self.ref_d > 0]
        tr = float(np.median(np.diff(ref_rise)))
        settle = {"pll": 3 * tp + 0.5e-9, "ref": 2 * tr + 1e-9, "gated": 0.0}
        judged = self.changes[:-1] if handed_on else self.changes
        errors = 0
        if handed_on:
            bounds = self.changes[1:]
        else:
            bounds = self.changes[1:] + [t[-1]]
        prev = self.mode_at(1e-9)
        for i, tc in enumerate(judged):
            new = self.mode_at(tc + 0.5e-9)
            t_next = bounds[i]
            start = tc + settle[prev] + settle[new]
            if "ref" in (prev, new):
                # the reference phases that start inside the handover time and last over 1.5 periods
                # are stops: the handover waits for them
                j = max(int(np.searchsorted(ref_t, tc)) - 1, 0)
                r_all = ref_t[j:][ref_t[j:] < t_next]
                for a, b in zip(r_all[:-1], r_all[1:]):
                    if b - a > 0.75 * tr and a < start:
                        start += b - max(a, tc)
            ok = True
            if start >= t_next:
                ok = False
                why = "no time left to check"
            elif new == "gated":
                m = (t > start) & (t < t_next)
                if np.any(w["v(clk_out)"][m] > self.half):
                    ok = False
                    why = "output not held low"
            else:
                ct = pll_t if new == "pll" else ref_t
                # the middle of every phase of the selected clock between start and the next change
                mids = [(a + b) / 2 for a, b in zip(ct[:-1], ct[1:])]
                mids = [x for x in mids if x >= start and x + delay < t_next]
                if len(mids) < 2:
                    ok = False
                    why = "fewer than 2 phases of the clock to check"
                else:
                    want = level_at(t, w["v(clk_pll)" if new == "pll" else "v(clk_ref)"], np.array(mids)) > self.half
                    got = level_at(t, w["v(clk_out)"], np.array(mids) + delay) > self.half
                    if np.any(want != got):
                        ok = False
                        why = "output differs from the selected clock"
            if not ok:
                errors += 1
                print("mux_post: %s window %d (%s to %s at %.4f ns): %s" % (self.name, i, prev, new, tc * 1e9, why),
                      file=sys.stderr)
            prev = new
        return len(judged), errors


def figure_lines(min_phase, tp, events, end, errors):
    """The bench's figures."""
    return "\n".join([
        # shortest high or low phase of clk_out over the run, in % of the PLL period
        "min_phase_pct = %.2f" % (100 * min_phase / tp),
        # select changes (edges of sel_pll and sel_ref within 1 ns are one change)
        "events = %d" % events,
        # clk_pll to clk_out at vdd/2, rising and falling, over the last 16 PLL periods
        "delay_ps = %.1f" % (end["delay_rise"] * 1e12),
        "delay_fall_ps = %.1f" % (end["delay_fall"] * 1e12),
        # clk_out's high time over its period, and the mux's own supply power, the same 16 periods
        "duty_pct = %.2f" % (100 * end["duty"]),
        # clk_pll's own high time at the mux's pin (the bench sets its source for 50%)
        "duty_in_pct = %.2f" % (100 * end["duty_in"]),
        "power_uw = %.1f" % (end["power"] * 1e6),
        # select windows whose output did not carry the selected clock (or stay low when gated)
        # once the handover had time to finish
        "mode_errors = %d" % errors])


def main():
    """The figures of one whole run of the deck (its waveforms in mux.raw)."""
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if vdd_text is None:
        fail("SIGNOFF_VDD is not set")
    run = Run(waves(os.path.join(run_dir, "mux.raw")), float(vdd_text))
    min_phase, sense, at = run.shortest_phase()
    print("mux_post: shortest phase %.1f ps, %s, from %.4f ns" % (min_phase * 1e12, sense, at * 1e9), file=sys.stderr)
    end = run.end_figures()
    events, errors = run.windows(0.5 * (end["delay_rise"] + end["delay_fall"]))
    print(figure_lines(min_phase, run.tp, events, end, errors))


if __name__ == "__main__":
    main()
