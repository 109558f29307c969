# pll_ctrl

pll_ctrl calibrates and watches the loop. It runs in three clock domains: the reference (25 MHz),
the divided clock fb (constrained at 5.6 ns: the ring's maximum, 10% over, divided by 16) and
the APB clock pclk (up to 50 MHz).
The ref domain holds the start-up sequence and the lock detector (pll_seq.sv), the fb domain
counts fb edges and watches the reference (pll_fbmon.sv), and the pclk domain holds the registers
(pll_apb.sv). The constants of the sequence are in pll_ctrl_pkg.sv, and model/trim.py reads G, the
code's clamp and floor, the windows and the taps from that file, so the model cannot drift from
the logic. The file list is pll_ctrl.f.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| ref_clk | in | 1 | reference |
| fb_clk | in | 1 | divided clock from div |
| rst_n | in | 1 | reset of the whole IP, asynchronous assert, released by each domain (ref, fb, pclk) on its own clock |
| strap_en, strap_n, strap_bypass | in | 1, 6, 1 | boot without software; tied pins, read once out of reset |
| pclk, presetn, psel, penable, pwrite, paddr, pwdata | in | APB3 | register bus, 6-bit byte address; presetn resets the bus interface only |
| prdata, pready, pslverr | out | APB3 | pready is always 1 |
| bias_en | out | 1 | bias on |
| band | out | 3 | ring band |
| cp_code | out | 6 | pump code, 4 to 63 after trim, 16 on trim_fail |
| cp_en | out | 1 | pump enabled (0: both sources steered to the dummy) |
| pfd_rst | out | 1 | PFD held in reset |
| n_div | out | 6 | divide ratio: 16 in BAND, LOCATE and TRIM, the target N (16 to 32) otherwise |
| vp_en, vp_tap | out | 1, 4 | preset ladder on, tap 0 to 10 (0.30 + 0.05 tap Vdd) |
| sel_pll, sel_ref | out | 1, 1 | output mux selects (both 0: output gated low) |
| lock | out | 1 | lock pin |

## Sequence

In reference cycles. A count is the number of fb edges over a window, judged two cycles after the
window ends. BAND, LOCATE and TRIM count with the divider at 16 whatever the target N (n_div = 16
in those states); from CLOSE on n_div is N, and CLOSE's preset wait covers the change. A ring at
N x fref then gives MB x N / 16 edges in MB cycles: the searches' target is N counts in 16 cycles.

| step | what happens | cycles |
|---|---|---|
| BIAS | bias on, PFD in reset, pump off, preset at 0.55 Vdd | 50 |
| BAND | binary search over the eight bands at 0.55 Vdd (first window after 24 cycles of settling, then 8), target N counts in 16 cycles at 16; the nearer of the two bands around the target, in counts, is kept. If the search ends on band 7 counting low, band 7 is counted again at 0.80 Vdd (band 0 high: at 0.30 Vdd), and only a miss of 2 counts or more sets out_of_range | 80 to 130 |
| LOCATE | binary search over the taps for the first one that reaches N counts (24 cycles of settling a tap), starting from the preset tap's count. The lock point lies between that tap and the one below; m is the nearer of the two in counts | 40 to 130 |
| TRIM | a pair of taps centred on the lock point to a quarter tap step, from LOCATE's last two counts: the two taps around it (0.05 Vdd apart), or the two neighbours of a tap that it lies within a quarter step of (0.1 Vdd apart). Each is counted at 16 over MG = 64 cycles after 32 of settling; dC16 = C_hi - C_lo over 0.1 Vdd (twice the difference for a pair 0.05 Vdd apart); cp_code = clamp(round(G N / (16 dC16)), 4, 63) with G = 420, or 16 with trim_fail when dC16 < 8 (DC_FLOOR x MG / 64) | about 215 |
| CLOSE | preset at tap m, then presets off, PFD released and pump on. The wait covers the pump's settling after a code step (up to 6.2 us at ss); a reference loss in CLOSE starts it again | 160 |
| ACQUIRE | windows of 32 cycles; two in a row within 32 +- 1 counts set lock, then sel_pll (unless bypass). Eight windows without lock restart from BAND | 70 and up |
| LOCKED | a window off by 2 counts or more sets loss_of_lock and returns to ACQUIRE with band and code held | |
| HALT | after out_of_range or trim_fail: pump off, preset at tap m, output gated, until a new CTRL | |

A new N, restart or en written over APB gates the output and starts again from BAND (from BIAS
when the PLL was off). Bypass selects the reference at once and leaves the loop alone.

### The trim's pair

The code holds the loop's gain only as well as the pair's secant matches the ring's slope at the
lock point. A secant gives the slope near its own centre, and the ring's curve bends hard in the
lower half of the window, so the pair is centred on the lock point. LOCATE ends with the counts
C_below at tap nlo - 1 and C_above at nlo, which place the lock point p = (N - C_below) / (C_above -
C_below) of the way through that step. For p below 1/4 the pair is nlo - 2 and nlo, for p above 3/4
it is nlo - 1 and nlo + 1, and otherwise nlo - 1 and nlo; at the window's ends the pair keeps to the
window. The pair's centre is then within a quarter tap step of the lock point, where the two
neighbours of the nearest tap could be half a step off. For example, on the crossings bench's curves
at tt, 1.89 V and -40 C, N = 16 in band 5 locks at 0.47 Vdd: the taps 0.40 and 0.50 Vdd gave 0.75
times the slope there, and the taps 0.45 and 0.50 Vdd give 1.01 times.

### Where a count's meaning changed with the count at 16

Until the searches counted at 16, every count was taken at the target N, so the searches compared
against 16 counts in 16 cycles and the trim took round(411 / dC) of the pair's counts at N. Now:

- BAND and LOCATE compare against N counts in 16 cycles (MB x N / 16). A count step is 1/N of the
  target rather than 1/16, so the nearest-band and LOCATE choices resolve finer above N = 16, and
  the window-end recount's miss of 2 counts is 2/N of the target (12.5% at N = 16, 6.25% at 32;
  it was 12.5% at every N).
