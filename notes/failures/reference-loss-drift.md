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

**State.** Open (signoff/pending, reference_loss_drift), best safe figures 18.4 mV at tt and
51.8 mV on the ss curves with tt's unit current (about 41 mV with ss's own, scaled from the model
bench's 59.5 uA at code 30, not simulated).
