# logic: the CTRL word crossed two reset domains

**Symptom.** One CTRL write, then presetn alone: the ref domain saw request and acknowledge
unequal, took the word that presetn had put back to the straps and ran it (en = 0, IDLE, output
gated) while software had enabled the PLL. rst_n alone after two writes: the ref domain ran the
straps while CTRL still read the last write (the design review; reproduced by the logic bench's
reset cases on a copy with the old pll_apb.sv: all four fail).

**Cause.** CTRL and its request toggle (crossing (d)) were reset by presetn, the acknowledge by the
ref domain's rst_n. Either reset alone left one end of the toggle pair at 0 and the other where it
was.

**Fix.** rst_n resets the whole IP and presetn only the bus interface: rst_n has a third reset
synchroniser, into pclk, and CTRL, its toggle and the acknowledge's flops are in that domain. The
ref domain clamps a received N to 16 .. 32 as it clamps the straps, and the straps' N that CTRL
reads is clamped the same way. Two more repairs came out of the new cases:

- With CTRL on rst_n's pclk synchroniser, a CTRL write on the edge where that reset is released
  was dropped with no error (the logic bench's boot write at 180 ns: nothing started). A CTRL
  write is now refused with pslverr until CTRL holds the straps; software writes again.
- A reference lost in CLOSE resumed in ACQUIRE, so the pump was enabled without the rest of
  CLOSE's wait for its current to settle after the code step. It now resumes CLOSE with the whole
  wait (logic case reference_stops_in_close: 160 reference cycles after the return).

**State.** Fixed; logic cases reset_presetn_alone_after_one_write, _two_writes,
reset_rst_n_alone_after_one_write, _two_writes and reference_stops_in_close.
