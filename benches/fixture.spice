* HIERARCHY
.include $ROOT/spice/cdac_half.spice
.include $ROOT/spice/phase_gen.spice
.include $ROOT/spice/ourif_core.spice

* SUPPLIES
* Supply nets are not named vdd or vref, because ngspice turned such a node
* at the end of a long subcircuit call into the parameter of that name.
* The supplies ramp up from zero in 2 ns and the decks start with uic, as the
* chip powers up. An operating point of the powered core failed at ss_cold
* in every deck: CH, the top plates and the stack nodes float until reset and
* sampling define them, and ngspice then fell back to a transient operating
* point whose length varied from run to run.
VSUPPLY vdd_source 0 pwl(0 0 2n {vdd})
RSUPPLY vdd_source supply 1
* The controller takes VDD through its own ammeter, so that the power bench
* reads it apart, and straight from the source, because the routed controller
* behind the 1 ohm stopped the power transient on time steps at clock edges.
VLOGIC vdd_source logic 0
VREFERENCE vref_source 0 pwl(0 0 2n {vref})
RREFERENCE vref_source reference 10

* CLOCK AND RESET
VCLOCK clk_source 0 pulse(0 {vdd} 10n 100p 100p 6.15n 12.5n)
RCLOCK clk_source clk 50
* Reset rises with the supply and falls at 3 ns, because the cosimulated
* registers take their reset values only on a falling edge of RST_N, and one
* held low from time zero left them at the simulator's zeros.
VRESET rst_n 0 pwl(0 0 2n {vdd} 3n {vdd} 3.1n 0 6n 0 6.1n {vdd})

* INPUTS
RINP inp_src inp 1k
RINN inn_src inn 1k

* CONTROLLER
XCTRL clk rst_n test dec
+ as_en0 as_en1 as_en2 as_en3 as_en4 as_en5 as_en6 as_en7 as_en8 as_en9 as_en10 as_en11 as_en12
+ as_en13 as_en14 as_en15 as_hold0 as_hold1 as_hold2 as_hold3 as_hold4 as_hold5 as_hold6
+ as_hold7 as_hold8 as_hold9 as_hold10 as_hold11 as_hold12 as_hold13 as_hold14 as_hold15 bs_en0
+ bs_en1 bs_en2 bs_en3 bs_en4 bs_en5 bs_en6 bs_en7 bs_en8 bs_en9 bs_en10 bs_en11 bs_en12 bs_en13
+ bs_en14 bs_en15 bs_hold0 bs_hold1 bs_hold2 bs_hold3 bs_hold4 bs_hold5 bs_hold6 bs_hold7
+ bs_hold8 bs_hold9 bs_hold10 bs_hold11 bs_hold12 bs_hold13 bs_hold14 bs_hold15 ah_en0 ah_en1
+ ah_en2 ah_en3 ah_hold0 ah_hold1 ah_hold2 ah_hold3 bh_en0 bh_en1 bh_en2 bh_en3 bh_hold0
+ bh_hold1 bh_hold2 bh_hold3 atop btop aiso biso
+ ap_dph0 ap_dph1 ap_dph2 ap_dph3 ap_dph4 ap_dph5 ap_dnh0 ap_dnh1 ap_dnh2 ap_dnh3 ap_dnh4
+ ap_dnh5 ap_dpl0 ap_dpl1 ap_dpl2 ap_dpl3 ap_dpl4 ap_dpl5 ap_dnl0 ap_dnl1 ap_dnl2 ap_dnl3
+ ap_dnl4 ap_dnl5 an_dph0 an_dph1 an_dph2 an_dph3 an_dph4 an_dph5 an_dnh0 an_dnh1 an_dnh2
+ an_dnh3 an_dnh4 an_dnh5 an_dpl0 an_dpl1 an_dpl2 an_dpl3 an_dpl4 an_dpl5 an_dnl0 an_dnl1
+ an_dnl2 an_dnl3 an_dnl4 an_dnl5 bp_dph0 bp_dph1 bp_dph2 bp_dph3 bp_dph4 bp_dph5 bp_dnh0
+ bp_dnh1 bp_dnh2 bp_dnh3 bp_dnh4 bp_dnh5 bp_dpl0 bp_dpl1 bp_dpl2 bp_dpl3 bp_dpl4 bp_dpl5
+ bp_dnl0 bp_dnl1 bp_dnl2 bp_dnl3 bp_dnl4 bp_dnl5 bn_dph0 bn_dph1 bn_dph2 bn_dph3 bn_dph4
+ bn_dph5 bn_dnh0 bn_dnh1 bn_dnh2 bn_dnh3 bn_dnh4 bn_dnh5 bn_dpl0 bn_dpl1 bn_dpl2 bn_dpl3
+ bn_dpl4 bn_dpl5 bn_dnl0 bn_dnl1 bn_dnl2 bn_dnl3 bn_dnl4 bn_dnl5
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dvalid rest
+ logic 0 ourif_ctrl

