* FRONT-END HALF
* The converting CDAC (A) at the comparator through its iso switch, its top
* switch on TOP_GB, and the idle CDAC (B) with its top held at VREF and its iso
* switch open. BOTH and BOTL drive the bottom nodes of the H and L sides of A,
* and IDLE parks every bottom node of B and the CH bus.
.subckt frontend_half BOTH BOTL IDLE TOP CMP REF TOP_GB ISO_G ISO_GB SUPPLY VSS
Xarr TOP tb IDLE REF VSS
+ BOTH BOTH BOTL BOTL BOTH BOTH BOTL BOTL BOTH BOTH
+ BOTL BOTL BOTH BOTH BOTH BOTH BOTL BOTL BOTL BOTL
+ IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE
+ IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE
+ cdac_array
XtopA TOP TOP_GB REF SUPPLY top_switch
XtopB tb VSS REF SUPPLY top_switch
XisoA TOP CMP ISO_G ISO_GB SUPPLY VSS iso_switch
XisoB tb CMP VSS SUPPLY SUPPLY VSS iso_switch
.ends

* FRONT END
* Both halves, the StrongARM and the SR latch, wired and loaded as in
* ourif_core. The N half goes to INP of the StrongARM, so DEC is high for a
* positive input.
.subckt frontend PH_BOTH PH_BOTL PN_BOTH PN_BOTL IDLE TOPP TOPN REF TOP_GB ISO_G ISO_GB
+ PH2 DEC DECB SUPPLY VSS
XHALFP PH_BOTH PH_BOTL IDLE TOPP cmpp REF TOP_GB ISO_G ISO_GB SUPPLY VSS frontend_half
XHALFN PN_BOTH PN_BOTL IDLE TOPN cmpn REF TOP_GB ISO_G ISO_GB SUPPLY VSS frontend_half
XCOMP cmpn cmpp PH2 outp outn SUPPLY VSS strongarm
XLATCH outn outp DEC DECB SUPPLY VSS sr_latch
XWP cmpp VSS cparasitic C=8f
XWN cmpn VSS cparasitic C=8f
XWD DEC VSS cparasitic C=5f
.ends

* COMPARATOR CLOCK
* PH2 from the real non-overlap cell, enabled by EN as by an iso enable. The
* 44 phase gates on PH1D are replaced by their gate capacitance, about 25 fF
* each.
.subckt frontend_clock CLK EN PH2 SUPPLY VSS
XNO CLK ph1d PH2 SUPPLY VSS EN VSS nonoverlap
XPH ph1d VSS cparasitic C=1.1p
.ends
