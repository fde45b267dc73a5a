.subckt cdac_half
+ IN CMP TA TB CHB REST_GB VREF VDD VSS AS_G0 AS_G1 AS_G2 AS_G3
+ AS_G4 AS_G5 AS_G6 AS_G7 AS_G8 AS_G9 AS_G10 AS_G11 AS_G12 AS_G13 AS_G14 AS_G15
+ AS_GB0 AS_GB1 AS_GB2 AS_GB3 AS_GB4 AS_GB5 AS_GB6 AS_GB7 AS_GB8 AS_GB9 AS_GB10 AS_GB11
+ AS_GB12 AS_GB13 AS_GB14 AS_GB15 AH_G0 AH_G1 AH_G2 AH_G3 AH_GB0 AH_GB1 AH_GB2 AH_GB3
+ ATOP_GB AISO_G AISO_GB ADPH0 ADPH1 ADPH2 ADPH3 ADPH4 ADPH5 ADNH0 ADNH1 ADNH2
+ ADNH3 ADNH4 ADNH5 ADPL0 ADPL1 ADPL2 ADPL3 ADPL4 ADPL5 ADNL0 ADNL1 ADNL2
+ ADNL3 ADNL4 ADNL5 BS_G0 BS_G1 BS_G2 BS_G3 BS_G4 BS_G5 BS_G6 BS_G7 BS_G8
+ BS_G9 BS_G10 BS_G11 BS_G12 BS_G13 BS_G14 BS_G15 BS_GB0 BS_GB1 BS_GB2 BS_GB3 BS_GB4
+ BS_GB5 BS_GB6 BS_GB7 BS_GB8 BS_GB9 BS_GB10 BS_GB11 BS_GB12 BS_GB13 BS_GB14 BS_GB15 BH_G0
+ BH_G1 BH_G2 BH_G3 BH_GB0 BH_GB1 BH_GB2 BH_GB3 BTOP_GB BISO_G BISO_GB BDPH0 BDPH1
+ BDPH2 BDPH3 BDPH4 BDPH5 BDNH0 BDNH1 BDNH2 BDNH3 BDNH4 BDNH5 BDPL0 BDPL1
+ BDPL2 BDPL3 BDPL4 BDPL5 BDNL0 BDNL1 BDNL2 BDNL3 BDNL4 BDNL5

* ARRAY
Xarr TA TB CHB VREF VSS
+ AS0 AS1 AS2 AS3 AS4 AS5 AS6 AS7 AS8 AS9
+ AS10 AS11 AS12 AS13A AS13B AS13C AS14 AS15A AS15B AS15C
+ BS0 BS1 BS2 BS3 BS4 BS5 BS6 BS7 BS8 BS9
+ BS10 BS11 BS12 BS13A BS13B BS13C BS14 BS15A BS15B BS15C
+ cdac_array

* CDAC A SLOTS
XA0 AS0 IN CHB AS_G0 AS_GB0 AH_G0 AH_GB0 ADPH0 ADNH0 VREF VDD VSS slot_cell_4u
XA1 AS1 IN CHB AS_G1 AS_GB1 AH_G0 AH_GB0 ADPH1 ADNH1 VREF VDD VSS slot_cell_4u
XA2 AS2 IN CHB AS_G2 AS_GB2 AH_G0 AH_GB0 ADPL0 ADNL0 VREF VDD VSS slot_cell_4u
XA3 AS3 IN CHB AS_G3 AS_GB3 AH_G0 AH_GB0 ADPL1 ADNL1 VREF VDD VSS slot_cell_4u
XA4 AS4 IN CHB AS_G4 AS_GB4 AH_G1 AH_GB1 ADPH0 ADNH0 VREF VDD VSS slot_cell_4u
XA5 AS5 IN CHB AS_G5 AS_GB5 AH_G1 AH_GB1 ADPH1 ADNH1 VREF VDD VSS slot_cell_4u
XA6 AS6 IN CHB AS_G6 AS_GB6 AH_G1 AH_GB1 ADPL0 ADNL0 VREF VDD VSS slot_cell_4u
XA7 AS7 IN CHB AS_G7 AS_GB7 AH_G1 AH_GB1 ADPL1 ADNL1 VREF VDD VSS slot_cell_4u
XA8 AS8 IN CHB AS_G8 AS_GB8 AH_G2 AH_GB2 ADPH0 ADNH0 VREF VDD VSS slot_cell_4u
XA9 AS9 IN CHB AS_G9 AS_GB9 AH_G2 AH_GB2 ADPH2 ADNH2 VREF VDD VSS slot_cell_4u
XA10 AS10 IN CHB AS_G10 AS_GB10 AH_G2 AH_GB2 ADPL0 ADNL0 VREF VDD VSS slot_cell_4u
XA11 AS11 IN CHB AS_G11 AS_GB11 AH_G2 AH_GB2 ADPL2 ADNL2 VREF VDD VSS slot_cell_4u
XA12 AS12 IN CHB AS_G12 AS_GB12 AH_G3 AH_GB3 ADPH0 ADNH0 VREF VDD VSS slot_cell_4u
XA13A AS13A IN CHB AS_G13 AS_GB13 AH_G3 AH_GB3 ADPH3 ADNH3 VREF VDD VSS slot_cell_2u
XA13B AS13B IN CHB AS_G13 AS_GB13 AH_G3 AH_GB3 ADPH4 ADNH4 VREF VDD VSS slot_cell_1u
XA13C AS13C IN CHB AS_G13 AS_GB13 AH_G3 AH_GB3 ADPH5 ADNH5 VREF VDD VSS slot_cell_1u
XA14 AS14 IN CHB AS_G14 AS_GB14 AH_G3 AH_GB3 ADPL0 ADNL0 VREF VDD VSS slot_cell_4u
XA15A AS15A IN CHB AS_G15 AS_GB15 AH_G3 AH_GB3 ADPL3 ADNL3 VREF VDD VSS slot_cell_2u
XA15B AS15B IN CHB AS_G15 AS_GB15 AH_G3 AH_GB3 ADPL4 ADNL4 VREF VDD VSS slot_cell_1u
XA15C AS15C IN CHB AS_G15 AS_GB15 AH_G3 AH_GB3 ADPL5 ADNL5 VREF VDD VSS slot_cell_1u

