# model: the pump's block run read a current still moving at code 16

**Symptom.** The model bench failed at every corner after the pump's DAC units grew to four times
their area: its block run read the UP current at code 16 as 37.48 uA and then 42.67 uA over two
200 ns windows at the end of a 1.6 us hold (tt), over its 0.1% settling check.

**Cause.** Each level of the block run changes the code. Switching a bit moves the charge of its
units' gates onto the gate line pg, and the Miller capacitor across Mr carries the kick to rt:
rt rose to 2.3 V and fell to 0.2 V, and A1 took about 1.6 us to bring it back (tt, the block run's
deck with its nodes written out). With units of four times the gate area the kick is four times
the first cut's, and the 1.6 us hold that had settled to 2e-5 no longer did.

**Fix.** The block run holds each level 4 us (its run stays under 5 s). The pump itself is
unchanged: the code is static while the loop runs. The recovery matters to the logic, which
writes the code once before it closes the loop: listed for the logic (pump_code_settling in the
pending list).
