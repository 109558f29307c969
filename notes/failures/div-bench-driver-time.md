# div: the bench ran over its 15 minutes once its clock came through a kit cell

**Symptom.** `signoff sim ... div --corner tt` stopped at the bench's 15-minute limit (902 s, on a
machine shared with six other runs), with 29 of its 35 cases written. The same bench with an
ideal clock had taken about 8 minutes.

**Cause.** The clock now comes through clkbuf_8 and fb drives two kit flip-flops. On four of
the bench's cases run alone (tt, 1.6 GHz and 400 MHz, N = 16 and 31): 52 s with the ideal clock,
91 s with clkbuf_8 in front of clk, 104 s with the flip-flops on fb as well; buf_4 on n[5:0]
added nothing (107 s), and `.option bypass=1` took 15% off. The time points are within 10% of
each other, so each point costs about twice as much: the driver's sharp edges take more Newton
iterations than the source's linear ramps.

**Fix.** None in the circuit or the time step (the 1/15-period step is what keeps fb's edges
within 0.3 ps). The bench's limit is 45 minutes: on the shared machine it took 949 s at tt,
834 s at ss and 1383 s at ff.
