v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -80 0 0 {name=p1 lab=TOP}
C {iopin.sym} -300 -40 0 0 {name=p2 lab=CMP}
C {ipin.sym} -300 0 0 0 {name=p3 lab=G}
C {ipin.sym} -300 40 0 0 {name=p4 lab=GB}
C {iopin.sym} -300 80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 120 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MN
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -90 0 1 {name=l7 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -20 -60 0 0 {name=l8 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 20 -60 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=MP
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 110 0 1 {name=l11 sig_type=std_logic lab=CMP}
C {lab_pin.sym} -20 80 0 0 {name=l12 sig_type=std_logic lab=GB}
C {lab_pin.sym} 20 50 0 1 {name=l13 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 20 80 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {It only charges the comparator input, so 1u devices are enough
(about 20k worst at ss, -40 C).
L = 0.5u because the off PMOS of the idle CDAC sees CMP up to 1.36 V
with its gate at 1.14 V: it leaks 206 nA there at ff, 85 C against
475 nA at 0.13u, and the longer device also has the lower threshold
at mid-rail.} 80 -40 0 0 0.2 0.2 {}
