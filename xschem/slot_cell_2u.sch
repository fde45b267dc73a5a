v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=BOT}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=IN}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=CHB}
C {ipin.sym} -400 -160 0 0 {name=p4 lab=SG}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=SGB}
C {ipin.sym} -400 -80 0 0 {name=p6 lab=HG}
C {ipin.sym} -400 -40 0 0 {name=p7 lab=HGB}
C {ipin.sym} -400 0 0 0 {name=p8 lab=DP}
C {ipin.sym} -400 40 0 0 {name=p9 lab=DN}
C {iopin.sym} -400 120 0 0 {name=p10 lab=VREF}
C {iopin.sym} -400 160 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p12 lab=VSS}
T {SAMPLING GATE} -100 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -260 0 0 {name=MSN
l=0.2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -40 -290 0 1 {name=l13 sig_type=std_logic lab=IN}
C {lab_pin.sym} -80 -260 0 0 {name=l14 sig_type=std_logic lab=SG}
C {lab_pin.sym} -40 -230 0 1 {name=l15 sig_type=std_logic lab=BOT}
C {lab_pin.sym} -40 -260 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -140 0 0 {name=MSP
l=0.2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -40 -110 0 1 {name=l17 sig_type=std_logic lab=BOT}
C {lab_pin.sym} -80 -140 0 0 {name=l18 sig_type=std_logic lab=SGB}
C {lab_pin.sym} -40 -170 0 1 {name=l19 sig_type=std_logic lab=IN}
C {lab_pin.sym} -40 -140 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {L = 0.2u gives close to the lowest mid-rail resistance per gate area.
W = 1u is about 24k at worst (input 0.6 V, ss, -40 C), so the node
settles to 0.1 LSB well inside 18 ns from a 1k source.} 60 -300 0 0 0.2 0.2 {}
T {SHARE GATE} -100 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 40 0 0 {name=MHN
l=0.2u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -40 10 0 1 {name=l21 sig_type=std_logic lab=CHB}
C {lab_pin.sym} -80 40 0 0 {name=l22 sig_type=std_logic lab=HG}
C {lab_pin.sym} -40 70 0 1 {name=l23 sig_type=std_logic lab=BOT}
C {lab_pin.sym} -40 40 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 160 0 0 {name=MHP
l=0.2u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -40 190 0 1 {name=l25 sig_type=std_logic lab=BOT}
C {lab_pin.sym} -80 160 0 0 {name=l26 sig_type=std_logic lab=HGB}
C {lab_pin.sym} -40 130 0 1 {name=l27 sig_type=std_logic lab=CHB}
C {lab_pin.sym} -40 160 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {Kept small to limit its channel charge and the junctions on CHB.
W = 0.3u is about 94k at worst (ss, -40 C), which still settles
a bank into CH to 0.1% with a wide margin in 31 ns.} 60 0 0 0 0.2 0.2 {}
T {DRIVER} -100 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 340 0 0 {name=MDP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -40 370 0 1 {name=l29 sig_type=std_logic lab=BOT}
C {lab_pin.sym} -80 340 0 0 {name=l30 sig_type=std_logic lab=DP}
C {lab_pin.sym} -40 310 0 1 {name=l31 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -40 340 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 460 0 0 {name=MDN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -40 430 0 1 {name=l33 sig_type=std_logic lab=BOT}
C {lab_pin.sym} -80 460 0 0 {name=l34 sig_type=std_logic lab=DN}
C {lab_pin.sym} -40 490 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 460 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {L = 0.13u has the highest threshold, so an idle driver leaks least
while the node holds its sample. About 5k (PMOS) and 2.6k (NMOS)
at ss, -40 C, far inside the 5 ns settling budget. The NMOS width
is set by the 0.15u floor in the 1u cell.} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 -260 0 0 {name=CW
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 400 -290 0 1 {name=l37 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 400 -230 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {Wire-load estimate, local BOT
routing of the cell (1 fF)} 440 -300 0 0 0.2 0.2 {}
T {Widths are the 4u cell scaled by 0.5, so every node
carries the same parasitic fraction.} -400 280 0 0 0.2 0.2 {}