* CDAC B SLOTS
XB0 BS0 IN CHB BS_G0 BS_GB0 BH_G0 BH_GB0 BDPH0 BDNH0 VREF VDD VSS slot_cell_4u
XB1 BS1 IN CHB BS_G1 BS_GB1 BH_G0 BH_GB0 BDPH1 BDNH1 VREF VDD VSS slot_cell_4u
XB2 BS2 IN CHB BS_G2 BS_GB2 BH_G0 BH_GB0 BDPL0 BDNL0 VREF VDD VSS slot_cell_4u
XB3 BS3 IN CHB BS_G3 BS_GB3 BH_G0 BH_GB0 BDPL1 BDNL1 VREF VDD VSS slot_cell_4u
XB4 BS4 IN CHB BS_G4 BS_GB4 BH_G1 BH_GB1 BDPH0 BDNH0 VREF VDD VSS slot_cell_4u
XB5 BS5 IN CHB BS_G5 BS_GB5 BH_G1 BH_GB1 BDPH1 BDNH1 VREF VDD VSS slot_cell_4u
XB6 BS6 IN CHB BS_G6 BS_GB6 BH_G1 BH_GB1 BDPL0 BDNL0 VREF VDD VSS slot_cell_4u
XB7 BS7 IN CHB BS_G7 BS_GB7 BH_G1 BH_GB1 BDPL1 BDNL1 VREF VDD VSS slot_cell_4u
XB8 BS8 IN CHB BS_G8 BS_GB8 BH_G2 BH_GB2 BDPH0 BDNH0 VREF VDD VSS slot_cell_4u
XB9 BS9 IN CHB BS_G9 BS_GB9 BH_G2 BH_GB2 BDPH2 BDNH2 VREF VDD VSS slot_cell_4u
XB10 BS10 IN CHB BS_G10 BS_GB10 BH_G2 BH_GB2 BDPL0 BDNL0 VREF VDD VSS slot_cell_4u
XB11 BS11 IN CHB BS_G11 BS_GB11 BH_G2 BH_GB2 BDPL2 BDNL2 VREF VDD VSS slot_cell_4u
XB12 BS12 IN CHB BS_G12 BS_GB12 BH_G3 BH_GB3 BDPH0 BDNH0 VREF VDD VSS slot_cell_4u
XB13A BS13A IN CHB BS_G13 BS_GB13 BH_G3 BH_GB3 BDPH3 BDNH3 VREF VDD VSS slot_cell_2u
XB13B BS13B IN CHB BS_G13 BS_GB13 BH_G3 BH_GB3 BDPH4 BDNH4 VREF VDD VSS slot_cell_1u
XB13C BS13C IN CHB BS_G13 BS_GB13 BH_G3 BH_GB3 BDPH5 BDNH5 VREF VDD VSS slot_cell_1u
XB14 BS14 IN CHB BS_G14 BS_GB14 BH_G3 BH_GB3 BDPL0 BDNL0 VREF VDD VSS slot_cell_4u
XB15A BS15A IN CHB BS_G15 BS_GB15 BH_G3 BH_GB3 BDPL3 BDNL3 VREF VDD VSS slot_cell_2u
XB15B BS15B IN CHB BS_G15 BS_GB15 BH_G3 BH_GB3 BDPL4 BDNL4 VREF VDD VSS slot_cell_1u
XB15C BS15C IN CHB BS_G15 BS_GB15 BH_G3 BH_GB3 BDPL5 BDNL5 VREF VDD VSS slot_cell_1u

* TOP, ISO AND REST SWITCHES
XtopA TA ATOP_GB VREF VDD top_switch
XtopB TB BTOP_GB VREF VDD top_switch
XisoA TA CMP AISO_G AISO_GB VDD VSS iso_switch
XisoB TB CMP BISO_G BISO_GB VDD VSS iso_switch
Xrest CHB REST_GB VREF VDD rest_switch
.ends cdac_half
