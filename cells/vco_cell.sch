v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -700 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -660 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 -620 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -400 -580 0 0 {name=p4 lab=vp}
C {devices/ipin.sym} -400 -540 0 0 {name=p5 lab=b0}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=b1}
C {devices/ipin.sym} -400 -460 0 0 {name=p7 lab=b2}
C {devices/ipin.sym} -400 -420 0 0 {name=p8 lab=b0n}
C {devices/ipin.sym} -400 -380 0 0 {name=p9 lab=b1n}
C {devices/ipin.sym} -400 -340 0 0 {name=p10 lab=b2n}
C {devices/iopin.sym} -400 -300 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p12 lab=vss}
T {vco_cell: current-starved inverter of the ring} -1000 -1500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -1000 0 0 {name=MPC0
L=0.155
W=1.41
nf=1
mult=42
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -980 -1030 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1020 -1000 0 0 {name=l25 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} -980 -970 0 1 {name=l26 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} -980 -1000 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {PMOS starving base leg (K = 1): m units of the PMOS unit, on vp from the 1:1 mirror} -890 -990 0 0 0.2 0.2 {layer=4}
T {legs switched by the band bits: K = Wstarve/Wcore = (42 + 12 b0 + 24 b1 + 48 b2)/42 = 1 + 2b/7} -890 -970 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} -100 -1150 0 0 {name=MPS1
L=0.15
W=3.4
nf=1
mult=12
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -1180 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 -1150 0 0 {name=l31 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} -80 -1120 0 1 {name=l32 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} -80 -1150 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {band switch 1: Lmin, 3.4 um a unit (2.4x Wp), drops 47 mV at 0.8 Vdd, ss 125 C} 10 -1140 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} -100 -1000 0 0 {name=MPC1
L=0.155
W=1.41
nf=1
mult=12
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -1030 0 1 {name=l36 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} -120 -1000 0 0 {name=l37 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} -80 -970 0 1 {name=l38 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} -80 -1000 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {PMOS starving leg 1: 12 units = 2/7 of m, on vp} 10 -990 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1150 0 0 {name=MPS2
L=0.15
W=3.4
nf=1
mult=24
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -1180 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -1150 0 0 {name=l43 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 820 -1120 0 1 {name=l44 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 820 -1150 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {band switch 2: Lmin, 3.4 um a unit (2.4x Wp), drops 47 mV at 0.8 Vdd, ss 125 C} 910 -1140 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1000 0 0 {name=MPC2
L=0.155
W=1.41
nf=1
mult=24
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -1030 0 1 {name=l48 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 780 -1000 0 0 {name=l49 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 820 -970 0 1 {name=l50 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 820 -1000 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {PMOS starving leg 2: 24 units = 4/7 of m, on vp} 910 -990 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1150 0 0 {name=MPS3
L=0.15
W=3.4
nf=1
mult=48
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -1180 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -1150 0 0 {name=l55 sig_type=std_logic lab=b2n}
C {devices/lab_pin.sym} 1720 -1120 0 1 {name=l56 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 1720 -1150 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {band switch 3: Lmin, 3.4 um a unit (2.4x Wp), drops 47 mV at 0.8 Vdd, ss 125 C} 1810 -1140 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1000 0 0 {name=MPC3
L=0.155
W=1.41
nf=1
mult=48
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -1030 0 1 {name=l60 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 1680 -1000 0 0 {name=l61 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1720 -970 0 1 {name=l62 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1720 -1000 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {PMOS starving leg 3: 48 units = 8/7 of m, on vp} 1810 -990 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -700 0 0 {name=MP
L=0.155
W=1.41
nf=1
mult=42
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -980 -730 0 1 {name=l66 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} -1020 -700 0 0 {name=l67 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -980 -670 0 1 {name=l68 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -980 -700 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {core PMOS: m units of Wp/L, balanced to MN at Vgs = Vds = Vdd/2} -890 -690 0 0 0.2 0.2 {layer=4}
T {Every sized device: m = 42 units of the balanced unit cell,} -890 -670 0 0 0.2 0.2 {layer=4}
T {Wn 0.42 um (minimum), Wp 1.41 um, L 0.155 um. From sizing} -890 -650 0 0 0.2 0.2 {layer=4}
T {run 1 (make size; sizing/README.md): Wp gives the NMOS's} -890 -630 0 0 0.2 0.2 {layer=4}
T {current at Vgs = Vds = Vdd/2 (tt, 27 C); the dichotomy on L} -890 -610 0 0 0.2 0.2 {layer=4}
T {reached 880 MHz in band 7 at 0.8 Vdd, ss 1.71 V 125 C, with} -890 -590 0 0 0.2 0.2 {layer=4}
T {the ring's wire loads, at L = 0.1588 um; on the 5 nm grid} -890 -570 0 0 0.2 0.2 {layer=4}
T {L = 0.155 um gives 948 MHz (chain), 947 MHz (closed ring).} -890 -550 0 0 0.2 0.2 {layer=4}
T {L is not 2 Lmin: the kit's PMOS balanced at Vdd/2 needs} -890 -530 0 0 0.2 0.2 {layer=4}
T {Wp = 12.8 um at L = 0.21 um, none under 20 um from 0.26 um} -890 -510 0 0 0.2 0.2 {layer=4}
T {(failure note vco-balance-long-l). m = 42 from the ring's} -890 -490 0 0 0.2 0.2 {layer=4}
T {power budget, 3 to 5 mW at 800 MHz, tt (design review DR-7).} -890 -470 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -400 0 0 {name=MN
L=0.155
W=0.42
nf=1
mult=42
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -980 -430 0 1 {name=l72 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -1020 -400 0 0 {name=l73 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -980 -370 0 1 {name=l74 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -980 -400 0 1 {name=l75 sig_type=std_logic lab=vss}
T {core NMOS: m units of the minimum Wn/L} -890 -390 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -250 0 0 {name=MNC0
L=0.155
W=0.42
nf=1
mult=42
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -980 -280 0 1 {name=l78 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -1020 -250 0 0 {name=l79 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -980 -220 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -980 -250 0 1 {name=l81 sig_type=std_logic lab=vss}
T {NMOS starving base leg (K = 1): m units of the NMOS unit, on vctrl} -890 -240 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} -100 -250 0 0 {name=MNC1
L=0.155
W=0.42
nf=1
mult=12
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -280 0 1 {name=l84 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -120 -250 0 0 {name=l85 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -80 -220 0 1 {name=l86 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} -80 -250 0 1 {name=l87 sig_type=std_logic lab=vss}
T {NMOS starving leg 1: 12 units = 2/7 of m, on vctrl} 10 -240 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=MNS1
L=0.15
W=1.26
nf=1
mult=12
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -130 0 1 {name=l90 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l91 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} -80 -70 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 -100 0 1 {name=l93 sig_type=std_logic lab=vss}
T {band switch 1: Lmin, 1.26 um a unit (3x Wn), drops 49 mV at 0.8 Vdd, ss 125 C} 10 -90 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=MNC2
L=0.155
W=0.42
nf=1
mult=24
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l96 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l97 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l98 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l99 sig_type=std_logic lab=vss}
T {NMOS starving leg 2: 24 units = 4/7 of m, on vctrl} 910 -240 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MNS2
L=0.15
W=1.26
nf=1
mult=24
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l102 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l103 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l105 sig_type=std_logic lab=vss}
T {band switch 2: Lmin, 1.26 um a unit (3x Wn), drops 49 mV at 0.8 Vdd, ss 125 C} 910 -90 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -250 0 0 {name=MNC3
L=0.155
W=0.42
nf=1
mult=48
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -280 0 1 {name=l108 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=l109 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1720 -220 0 1 {name=l110 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 1720 -250 0 1 {name=l111 sig_type=std_logic lab=vss}
T {NMOS starving leg 3: 48 units = 8/7 of m, on vctrl} 1810 -240 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=MNS3
L=0.15
W=1.26
nf=1
mult=48
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l114 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l115 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l117 sig_type=std_logic lab=vss}
T {band switch 3: Lmin, 1.26 um a unit (3x Wn), drops 49 mV at 0.8 Vdd, ss 125 C} 1810 -90 0 0 0.2 0.2 {layer=4}
