v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} -300 -580 0 0 {name=p2 lab=PH1D}
C {devices/opin.sym} -300 -560 0 0 {name=p3 lab=PH2}
C {devices/iopin.sym} -300 -540 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -520 0 0 {name=p5 lab=VSS}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=AISO}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=BISO}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNIN
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {small input inverter, a light load on the 50 ohm clock line} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPIN
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 2 0 {name=l5 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MND1
l=1.34u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l9 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 820 30 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {two long-gate stages set most of the PH1D delay. At 1.34 um, D stays at or above the D that bounds the controller's outputs at both Liberty corners} 760 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPD1
l=1.34u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 2 0 {name=l13 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 170 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 200 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {wide PMOS balances rise and fall, to keep the duty cycle} -40 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MND2
l=1.34u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 2 0 {name=l17 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 420 230 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPD2
l=1.34u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 230 2 0 {name=l21 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l22 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 820 170 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 200 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MND3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 2 0 {name=l25 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 20 430 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPD3
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 430 2 0 {name=l29 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 380 400 0 0 {name=l30 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 420 370 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 400 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MNB1
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 370 2 0 {name=l33 sig_type=std_logic lab=ph1db}
C {devices/lab_pin.sym} 780 400 0 0 {name=l34 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 820 430 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 400 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {drives the output stage from the short last delay stage} 760 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPB1
l=0.13u
w=6.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 630 2 0 {name=l37 sig_type=std_logic lab=ph1db}
C {devices/lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 20 570 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 600 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNB2
l=0.13u
w=16.0u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 570 2 0 {name=l41 sig_type=std_logic lab=PH1D}
C {devices/lab_pin.sym} 380 600 0 0 {name=l42 sig_type=std_logic lab=ph1db}
C {devices/lab_pin.sym} 420 630 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 600 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {drives 40 PH inputs and the bus, about 0.45 pF, in about 110 ps} 360 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPB2
l=0.13u
w=32.0u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 630 2 0 {name=l45 sig_type=std_logic lab=PH1D}
C {devices/lab_pin.sym} 780 600 0 0 {name=l46 sig_type=std_logic lab=ph1db}
C {devices/lab_pin.sym} 820 570 2 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 600 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNR1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 2 0 {name=l49 sig_type=std_logic lab=ph2a}
C {devices/lab_pin.sym} -20 800 0 0 {name=l50 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 830 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {NOR of early CLK (d1) and PH1D} -40 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MNR2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 770 2 0 {name=l53 sig_type=std_logic lab=ph2a}
C {devices/lab_pin.sym} 380 800 0 0 {name=l54 sig_type=std_logic lab=PH1D}
C {devices/lab_pin.sym} 420 830 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 800 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPR1
l=0.5u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 830 2 0 {name=l57 sig_type=std_logic lab=ph2s}
C {devices/lab_pin.sym} 780 800 0 0 {name=l58 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 820 770 2 0 {name=l59 sig_type=std_logic lab=ph2t}
C {devices/lab_pin.sym} 820 800 2 0 {name=l60 sig_type=std_logic lab=VDD}
T {weak pull-up stack delays the PH2 rise to about 0.4 ns after the PH1D fall} 760 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPR2
l=0.5u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l61 sig_type=std_logic lab=ph2a}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l62 sig_type=std_logic lab=PH1D}
C {devices/lab_pin.sym} 20 970 2 0 {name=l63 sig_type=std_logic lab=ph2s}
C {devices/lab_pin.sym} 20 1000 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MNC1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 970 2 0 {name=l65 sig_type=std_logic lab=ph2i}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l66 sig_type=std_logic lab=ph2a}
C {devices/lab_pin.sym} 420 1030 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1000 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {PH2 buffer, adds to the gap after the PH1D fall} 360 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPC1
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1030 2 0 {name=l69 sig_type=std_logic lab=ph2i}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l70 sig_type=std_logic lab=ph2a}
C {devices/lab_pin.sym} 820 970 2 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1000 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNC2
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l73 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l74 sig_type=std_logic lab=ph2i}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l76 sig_type=std_logic lab=VSS}
T {drives the StrongARM clock pins} -40 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPC2
l=0.13u
w=4.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1230 2 0 {name=l77 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l78 sig_type=std_logic lab=ph2i}
C {devices/lab_pin.sym} 420 1170 2 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1200 2 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 800 1200 0 0 {name=CW1 model=cparasitic C=150f spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 2 0 {name=l81 sig_type=std_logic lab=PH1D}
C {devices/lab_pin.sym} 800 1230 2 0 {name=l82 sig_type=std_logic lab=VSS}
T {wire-load estimate, PH1D bus to 44 phase gates} 890 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 2 0 {name=l83 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 0 1430 2 0 {name=l84 sig_type=std_logic lab=VSS}
T {wire-load estimate, PH2 to the comparator} 90 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNE1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l85 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l86 sig_type=std_logic lab=AISO}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l88 sig_type=std_logic lab=VSS}
T {compare enable, NOR of the iso enables} 1160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNE2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l89 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l90 sig_type=std_logic lab=BISO}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPE1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l93 sig_type=std_logic lab=ene}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l94 sig_type=std_logic lab=AISO}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPE2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 230 2 0 {name=l97 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l98 sig_type=std_logic lab=BISO}
C {devices/lab_pin.sym} 1620 170 2 0 {name=l99 sig_type=std_logic lab=ene}
C {devices/lab_pin.sym} 1620 200 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNR3
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 770 2 0 {name=l101 sig_type=std_logic lab=ph2a}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l102 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1220 830 2 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 800 2 0 {name=l104 sig_type=std_logic lab=VSS}
T {holds PH2 low while both iso switches are open} 1160 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MPR3
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 830 2 0 {name=l105 sig_type=std_logic lab=ph2t}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l106 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1620 770 2 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 800 2 0 {name=l108 sig_type=std_logic lab=VDD}
T {wide, so the PH2 rise keeps its delay} 1560 850 0 0 0.15 0.15 {}
