# jitter: the divider's edge read a nanosecond of timing noise

**Symptom.** The first divider and PFD estimate took every node that crossed mid-rail in the
window from the clock edge to fb's edge. A few nodes gave sigma of 0.7 to 1 ns, and some 1 to
10 ps, where the others gave 20 to 150 fs.

**Cause.** Stack nodes inside the TSPC cells (xs4, xs5, xm4) and the flip-flop's reset stack
(a_1462_47#) cross mid-rail by charge sharing while the stack is open: no device drives them, so
the current that charges them at the crossing is near zero and noise over current has no
meaning. They are not on the path that times the edge.

**Fix.** The nodes are the edges' paths, named from the cells: the divider's critical path to fb
(cells/div23.spice), the kit flip-flop's clock-to-Q path, the PFD's output gates and the pump's
gating. A node missing from the run, or one that does not switch in its window, fails the budget.
