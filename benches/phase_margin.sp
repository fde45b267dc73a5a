Phase generator timing margins
.include $ROOT/spice/phase_gen.spice

* SUPPLY
Vdd supply 0 {vdd}
VSS vss 0 0

* CLOCK
* 50% points of the rising edges fall at 0.55 ns + k*12.5 ns, falling edges 6.25 ns later.
VCLK clksrc 0 PULSE(0 {vdd} 0.5n 100p 100p 6.15n 12.5n)
RCLK clksrc clk 50

* SELECT LINES
.param tq=0.4n
.param r1={13.05n+tq} r2={25.55n+tq} r3={38.05n+tq} f1={19.3n+tq} f2={31.8n+tq}
VEN0 en0 0 PWL(0 {0} {r1-50p} 0 {r1+50p} {vdd} {r3-50p} {vdd} {r3+50p} 0)
VHOLD0 hold0 0 PWL(0 {0} {f1-50p} 0 {f1+50p} {vdd} {f2-50p} {vdd} {f2+50p} 0)
VEN1 en1 0 PWL(0 {0} {r2-50p} 0 {r2+50p} {vdd} {r3-50p} {vdd} {r3+50p} 0)
VTOP atop 0 PWL(0 {vdd} {f2-50p} {vdd} {f2+50p} 0)

* DEVICE UNDER TEST
XPG clk ph2 supply vss en0 en1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss hold0 vss hold0
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss en0 vss vss
+ vss hold0 vss vss vss vss vss vss vss vss vss vss vss atop supply hold0 vss vss AS_G0 AS_G1 AS_G2 AS_G3
+ AS_G4 AS_G5 AS_G6 AS_G7 AS_G8 AS_G9 AS_G10 AS_G11 AS_G12 AS_G13 AS_G14 AS_G15 AS_GB0 AS_GB1 AS_GB2
+ AS_GB3 AS_GB4 AS_GB5 AS_GB6 AS_GB7 AS_GB8 AS_GB9 AS_GB10 AS_GB11 AS_GB12 AS_GB13 AS_GB14 AS_GB15
+ BS_G0 BS_G1 BS_G2 BS_G3 BS_G4 BS_G5 BS_G6 BS_G7 BS_G8 BS_G9 BS_G10 BS_G11 BS_G12 BS_G13 BS_G14
+ BS_G15 BS_GB0 BS_GB1 BS_GB2 BS_GB3 BS_GB4 BS_GB5 BS_GB6 BS_GB7 BS_GB8 BS_GB9 BS_GB10 BS_GB11
+ BS_GB12 BS_GB13 BS_GB14 BS_GB15 AH_G0 AH_G1 AH_G2 AH_G3 AH_GB0 AH_GB1 AH_GB2 AH_GB3 BH_G0 BH_G1
+ BH_G2 BH_G3 BH_GB0 BH_GB1 BH_GB2 BH_GB3 ATOP_GB BTOP_GB AISO_G AISO_GB BISO_G BISO_GB REST_GB phase_gen

