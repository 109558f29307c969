# cp: mismatch in the switch drive moved UP's window against DN's by up to 17 ps

**Symptom.** With make-before-break steering and the enlarged B (cp-buffer-offset.md, attempt 1),
equal pulses at code 16, 0.3 Vdd read -0.36 to +1.29 fC over the ten seeds, where the pump's DC
mismatch explains 0.4 fC at most (seed 9: Iup 40.23, Idn 39.37 uA; its windows 456.7 and 434.1 ps
against 451.4 and 446.0 ps nominal; scratch decks, tt, 2026-12-23).

**Cause.** The window of each side is set by four gate edges through the input nand or nor, the
cross-coupled pair and two inverters, all near minimum width: 85 to 100 ps a stage, 260 ps from the
pin to the switch. Mismatch moved single edges by 3 to 10 ps (seed 9: sond 7 ps late, sofd 11 ps
late at the rising edge), and the two sides' edges are independent.

**Fix.** Every gate of the path three times as wide (input gates included: with them at the first
cut's size the spread was -0.53 to +0.68 fC against -0.20 to +0.63 fC, both with the buffer of cp-
buffer-offset.md). The switch gates then follow the pins by 145 to 175 ps. The pump's inputs load
the PFD's output inverters with 6 um of gate on up and dn (2 um before) and 7.5 um on upn and dnn
(2.5 um before).
