.subckt ourif_core INP INN VREF CLK DEC
+ AS_EN0 AS_EN1 AS_EN2 AS_EN3 AS_EN4 AS_EN5 AS_EN6 AS_EN7 AS_EN8 AS_EN9 AS_EN10 AS_EN11 AS_EN12
+ AS_EN13 AS_EN14 AS_EN15 AS_HOLD0 AS_HOLD1 AS_HOLD2 AS_HOLD3 AS_HOLD4 AS_HOLD5 AS_HOLD6
+ AS_HOLD7 AS_HOLD8 AS_HOLD9 AS_HOLD10 AS_HOLD11 AS_HOLD12 AS_HOLD13 AS_HOLD14 AS_HOLD15 BS_EN0
+ BS_EN1 BS_EN2 BS_EN3 BS_EN4 BS_EN5 BS_EN6 BS_EN7 BS_EN8 BS_EN9 BS_EN10 BS_EN11 BS_EN12 BS_EN13
+ BS_EN14 BS_EN15 BS_HOLD0 BS_HOLD1 BS_HOLD2 BS_HOLD3 BS_HOLD4 BS_HOLD5 BS_HOLD6 BS_HOLD7
+ BS_HOLD8 BS_HOLD9 BS_HOLD10 BS_HOLD11 BS_HOLD12 BS_HOLD13 BS_HOLD14 BS_HOLD15 AH_EN0 AH_EN1
+ AH_EN2 AH_EN3 AH_HOLD0 AH_HOLD1 AH_HOLD2 AH_HOLD3 BH_EN0 BH_EN1 BH_EN2 BH_EN3 BH_HOLD0
+ BH_HOLD1 BH_HOLD2 BH_HOLD3 ATOP BTOP AISO BISO REST
+ AP_DPH0 AP_DPH1 AP_DPH2 AP_DPH3 AP_DPH4 AP_DPH5 AP_DNH0 AP_DNH1 AP_DNH2 AP_DNH3 AP_DNH4
+ AP_DNH5 AP_DPL0 AP_DPL1 AP_DPL2 AP_DPL3 AP_DPL4 AP_DPL5 AP_DNL0 AP_DNL1 AP_DNL2 AP_DNL3
+ AP_DNL4 AP_DNL5 AN_DPH0 AN_DPH1 AN_DPH2 AN_DPH3 AN_DPH4 AN_DPH5 AN_DNH0 AN_DNH1 AN_DNH2
+ AN_DNH3 AN_DNH4 AN_DNH5 AN_DPL0 AN_DPL1 AN_DPL2 AN_DPL3 AN_DPL4 AN_DPL5 AN_DNL0 AN_DNL1
+ AN_DNL2 AN_DNL3 AN_DNL4 AN_DNL5 BP_DPH0 BP_DPH1 BP_DPH2 BP_DPH3 BP_DPH4 BP_DPH5 BP_DNH0
+ BP_DNH1 BP_DNH2 BP_DNH3 BP_DNH4 BP_DNH5 BP_DPL0 BP_DPL1 BP_DPL2 BP_DPL3 BP_DPL4 BP_DPL5
+ BP_DNL0 BP_DNL1 BP_DNL2 BP_DNL3 BP_DNL4 BP_DNL5 BN_DPH0 BN_DPH1 BN_DPH2 BN_DPH3 BN_DPH4
+ BN_DPH5 BN_DNH0 BN_DNH1 BN_DNH2 BN_DNH3 BN_DNH4 BN_DNH5 BN_DPL0 BN_DPL1 BN_DPL2 BN_DPL3
+ BN_DPL4 BN_DPL5 BN_DNL0 BN_DNL1 BN_DNL2 BN_DNL3 BN_DNL4 BN_DNL5
+ VDD VSS

