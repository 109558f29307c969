PACED-RING block run: the loop filter's R, C1 and C2 (model/blocks.py)
* An AC current of 1 A into vctrl makes v(vctrl) the impedance Z; its admittance is
*   Y(jw) = jw C2 + jw C1 / (1 + jw R C1).
* Read at @F_MID@ Hz, near the loop's crossover, and at @F_HIGH@ Hz, above the pole, where model/blocks.py
* solves for R, C1 and C2 exactly; @F_LOW@ Hz, well below the zero (C1 + C2), checks the three.
* The 1 T resistor only gives vctrl a DC level (Vdd/2).

* ---- corner: models, temperature, vdd ----
@HEADER@

Xdut vctrl vc1 0 lpf
Vmid mid 0 {vdd/2}
Rdc  mid vctrl 1e12
Iin  0 vctrl dc 0 ac 1

.control
* one analysis a frequency, each read in its own plot
ac lin 1 @F_LOW@ @F_LOW@
let y = 1/v(vctrl)
let re = real(y)
let im = imag(y)
echo "block_value lpf_re_lo $&re"
echo "block_value lpf_im_lo $&im"
ac lin 1 @F_MID@ @F_MID@
let y = 1/v(vctrl)
let re = real(y)
let im = imag(y)
echo "block_value lpf_re_mid $&re"
echo "block_value lpf_im_mid $&im"
ac lin 1 @F_HIGH@ @F_HIGH@
let y = 1/v(vctrl)
let re = real(y)
let im = imag(y)
echo "block_value lpf_re_hi $&re"
echo "block_value lpf_im_hi $&im"
.endc
.end