- TRIM's dC16 is the pair's difference at 16 over 0.1 Vdd: dC16 = dC_N x N / 16, so the code is
  round(G N / (16 dC16)), the same as round(G / dC_N) up to the counts' rounding. Counted at 16,
  dC16 holds the ring's Kvco alone (MG Kvco 0.1 Vdd / (16 fref)), whatever N.
- The trim_fail floor is on dC16: DC_FLOOR x MG / 64 = 8 (a Kvco of 0.28 GHz/V), where it was 4
  counts at N (the same at N = 32, twice as strict at N = 16).
- TRIM's C_lo and C_hi fields read the counts at 16 (about 4 N at MG = 64), saturating at 511.
- ACQUIRE and LOCKED count at N, as before: 32 +- 1 in 32 cycles.

G, MG (up to 256), CODE_MIN and the floor are single constants in pll_ctrl_pkg.sv. The fb count is
11 bits: the ring's maximum (about 2.6 GHz) over 16 gives 1664 edges in 256 cycles, and 2047 leaves
23% margin. The window timer is 9 bits (windows up to 256 cycles), and the division's width
follows G (DIV_W holds G x 32 + 16 x 2047).

## Reference loss

The ref domain keeps a heartbeat: a 3-bit Gray count of reference edges and a 2-bit mode (off,
search, close, lock) that tells the fb domain its limit. The fb domain samples it through two
flops and sets ref_lost once it reads the same value for 16 fb samples in BAND, LOCATE and TRIM
(fb may run at up to about 6.5 times the reference there: the ring's top over 16), 4 in CLOSE and 2 in ACQUIRE and LOCKED (a
running reference leaves at most one). ref_lost at once forces cp_en to 0, pfd_rst to 1, sel_pll
and the lock pin to 0, whatever the frozen ref domain holds, and band and code stay as they are.

Each time the fb domain sets ref_lost it toggles a request. When the reference returns, the ref
domain sees the request, marks ref_lost in STATUS, clears lock and sel_pll, drops any open window,
and one cycle later returns the same toggle (lock_clear). ref_lost clears only when lock_clear
matches the request, so a reference that comes back for a few edges and stops again is held off
again: the pump is not enabled until the ref domain has re-entered ACQUIRE. A loss before CLOSE
restarts from BAND; a loss in CLOSE resumes CLOSE with its whole wait (the pump's current may
still be settling from the code step), the preset on and the pump off; a loss in ACQUIRE or LOCKED
re-enters ACQUIRE with the PFD released at a reference edge.

ref_lost comes a fixed number of fb edges after the last reference edge: the first sample of the
stopped heartbeat, the mode's number of unchanged samples, and the two synchronising flops that
bring each sample in, so 5 fb edges in ACQUIRE and LOCKED, 7 in CLOSE and 19 in the searches. The
logic bench judges that count in every case whose reference stops.

