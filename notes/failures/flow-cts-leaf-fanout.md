# The clock tree's leaves over the max fanout

Symptom: with the searches and the trim counting at N = 16 (wider counters in the ref domain), the
flow bench's max fanout row failed: 2 pins (clkbuf_leaf_0_pclk/X, 17 loads against the SDC's 16,
at both Liberty corners). With CTS_CLUSTER_SIZE = 16, 42 pins: every ref_clk leaf drove 17.

Cause: clock tree synthesis clusters the sinks by its own rule (larger clusters when left alone)
and then puts one pin more on each leaf buffer than its cluster size; the SDC's
`set_max_fanout 16` is not an input to the clustering.

Fix: CTS_CLUSTER_SIZE = 14 in flow/config.mk (leaves of at most 15 loads). Flow bench at tt
(`signoff sim signoff/paced_ring.toml flow --corner tt`): 0 fanout, slew and capacitance
violators; setup 0.448 ns (slow), hold 0.143 ns (fast), DRC 0, LVS 0.
