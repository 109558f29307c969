# pfd: the bench printed a gain error of exactly 0

**Symptom.** The pfd bench, rewritten to measure in its .control block, printed
pfd_gain_error_ps = 0 at tt while its own cycle lines showed (up - dn) - offset of 0.7 ps at
-2 ns and 4.7 ps at +2 ns.

**Cause.** The per-cycle error was held in a vector named `ge`. In ngspice's control language
`ge`, `gt`, `le`, `lt`, `eq` and `ne` are comparison operators, so `if ge > gain` compared
something else and never took the branch.

**Fix.** The vectors are named gerr and gainmax. No vector of a bench's .control block takes the
name of an operator or a command (reset, tf, op): the pfd bench's reference and feedback edge
times are tref and tfb for the same reason.
