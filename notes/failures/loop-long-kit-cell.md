# make loop-long: the reference's kit buffer missing from the long configuration

Symptom: the first `make loop-long` (longruns/record.md, 2026-12-22 17:54 UTC) gave no row at any
corner. The bench command stopped at once with "signoff's netlist holds no
['sky130_fd_sc_hd__clkbuf_4']".

Cause: the loop deck's reference was moved behind a kit clock buffer (clkbuf_4, as a pad's would
drive it) for the loop bench in CI, and that bench's cell list gained the cell. The long
configuration keeps its own cell list, which was not updated.

Fix: clkbuf_4 added to the cell list of the loop bench in longruns/paced_ring_long.toml.