* PHASES
XPHASE CLK PH2 VDD VSS
+ AS_EN0 AS_EN1 AS_EN2 AS_EN3 AS_EN4 AS_EN5 AS_EN6 AS_EN7 AS_EN8 AS_EN9 AS_EN10 AS_EN11 AS_EN12
+ AS_EN13 AS_EN14 AS_EN15 AS_HOLD0 AS_HOLD1 AS_HOLD2 AS_HOLD3 AS_HOLD4 AS_HOLD5 AS_HOLD6
+ AS_HOLD7 AS_HOLD8 AS_HOLD9 AS_HOLD10 AS_HOLD11 AS_HOLD12 AS_HOLD13 AS_HOLD14 AS_HOLD15 BS_EN0
+ BS_EN1 BS_EN2 BS_EN3 BS_EN4 BS_EN5 BS_EN6 BS_EN7 BS_EN8 BS_EN9 BS_EN10 BS_EN11 BS_EN12 BS_EN13
+ BS_EN14 BS_EN15 BS_HOLD0 BS_HOLD1 BS_HOLD2 BS_HOLD3 BS_HOLD4 BS_HOLD5 BS_HOLD6 BS_HOLD7
+ BS_HOLD8 BS_HOLD9 BS_HOLD10 BS_HOLD11 BS_HOLD12 BS_HOLD13 BS_HOLD14 BS_HOLD15 AH_EN0 AH_EN1
+ AH_EN2 AH_EN3 AH_HOLD0 AH_HOLD1 AH_HOLD2 AH_HOLD3 BH_EN0 BH_EN1 BH_EN2 BH_EN3 BH_HOLD0
+ BH_HOLD1 BH_HOLD2 BH_HOLD3 ATOP BTOP AISO BISO REST
+ AS_G0 AS_G1 AS_G2 AS_G3 AS_G4 AS_G5 AS_G6 AS_G7 AS_G8 AS_G9 AS_G10 AS_G11 AS_G12 AS_G13 AS_G14
+ AS_G15 AS_GB0 AS_GB1 AS_GB2 AS_GB3 AS_GB4 AS_GB5 AS_GB6 AS_GB7 AS_GB8 AS_GB9 AS_GB10 AS_GB11
+ AS_GB12 AS_GB13 AS_GB14 AS_GB15 BS_G0 BS_G1 BS_G2 BS_G3 BS_G4 BS_G5 BS_G6 BS_G7 BS_G8 BS_G9
+ BS_G10 BS_G11 BS_G12 BS_G13 BS_G14 BS_G15 BS_GB0 BS_GB1 BS_GB2 BS_GB3 BS_GB4 BS_GB5 BS_GB6
+ BS_GB7 BS_GB8 BS_GB9 BS_GB10 BS_GB11 BS_GB12 BS_GB13 BS_GB14 BS_GB15 AH_G0 AH_G1 AH_G2 AH_G3
+ AH_GB0 AH_GB1 AH_GB2 AH_GB3 BH_G0 BH_G1 BH_G2 BH_G3 BH_GB0 BH_GB1 BH_GB2 BH_GB3 ATOP_GB
+ BTOP_GB AISO_G AISO_GB BISO_G BISO_GB REST_GB
+ phase_gen

