PACED-RING design review
========================

The plan was reviewed twice before design work, and the loop bench's three runs once more when
they replaced the whole transistor run in CI. Each reviewer had only the specification and the plan,
worked concrete cases through it and reported faults with their failing case. The first release
was then reviewed as a whole (its cells, benches, model, logic and flow, and its figures): findings
DR-15 to DR-30 at the end of the table, of which DR-15 to DR-18, DR-20 to DR-25 and DR-29 are
built and run here; DR-19, DR-26 and DR-30 wait for the ring's new tuning, DR-27 and DR-28 for the
fractional mode. Each row below is one
such fault: the case, its severity, the fix carried into the plan, and the test or run that covers
it, with its status in this project. Severity is *serious* where the case breaks a row of the
specification or the lock, and *minor* where it costs margin or run time.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR-1
     - ss, N = 32: band 7 counts 11 to 13 of 16 at the 0.55 Vdd preset, and the band search flags
       out_of_range although the range row certifies 800 MHz (mirror case ff, N = 16, band 0)
     - serious
     - 11 preset taps from 0.30 to 0.80 Vdd, and a saturated search counts again at the window end
       before it flags
     - pll_ctrl's band search counts again at the window's end (rtl/pll_seq.sv). Logic bench,
       cases lock_ss_125c_n32 and lock_ff_-40c_n16 (band 7 counting low at ss, band 0 counting
       high at ff, both recounted and locked), and every lock_* case; the model bench's cold
       starts at N = 16, 24, 32 and a band edge at every corner (row lock_time). model/trim.py
       makes the same choice for the model's sweep, which refuses no (N, band) pair at any corner
   * - DR-2
     - the gain trim on a mid-window secant gives fc 0.65 MHz at tt near 0.3 Vdd
     - serious
     - trim on the tap pair 0.1 Vdd apart that brackets the lock point
     - model/trim.py's bracket_pair; the model bench sweeps every N and band after that trim at every corner (rows bandwidth_low, bandwidth_high, phase_margin), in CI: met at every corner with the six-bit pump
   * - DR-3
     - in lock, ref sampled by fb flops reads one level every cycle, and ref_lost fires about 160 ns
       after lock
     - serious
     - a reference-domain Gray heartbeat sampled by two fb flops, with a longer limit in the search
     - crossing (b) of rtl/README.md. Logic bench, case offset_sweep_through_zero (the logic's
       reference moved -1 to +1 ns through 0 against the PFD's, 50 cycles at each of nine
       offsets, in lock: no ref_lost); the reference_stops_* cases see a stopped reference
       flagged
   * - DR-4
     - a reference that stops mid-lock leaves STATUS and the lock pin reading locked, and its
       return reuses a half-finished search
     - serious
     - ref_lost into the pclk domain, the lock pin resolved in the fb domain, open windows dropped
       on return, ACQUIRE times out to BAND
     - logic bench, cases reference_stops_in_lock, reference_stops_in_band and
       reference_stops_in_trim: pump tri-stated, PFD reset, output gated and lock pin low within
       0.3 us, band and code held, STATUS read over APB in the gap (lock 0, ref_lost 1), then the
       search again (before CLOSE) or ACQUIRE (after) and lock
   * - DR-5
     - ff, 1.89 V, 0.3 Vdd: band 0 runs 1.5 to 2 times faster at 125 C than at -40 C, so a bottom
       budget set cold fails range_low hot
     - serious
     - band 0's bottom budget (360 MHz) set at ff and tt, 125 C
     - row vco_band0_bottom at -40 and 125 C at every corner, in CI: met
   * - DR-6
     - R = 10 k at 125 C gives 8.5 ps from the filter resistor alone
     - serious
     - R about 2.5 k, C1 about 240 pF, C2 = C1/16, Icp about 40 uA
     - the filter (lpf, R 2.5 k at tt); row jitter from the model bench's budget, in CI: met at every corner
   * - DR-7
     - a minimum-width ring draws 0.3 mW and gives about 10 ps on its own
     - serious
     - m parallel units of the balanced cell (3 to 5 mW), L of twice the minimum where range allows
     - vco_ring with the balanced cell's m units; rows vco_ring_power (tt) and jitter, in CI: met
   * - DR-8
     - an 8 us transistor run with a 6 us step window reads 500 ppm from the acquisition tail, and
       takes 100 to 110 minutes on 2 cores
     - serious
     - start at the transistors' own lock voltage with the divider set by .ic, settle, then
       measure over whole reference periods
     - the loop bench starts pll_core at its own lock voltage in the loop deck, the divider by .ic (rows locked, start_offset), in CI at every corner
   * - DR-9
     - a lock flag that rises while the output is still gated reads as locked
     - minor
     - lock time is the latest of the flag, the output enable and phase settling within 400 ps
     - model/cosim.py's lock_time, tested in tests/test_cosim.py (each of the three parts the
       latest in turn); the model bench's lock_us from cold starts at every corner (row
       lock_time); the logic bench's lock_* cases check that sel_pll is never high without lock
       and follows it, and that LOCKTIME reads the cycles to lock
   * - DR-10
     - a ten-cycle run started 40 ps off in phase reads 115 ppm and fails `locked` on a correct loop
     - serious
     - the reference placed from the first fb edge of a pre-run of the same deck plus the settling
       run's static offset, within 10 ps
     - the loop bench's pre-run places the reference; row start_offset (<= 10 ps) at every corner, in CI
   * - DR-11
     - absolute step figures pass a dead pump (correction_sign +1) and fail an exact model with
       another static offset (27%)
     - serious
     - step responses differenced against the run without the step, for the transistors and the
       model alike
     - measure.step_response and step_figures, tested in tests/test_step.py (a dead pump gives correction_sign -1 and a residual of 100%; an exact model with another offset gives step_error_pct 0); rows correction_sign, model_agreement and step_residual at every corner, in CI
   * - DR-12
     - at ff the ten-cycle runs and a 10 us settling run at 25 ps steps take 46 to 56 core-minutes
     - minor
     - a 6 us settling run whose step is found by halving, beside the lock-voltage search
     - the settling run (6 us, its step halved from 500 ps until the offset moves by less than 2 ps) runs beside the lock-voltage search; the loop bench's cost is printed at every corner and stated in the README
   * - DR-13
     - ss, code 30: a reference that returns for four edges and stops again lets the pump sink
       37 mV a round until vctrl leaves the window
     - serious
     - lock_clear a toggle for each loss, the pump held off until the reference domain sees
       ref_lost low
     - logic bench, case reference_returns_for_four_edges: back for four edges, then for twelve
       (the pump on again), each time stopped again; the pump stays off through the second gap
       and vctrl holds. The [[fault]] logic_clear_level (ref_lost cleared on the acknowledge's
       level) must fail that case
   * - DR-14
     - a 0.44 us run leaves 0.2 ns after the eleventh fb edge, and a lagging reference's last pump
       pulse is cut off
     - minor
     - ten-cycle runs last 0.48 us, with no expected failure of their measures
     - the ten-cycle runs last 0.48 us (benches/loop_bench.py), with no expected failure of their measures, in CI
   * - Second review, case 1
     - a reference returning after a long outage lets the fb domain clear ref_lost before the
       reference domain clears lock and sel_pll, passing a clock far above 800 MHz with the lock
       pin high
     - serious
     - the fb domain holds ref_lost until the reference domain acknowledges that lock and sel_pll
       are cleared (crossing f)
     - logic bench, case reference_returns_after_long_outage: 8 us without reference with a
       2 uA droop on vctrl, which moves the ring by about a third; output gated and lock pin low
       from the loss until the relock
   * - Pump code range (found by the model bench)
     - ss, N = 32, band 2: the lock point sits near the top of the vctrl window, Kvco 460 MHz/V,
       dC = 9 wants code 57; a five-bit DAC stops at 31 and the loop crosses over at 0.43 MHz
       against the specification's 0.7
     - serious
     - the DAC widened to six bits (code 1..63), the unit current and G unchanged, the cascode
       doubled for code 63; the logic's clamp becomes 4..63
     - the model bench's bandwidth rows at every corner, in CI (model bench with the six-bit
       pump, 2026-12-22: bw_min 0.932, 0.733, 0.994 MHz at tt, ss, ff); pll_ctrl's cp_code is six
       bits with the clamp 4..63, and model/trim.py reads G and the clamp from the logic's
       package
   * - Pump code step (found by the model bench)
     - a code write swings the reference's gate line; the pump current takes up to 6.2 us to
       settle (bit 5, ss)
     - minor
     - the logic waits after it writes the code before it closes the loop
     - pll_ctrl's CLOSE lasts 160 reference cycles (6.4 us) after the code is written; the
       logic bench's and the model bench's lock times include it
   * - Reference loss at high codes (review of the six-bit proposal)
     - ss, code 50 and more: the pump's charge over the two fb samples that detect a lost
       reference moves vctrl about 38 mV, over the 30 mV budget
     - minor
     - none yet
     - measured by the logic bench: 18.4 mV at tt (code 12, case reference_stops_in_lock) and
       51.8 mV on the ss 125 C curves at code 30 with tt's unit current (case
       reference_stops_in_lock_ss_125c). Detection takes about four fb cycles (two synchronising
       flops, then two unchanged samples), not the two the budget assumed. Three attempts
       (notes/failures/reference-loss-drift.md): one unchanged sample in lock (11.6 and
       31.4 mV, unsafe in silicon), the heartbeat on the reference's falling edge (no change),
       and the two-flop bound (at least 80 ns of dn, 31.4 mV at ss code 30): open
       (signoff/pending, reference_loss_drift); an analog limit on dn was not tried
   * - DR-15
     - 8 of 9 schematic cells gave no as, ad, ps or pd (the kit's default of zero drops every
       drain and source junction) and no net carried a wire load; with junctions, pfd_reset at ss
       read 430.0 ps and vpreset's leakage at ff, 1.71 V, 125 C 3.10 nA
     - serious
     - as, ad, ps and pd on every transistor from its width and fingers, as the kit's symbols
       compute them; an estimated wire load on every routed net, with a table of the estimates in
       each cell; every bench again at every corner and crossing
     - tests/test_cells.py reads every netlist in cells/ and fails on a transistor without as,
       ad, ps or pd and on a routed net without its load (with self-tests on small netlists that
       must fail), in CI. Every bench at every corner in CI on 1e15fb6 on the new cells, and the
       five crossings (Corners, Results): met. vpreset's leakage, mended with a junction
       replica on vc1 (the failure note "vpreset: the switches' junctions leaked 3 nA off vc1 hot"), reads at most
       0.095 nA (ff, 1.71 V, 125 C)
   * - DR-16
     - ff, 1.89 V, 125 C: the divider's dynamic nodes leak, fb stops at N = 32, 400 MHz and
       chatters at 30 MHz, where the band search counts; the model's ideal divider hid it
     - serious
     - a keeper on every held node of div23; the divider judged from the lowest counted frequency
       (band 0 at 0.30 Vdd) to 1.1 times the ring's maximum, at -40 and 125 C
     - div23 with keepers (its devices three times larger); the div_temp bench (N = 16, 31, 32 at
       band 0's 0.30 Vdd frequency, 400 MHz and 1.1 times the maximum, at -40 and 125 C at
       every corner, so ff, 1.89 V, 125 C is in CI): rows div_ratios_hot, div_ratios_cold,
       div_start_temp and div_fb_high_temp, met in CI on 1e15fb6, with div_power within its
       budget. The fault div_sd_keeper (sd's keeper left out) fails div_ratios_hot in signoff's
       faults check. The model's divider is still ideal in lock_time and the logic bench; the
       div bench judges the cell itself
   * - DR-17
     - the PFD's reset delay rested on a near-threshold PMOS biased from a Vdd divider: 626.5 ps
       at ss, 1.71 V, -40 C; 430 ps at ss, 125 C with junctions
     - serious
     - the delay's current made as the pump's unit current is (DR-29)
     - pfd: a ramp of Rref C (I = 0.4 Vdd / Rref, Rref a res_high_po, into an nfet's gate,
       against a comparator at 0.6 Vdd). Rows pfd_reset (tt, ss, ff), pfd_reset_crossings (1.71 V,
       -40 and 125 C) and pfd_reset_temperature_ends (the corner's supply, -40 and 125 C) at every
       corner, in CI on 1e15fb6: met, 250 to 400 ps at every point (Corners, Results). The
       capacitor is a MOS gate, not a MIM: the kit's resistor and capacitor corners move together
       and a res_high_po into a MIM spans 1.82 times, more than the window's 1.6 (the failure note
       "pfd: a res_high_po into cap_mim_m3_1 spans more than the pulse's window"). The pending
       item for the pulse away from the corners is closed
   * - DR-18
     - the pump was judged at DC only: a lagging dummy buffer or switches that inject charge pass
       cp_match and cp_flatness; the switched charge was printed and judged by no row
     - serious
     - a row on the net charge of equal UP and DN pulses, set from the static phase error budget
     - the cp bench's switched-charge runs (equal 400 ps UP and DN pulses at codes 16 and 63, vctrl
       at both ends of the window): rows cp_switched_charge at every corner and
       cp_switched_charge_mismatch over the ten samples, each within 20 ps of the unit current's
       charge (the pump's 5% of a 400 ps pulse within the 100 ps static phase error budget,
       written beside the rows), met in CI on 1e15fb6; the pump's steering became
       make-before-break and its dummy buffer a folded cascode for it
   * - DR-19
     - Kvco 2.5 to 4.2 GHz/V at the 800 MHz lock point leaves the bands nothing to do (overlap
       184 to 192%) and makes vctrl's ripple and the filter resistor's noise count
     - serious
     - the ring's new tuning (the plan, Ring tuning)
     - partly built: the vco bench prints the band that the logic picks for 800 MHz, the lock point,
       Kvco there, band 7 over band 0 at that Vctrl and the supply pushing; rows vco_kvco_lock
       (<= 1500 MHz/V), vco_band_ratio (>= 2) and vco_lock_point (0.45 to 0.75 Vdd). In CI on
       ce035b3 today's ring misses the first two at every corner (2469 to 4190 MHz/V, 1.56 to
       1.78), listed (signoff/pending), and meets the third (0.486 to 0.638 Vdd); the ring itself
       is open
   * - DR-20
     - the closed-loop -3 dB frequency is 1.48 to 1.55 times the crossover, above 1.8 MHz in 51 of
       136 pairs at ff
     - serious
     - both readings of bandwidth as locked rows; the trim's spread at most 1.3
     - the model bench prints bw3db_min_mhz and bw3db_max_mhz (the closed-loop -3 dB over every N,
       band and corner after trim) and pm_sampled_min_deg (the exact sampled loop); rows
       bandwidth_closed_low and bandwidth_closed_high. With the trim constant G = 510 the -3 dB
       reached 2.13 MHz at tt; with the trim's pair centred on the lock point and G = 420 both
       readings hold at every corner and at the crossings of the ranges
       (notes/failures/trim-pair-crossings.md), met in CI on ce035b3 (fc 0.780 to 1.112 MHz, -3 dB
       1.156 to 1.659 MHz over the corners and crossings). The architecture's
       narrower loop budget and its 58 deg sampled margin are missed and listed (signoff/pending)
   * - DR-21
     - step_error_pct under 20 passes a loop gain 0.68 to 1.45 times the model's
     - serious
     - fc fitted to each step response, the transistors' against the model's
     - the loop bench fits fc to each step response (model/stepfit.py, the linear sampled loop, its
       gain the one parameter) and prints step_fc_error_pct; row model_agreement_fc (<= 20%);
       tests/test_stepfit.py: a loop of twice the gain and of 0.7 and 1.4 times fail it. Met in CI on
       ce035b3 (3.45, 1.54, 2.69%)
   * - DR-22
     - locked had no lower bound (-5000 ppm passed) and holds by construction
     - serious
     - locked within +-100 ppm; the settling run's figures as rows
     - the locked rows (+-100 ppm), settled and settled_phase, from the loop bench at every corner
       in CI on 1e15fb6 and on e3a0b13 (locked at ff -81.9 ppm there, with G = 411)
   * - DR-23
     - the control word crosses two reset domains: presetn alone after one CTRL write runs en = 0,
       n_div = 0 while CTRL reads en = 1, N = 32
     - serious
     - the plan, Resets
     - CTRL and its request toggle in rst_n's domain (rst_n synchronised into pclk), N clamped in the
       ref domain (rtl/pll_apb.sv, rtl/pll_seq.sv). Logic bench, cases reset_presetn_alone_after_one_write,
       reset_presetn_alone_after_two_writes, reset_rst_n_alone_after_one_write and
       reset_rst_n_alone_after_two_writes:
       CTRL's read-back against the ref domain's en, N and state; with the fix reverted on a copy all
       four failed (run once, from a patch on a copy). All pass in CI on e3a0b13
   * - DR-24
     - the watchdog's limit off by one and ACQUIRE's window start dropped pass every logic case
     - serious
     - the bench judges detection latency and drift; frequency steps in lock
     - every reference-loss case judges fb edges from the last reference edge to ref_lost against the
       design's count and the pump off at ref_lost (the LOCKED limit off by one failed
       reference_stops_in_lock on a copy); frequency_steps_in_lock (5% keeps lock; 50% sets
       loss_of_lock, holds band and code, relocks; a dropped ACQUIRE window failed it on a copy);
       frequency_step_times_acquire_out (ACQUIRE's timeout back to BAND); reference_stops_in_close
       (CLOSE resumed with its whole wait). All pass in CI on e3a0b13. A 5% step is followed inside one 32-cycle window
       by the 1 MHz loop, so it cannot set loss_of_lock. The drift stays on the pending list
       (reference_loss_drift: a pulse-width limit in LOCKED meets it in the model, not in the cells)
   * - DR-25
     - the flow's setup at the fast corner, hold at the slow, unconstrained endpoints and the
       router's checks were printed and not judged
     - serious
     - locked rows flow_setup_fast, flow_hold_slow, flow_unconstrained; own rows for the rest
     - the locked rows and the project's rows flow_route_drc, flow_antenna, flow_max_slew,
       flow_max_cap and flow_max_fanout (each 0, read from the flow's reports; a missing report
       fails) in the flow bench, in CI; fb_clk constrained at 5.6 ns (the drawn ring's 2.56 GHz at
       ff, 10% over, over 16); the clock tree clustered at 14 sinks so that each leaf stays within
       the SDC's max fanout of 16; every row met in CI on ce035b3
   * - DR-26
     - at N = 32, ss, the trim's counts cannot resolve a lower Kvco (2 counts in 12 to 20)
     - serious
     - count at N = 16, Mg raised until dC >= 50, code 16..63, lock budgeted again
     - partly built: BAND, LOCATE and TRIM count with the divider at 16 and the code is computed
       with the target N (rtl/pll_seq.sv, model/trim.py); the logic bench checks each lock case's
       band, tap and code against model/trim.py, and gives the same codes as before in all 12 lock
       cases; in CI on ce035b3 all 12 agree with model/trim.py (the TRIM register's pair too) and
       lock in 27.6 to 33.9 us, with G = 420 (the bandwidth rows met). Mg, G and the code's range wait for the ring's new tuning
   * - DR-27, DR-28
     - the fractional mode's noise counted one-sided; down-spread wraps at integer settings
     - serious
     - a switched larger filter resistor; the triangle subtracted from N_int.F
     - open: the fractional mode comes after the ring's tuning
   * - DR-29
     - a delay fed from the constant-gm bias goes as 1/(mu R^2): 2.2 times over temperature
     - serious
     - the delay's current made as the pump's unit current (a fraction of Vdd across a
       res_high_po), so that the delay goes as R C
     - as DR-17: the PFD's reference current is 0.4 Vdd across a res_high_po, forced by an
       amplifier inside the cell; pfd_reset_temperature_ends and pfd_reset_crossings at -40 and
       125 C at every corner, in CI on 1e15fb6: met
   * - DR-30
     - an overlap cap of 80% cannot be met
     - minor
     - only the lower bound (15%) stays
     - open: comes with the ring's new tuning
   * - Trim, crossings
     - tt, 1.89 V, -40 C, band 5: the trim's secant 0.75 of the lock point's slope; -3 dB 1.85 MHz
     - serious
     - pair centred on the lock point; G = 420
     - crossings bench's rows: met
