lpf bench: the loop filter's R, C1, C2 from its impedance
Xdut vctrl vc1 0 lpf
* the 1 T resistor only gives vctrl a DC level; its 1e-12 S is 6e-7 of the admittance at 1 kHz
Vmid mid 0 {vdd/2}
Rdc  mid vctrl 1e12
* 1 A into vctrl: v(vctrl) is the impedance, 1/Z = jw C2 + jw C1 / (1 + jw R C1)
Iin  0 vctrl dc 0 ac 1

.control
* one point a decade, 1 kHz to 1 GHz: index 0 is 1 kHz, index 6 is 1 GHz
ac dec 1 1e3 1e9
let y  = 1/v(vctrl)
let w  = 2*pi*real(frequency)
* 1 kHz (w R C1 = 4e-3): Im(Y)/w = C1 + C2, 1.4e-5 low; 1 GHz (w R C1 = 3.8e3): Im(Y)/w = C2
* and Re(Y) = 1/R, 7e-8 off
let ct = imag(y[0])/w[0]
let c2 = imag(y[6])/w[6]
let r  = 1/real(y[6])
let c1 = ct - c2
let fz = 1/(2*pi*r*c1)
let fp = 1/(2*pi*r*c1*c2/ct)
let lpf_r_kohm = r/1e3
let lpf_c1_pf = c1*1e12
let lpf_c2_pf = c2*1e12
let lpf_ctot_pf = ct*1e12
let lpf_c_ratio = c1/c2
let lpf_fz_khz = fz/1e3
let lpf_fp_mhz = fp/1e6
echo "lpf_r_kohm = $&lpf_r_kohm"
echo "lpf_c1_pf = $&lpf_c1_pf"
echo "lpf_c2_pf = $&lpf_c2_pf"
echo "lpf_ctot_pf = $&lpf_ctot_pf"
echo "lpf_c_ratio = $&lpf_c_ratio"
echo "lpf_fz_khz = $&lpf_fz_khz"
echo "lpf_fp_mhz = $&lpf_fp_mhz"
.endc
.end
