.subckt phase_gen CLK PH2 VDD VSS AS_EN0 AS_EN1 AS_EN2 AS_EN3 AS_EN4 AS_EN5 AS_EN6 AS_EN7 AS_EN8
+ AS_EN9 AS_EN10 AS_EN11 AS_EN12 AS_EN13 AS_EN14 AS_EN15 AS_HOLD0 AS_HOLD1 AS_HOLD2 AS_HOLD3
+ AS_HOLD4 AS_HOLD5 AS_HOLD6 AS_HOLD7 AS_HOLD8 AS_HOLD9 AS_HOLD10 AS_HOLD11 AS_HOLD12 AS_HOLD13
+ AS_HOLD14 AS_HOLD15 BS_EN0 BS_EN1 BS_EN2 BS_EN3 BS_EN4 BS_EN5 BS_EN6 BS_EN7 BS_EN8 BS_EN9 BS_EN10
+ BS_EN11 BS_EN12 BS_EN13 BS_EN14 BS_EN15 BS_HOLD0 BS_HOLD1 BS_HOLD2 BS_HOLD3 BS_HOLD4 BS_HOLD5
+ BS_HOLD6 BS_HOLD7 BS_HOLD8 BS_HOLD9 BS_HOLD10 BS_HOLD11 BS_HOLD12 BS_HOLD13 BS_HOLD14 BS_HOLD15
+ AH_EN0 AH_EN1 AH_EN2 AH_EN3 AH_HOLD0 AH_HOLD1 AH_HOLD2 AH_HOLD3 BH_EN0 BH_EN1 BH_EN2 BH_EN3
+ BH_HOLD0 BH_HOLD1 BH_HOLD2 BH_HOLD3 ATOP BTOP AISO BISO REST AS_G0 AS_G1 AS_G2 AS_G3 AS_G4 AS_G5 AS_G6
+ AS_G7 AS_G8 AS_G9 AS_G10 AS_G11 AS_G12 AS_G13 AS_G14 AS_G15 AS_GB0 AS_GB1 AS_GB2 AS_GB3 AS_GB4
+ AS_GB5 AS_GB6 AS_GB7 AS_GB8 AS_GB9 AS_GB10 AS_GB11 AS_GB12 AS_GB13 AS_GB14 AS_GB15 BS_G0 BS_G1
+ BS_G2 BS_G3 BS_G4 BS_G5 BS_G6 BS_G7 BS_G8 BS_G9 BS_G10 BS_G11 BS_G12 BS_G13 BS_G14 BS_G15 BS_GB0
+ BS_GB1 BS_GB2 BS_GB3 BS_GB4 BS_GB5 BS_GB6 BS_GB7 BS_GB8 BS_GB9 BS_GB10 BS_GB11 BS_GB12 BS_GB13
+ BS_GB14 BS_GB15 AH_G0 AH_G1 AH_G2 AH_G3 AH_GB0 AH_GB1 AH_GB2 AH_GB3 BH_G0 BH_G1 BH_G2 BH_G3 BH_GB0
+ BH_GB1 BH_GB2 BH_GB3 ATOP_GB BTOP_GB AISO_G AISO_GB BISO_G BISO_GB REST_GB

* CLOCKS
XNO CLK ph1d PH2 VDD VSS AISO BISO nonoverlap

* A SAMPLING GATES
XAS0 AS_EN0 AS_HOLD0 ph1d AS_G0 AS_GB0 VDD VSS phase_gate
XAS1 AS_EN1 AS_HOLD1 ph1d AS_G1 AS_GB1 VDD VSS phase_gate
XAS2 AS_EN2 AS_HOLD2 ph1d AS_G2 AS_GB2 VDD VSS phase_gate
XAS3 AS_EN3 AS_HOLD3 ph1d AS_G3 AS_GB3 VDD VSS phase_gate
XAS4 AS_EN4 AS_HOLD4 ph1d AS_G4 AS_GB4 VDD VSS phase_gate
XAS5 AS_EN5 AS_HOLD5 ph1d AS_G5 AS_GB5 VDD VSS phase_gate
XAS6 AS_EN6 AS_HOLD6 ph1d AS_G6 AS_GB6 VDD VSS phase_gate
XAS7 AS_EN7 AS_HOLD7 ph1d AS_G7 AS_GB7 VDD VSS phase_gate
XAS8 AS_EN8 AS_HOLD8 ph1d AS_G8 AS_GB8 VDD VSS phase_gate
XAS9 AS_EN9 AS_HOLD9 ph1d AS_G9 AS_GB9 VDD VSS phase_gate
XAS10 AS_EN10 AS_HOLD10 ph1d AS_G10 AS_GB10 VDD VSS phase_gate
XAS11 AS_EN11 AS_HOLD11 ph1d AS_G11 AS_GB11 VDD VSS phase_gate
XAS12 AS_EN12 AS_HOLD12 ph1d AS_G12 AS_GB12 VDD VSS phase_gate
XAS13 AS_EN13 AS_HOLD13 ph1d AS_G13 AS_GB13 VDD VSS phase_gate
XAS14 AS_EN14 AS_HOLD14 ph1d AS_G14 AS_GB14 VDD VSS phase_gate
XAS15 AS_EN15 AS_HOLD15 ph1d AS_G15 AS_GB15 VDD VSS phase_gate

