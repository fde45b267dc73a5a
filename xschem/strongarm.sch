v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -300 -540 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} -300 -520 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} -300 -500 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 -480 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT
l=0.2u
w=1.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {narrow tail limits the current, which raises gm/I of the pair and the gain ahead of the latch. L = 0.2 um trims the current at ff_hot} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1
l=0.5u
w=48.0u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l5 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 420 30 2 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {pair area for 1.1 mV of offset sigma. The width also raises gm/I, so less of the latch NMOS mismatch reaches the input} 360 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2
l=0.5u
w=48.0u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l9 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 820 30 2 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3
l=0.45u
w=16.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 2 0 {name=l13 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 20 230 2 0 {name=l15 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 20 200 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {about 0.4 of the latch NMOS mismatch reaches the input, so it gets a large area. No longer, to keep the ss_cold decision under 2 ns} -40 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M4
l=0.45u
w=16.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 2 0 {name=l17 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 420 230 2 0 {name=l19 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 420 200 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M5
l=0.3u
w=4.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 230 2 0 {name=l21 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 780 200 0 0 {name=l22 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 820 170 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 200 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {at most 0.1 of the latch PMOS mismatch reaches the input, so it is short for fast regeneration} 760 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M6
l=0.3u
w=4.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 430 2 0 {name=l25 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 20 370 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 400 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M7
l=0.5u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 430 2 0 {name=l29 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 380 400 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 420 370 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 400 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {reset switches at 1/0.5 um. A faster reset kicked the inputs up to 1.58 V behind the iso switch at ff_hot; this one keeps them near VDD and still settles in about 4 ns at ss_cold} 360 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M8
l=0.5u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 430 2 0 {name=l33 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 780 400 0 0 {name=l34 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 820 370 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 400 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M9
l=0.5u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 630 2 0 {name=l37 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 570 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 600 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {internal nodes reset too, to avoid memory between decisions, at the same slow rate} -40 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M10
l=0.5u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 630 2 0 {name=l41 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 380 600 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 420 570 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 600 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MN11
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 570 2 0 {name=l45 sig_type=std_logic lab=bufn}
C {devices/lab_pin.sym} 780 600 0 0 {name=l46 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 820 630 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 600 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {small equal loads on the latch, because the SR latch input load depends on its state. Low threshold, because when hot both latch nodes dip below VDD/2 before the latch resolves} 760 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP11
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 830 2 0 {name=l49 sig_type=std_logic lab=bufn}
C {devices/lab_pin.sym} -20 800 0 0 {name=l50 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 20 770 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 800 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MN12
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 770 2 0 {name=l53 sig_type=std_logic lab=bufp}
C {devices/lab_pin.sym} 380 800 0 0 {name=l54 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 420 830 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 800 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MP12
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 830 2 0 {name=l57 sig_type=std_logic lab=bufp}
C {devices/lab_pin.sym} 780 800 0 0 {name=l58 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 820 770 2 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 800 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN13
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 2 0 {name=l61 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l62 sig_type=std_logic lab=bufn}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1000 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {output inverters restore the reset-high polarity} -40 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MP13
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1030 2 0 {name=l65 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l66 sig_type=std_logic lab=bufn}
C {devices/lab_pin.sym} 420 970 2 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1000 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MN14
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 970 2 0 {name=l69 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l70 sig_type=std_logic lab=bufp}
C {devices/lab_pin.sym} 820 1030 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1000 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP14
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l73 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l74 sig_type=std_logic lab=bufp}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l76 sig_type=std_logic lab=VDD}