* CORE
XCORE inp inn reference clk dec
+ as_en0 as_en1 as_en2 as_en3 as_en4 as_en5 as_en6 as_en7 as_en8 as_en9 as_en10 as_en11 as_en12
+ as_en13 as_en14 as_en15 as_hold0 as_hold1 as_hold2 as_hold3 as_hold4 as_hold5 as_hold6
+ as_hold7 as_hold8 as_hold9 as_hold10 as_hold11 as_hold12 as_hold13 as_hold14 as_hold15 bs_en0
+ bs_en1 bs_en2 bs_en3 bs_en4 bs_en5 bs_en6 bs_en7 bs_en8 bs_en9 bs_en10 bs_en11 bs_en12 bs_en13
+ bs_en14 bs_en15 bs_hold0 bs_hold1 bs_hold2 bs_hold3 bs_hold4 bs_hold5 bs_hold6 bs_hold7
+ bs_hold8 bs_hold9 bs_hold10 bs_hold11 bs_hold12 bs_hold13 bs_hold14 bs_hold15 ah_en0 ah_en1
+ ah_en2 ah_en3 ah_hold0 ah_hold1 ah_hold2 ah_hold3 bh_en0 bh_en1 bh_en2 bh_en3 bh_hold0
+ bh_hold1 bh_hold2 bh_hold3 atop btop aiso biso rest
+ ap_dph0 ap_dph1 ap_dph2 ap_dph3 ap_dph4 ap_dph5 ap_dnh0 ap_dnh1 ap_dnh2 ap_dnh3 ap_dnh4
+ ap_dnh5 ap_dpl0 ap_dpl1 ap_dpl2 ap_dpl3 ap_dpl4 ap_dpl5 ap_dnl0 ap_dnl1 ap_dnl2 ap_dnl3
+ ap_dnl4 ap_dnl5 an_dph0 an_dph1 an_dph2 an_dph3 an_dph4 an_dph5 an_dnh0 an_dnh1 an_dnh2
+ an_dnh3 an_dnh4 an_dnh5 an_dpl0 an_dpl1 an_dpl2 an_dpl3 an_dpl4 an_dpl5 an_dnl0 an_dnl1
+ an_dnl2 an_dnl3 an_dnl4 an_dnl5 bp_dph0 bp_dph1 bp_dph2 bp_dph3 bp_dph4 bp_dph5 bp_dnh0
+ bp_dnh1 bp_dnh2 bp_dnh3 bp_dnh4 bp_dnh5 bp_dpl0 bp_dpl1 bp_dpl2 bp_dpl3 bp_dpl4 bp_dpl5
+ bp_dnl0 bp_dnl1 bp_dnl2 bp_dnl3 bp_dnl4 bp_dnl5 bn_dph0 bn_dph1 bn_dph2 bn_dph3 bn_dph4
+ bn_dph5 bn_dnh0 bn_dnh1 bn_dnh2 bn_dnh3 bn_dnh4 bn_dnh5 bn_dpl0 bn_dpl1 bn_dpl2 bn_dpl3
+ bn_dpl4 bn_dpl5 bn_dnl0 bn_dnl1 bn_dnl2 bn_dnl3 bn_dnl4 bn_dnl5
+ supply 0 ourif_core