* B SAMPLING GATES
XBS0 BS_EN0 BS_HOLD0 ph1d BS_G0 BS_GB0 VDD VSS phase_gate
XBS1 BS_EN1 BS_HOLD1 ph1d BS_G1 BS_GB1 VDD VSS phase_gate
XBS2 BS_EN2 BS_HOLD2 ph1d BS_G2 BS_GB2 VDD VSS phase_gate
XBS3 BS_EN3 BS_HOLD3 ph1d BS_G3 BS_GB3 VDD VSS phase_gate
XBS4 BS_EN4 BS_HOLD4 ph1d BS_G4 BS_GB4 VDD VSS phase_gate
XBS5 BS_EN5 BS_HOLD5 ph1d BS_G5 BS_GB5 VDD VSS phase_gate
XBS6 BS_EN6 BS_HOLD6 ph1d BS_G6 BS_GB6 VDD VSS phase_gate
XBS7 BS_EN7 BS_HOLD7 ph1d BS_G7 BS_GB7 VDD VSS phase_gate
XBS8 BS_EN8 BS_HOLD8 ph1d BS_G8 BS_GB8 VDD VSS phase_gate
XBS9 BS_EN9 BS_HOLD9 ph1d BS_G9 BS_GB9 VDD VSS phase_gate
XBS10 BS_EN10 BS_HOLD10 ph1d BS_G10 BS_GB10 VDD VSS phase_gate
XBS11 BS_EN11 BS_HOLD11 ph1d BS_G11 BS_GB11 VDD VSS phase_gate
XBS12 BS_EN12 BS_HOLD12 ph1d BS_G12 BS_GB12 VDD VSS phase_gate
XBS13 BS_EN13 BS_HOLD13 ph1d BS_G13 BS_GB13 VDD VSS phase_gate
XBS14 BS_EN14 BS_HOLD14 ph1d BS_G14 BS_GB14 VDD VSS phase_gate
XBS15 BS_EN15 BS_HOLD15 ph1d BS_G15 BS_GB15 VDD VSS phase_gate

* A SHARE GATES
XAH0 AH_EN0 AH_HOLD0 ph1d AH_G0 AH_GB0 VDD VSS phase_gate
XAH1 AH_EN1 AH_HOLD1 ph1d AH_G1 AH_GB1 VDD VSS phase_gate
XAH2 AH_EN2 AH_HOLD2 ph1d AH_G2 AH_GB2 VDD VSS phase_gate
XAH3 AH_EN3 AH_HOLD3 ph1d AH_G3 AH_GB3 VDD VSS phase_gate

* B SHARE GATES
XBH0 BH_EN0 BH_HOLD0 ph1d BH_G0 BH_GB0 VDD VSS phase_gate
XBH1 BH_EN1 BH_HOLD1 ph1d BH_G1 BH_GB1 VDD VSS phase_gate
XBH2 BH_EN2 BH_HOLD2 ph1d BH_G2 BH_GB2 VDD VSS phase_gate
XBH3 BH_EN3 BH_HOLD3 ph1d BH_G3 BH_GB3 VDD VSS phase_gate

* TOP, ISO AND REST SWITCHES
* HOLD and PH are tied high here, so G follows EN with one gate delay.
XATOP ATOP VDD VDD atop_g ATOP_GB VDD VSS phase_gate
XBTOP BTOP VDD VDD btop_g BTOP_GB VDD VSS phase_gate
XAISO AISO VDD VDD AISO_G AISO_GB VDD VSS phase_gate
XBISO BISO VDD VDD BISO_G BISO_GB VDD VSS phase_gate
XREST REST VDD VDD rest_g REST_GB VDD VSS phase_gate
.ends