* GATE LINE LOADS
* Estimates: 6 sampling TGs of 2/0.2 um (about 18 fF) or 16 share TGs of 0.5/0.2 um (about 12 fF),
* each with its wire. The top-switch and iso gate lines carry one larger switch.
XCAS_G0 AS_G0 vss cparasitic C=45f
XCAS_G1 AS_G1 vss cparasitic C=45f
XCAS_G2 AS_G2 vss cparasitic C=45f
XCAS_G3 AS_G3 vss cparasitic C=45f
XCAS_G4 AS_G4 vss cparasitic C=45f
XCAS_G5 AS_G5 vss cparasitic C=45f
XCAS_G6 AS_G6 vss cparasitic C=45f
XCAS_G7 AS_G7 vss cparasitic C=45f
XCAS_G8 AS_G8 vss cparasitic C=45f
XCAS_G9 AS_G9 vss cparasitic C=45f
XCAS_G10 AS_G10 vss cparasitic C=45f
XCAS_G11 AS_G11 vss cparasitic C=45f
XCAS_G12 AS_G12 vss cparasitic C=45f
XCAS_G13 AS_G13 vss cparasitic C=45f
XCAS_G14 AS_G14 vss cparasitic C=45f
XCAS_G15 AS_G15 vss cparasitic C=45f
XCAS_GB0 AS_GB0 vss cparasitic C=45f
XCAS_GB1 AS_GB1 vss cparasitic C=45f
XCAS_GB2 AS_GB2 vss cparasitic C=45f
XCAS_GB3 AS_GB3 vss cparasitic C=45f
XCAS_GB4 AS_GB4 vss cparasitic C=45f
XCAS_GB5 AS_GB5 vss cparasitic C=45f
XCAS_GB6 AS_GB6 vss cparasitic C=45f
XCAS_GB7 AS_GB7 vss cparasitic C=45f
XCAS_GB8 AS_GB8 vss cparasitic C=45f
XCAS_GB9 AS_GB9 vss cparasitic C=45f
XCAS_GB10 AS_GB10 vss cparasitic C=45f
XCAS_GB11 AS_GB11 vss cparasitic C=45f
XCAS_GB12 AS_GB12 vss cparasitic C=45f
XCAS_GB13 AS_GB13 vss cparasitic C=45f
XCAS_GB14 AS_GB14 vss cparasitic C=45f
XCAS_GB15 AS_GB15 vss cparasitic C=45f
XCBS_G0 BS_G0 vss cparasitic C=45f
XCBS_G1 BS_G1 vss cparasitic C=45f
XCBS_G2 BS_G2 vss cparasitic C=45f
XCBS_G3 BS_G3 vss cparasitic C=45f
XCBS_G4 BS_G4 vss cparasitic C=45f
XCBS_G5 BS_G5 vss cparasitic C=45f
XCBS_G6 BS_G6 vss cparasitic C=45f
XCBS_G7 BS_G7 vss cparasitic C=45f
XCBS_G8 BS_G8 vss cparasitic C=45f
XCBS_G9 BS_G9 vss cparasitic C=45f
XCBS_G10 BS_G10 vss cparasitic C=45f
XCBS_G11 BS_G11 vss cparasitic C=45f
XCBS_G12 BS_G12 vss cparasitic C=45f
XCBS_G13 BS_G13 vss cparasitic C=45f
XCBS_G14 BS_G14 vss cparasitic C=45f
XCBS_G15 BS_G15 vss cparasitic C=45f
XCBS_GB0 BS_GB0 vss cparasitic C=45f
XCBS_GB1 BS_GB1 vss cparasitic C=45f
XCBS_GB2 BS_GB2 vss cparasitic C=45f
XCBS_GB3 BS_GB3 vss cparasitic C=45f
XCBS_GB4 BS_GB4 vss cparasitic C=45f
XCBS_GB5 BS_GB5 vss cparasitic C=45f
XCBS_GB6 BS_GB6 vss cparasitic C=45f
XCBS_GB7 BS_GB7 vss cparasitic C=45f
XCBS_GB8 BS_GB8 vss cparasitic C=45f
XCBS_GB9 BS_GB9 vss cparasitic C=45f
XCBS_GB10 BS_GB10 vss cparasitic C=45f
XCBS_GB11 BS_GB11 vss cparasitic C=45f
XCBS_GB12 BS_GB12 vss cparasitic C=45f
XCBS_GB13 BS_GB13 vss cparasitic C=45f
XCBS_GB14 BS_GB14 vss cparasitic C=45f
XCBS_GB15 BS_GB15 vss cparasitic C=45f
XCAH_G0 AH_G0 vss cparasitic C=45f
XCAH_G1 AH_G1 vss cparasitic C=45f
XCAH_G2 AH_G2 vss cparasitic C=45f
XCAH_G3 AH_G3 vss cparasitic C=45f
XCAH_GB0 AH_GB0 vss cparasitic C=45f
XCAH_GB1 AH_GB1 vss cparasitic C=45f
XCAH_GB2 AH_GB2 vss cparasitic C=45f
XCAH_GB3 AH_GB3 vss cparasitic C=45f
XCBH_G0 BH_G0 vss cparasitic C=45f
XCBH_G1 BH_G1 vss cparasitic C=45f
XCBH_G2 BH_G2 vss cparasitic C=45f
XCBH_G3 BH_G3 vss cparasitic C=45f
XCBH_GB0 BH_GB0 vss cparasitic C=45f
XCBH_GB1 BH_GB1 vss cparasitic C=45f
XCBH_GB2 BH_GB2 vss cparasitic C=45f
XCBH_GB3 BH_GB3 vss cparasitic C=45f
XCATOP_GB ATOP_GB vss cparasitic C=25f
XCBTOP_GB BTOP_GB vss cparasitic C=25f
XCAISO_G AISO_G vss cparasitic C=25f
XCAISO_GB AISO_GB vss cparasitic C=25f
XCBISO_G BISO_G vss cparasitic C=25f
XCBISO_GB BISO_GB vss cparasitic C=25f

.tran 10p 45n

.control
set num_threads=1
run
let half = v(supply)[0]/2
let vsup = v(supply)[0]

