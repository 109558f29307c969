# jitter: every charge kick read 0.25 ps too late

**Symptom.** The first kicked-ring run at tt gave the ring's impulse sensitivity an offset of
about -3e11 rad/C over the whole cycle, where the node is held and should show almost none.
Kicks of no charge (the same PWL breakpoints) stepped the edges by 0.20 to 0.31 ps each, the
fit's residual was 142 fs, and 40 kicks spread over 5.7 rad instead of a whole cycle.

**Cause.** The ring had not settled when the fit began: vp settles with a time constant of about
3 cycles from the operating point, and the period still moved by 2 ps over the first 12 cycles.
The period measured there placed the kicks on too short a cycle, and one straight line through
the record shared the drift out among the kicks' steps.

**Fix.** 20 cycles before the first kick, the period measured over cycles 12 to 19, and the fit
from cycle 12. Six empty kicks stay in the run: at tt they now read 1 +- 39 fs (taken off every
step), the residual is 10 to 12 fs, and doubled kicks agree with twice the single ones to 2.5%.
