# trim: the closed-loop -3 dB above 1.8 MHz with G = 510

**Symptom.** The model bench's new reading of the bandwidth, the closed-loop -3 dB of
G / (1 + G) over every N, band and corner after trim, missed the specification's 1.8 MHz with
the trim constant G = 510: bw3db_max_mhz 1.854 at ss 125 C and 2.082 at ff -40 C, and 2.125
at tt (N = 16, band 4; computed from that run's sweep table, which was made before the figure), while the crossover read 0.851 to 1.376 MHz (bw_min_mhz, bw_max_mhz) and met
its rows. bw3db_min_mhz was 1.30 to 1.49 MHz.

**Cause.** The -3 dB lies 1.48 to 1.56 times above the crossover at these margins (61 to 63 deg,
1.3 to 2.1 dB of peaking), so a crossover above about 1.17 MHz misses it. G was set for a
nominal fc of 1.1 MHz, and the trimmed fc spreads about 1.4 times at each corner and 1.6 times
over the three: the pump codes are small (4 to 36 over the 408 pairs, 305 of them 10 or less),
so round(G / dC) moves fc by up to 1 / (2 code), about 10% at code 5, and the code's jumps do
not fall on the same pairs at each corner.

**Fix.** G = 411 (nominal fc 0.886 MHz), found on the three corners' sweep tables by computing
the small-signal loop for each G (the codes, hence Icp, from the same counts), then run at
each corner:

| corner | fc MHz | -3 dB MHz | PM deg | sampled PM deg | jitter ps | lock us |
|---|---|---|---|---|---|---|
| tt | 0.775 to 1.072 | 1.153 to 1.631 | 61.4 | 60.6 | 8.96 (7.85 with 510) | 30.4 |
| ss 125 C | 0.722 to 0.965 | 1.089 to 1.498 | 62.4 | 61.5 | 7.03 (6.12) | 31.0 |
| ff -40 C | 0.813 to 1.132 | 1.205 to 1.690 | 58.7 | 57.7 | 9.40 (8.02) | 33.5 |
 Both readings hold only for G = 410 to 423; 411 lies one step inside the
plateau 410 to 412 (at 409 the least fc at ss falls to 0.690 MHz; at 413 the greatest -3 dB at
ff rises to 1.781). The price is jitter: 8.96 ps at tt and 9.40 at ff (ring 6.56 and 7.52, filter R 6.01 and
5.55 ps), within the 15 ps limit and the 12 ps stretch, over the 8 ps budget. Lock time did
not move at any corner. With 411, 56 of the 408 pairs sit at the clamp 4 (dC up to 148, where
G / dC is 2.8), so there the loop runs wider than nominal. What widens the margins is the
ring's tuning (lower Kvco, so larger codes and finer rounding), not G.

**Counting at 16.** With the search and the trim counting at N = 16 (dC16 = dC N / 16, the code
round(G N / (16 dC16))), 24 of the 408 pairs round to another code, and CI on cbc5dda (G = 411)
missed bandwidth_low at ss: 0.690 MHz. The same sweep tables recomputed for each G left one
value, G = 413 (nominal fc 0.890 MHz): the model bench then gives fc 0.705 to 0.965 MHz at ss and
-3 dB up to 1.745 MHz at ff (at 412 the least fc at ss stays 0.690, at 414 the greatest -3 dB at
ff is 1.805 on the tables).
