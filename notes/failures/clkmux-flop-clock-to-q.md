# clkmux: the flip-flops' clock to q grew to the clock's low phase

**Symptom.** With junction areas and wire loads in the cell, a scratch run of the mux alone
(800 MHz PLL clock with 50 ps edges, sel_pll raised and dropped) read the PLL synchroniser's
clock to q at 0.34 ns (q rising) and 0.50 ns (q falling) at ss, 1.71 V, 125 C, and 0.38 and
0.52 ns at ss, 1.71 V, -40 C. The cell's own premise is that an enable changes only while its
clock is low: 0.5 ns at 1 GHz, 0.625 ns at 800 MHz. The mux bench at tt still passed (glitch_free
49.64%, no mode errors).

**Cause.** The slave path was minimum-sized for a cell without junctions: the local clock's
second inverter (0.42/0.84) opens the slave TG's pfet late, the minimum TG (0.42) and the master
NAND's 0.84 um pfets charge the slave node slowly, and the slave NOR's 0.42 um nfet pulls q down
through the gating NAND, the idle NOR, the hold inverter, their junctions and the wire.

**Fix.** cp's inverter 0.84/1.68, master NAND pfets 1.68, slave TG 0.84/0.84, slave NOR
0.84/3.36; the clock's own load stays one unit inverter. Clock to q then 0.31/0.38 ns at ss,
125 C and 0.34/0.40 ns at ss, -40 C (0.25/0.30 ns at tt). The mux bench at tt read the same
glitch_free and duty (49.64 and 50.16%) and 167.5 uW against 149.7 uW (budget 500).
