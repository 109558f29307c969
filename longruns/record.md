# Whole transistor loop runs

Written by `make loop-long` (the Makefile appends one section a run, failures too): the command's
exit status and the rows and figures that `signoff sim longruns/paced_ring_long.toml loop` printed
at tt, ss and ff. Each run is pll_core with every block its transistor cell, from the transistors'
own lock point, 3 us of settling and 50 whole reference periods.
