# mux: a shortest phase of 45.3% at ss that a finer time step does not show

**Symptom.** With its clocks and selects from kit cells, the mux bench at ss printed
min_phase_pct = 45.31 (566 ps, a high phase at 220.8 ns, in round A13), against 48.93 with ideal
sources. The mux's own output at that edge was 601 ps high; only outbuf's output was short.

**Cause.** The time step. The bench ran trap with a 100 ps largest step, which had agreed within
5 ps with a 25 ps step while the clocks were ideal linear ramps. The kit drivers' edges are
sharper, and on the first 262 ns at ss the output's crossings at 100 ps, 50 ps and 25 ps lay
50, 24 and 4.8 ps from those of a 10 ps run; at 10 ps that phase is 605 ps and the shortest of
the window 606 ps (48.5%). A tighter truncation tolerance (trtol = 1) at 100 ps or 25 ps still
left 13 ps.

With the kit drivers the 100 ps step had also moved the duty at tt from 50.10% to 51.50%, by a falling delay
18 ps longer than the rising one; at 25 ps the two delays are 257.0 and 258.9 ps and the duty
50.15%.

**Fix.** The bench's largest step is 25 ps, also in its short runs that set the PLL source's
width. It costs about 1.4 times the 100 ps run on that window (1270 s for the whole bench at tt
on a shared machine), so the bench's limit is 45 minutes.
