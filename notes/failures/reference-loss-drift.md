# logic: vctrl moves more than 30 mV when the reference stops in lock

**Symptom.** The logic bench's reference_stops_in_lock cases: vctrl moved 18.4 mV at tt (code 12)
and 51.8 mV on the ss 125 C curves at N = 32 (code 30, with tt's unit current) in the first
microsecond of the loss, against the architecture's 30 mV budget for reference loss.

**Cause.** After the last reference edge at t0, the PFD turns dn on at fb's next edge (t0 + 40 ns)
and holds it until ref_lost tri-states the pump. The fb domain sees the reference only through
its heartbeat, sampled by two synchronising flops, and sets ref_lost on the second unchanged
sample in ACQUIRE and LOCKED: about four fb periods (160 ns) of dn, 13 pC at code 30 into
C1 + C2 = 257 pF.

**Attempts.**
1. The limit in lock cut from two unchanged samples to one (WATCH_LOCK = 1, a copy of the tree,
   2026-12-23; cases reference_stops_in_lock, _ss_125c, offset_sweep_through_zero, lock_tt_n32):
   11.6 mV at tt and 31.4 mV at ss, every case passed. Not kept: in lock fb's rising edges
   coincide with the reference's, so the heartbeat changes inside the synchroniser's sampling
   aperture and a running reference can leave one unchanged sample, the reason for the limit of
   two. The model's Icarus flops have no aperture and cannot show that false alarm.
2. The heartbeat launched on the reference's falling edge, half a period from fb's sampling
   edges in lock, with a locked flag in it (set only in LOCKED, cleared before the mode leaves
   LOCK) and a limit of one unchanged sample in LOCKED (a copy of the tree, 2026-12-23; all 25
   logic cases passed): 18.4 and 51.8 mV, the same as before. The half period of launch delay
   takes back the sample saved: ref_lost comes at t0 + 120 ns at the earliest either way. Not
   kept; in silicon it would remove the t0 + 160 ns outcome that the original scheme allows when
   the first synchroniser flop resolves late.
3. The bound (analysis of both runs): with the architecture's two synchronising flops the fb
   domain cannot set ref_lost before its third edge after the last reference edge, so dn runs
   at least 80 ns; at code 30 with tt's unit current that is the 31.4 mV of attempt 1, over the
   budget at ss. Meeting 30 mV at every code (up to 57 at ss) needs the pump itself to stop a dn
   pulse far longer than any in lock (an analog change to the PFD or the pump), not tried.
4. A limit on the pump pulse's width, enabled by the logic in LOCKED only (the model loop, a copy
   of the tree, 2026-12-24): a timer on UP or DN that turns the pump off for the rest of any pulse
   longer than tw = 4 ns, while the ref domain's lock register is set (that register stays set
   through an outage, since the ref domain is frozen; ACQUIRE keeps whole pulses for frequency
   acquisition). In model/cosim.sp the pump's enable was gated by the timer; the testbench brought
   the lock register out. Case reference_stops_in_lock at tt and on the ss 125 C curves at N = 32,
   ref_lost 5 fb edges after the last reference edge in every run:

   | curves (tests/cases) | tt, no limit | tt, limit | ss, no limit | ss, limit |
   |---|---|---|---|---|
   | vco bench of e175664 (codes 12, 30) | 20.5 mV | 0.5 mV | 51.6 mV | 1.3 mV |
   | the drawn ring, of 5ebc5f6 (codes 11, 17) | 16.9 mV | 0.4 mV | 27.6 mV | 0.7 mV |

   dn runs tw once instead of until ref_lost: Icp tw / (C1 + C2), 2.4 mV at code 63 with tt's
   unit current. With the limit the lock cases at tt and ss at N = 32 locked at the same times as
   without (29.16 and 31.20 us on both sets of curves), and the frequency-step case passed (5%
   followed in lock, 50% lost and locked again in ACQUIRE). Not kept in the tree: the figure is the transistor
   PFD's and pump's, and neither cell has the limit. What the cells would need: in the PFD or the
   pump, a delay of about 4 ns on UP OR DN (above the longest pulse in lock, the reset pulse of
   about 0.3 ns plus the phase error, and well below the 40 ns fb period) whose output, ANDed with
   the pulse and an enable, steers both sources to the dummy for the rest of the pulse as
   cp_en = 0 does; and that enable driven by a new pll_ctrl output, the lock register without
   ref_lost's gating. The limit caps the correction in LOCKED at tw a cycle, which the step case
   tolerates.

**State.** Open (signoff/pending, reference_loss_drift). On the drawn ring's curves the logic
bench gives 16.9 mV at tt (code 11) and 27.6 mV on the ss curves at N = 32 (code 17, tt's unit
current): inside 30 mV there, but about 1.6 mV a code unit, so over it above code 18 (the trim
allows up to 63). Attempt 4 meets the budget in the model at every code and needs the limit in
the transistor PFD or pump, with an enable output of pll_ctrl.
