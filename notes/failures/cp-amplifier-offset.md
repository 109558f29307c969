# cp: the pump's DC mismatch took half of the switched-charge budget under mismatch

**Symptom.** With the make-before-break steering and the folded-cascode B, the cp bench under
mismatch (tt, seeds 1 to 10, `signoff sim signoff/paced_ring.toml cp --corner tt`) read
cp_charge_offset_ps 5.6 to 17.7 ps against 20; sample 9 read 14.9 to 17.7 ps in all four cases,
with Iup 2.2% above Idn (cp_match_pct 0.21 to 2.82% over the samples, 2026-12-23).

**Cause.** A DC mismatch m adds m x 450 ps to the net charge of equal pulses (the pulse and the
overlap): 9.7 ps at 2.2%. Taking the mismatch off one group of devices at a time (mult = 1e6,
operating points of sample 9 and sample 7, code 16): the reference amplifiers A1 and A3 gave 1.0
and 0.9%, Mr and Mnr 0.7 and 0.4%, the cascode amplifiers A2 and A4 0.4 and 2.4%, the resistor
strings 0.1% and the DAC units under 0.05%. A2's pair (nfet 1/4) and lvt load (2/2) and A4's
load (nfet 2/2) were the smallest devices on the pump's current path.

**Fix.** The four amplifiers' pairs and loads at four times their area and the same ratio (A1
pair 8/4, load 32/8; A3 pair 8/4, load 16/4; A2 pair 2/8, lvt load 4/4; A4 pair 8/4, load 4/4):
sample 9 1.48%, sample 7 1.21%. The same bench then read cp_match_pct 0.25 to 1.58% and
cp_charge_offset_ps 4.0 to 15.2 ps. Mr and Mnr, now the largest share, are left at four units:
more units would raise Iref and the power budget with it.
