# pfd: the comparator's PMOS stage made the pulse spread at ss, -40 C

**Symptom.** With a five-transistor comparator (PMOS mirror load) and then a resistor-loaded pair
driving a CMOS inverter, the time from the ramp crossing 0.6 Vdd to rstb falling was 96 ps at ff
and 162 to 176 ps at ss (-40 C) and ss with low R (125 C), a 1.8 times spread that took the whole
pulse from 257 to 364 ps (scratch deck, zero offset, 2026-12-23). The pulse's own ramp spread
only 1.26 times.

**Cause.** The stage that turns the comparator's falling output into a rising b is a PMOS, and
pfet_01v8 is weakest at ss and cold (a 2 / 0.15 device carries 1.2 uA at Vsg 0.8 V there against
22 uA at tt): the comparator's output had to fall most of a volt before it conducted. A PMOS mirror
was slower still (its diode's gate area at the tail current). The transistor tail also left its
saturation as the pair's common source fell with the ramp.

**Fix.** The comparator's output rests at vpb, the level of a diode of the pull-up's kind biased
at 0.5 uA, so a few hundred mV of fall turn the pull-up on; the tail is a 1.4 k res_high_po (no
saturation voltage) switched like the ramp; the pair is lvt, w 3. The crossing-to-rstb time went
to 55 to 109 ps over the same corners, and the pulse to 1.26 to 1.30 times.
