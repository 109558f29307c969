# loop: the settling run's static offset moved with its step limit

**Symptom.** The settling run at tt (transistor pfd, cp, bias, lpf, vpreset around the fitted
module, band 7, code 13, 6 us) gave a static offset of +1.7 ps at a 200 ps step limit, -43.3 ps at
100 ps and -2.2 ps at 50 ps, at the default tolerances: halving never settled within 2 ps, and
each halving doubled the run. The offset also wandered by 5 to 20 ps from cycle to cycle. At ff
(band 0, code 12) the run at 500 ps with trtol = 1 did not lock at all: vctrl climbed to 1.19 V
while the module ran fast, and one run stopped on "timestep too small" at 2.5 us.

**Cause.** Two tolerances that scale with the wrong thing. The module's excess phase phx is a
node voltage in fb cycles, and its tolerance is reltol times its value: while the loop pulls in
from the tap, phx grows to 0.25 cycles at tt and past 5 at ff (11% start error at ff's Kvco),
so at reltol = 1e-3 the phase that places each fb edge carried 10 ps (tt) to 200 ps (ff) of
allowed error. The pump's pulses, 300 to 700 ps after each edge, were taken in steps of about
100 ps, which the default truncation error allowed.

**Fix.** reltol = 1e-4 in the settling deck (model/settle.sp). At tt 500 ps then reads -16.0 ps
and 250 ps -15.4 ps, against -15.2 ps at 200 and 100 ps with reltol = 1e-5 (a check at 2.7 times
the run time); at ff 500 ps reads -18.3 ps and 250 ps -17.5 ps, both locked by 0.84 us. trtol = 1
at the default reltol (-16.5 ps at 500 ps at tt) did not lock at ff. The halving starts at
500 ps: at 1 ns the loop lost lock at tt and at ff, with either option.
