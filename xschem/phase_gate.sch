v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=EN}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=HOLD}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=PH}
C {devices/opin.sym} -300 -540 0 0 {name=p4 lab=G}
C {devices/opin.sym} -300 -520 0 0 {name=p5 lab=GB}
C {devices/iopin.sym} -300 -500 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 -480 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNE
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {OAI21 pull-down, GB falls in about 180 ps on 45 fF. MNP is half of MNE because PH1D switches it every clock} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNP
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 420 30 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNH
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l9 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 820 30 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPE
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 2 0 {name=l13 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 170 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 200 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPH
l=0.13u
w=8.0u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 230 2 0 {name=l17 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 420 170 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 200 2 0 {name=l20 sig_type=std_logic lab=VDD}
T {HOLD is placed at VDD so y stays charged and the PH fall (the sampling edge) is fast. MPP is 3u, not 8u, because PH1D charges all 40 PH inputs every clock. GB still rises in about 220 ps} 360 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPP
l=0.13u
w=3.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 230 2 0 {name=l21 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 780 200 0 0 {name=l22 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 820 170 2 0 {name=l23 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 820 200 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNG
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 2 0 {name=l25 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 20 430 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {G inverter drives 16 share or 6 sampling TGs in about 100 ps} -40 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPG
l=0.13u
w=4.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 430 2 0 {name=l29 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 380 400 0 0 {name=l30 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 420 370 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 400 2 0 {name=l32 sig_type=std_logic lab=VDD}