## Crossings

These are all the signals that cross between the three domains.

| | signal | from, to | scheme |
|---|---|---|---|
| (a) | fb edge count, 11 bits | fb to ref | Gray-coded counter register, two flops, converted to binary in the ref domain |
| (b) | heartbeat: reference edge count (3 bits) and mode (2 bits) | ref to fb | Gray count and Gray-ordered mode in one register that changes one bit a cycle (the count stands still on the cycle the mode changes; the two mode steps that change both bits pass through a value that only loosens the limit for one sample), two flops |
| (c) | ref_lost | fb to ref and pclk | to ref as its request toggle, two flops; to pclk as a level, two flops |
| (d) | CTRL word and its request toggle | pclk to ref | word held steady while the request is open; toggle through two flops, acknowledge toggle back through two flops. A CTRL write while a request is open is refused with pslverr. Word, toggle and the acknowledge's flops are reset by rst_n, as the ref domain is, never by presetn |
| (e) | status word (flags, state, TRIM, LOCKTIME) | ref to pclk | two flops; pclk takes a new word only when two samples in a row agree |
| (f) | lock_clear | ref to fb | toggle, two flops |

The straps are tied pins: each domain reads them once, on its first cycle out of reset.

## Resets

rst_n resets the whole IP; presetn resets only the bus interface (the status and ref_lost
synchronisers of crossings (e) and (c) on the pclk side, and the status register). rst_n reaches
each domain through its own reset synchroniser (asynchronous assert, release on the domain's
second edge): ref, fb and pclk. The CTRL word, its request toggle and the acknowledge's
synchroniser live in rst_n's pclk domain, so both ends of crossing (d) are reset together:

| reset alone | CTRL reads | the ref domain runs |
|---|---|---|
| presetn | the last write | the last write, with no restart |
| rst_n | the straps (N clamped to 16 .. 32) | the straps, from IDLE or BIAS |

Neither leaves request and acknowledge unequal, so the ref domain never takes a word that CTRL
does not read. The ref domain clamps a received N to 16 .. 32 as it clamps the straps (the bus
refuses others, so only a corrupted word needs it). Until CTRL holds the straps, two pclk edges
after rst_n's release reaches pclk, a CTRL write is refused with pslverr.

## Registers

| address | name | access | fields |
|---|---|---|---|
| 0x00 | CTRL | read, write | [0] en, [1] bypass, [2] restart (reads 0), [3] clear sticky flags (reads 0), [13:8] N (16 to 32, else pslverr), [18:16] band override, [19] band override on, [29:24] code override, [30] code override on |
| 0x04 | STATUS | read | [0] lock, [1] loss_of_lock, [2] ref_lost, [3] out_of_range, [4] trim_fail, [5] busy (a CTRL write in flight), [11:8] state |
| 0x08 | TRIM | read | [2:0] band, [3] the pair is 0.1 Vdd wide (0: 0.05 Vdd), [9:4] code, [13:10] the pair's lower tap, [22:14] C_lo, [31:23] C_hi (the trim's counts at 16 over MG cycles, 511 above) |
| 0x0c | LOCKTIME | read | [15:0] reference cycles from the start of the sequence to lock |

CTRL resets to the straps on rst_n, not on presetn. STATUS reads lock as 0 and ref_lost as 1 while the fb domain holds
ref_lost, so both are right during an outage. loss_of_lock and ref_lost stay set until clear;
out_of_range and trim_fail describe the last calibration and clear when a new one starts. Any
other address, and a write to a read-only register, answers pslverr and writes nothing.

## Checks

`make rtl` runs Verilator's lint (-Wall), elaborates the design in Yosys with read_slang, and runs
the reset test (tests/rtl/reset_tb.sv) in Icarus: every output is sampled each 0.25 ns from
reset through 25 reference cycles and none may be X or Z. The logic bench (benches/logic.py) runs
pll_ctrl in the loop model case by case (among them each reset alone after one and after two
CTRL writes, the reference lost in each state with its detection latency, and frequency steps of
the reference in lock), and the model bench's lock_us comes from cold starts of the same loop.

The flow bench (flow/run.py, the README's "The logic's flow") takes the same file list through
the kit's stock OpenROAD flow on sky130hd; its SDC (flow/pll_ctrl.sdc) bounds each direction of
the crossings above and checks no hold across domains.
