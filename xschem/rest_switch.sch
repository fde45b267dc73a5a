v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -80 0 0 {name=p1 lab=CHB}
C {ipin.sym} -300 -40 0 0 {name=p2 lab=GB}
C {iopin.sym} -300 0 0 0 {name=p3 lab=VREF}
C {iopin.sym} -300 40 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MR
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=CHB}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=GB}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {About 2k at ss, -40 C, so CH and its bus settle to VREF in
the 2.5 clocks after the first edge. L = 0.13u has the highest
threshold: off, the gate at VDD sits at least 0.04 V past off
even with CHB at 1.1 V, above VREF.} 80 -40 0 0 0.2 0.2 {}