* HALVES
XHALFP INP CMPP TAP TBP CHBP REST_GB VREF VDD VSS
+ AS_G0 AS_G1 AS_G2 AS_G3 AS_G4 AS_G5 AS_G6 AS_G7 AS_G8 AS_G9 AS_G10 AS_G11 AS_G12 AS_G13 AS_G14
+ AS_G15 AS_GB0 AS_GB1 AS_GB2 AS_GB3 AS_GB4 AS_GB5 AS_GB6 AS_GB7 AS_GB8 AS_GB9 AS_GB10 AS_GB11
+ AS_GB12 AS_GB13 AS_GB14 AS_GB15 AH_G0 AH_G1 AH_G2 AH_G3 AH_GB0 AH_GB1 AH_GB2 AH_GB3 ATOP_GB
+ AISO_G AISO_GB AP_DPH0 AP_DPH1 AP_DPH2 AP_DPH3 AP_DPH4 AP_DPH5 AP_DNH0 AP_DNH1 AP_DNH2 AP_DNH3
+ AP_DNH4 AP_DNH5 AP_DPL0 AP_DPL1 AP_DPL2 AP_DPL3 AP_DPL4 AP_DPL5 AP_DNL0 AP_DNL1 AP_DNL2
+ AP_DNL3 AP_DNL4 AP_DNL5
+ BS_G0 BS_G1 BS_G2 BS_G3 BS_G4 BS_G5 BS_G6 BS_G7 BS_G8 BS_G9 BS_G10 BS_G11 BS_G12 BS_G13 BS_G14
+ BS_G15 BS_GB0 BS_GB1 BS_GB2 BS_GB3 BS_GB4 BS_GB5 BS_GB6 BS_GB7 BS_GB8 BS_GB9 BS_GB10 BS_GB11
+ BS_GB12 BS_GB13 BS_GB14 BS_GB15 BH_G0 BH_G1 BH_G2 BH_G3 BH_GB0 BH_GB1 BH_GB2 BH_GB3 BTOP_GB
+ BISO_G BISO_GB BP_DPH0 BP_DPH1 BP_DPH2 BP_DPH3 BP_DPH4 BP_DPH5 BP_DNH0 BP_DNH1 BP_DNH2 BP_DNH3
+ BP_DNH4 BP_DNH5 BP_DPL0 BP_DPL1 BP_DPL2 BP_DPL3 BP_DPL4 BP_DPL5 BP_DNL0 BP_DNL1 BP_DNL2
+ BP_DNL3 BP_DNL4 BP_DNL5
+ cdac_half
XHALFN INN CMPN TAN TBN CHBN REST_GB VREF VDD VSS
+ AS_G0 AS_G1 AS_G2 AS_G3 AS_G4 AS_G5 AS_G6 AS_G7 AS_G8 AS_G9 AS_G10 AS_G11 AS_G12 AS_G13 AS_G14
+ AS_G15 AS_GB0 AS_GB1 AS_GB2 AS_GB3 AS_GB4 AS_GB5 AS_GB6 AS_GB7 AS_GB8 AS_GB9 AS_GB10 AS_GB11
+ AS_GB12 AS_GB13 AS_GB14 AS_GB15 AH_G0 AH_G1 AH_G2 AH_G3 AH_GB0 AH_GB1 AH_GB2 AH_GB3 ATOP_GB
+ AISO_G AISO_GB AN_DPH0 AN_DPH1 AN_DPH2 AN_DPH3 AN_DPH4 AN_DPH5 AN_DNH0 AN_DNH1 AN_DNH2 AN_DNH3
+ AN_DNH4 AN_DNH5 AN_DPL0 AN_DPL1 AN_DPL2 AN_DPL3 AN_DPL4 AN_DPL5 AN_DNL0 AN_DNL1 AN_DNL2
+ AN_DNL3 AN_DNL4 AN_DNL5
+ BS_G0 BS_G1 BS_G2 BS_G3 BS_G4 BS_G5 BS_G6 BS_G7 BS_G8 BS_G9 BS_G10 BS_G11 BS_G12 BS_G13 BS_G14
+ BS_G15 BS_GB0 BS_GB1 BS_GB2 BS_GB3 BS_GB4 BS_GB5 BS_GB6 BS_GB7 BS_GB8 BS_GB9 BS_GB10 BS_GB11
+ BS_GB12 BS_GB13 BS_GB14 BS_GB15 BH_G0 BH_G1 BH_G2 BH_G3 BH_GB0 BH_GB1 BH_GB2 BH_GB3 BTOP_GB
+ BISO_G BISO_GB BN_DPH0 BN_DPH1 BN_DPH2 BN_DPH3 BN_DPH4 BN_DPH5 BN_DNH0 BN_DNH1 BN_DNH2 BN_DNH3
+ BN_DNH4 BN_DNH5 BN_DPL0 BN_DPL1 BN_DPL2 BN_DPL3 BN_DPL4 BN_DPL5 BN_DNL0 BN_DNL1 BN_DNL2
+ BN_DNL3 BN_DNL4 BN_DNL5
+ cdac_half

* COMPARATOR
* The N half goes to INP because a larger input pulls the P top plate down.
XCOMP CMPN CMPP PH2 OUTP OUTN VDD VSS strongarm
XLATCH OUTN OUTP DEC DECB VDD VSS sr_latch

* WIRE LOADS
* Estimates for the comparator input and decision routes
XWP CMPP VSS cparasitic C=8f
XWN CMPN VSS cparasitic C=8f
XWD DEC VSS cparasitic C=5f
.ends