* EDGE TIMES
let en_rise = -1
let en_fall = -1
let hold_rise = -1
let hold_fall = -1
let top = -1
let gap = -1
let delay_rise = -1
let delay_fall = -1
meas tran en_rise trig v(en0) val=$&half rise=1 targ v(xpg.ph1d) val=$&half rise=2 > /dev/null
meas tran en_fall trig v(en0) val=$&half fall=1 targ v(xpg.ph1d) val=$&half rise=4 > /dev/null
meas tran hold_rise trig v(hold0) val=$&half rise=1 targ v(xpg.ph1d) val=$&half fall=2 > /dev/null
meas tran hold_fall trig v(hold0) val=$&half fall=1 targ v(xpg.ph1d) val=$&half fall=3 > /dev/null
meas tran top trig v(ATOP_GB) val=$&half rise=1 targ v(AH_G0) val=$&half fall=1 > /dev/null
meas tran gap trig v(xpg.ph1d) val=$&half fall=2 targ v(ph2) val=$&half rise=1 > /dev/null
meas tran delay_rise trig v(clk) val=$&half rise=2 targ v(xpg.ph1d) val=$&half rise=2 > /dev/null
meas tran delay_fall trig v(clk) val=$&half fall=2 targ v(xpg.ph1d) val=$&half fall=2 > /dev/null

* GLITCH WINDOWS
* Window edges are taken from the stimulus times above with tq = 0.4 ns.
* AS_G0 must stay high from 0.5 ns after its PH1D rise to the PH1D fall of the next clock,
* AS_G1 and AS_G0 low from 1 ns after their PH1D fall, AS_G2 (EN low, HOLD toggling) low throughout.
let t_on = en_rise + 13.45e-9 + 0.5e-9
let t_off = hold_fall + 32.2e-9 - 0.2e-9
let t_after = hold_fall + 32.2e-9 + 1.0e-9
let t_g1_on = en_rise + 25.95e-9 - 0.2e-9
let t_after2 = delay_fall + 31.8e-9 + 1.0e-9
meas tran g0_on min v(AS_G0) from=$&t_on to=$&t_off > /dev/null
meas tran g0_after max v(AS_G0) from=$&t_after to=45n > /dev/null
meas tran g1_before max v(AS_G1) from=0.2n to=$&t_g1_on > /dev/null
meas tran g1_after max v(AS_G1) from=$&t_after2 to=45n > /dev/null
meas tran g2_all max v(AS_G2) from=0.2n to=45n > /dev/null

* The iso enable AISO is a HOLD-type line (hold0 here), so PH2 fires only in
* the clock whose falling edge raised it and must stay low in the clocks
* before and after. That pulse ends up to 1.7 ns after the rising edge at
* 25.55 ns when hot at the slow corners, so the check after it starts at 29 ns.
meas tran ph2_idle max v(ph2) from=0.2n to=19n > /dev/null
meas tran ph2_after max v(ph2) from=29n to=45n > /dev/null

* FIGURES
let en_margin_ns = 1e9*min(en_rise, en_fall)
let hold_margin_ns = 1e9*min(hold_rise, hold_fall)
let top_margin_ns = 1e9*top
let ph2_gap_ns = 1e9*gap
let ph1d_delay_ns = 1e9*delay_rise
let ph1d_fall_ns = 1e9*delay_fall
let glitch_v = max(vsup - g0_on, max(g0_after, max(g1_before, max(g1_after, max(g2_all, max(ph2_idle, ph2_after))))))
echo "en_margin_ns = $&en_margin_ns"
echo "hold_margin_ns = $&hold_margin_ns"
echo "top_margin_ns = $&top_margin_ns"
echo "ph2_gap_ns = $&ph2_gap_ns"
echo "ph1d_delay_ns = $&ph1d_delay_ns"
echo "ph1d_fall_ns = $&ph1d_fall_ns"
echo "glitch_v = $&glitch_v"

* MISSING EVENTS
if en_rise < 0
  echo "measure en_rise found no event"
end
if en_fall < 0
  echo "measure en_fall found no event"
end
if hold_rise < 0
  echo "measure hold_rise found no event"
end
if hold_fall < 0
  echo "measure hold_fall found no event"
end
if top < 0
  echo "measure top found no event"
end
if gap < 0
  echo "measure gap found no event"
end
if delay_rise < 0
  echo "measure delay_rise found no event"
end
if delay_fall < 0
  echo "measure delay_fall found no event"
end
let fall_ns = 1e9*delay_fall
echo "PH1D fall delay $&fall_ns ns"
.endc

.end
