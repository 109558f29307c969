# loop: the settling run's first step limit lost the pull-in at ff

**Symptom.** The loop bench stopped at ff (2026-12-22): the settling run at its first step limit,
500 ps, gave fb edges more than 0.45 of a reference period from every reference edge, and the
bench failed on the pairing, although the same run at 250 ps settled (offset -21.9 ps, settled
by 0.72 us).

**Cause.** At ff the loop starts with fb 10.9 ns after the reference and pulls in hard; at a
500 ps step limit the pump's pulses are too coarsely resolved and an edge pair fell apart. A step
too coarse for the run is what the halving is there to find, but the bench treated the failed
pairing as a failure of the loop.

**Fix.** A settling run whose edges do not pair counts as moved, and the step limit is halved on
(tests/test_run.py has both cases).
