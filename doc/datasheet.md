# PACED-RING datasheet

Integer-N charge-pump PLL clock generator IP for a system on chip, SKY130 (sky130A), 1.8 V.

State of this sheet: the first cut. The ring oscillator (vco_ring) is drawn, and every figure
that involves it is on its extracted netlist ("extracted"); the other analog blocks are schematics
("schematic"); the closed loop's bandwidth, margin, jitter and lock time come from the behavioural
loop model fitted to those blocks at each corner ("model"), and the loop's spur, phase error and
power from transistor runs of the loop (the loop bench). The logic (pll_ctrl) is placed and routed
by the kit's stock OpenROAD flow. Every figure in the tables below comes from one run, CI's
`signoff run signoff/paced_ring.toml` on a clean clone of the commit named there; each line says
how it was made. The area of every block but the ring and the logic is an estimate.

Corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high), ff (1.89 V, -40 C,
low); the range figures also at -40 and 125 C at each corner. The logic's own corners are the
standard cells' Liberty: slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C).

## Features

- 400 to 800 MHz in 25 MHz steps from a 25 MHz reference, N = 16 to 32.
- Five-stage current-starved ring with eight bands (starving-to-core ratio K = 1 to 3) and a
  1:1 PMOS mirror; Vctrl tunes within a band from 0.30 to 0.80 Vdd.
- Self-calibrating at start: band search, gain trim of the pump's six-bit current (the loop's
  bandwidth held over bands, N and corners), preset of the filter before the loop closes.
- Lock and loss-of-lock detection, reference-loss watchdog (pump tri-stated, output gated within
  0.3 us), glitch-free bypass to the reference.
- APB3 registers, or boot on straps without software.

## Block diagram

```
 ref ──┬──────────────────────────────────────────────────────────┐ (bypass)
       ▼                                                          ▼
     ┌─────┐ up/dn ┌──────┐ vctrl ┌─────────┐  clk  ┌────────┐  ┌────────┐
 fb ►│ pfd ├──────►│  cp  ├───┬──►│vco_ring ├──┬───►│ clkmux ├─►│ outbuf ├─► clk_out (200 fF)
  ▲  └─────┘       └──┬───┘   │   └─────────┘  │    └────────┘  └────────┘
  │      code[5:0],en │     ┌─┴──┐ vc1 ┌───────┐│ band[2:0]
  │   nbias ┌────┐    │     │lpf ├─────┤vpreset││
  │  ◄──────┤bias│    │     └────┘     └───────┘│
  │         └────┘    │                         │
  └────────── div (5 x div23, N[5:0]) ◄─────────┘
      fb, ref ──► pll_ctrl (sequencer, band search, gain trim, lock, loss of lock,
                  reference loss, APB registers, straps, mux select)
```

## Pins

The IP is two parts joined at the SoC's top level: pll_core (the analog top, cells/pll_core.spice)
and pll_ctrl (the logic, rtl/). Pins of the IP as a whole:

| pin | dir | width | domain | meaning |
|---|---|---|---|---|
| ref | in | 1 | 25 MHz | reference clock, to pll_core's ref and pll_ctrl's ref_clk |
| clk_out | out | 1 | | output clock, 400 to 800 MHz (or the reference in bypass), drives 200 fF |
| rst_n | in | 1 | async | reset: asynchronous assert, released by each domain of pll_ctrl on its own clock; also resets the output mux's flops |
| strap_en, strap_n[5:0], strap_bypass | in | 1, 6, 1 | static | boot without software: enable, N, bypass; read once out of reset |
| pclk, presetn, psel, penable, pwrite, paddr[5:0], pwdata[31:0] | in | APB3 | pclk (up to 50 MHz) | register bus |
| prdata[31:0], pready, pslverr | out | APB3 | pclk | pready is always 1 |
| lock | out | 1 | | locked, and the reference present |
| vdd, vss | supply | | | 1.71 to 1.89 V, analog and logic |

Connections between the two parts (pll_ctrl's output to pll_core's input unless marked):

