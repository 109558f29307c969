# div: the TSPC divider lost its count hot and slow

**Symptom.** The div bench at ff, 1.89 V, 125 C (`signoff sim signoff/paced_ring.toml div --corner ff
--at temp=125`, cells of commit 7645c8d): at 400 MHz, N = 32, fb gave no period at all ("no first fb
edge"): div_wrong_ratios 1, div_start_wrong 2. The design review found the same case, and fb
chattering with periods of 0.04 to 15 input periods at 30 MHz (the ring's band 0 at 0.30 Vdd there).

**Cause.** Every latch stage of div23 was dynamic: a held node is cut off from both rails and keeps
its value only until leakage moves it. At N = 32, 400 MHz, cell 4's clock stays in one phase for
20 ns, longer than the held nodes last at ff, 125 C; at the ring's lowest counted frequencies
(30.7 MHz at ff 125 C, 2.9 kHz at ss -40 C) every cell's phases are longer still. The bench ran
neither that temperature nor those frequencies, and the model's ideal divider hid it.

**Fix.** A keeper on every node that a stage can leave floating (sa, sd, sn, bb, ma, md, mn,
modout), each driven from the node's own inverse through paths that never meet the stage's drive
(div-keeper-fight.md), so the cell holds for any clock period. The new div_temp bench runs N = 16,
31, 32 at the ring's band 0 at 0.30 Vdd, 400 MHz and 1.1 x the ring's maximum, at -40 and 125 C at
every corner. The case above now divides right: the div bench at ff, 1.89 V, 125 C reads 0 wrong
ratios, 0 wrong starts and fb high for at least 1.525 ns, and div_temp there (30.7 MHz, 400 MHz,
2.58 GHz) 0 and 0.
