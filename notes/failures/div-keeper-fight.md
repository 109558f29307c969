# div: the first keepers slowed the cell until it miscounted

**Symptom.** div23 with a weak inverter (w 0.42, L 0.5 to 1) fed back onto each held node from a
minimum reading inverter: at tt, 1.5 GHz, N = 16, cell 0's M never rose (m0 flat), and at 2.07 GHz
(1.1 x the ring's maximum at tt) cell 0 divided by 3 with p = 0 (fb periods of 24 for N = 16).

**Cause.** A keeper of that kind fights its stage on every change until the reading inverter
flips: md rose to 0.88 V and fell back when clk rose (its keeper held it low), and the toggle
loop's sd fall and sn rise took 113 and 102 ps against 52 and 42 ps without keepers. A second
form, keepers whose clocked feet were shared by four nodes, let a rising sa charge held-low nodes
(ma, md) through the shared foot, and was no faster.

**Fix.** Keepers that never meet their stage's drive: a p-latch node (floating while clk is high)
is held high through the data part of its own pull-up stack (on exactly when its pull-down is off)
and held low through its own clocked NMOS; an n-latch node (floating while clk is low) is held low
through the data part of its pull-down and held high through its own clocked PMOS. The remaining
contention is only while a k node lags its node, which the weak keeper device (L = 0.5) keeps
small. Top frequency at tt, N = 17 and 31, at the first-cut sizes: 1.60 to 1.70 GHz with these
keepers, against 2.13 to 2.25 GHz with no keeper (both with junctions and wire loads); the rest
was won back by size (div-junction-speed.md).