| pll_ctrl | pll_core | meaning |
|---|---|---|
| fb_clk (in) | fb (out) | divided clock |
| bias_en | bias_en | bias on |
| band[2:0] | band0..band2 | ring band |
| cp_code[5:0] | code0..code5 | pump code, 4 to 63 after trim |
| cp_en | cp_en | pump on (0: both sources steered to the dummy) |
| pfd_rst | pfd_rst | PFD held in reset |
| n_div[5:0] | n0..n5 | divide ratio |
| vp_en, vp_tap[3:0] | vp_en, vp_t0..vp_t3 | filter preset on, tap 0.30 + 0.05 tap Vdd |
| sel_pll, sel_ref | sel_pll, sel_ref | output mux select (both 0: output held low) |

## Registers

Byte addresses on the APB. Any other address, and a write to a read-only register, answers
pslverr and writes nothing.

| address | name | access | fields |
|---|---|---|---|
| 0x00 | CTRL | read, write | [0] en, [1] bypass, [2] restart (reads 0), [3] clear sticky flags (reads 0), [13:8] N (16 to 32, else pslverr), [18:16] band override, [19] band override on, [29:24] code override, [30] code override on |
| 0x04 | STATUS | read | [0] lock, [1] loss_of_lock, [2] ref_lost, [3] out_of_range, [4] trim_fail, [5] busy (a CTRL write in flight), [11:8] state |
| 0x08 | TRIM | read | [2:0] band, [3] the pair is 0.1 Vdd wide (0: 0.05 Vdd), [9:4] code, [13:10] the pair's lower tap, [22:14] C_lo, [31:23] C_hi |
| 0x0c | LOCKTIME | read | [15:0] reference cycles from the start of the sequence to lock |

CTRL resets to the straps. A CTRL write while the last one is not yet taken by the reference
domain answers pslverr (STATUS.busy). loss_of_lock and ref_lost stay set until cleared;
out_of_range and trim_fail describe the last calibration. STATUS.state: 0 idle, 1 bias, 2 band,
3 locate, 4 trim, 5 close, 6 acquire, 7 locked, 8 halt, 9 return.

## Operation

