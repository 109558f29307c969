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
     - model/trim.py makes the band choice with the 11 taps and the window-end recount (out_of_range), tested in tests/test_run.py and tests/test_modelbench.py; the model bench's sweep refuses no (N, band) pair at any corner. The logic's own recount comes with pll_ctrl: open (signoff/pending, pll_ctrl)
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
     - the logic's: open until pll_ctrl and its logic bench are built (signoff/pending, pll_ctrl)
   * - DR-4
     - a reference that stops mid-lock leaves STATUS and the lock pin reading locked, and its
       return reuses a half-finished search
     - serious
     - ref_lost into the pclk domain, the lock pin resolved in the fb domain, open windows dropped
       on return, ACQUIRE times out to BAND
     - the logic's: open (signoff/pending, pll_ctrl and logic_case_reference_stops_mid_lock)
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
     - the logic's: lock time comes with the logic bench (signoff/pending, lock_time)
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
     - the logic's: open (signoff/pending, pll_ctrl and logic_case_reference_returns_gated)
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
     - the logic's: open (signoff/pending, pll_ctrl and logic_case_reference_returns_gated)
   * - Pump code range (found by the model bench)
     - ss, N = 32, band 2: the lock point sits near the top of the vctrl window, Kvco 460 MHz/V,
       dC = 9 wants code 57; a five-bit DAC stops at 31 and the loop crosses over at 0.43 MHz
       against the specification's 0.7
     - serious
     - the DAC widened to six bits (code 1..63), the unit current and G unchanged, the cascode
       doubled for code 63; the logic's clamp becomes 4..63
     - the model bench's bandwidth rows at every corner, in CI (model bench with the six-bit
       pump, 2026-12-22: bw_min 0.932, 0.733, 0.994 MHz at tt, ss, ff); the logic's side open
       (signoff/pending, pump_code_six_bits)
   * - Pump code step (found by the model bench)
     - a code write swings the reference's gate line; the pump current takes up to 6.2 us to
       settle (bit 5, ss)
     - minor
     - the logic waits after it writes the code before it closes the loop
     - open (signoff/pending, pump_code_settling)
   * - Reference loss at high codes (review of the six-bit proposal)
     - ss, code 50 and more: the pump's charge over the two fb samples that detect a lost
       reference moves vctrl about 38 mV, over the 30 mV budget
     - minor
     - none yet: the logic's reference-loss detection comes next
     - open (signoff/pending, reference_loss_drift_high_code)
