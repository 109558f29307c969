# cp: code 63 drooped at the top of the window (UP cascode Mcu too narrow for twice the current)

**Symptom.** With the DAC widened to six bits (bit 5, 32 units, on each side) and Mcu still
4 x 16/0.5, the cp bench with code 63 added read at ss cp_flatness 0.83% and cp_match 1.27%
(code 31 alone: 0.13% and 0.29% in operating points), and cp_match_mismatch missed: 5.32% at ss
sample 7 (10 samples, 0.84 to 5.32%; sample 7 is 4.2% off at code 31 and 4.6% at code 63 at
0.55 Vdd, and the droop at the top pushed it over). At tt: cp_flatness 0.52%, cp_match 0.87%.

**Cause.** Operating points at code 63, ss (1.71 V, 125 C), up on, vctrl = 0.8 Vdd: 124 uA through
Mcu with 0.12 V of Vds took Vsg 0.64 V, gcu fell to 0.93 V, and A2's input pair (tail 0.66 V)
neared the edge of saturation, so its gain fell to about 15: xu rose 7.6 mV above rt (2.5 mV at
0.55 Vdd), the UP units lost that much of their 0.143 V, and Iup fell 0.9% from 0.55 to 0.8 Vdd.
The transmission gates take 84 mV there, so Mcu cannot be given more Vds without wider
switches; widening them (16 / 6) only brought xu to 5 mV above rt.

**Fix.** Mcu 8 x 16/0.5 lvt: gcu 1.03 V at ss, 0.8 Vdd, code 63, and xu 1.8 mV above rt (0.4 mV
at 0.55 Vdd). Operating points (up and dn at 0.3, 0.55, 0.8 Vdd) then give at code 63 flatness
0.21 / 0.10 / 0.05% and match 0.30 / 0.23 / 0.16% at ss / tt / ff; codes 16 and 31 stay at
0.04 to 0.16% match. Code 4's xu sits 4.0 mV below rt at ss, 0.8 Vdd (2.8 mV with 4 units), a
constant offset that does not enter its flatness. A 2 uA, 20 ns kick into xu at codes 4 and 63
(ss, 0.8 Vdd) settles without ringing. The cp bench (codes 4, 16, 31, 63) then read cp_flatness
0.098 / 0.149 / 0.054% and cp_match 0.245 / 0.262 / 0.171% at tt / ss / ff, and cp_match under
mismatch 0.21 to 2.82% (tt), 0.34 to 4.37% (ss, sample 7) and 0.48 to 1.99% (ff).