From reset or a CTRL write with en (in reference cycles at 25 MHz; rtl/README.md has the detail):
bias (50), band search over the eight bands at 0.55 Vdd counting fb against the reference, the
taps around the lock point, the gain trim (a pair of taps centred on the lock point to a quarter
tap step, 0.05 or 0.1 Vdd apart, counted over 64 cycles each: code = clamp(round(420 N /
(16 dC16)), 4, 63), dC16 the pair's difference over 0.1 Vdd), all three counting with the divider
at 16 whatever N, the filter preset at the lock point and the
loop closed at a reference edge, then two 32-cycle windows within one count set lock and select
the PLL. A window off by two counts or more in lock sets loss_of_lock and re-acquires with band
and code held. If the reference stops, the fb domain tri-states the pump, resets the PFD, gates
the output and drops lock at once, and holds them until the reference domain has answered that
loss. A frequency no band reaches sets out_of_range, a ring that does not tune sets trim_fail;
both halt with the output gated.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.71 | 1.80 | 1.89 | V |
| junction temperature | -40 | | 125 | C |
| reference frequency | | 25 | | MHz |
| divide ratio N | 16 | | 32 | |
| output frequency | 400 | | 800 | MHz, 25 MHz steps |
| APB clock | | | 50 | MHz |
| output load | | | 200 | fF |

## Characteristics

<!-- generated by doc/datasheet.py: from here to the end marker; do not edit by hand -->

Every figure below is from CI's `signoff run signoff/paced_ring.toml` on a clean clone of commit ce035b3; each line says how it was made.

| figure | limit | tt | ss | ff | how |
|---|---|---|---|---|---|
| band 0 at 0.30 Vdd, worst of -40 and 125 C, MHz | <= 400 | 6.15 | 0.713 | 30.8 | extracted, vco bench |
| band 7 at 0.80 Vdd, worst of -40 and 125 C, MHz | >= 800 | 1722 | 1211 | 2263 | extracted, vco bench |
| least overlap of adjacent bands, % | >= 10 | 192 | 192 | 184 | extracted, vco bench |
| cold start to lock, worst of N = 16, 24, 32 and a band edge, us | <= 40 | 30.6 | 31.2 | 33.7 | model with pll_ctrl |
| loop bandwidth (crossover) after trim, least over N and band, MHz | >= 0.7 | 0.798 | 0.781 | 0.827 | model |
| loop bandwidth (crossover) after trim, most over N and band, MHz | <= 1.8 | 1 | 0.962 | 1.11 | model |
| closed-loop -3 dB bandwidth after trim, least over N and band, MHz | >= 0.7 | 1.19 | 1.19 | 1.23 | model |
| closed-loop -3 dB bandwidth after trim, most over N and band, MHz | <= 1.8 | 1.52 | 1.49 | 1.66 | model |
| phase margin after trim, least, deg | >= 55 | 61.6 | 62.4 | 58.9 | model |
| integrated jitter at 800 MHz, 10 kHz to 12.5 MHz, ps rms | <= 15 | 8.36 | 7.03 | 9.4 | model: estimate from device noise |
| reference spur at 800 MHz, dBc | <= -32 | -73.4 | -62.3 | -92.1 (s) | loop bench (see note) |
| static phase error, ps | <= 300 | 15.1 | 2.03 (s) | 6.17 (s) | loop bench (see note) |
| mean frequency error in lock, ppm | >= -100 and <= 100 | 21 | -5.04 | -28.9 | loop bench: ten-cycle transistor run |
| output duty, shorter phase, % | >= 40 | 49.6 | 49.5 | 48.8 | loop bench: ten-cycle transistor run |
| shortest phase on a mux switch or a reference loss, % of the faster period | >= 40 | 49.6 | 48.6 | 48.6 | schematic, mux bench |
| supply power at 800 MHz, tt, mW | <= 28 | 6.07 |  |  | loop bench: ten-cycle transistor run |
| model against transistors on a phase step, % | <= 20 | 3.02 | 2.61 | 3.7 | loop bench |
| fc fitted to the phase-step responses, transistors against model, % | <= 20 | 3.45 | 1.54 | 2.69 | loop bench |

(s): from the loop bench's settling run, where the ten-cycle transistor run's two half-windows differ by more than 10% (still moving from its start); otherwise from the ten-cycle run in lock.

Range of each band, Vctrl 0.30 to 0.80 Vdd, MHz (extracted; vco bench):

| band | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| 0 | 0.0785 to 1400 | 6.15 to 1335 | 0.00285 to 924 | 0.713 to 902 | 1.28 to 1939 | 30.8 to 1797 |
| 1 | 0.0995 to 1499 | 7.79 to 1414 | 0.00358 to 1002 | 0.904 to 965 | 1.59 to 2055 | 38.5 to 1891 |
| 2 | 0.12 to 1580 | 9.42 to 1482 | 0.00427 to 1068 | 1.09 to 1019 | 1.88 to 2152 | 46.1 to 1973 |
| 3 | 0.141 to 1650 | 11 to 1541 | 0.00496 to 1124 | 1.28 to 1066 | 2.19 to 2234 | 53.5 to 2045 |
| 4 | 0.162 to 1711 | 12.7 to 1594 | 0.0056 to 1174 | 1.47 to 1109 | 2.48 to 2307 | 60.9 to 2110 |
| 5 | 0.182 to 1765 | 14.2 to 1641 | 0.00631 to 1216 | 1.65 to 1146 | 2.79 to 2370 | 68 to 2166 |
| 6 | 0.203 to 1812 | 15.8 to 1683 | 0.00692 to 1255 | 1.84 to 1180 | 3.08 to 2427 | 75 to 2217 |
| 7 | 0.222 to 1854 | 17.3 to 1722 | 0.00763 to 1289 | 2.02 to 1211 | 3.37 to 2477 | 81.9 to 2263 |

Overlap of adjacent bands, % of the mean of their centres (extracted; vco bench):

| bands | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| 0 and 1 | 193.2 | 192.2 | 191.9 | 193.0 | 193.9 | 187.2 |
| 1 and 2 | 194.7 | 192.9 | 193.7 | 194.1 | 195.0 | 186.9 |
| 2 and 3 | 195.7 | 193.3 | 194.9 | 195.0 | 195.9 | 186.5 |
| 3 and 4 | 196.3 | 193.5 | 195.7 | 195.6 | 196.4 | 185.9 |
| 4 and 5 | 196.9 | 193.7 | 196.4 | 196.1 | 196.8 | 185.4 |
| 5 and 6 | 197.3 | 193.8 | 196.9 | 196.5 | 197.1 | 184.8 |
| 6 and 7 | 197.6 | 193.8 | 197.3 | 196.8 | 197.4 | 184.2 |

Gain spread, Icp Kvco / N over every N and band, largest over smallest (model bench):

| | tt | ss | ff |
|---|---|---|---|
| before trim (code 16) | 2.25 | 4.78 | 1.81 |
| after trim | 1.26 | 1.23 | 1.35 |

Lock time from cold start, us (model with pll_ctrl through d_cosim, booting on its straps):

| corner | N = 16 | 24 | 32 | N at a band edge |
|---|---|---|---|---|
| tt | 30.60 | 30.60 | 29.20 | 29.20 (N = 29) |
| ss | 28.56 | 27.48 | 31.24 | 29.20 (N = 21) |
| ff | 33.72 | 32.32 | 30.60 | none (no band edge inside 400 to 800 MHz) |

Jitter at 800 MHz by source, ps rms, 10 kHz to 12.5 MHz (model: an estimate from device noise and simulated sensitivities; the reference is taken as ideal):

| source | tt | ss | ff |
|---|---|---|---|
| ring stages | 5.35 | 3.73 | 7.28 |
| ring mirror (vp) | 2.84 | 3.53 | 1.88 |
| ring, both | 6.05 | 5.13 | 7.52 |
| filter resistor | 5.67 | 4.68 | 5.55 |
| pump | 1.03 | 1.00 | 0.97 |
| divider | 0.06 | 0.09 | 0.05 |
| PFD | 0.15 | 0.27 | 0.11 |
| total | 8.36 | 7.03 | 9.40 |

The loop after trim at the crossings of the supply and temperature ranges, over every N and band, MHz (crossings bench: the model bench's sweep alone):

| corner, supply, temperature | fc least | fc most | -3 dB least | -3 dB most | PM least, deg |
|---|---|---|---|---|---|
| tt, 1.71 V, -40 C | 0.811 | 1.001 | 1.207 | 1.509 | 61.6 |
| tt, 1.89 V, -40 C | 0.812 | 1.041 | 1.209 | 1.575 | 61.6 |
| tt, 1.71 V, 125 C | 0.814 | 0.979 | 1.217 | 1.485 | 62.1 |
| tt, 1.89 V, 125 C | 0.784 | 1.035 | 1.171 | 1.578 | 61.9 |
| ss, 1.71 V, -40 C | 0.788 | 0.981 | 1.189 | 1.513 | 62.6 |
| ss, 1.89 V, -40 C | 0.791 | 0.973 | 1.194 | 1.498 | 62.6 |
| ss, 1.71 V, 125 C | 0.781 | 0.962 | 1.186 | 1.493 | 62.4 |
| ss, 1.89 V, 125 C | 0.790 | 0.947 | 1.201 | 1.467 | 62.4 |
| ff, 1.71 V, -40 C | 0.810 | 1.054 | 1.201 | 1.569 | 58.6 |
| ff, 1.89 V, -40 C | 0.827 | 1.112 | 1.226 | 1.659 | 58.9 |
| ff, 1.71 V, 125 C | 0.799 | 1.037 | 1.184 | 1.548 | 59.5 |
| ff, 1.89 V, 125 C | 0.780 | 1.040 | 1.156 | 1.552 | 59.2 |

Power at tt, 1.8 V, 27 C, mW:

| block | mW | how |
|---|---|---|
| vco_ring at 800 MHz, band 7, with its mirror, band inverters, dummies and tap buffer | 3.794 | extracted, vco bench |
| div at 800 MHz in, N = 32 | 0.608 | schematic, div bench |
| cp and bias at code 16 | 0.426 | schematic, cp bench |
| outbuf into 200 fF at 800 MHz | 0.864 | schematic, outbuf bench |
| clkmux at 800 MHz | 0.168 | schematic, mux bench |
| the whole IP at 800 MHz in lock (pll_core) | 6.066 | loop bench: ten-cycle transistor run |

The logic, pll_ctrl, through the kit's stock OpenROAD flow on sky130hd (flow bench):

| figure | value |
|---|---|
| standard cells (no fill or taps) | 3187 |
| core area, um2 | 90287 |
| worst setup slack, slow corner (ss, 1.60 V, 100 C), 5% derate, ns | 0.422 |
| worst hold slack, fast corner (ff, 1.95 V, -40 C), 5% derate, ns | 0.149 |
| worst setup slack, fast corner, ns | 2.689 |
| worst hold slack, slow corner, ns | 0.386 |
| DRC errors (Magic, the kit's full rules) | 0 |
| LVS mismatches (netgen, Magic's extraction against the routed netlist) | 0 |

Area, um2 (doc/area.py; the ring and the logic drawn, every other block estimated from its schematic):

The drawn ring: 3926 um2 against 5659 um2 of devices by this script's rule (device areas with a contacted diffusion each side), a ratio of 0.69: its stacks share diffusion.

| block | area, um2 | how |
|---|---|---|
| vco_ring | 3926 | drawn (layout/, its bounding box) |
| div | 781 | estimated: devices 1126 x 0.69 |
| pfd | 1614 | estimated: devices 392 x 0.69, passives 1220 x 1.1 |
| cp | 24330 | estimated: devices 15590 x 0.69, passives 12286 x 1.1 |
| lpf | 160479 | estimated: devices 0 x 0.69, passives 145890 x 1.1 |
| vpreset | 16418 | estimated: devices 15183 x 0.69, passives 5350 x 1.1 |
| bias | 823 | estimated: devices 143 x 0.69, passives 658 x 1.1 |
| outbuf | 55 | estimated: devices 80 x 0.69 |
| clkmux | 123 | estimated: devices 177 x 0.69 |
| pll_ctrl | 90287 | drawn by the flow (its core area) |
| total | 298836 | the sum, no floorplan margin |

<!-- end of the part generated by doc/datasheet.py -->

## Plots

Each is made by a committed script from a run; none is a committed waveform.

![tuning curves](tuning_curves.png)

Tuning curves of the eight bands, extracted ring, tt, ss and ff at -40 and 125 C (doc/datasheet.py
from the vco bench's logs of CI on ce035b3).

![lock transient](lock_transient.png)

Cold start to lock at 800 MHz (N = 32), tt: vctrl and the ring's frequency over each fb period
(model: the model's loop with pll_ctrl through d_cosim; doc/datasheet.py from the model bench's run
in CI on ce035b3).

![phase noise by source](phase_noise.png)

Phase noise at 800 MHz by source, tt, in the closed loop (model: an estimate from device noise and
simulated sensitivities, since ngspice's devices are silent in transient; doc/datasheet.py from the
model bench's jitter budget in CI on ce035b3). The reference is taken as ideal.

![vco_ring layout](vco_ring_layout.png)

The drawn ring, 146.3 x 26.8 um (layout/plot.py from `make layout`'s GDS).

## Known limitations

The open items of signoff/pending, each with its figure:

- When the reference stops in lock, the pump runs dn for about five fb periods before the
  logic tri-states it: vctrl moves 13.0 mV at tt and 21.0 mV on the ss 125 C curves at N = 32
  (logic bench, model, CI on ce035b3), about 1.6 mV a code unit, against the architecture's
  30 mV budget, which higher codes pass. The loop re-acquires from the held band and code when
  the reference returns.
- The loop's own budgets are missed where the specification's rows are met: the crossover 0.781
  to 1.112 MHz and the closed-loop -3 dB 1.186 to 1.659 MHz at the three corners (0.780 to 1.112
  and 1.156 to 1.659 MHz at the twelve crossings of the ranges) against the architecture's 0.8 to
  1.15 and 1.2 to 1.7 MHz, the gain spread after trim 1.23 to 1.35 against 1.3, the sampled
  loop's margin 57.9 deg at ff against 58, and the jitter 8.36 ps at tt and 9.40 at ff against
  the 8 ps budget (model and crossings benches, CI on ce035b3, G = 420). The pump codes are small
  (the ring's Kvco is high), so the trim's rounding spreads the loop.
- The ring's tuning misses the architecture's Ring tuning: Kvco at the 800 MHz lock point in the
  band that the logic picks is 2469 to 4190 MHz/V against at most 1500, and band 7 over band 0 at
  that Vctrl 1.56 to 1.78 against at least 2, at every corner and temperature end (extracted ring,
  vco bench, CI on ce035b3); the lock point itself lies at 0.486 to 0.638 Vdd, within 0.45 to
  0.75. A new ring is being designed.
- Only the ring is drawn: every other block's area is an estimate, and its wiring is estimated:
  each schematic gives every transistor its junction areas and perimeters from its width and
  fingers, and every routed net an estimated wire load (a table in each cell), not extracted
  wiring.
- The loop's figures come from the specification's two runs (a settling run with the fitted
  oscillator and divider, and ten-cycle transistor runs in lock); the whole transistor loop ran
  out of CI on the drawn ring's extraction with an earlier trim constant, G = 510 (today's is 420)
  (README, longruns/record.md).

