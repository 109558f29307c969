PACED-RING design review
========================

The plan was reviewed twice before design work, and the loop bench's three runs once more when
they replaced the whole transistor run in CI. Each reviewer had only the specification and the plan,
worked concrete cases through it and reported faults with their failing case. Each row below is one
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
     - the ten-cycle runs last 0.48 us (model/loopbench.py), with no expected failure of their measures, in CI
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
