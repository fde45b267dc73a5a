v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=TA}
C {iopin.sym} -600 -860 0 0 {name=p2 lab=TB}
C {iopin.sym} -600 -820 0 0 {name=p3 lab=CHB}
C {iopin.sym} -600 -780 0 0 {name=p4 lab=VREF}
C {iopin.sym} -600 -740 0 0 {name=p5 lab=VSS}
C {iopin.sym} -600 -700 0 0 {name=p6 lab=AS0}
C {iopin.sym} -600 -660 0 0 {name=p7 lab=AS1}
C {iopin.sym} -600 -620 0 0 {name=p8 lab=AS2}
C {iopin.sym} -600 -580 0 0 {name=p9 lab=AS3}
C {iopin.sym} -600 -540 0 0 {name=p10 lab=AS4}
C {iopin.sym} -600 -500 0 0 {name=p11 lab=AS5}
C {iopin.sym} -600 -460 0 0 {name=p12 lab=AS6}
C {iopin.sym} -600 -420 0 0 {name=p13 lab=AS7}
C {iopin.sym} -600 -380 0 0 {name=p14 lab=AS8}
C {iopin.sym} -600 -340 0 0 {name=p15 lab=AS9}
C {iopin.sym} -600 -300 0 0 {name=p16 lab=AS10}
C {iopin.sym} -600 -260 0 0 {name=p17 lab=AS11}
C {iopin.sym} -600 -220 0 0 {name=p18 lab=AS12}
C {iopin.sym} -600 -180 0 0 {name=p19 lab=AS13A}
C {iopin.sym} -600 -140 0 0 {name=p20 lab=AS13B}
C {iopin.sym} -600 -100 0 0 {name=p21 lab=AS13C}
C {iopin.sym} -600 -60 0 0 {name=p22 lab=AS14}
C {iopin.sym} -600 -20 0 0 {name=p23 lab=AS15A}
C {iopin.sym} -600 20 0 0 {name=p24 lab=AS15B}
C {iopin.sym} -600 60 0 0 {name=p25 lab=AS15C}
C {iopin.sym} -600 100 0 0 {name=p26 lab=BS0}
C {iopin.sym} -600 140 0 0 {name=p27 lab=BS1}
C {iopin.sym} -600 180 0 0 {name=p28 lab=BS2}
C {iopin.sym} -600 220 0 0 {name=p29 lab=BS3}
C {iopin.sym} -600 260 0 0 {name=p30 lab=BS4}
C {iopin.sym} -600 300 0 0 {name=p31 lab=BS5}
C {iopin.sym} -600 340 0 0 {name=p32 lab=BS6}
C {iopin.sym} -600 380 0 0 {name=p33 lab=BS7}
C {iopin.sym} -600 420 0 0 {name=p34 lab=BS8}
C {iopin.sym} -600 460 0 0 {name=p35 lab=BS9}
C {iopin.sym} -600 500 0 0 {name=p36 lab=BS10}
C {iopin.sym} -600 540 0 0 {name=p37 lab=BS11}
C {iopin.sym} -600 580 0 0 {name=p38 lab=BS12}
C {iopin.sym} -600 620 0 0 {name=p39 lab=BS13A}
C {iopin.sym} -600 660 0 0 {name=p40 lab=BS13B}
C {iopin.sym} -600 700 0 0 {name=p41 lab=BS13C}
C {iopin.sym} -600 740 0 0 {name=p42 lab=BS14}
C {iopin.sym} -600 780 0 0 {name=p43 lab=BS15A}
C {iopin.sym} -600 820 0 0 {name=p44 lab=BS15B}
C {iopin.sym} -600 860 0 0 {name=p45 lab=BS15C}
T {CDAC A} 0 -1000 0 0 0.3 0.3 {}
T {CDAC B} 0 -700 0 0 0.3 0.3 {}
T {Unit 4.03u x 4.03u is 25.0 fF with the kit's area and fringe terms.
Each array is one instance a unit, so every unit draws its own mismatch.} 0 -1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -900 0 0 {name=CAS0[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -930 0 1 {name=l1 sig_type=std_logic lab=TA}
C {lab_pin.sym} 0 -870 0 1 {name=l2 sig_type=std_logic lab=AS0}
C {sg13g2_pr/cap_cmim.sym} 100 -900 0 0 {name=CAS1[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 100 -930 0 1 {name=l3 sig_type=std_logic lab=TA}
C {lab_pin.sym} 100 -870 0 1 {name=l4 sig_type=std_logic lab=AS1}
C {sg13g2_pr/cap_cmim.sym} 200 -900 0 0 {name=CAS2[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -930 0 1 {name=l5 sig_type=std_logic lab=TA}
C {lab_pin.sym} 200 -870 0 1 {name=l6 sig_type=std_logic lab=AS2}
C {sg13g2_pr/cap_cmim.sym} 300 -900 0 0 {name=CAS3[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 -930 0 1 {name=l7 sig_type=std_logic lab=TA}
C {lab_pin.sym} 300 -870 0 1 {name=l8 sig_type=std_logic lab=AS3}
C {sg13g2_pr/cap_cmim.sym} 400 -900 0 0 {name=CAS4[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 400 -930 0 1 {name=l9 sig_type=std_logic lab=TA}
C {lab_pin.sym} 400 -870 0 1 {name=l10 sig_type=std_logic lab=AS4}
C {sg13g2_pr/cap_cmim.sym} 500 -900 0 0 {name=CAS5[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 500 -930 0 1 {name=l11 sig_type=std_logic lab=TA}
C {lab_pin.sym} 500 -870 0 1 {name=l12 sig_type=std_logic lab=AS5}
C {sg13g2_pr/cap_cmim.sym} 600 -900 0 0 {name=CAS6[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -930 0 1 {name=l13 sig_type=std_logic lab=TA}
C {lab_pin.sym} 600 -870 0 1 {name=l14 sig_type=std_logic lab=AS6}
C {sg13g2_pr/cap_cmim.sym} 700 -900 0 0 {name=CAS7[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 700 -930 0 1 {name=l15 sig_type=std_logic lab=TA}
C {lab_pin.sym} 700 -870 0 1 {name=l16 sig_type=std_logic lab=AS7}
C {sg13g2_pr/cap_cmim.sym} 800 -900 0 0 {name=CAS8[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 800 -930 0 1 {name=l17 sig_type=std_logic lab=TA}
C {lab_pin.sym} 800 -870 0 1 {name=l18 sig_type=std_logic lab=AS8}
C {sg13g2_pr/cap_cmim.sym} 900 -900 0 0 {name=CAS9[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 900 -930 0 1 {name=l19 sig_type=std_logic lab=TA}
C {lab_pin.sym} 900 -870 0 1 {name=l20 sig_type=std_logic lab=AS9}
C {sg13g2_pr/cap_cmim.sym} 1000 -900 0 0 {name=CAS10[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 1000 -930 0 1 {name=l21 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1000 -870 0 1 {name=l22 sig_type=std_logic lab=AS10}
C {sg13g2_pr/cap_cmim.sym} 1100 -900 0 0 {name=CAS11[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 1100 -930 0 1 {name=l23 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1100 -870 0 1 {name=l24 sig_type=std_logic lab=AS11}
C {sg13g2_pr/cap_cmim.sym} 1200 -900 0 0 {name=CAS12[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 -930 0 1 {name=l25 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1200 -870 0 1 {name=l26 sig_type=std_logic lab=AS12}
C {sg13g2_pr/cap_cmim.sym} 1300 -900 0 0 {name=CAS13A[1:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 1300 -930 0 1 {name=l27 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1300 -870 0 1 {name=l28 sig_type=std_logic lab=AS13A}
C {sg13g2_pr/cap_cmim.sym} 1400 -900 0 0 {name=CAS13B
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 -930 0 1 {name=l29 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1400 -870 0 1 {name=l30 sig_type=std_logic lab=AS13B}
C {sg13g2_pr/cap_cmim.sym} 1500 -900 0 0 {name=CAS13C
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 -930 0 1 {name=l31 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1500 -870 0 1 {name=l32 sig_type=std_logic lab=AS13C}
C {sg13g2_pr/cap_cmim.sym} 1600 -900 0 0 {name=CAS14[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 -930 0 1 {name=l33 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1600 -870 0 1 {name=l34 sig_type=std_logic lab=AS14}
C {sg13g2_pr/cap_cmim.sym} 1700 -900 0 0 {name=CAS15A[1:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 1700 -930 0 1 {name=l35 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1700 -870 0 1 {name=l36 sig_type=std_logic lab=AS15A}
C {sg13g2_pr/cap_cmim.sym} 1800 -900 0 0 {name=CAS15B
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 -930 0 1 {name=l37 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1800 -870 0 1 {name=l38 sig_type=std_logic lab=AS15B}
C {sg13g2_pr/cap_cmim.sym} 1900 -900 0 0 {name=CAS15C
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 1900 -930 0 1 {name=l39 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1900 -870 0 1 {name=l40 sig_type=std_logic lab=AS15C}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=CBS0[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -630 0 1 {name=l41 sig_type=std_logic lab=TB}
C {lab_pin.sym} 0 -570 0 1 {name=l42 sig_type=std_logic lab=BS0}
C {sg13g2_pr/cap_cmim.sym} 100 -600 0 0 {name=CBS1[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 100 -630 0 1 {name=l43 sig_type=std_logic lab=TB}
C {lab_pin.sym} 100 -570 0 1 {name=l44 sig_type=std_logic lab=BS1}
C {sg13g2_pr/cap_cmim.sym} 200 -600 0 0 {name=CBS2[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -630 0 1 {name=l45 sig_type=std_logic lab=TB}
C {lab_pin.sym} 200 -570 0 1 {name=l46 sig_type=std_logic lab=BS2}
C {sg13g2_pr/cap_cmim.sym} 300 -600 0 0 {name=CBS3[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 -630 0 1 {name=l47 sig_type=std_logic lab=TB}
C {lab_pin.sym} 300 -570 0 1 {name=l48 sig_type=std_logic lab=BS3}
C {sg13g2_pr/cap_cmim.sym} 400 -600 0 0 {name=CBS4[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 400 -630 0 1 {name=l49 sig_type=std_logic lab=TB}
C {lab_pin.sym} 400 -570 0 1 {name=l50 sig_type=std_logic lab=BS4}
C {sg13g2_pr/cap_cmim.sym} 500 -600 0 0 {name=CBS5[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 500 -630 0 1 {name=l51 sig_type=std_logic lab=TB}
C {lab_pin.sym} 500 -570 0 1 {name=l52 sig_type=std_logic lab=BS5}
C {sg13g2_pr/cap_cmim.sym} 600 -600 0 0 {name=CBS6[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -630 0 1 {name=l53 sig_type=std_logic lab=TB}
C {lab_pin.sym} 600 -570 0 1 {name=l54 sig_type=std_logic lab=BS6}
C {sg13g2_pr/cap_cmim.sym} 700 -600 0 0 {name=CBS7[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 700 -630 0 1 {name=l55 sig_type=std_logic lab=TB}
C {lab_pin.sym} 700 -570 0 1 {name=l56 sig_type=std_logic lab=BS7}
C {sg13g2_pr/cap_cmim.sym} 800 -600 0 0 {name=CBS8[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 800 -630 0 1 {name=l57 sig_type=std_logic lab=TB}
C {lab_pin.sym} 800 -570 0 1 {name=l58 sig_type=std_logic lab=BS8}
C {sg13g2_pr/cap_cmim.sym} 900 -600 0 0 {name=CBS9[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 900 -630 0 1 {name=l59 sig_type=std_logic lab=TB}
C {lab_pin.sym} 900 -570 0 1 {name=l60 sig_type=std_logic lab=BS9}
C {sg13g2_pr/cap_cmim.sym} 1000 -600 0 0 {name=CBS10[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 1 {name=l61 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1000 -570 0 1 {name=l62 sig_type=std_logic lab=BS10}
C {sg13g2_pr/cap_cmim.sym} 1100 -600 0 0 {name=CBS11[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 1100 -630 0 1 {name=l63 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1100 -570 0 1 {name=l64 sig_type=std_logic lab=BS11}
C {sg13g2_pr/cap_cmim.sym} 1200 -600 0 0 {name=CBS12[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 -630 0 1 {name=l65 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1200 -570 0 1 {name=l66 sig_type=std_logic lab=BS12}
C {sg13g2_pr/cap_cmim.sym} 1300 -600 0 0 {name=CBS13A[1:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 1300 -630 0 1 {name=l67 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1300 -570 0 1 {name=l68 sig_type=std_logic lab=BS13A}
C {sg13g2_pr/cap_cmim.sym} 1400 -600 0 0 {name=CBS13B
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 -630 0 1 {name=l69 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1400 -570 0 1 {name=l70 sig_type=std_logic lab=BS13B}
C {sg13g2_pr/cap_cmim.sym} 1500 -600 0 0 {name=CBS13C
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 -630 0 1 {name=l71 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1500 -570 0 1 {name=l72 sig_type=std_logic lab=BS13C}
C {sg13g2_pr/cap_cmim.sym} 1600 -600 0 0 {name=CBS14[3:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 -630 0 1 {name=l73 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1600 -570 0 1 {name=l74 sig_type=std_logic lab=BS14}
C {sg13g2_pr/cap_cmim.sym} 1700 -600 0 0 {name=CBS15A[1:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 1700 -630 0 1 {name=l75 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1700 -570 0 1 {name=l76 sig_type=std_logic lab=BS15A}
C {sg13g2_pr/cap_cmim.sym} 1800 -600 0 0 {name=CBS15B
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 -630 0 1 {name=l77 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1800 -570 0 1 {name=l78 sig_type=std_logic lab=BS15B}
C {sg13g2_pr/cap_cmim.sym} 1900 -600 0 0 {name=CBS15C
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 1900 -630 0 1 {name=l79 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1900 -570 0 1 {name=l80 sig_type=std_logic lab=BS15C}
T {HISTORY CAPACITOR} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CH[31:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l81 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 -270 0 1 {name=l82 sig_type=std_logic lab=CHB}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=CTRIM
model=cap_cmim
w=6.15u
l=6.15u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -330 0 1 {name=l83 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 200 -270 0 1 {name=l84 sig_type=std_logic lab=CHB}
T {CTRIM sets C_H,total to twice C_bank,total at tt,
absorbing the share-gate junctions and CHB routing.} 260 -340 0 0 0.2 0.2 {}
T {DUMMY RING} 1200 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -300 0 0 {name=CD[55:0]
model=cap_cmim
w=4.03u
l=4.03u
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -270 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {56 units around the 16 x 10 core, both plates on VSS.} 1260 -340 0 0 0.2 0.2 {}
T {No wire loads here: the drawn array carries its own, and the schematic's
estimates sit in the cdac_array_loads wrapper.} 0 -150 0 0 0.2 0.2 {}
