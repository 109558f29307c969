# The clock tree's leaves over the max fanout

Symptom: in CI on b6bad4a, the first run of the flow after the searches and the trim came to count
at N = 16 (which widened the ref domain's counters; that this is what moved the clock tree was not
checked), the flow bench's max fanout row failed: 2 pins (clkbuf_leaf_0_pclk/X, 17 loads against the SDC's 16,
at both Liberty corners). With CTS_CLUSTER_SIZE = 16, 42 pins: every ref_clk leaf drove 17.

Cause: clock tree synthesis clusters the sinks by its own rule (larger clusters when left alone),
and the SDC's `set_max_fanout 16` is not an input to that clustering. With clusters of 16 each
leaf drove one load more than its cluster (17); which pin the extra load is was not looked into.

Fix: CTS_CLUSTER_SIZE = 14 in flow/config.mk (leaves of at most 15 loads). Flow bench at tt
(`signoff sim signoff/paced_ring.toml flow --corner tt`): 0 fanout, slew and capacitance
violators; setup 0.448 ns (slow), hold 0.143 ns (fast), DRC 0, LVS 0.
