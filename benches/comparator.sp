StrongARM comparator with SR latch, 1 mV decisions from the top plates
.include $ROOT/benches/frontend.spice

* SUPPLY AND CLOCK
Vdd supply 0 {vdd}
VSS vss 0 0
Vref reference 0 {vref}
Vck ck_source 0 pulse({vdd} 0 2n 100p 100p 6.15n 12.5n)
Rck ck_source ck 50
XCLK ck supply ph2 supply vss frontend_clock

* BOTTOM NODES
* The converting CDAC starts a conversion with H at VREF and L at VSS, each
* side through about the on-resistance of its drivers in parallel. The idle
* CDAC and CH sit at the input common mode.
Vbh both_source 0 {vref}
Vbl botl_source 0 0
Vidle idle 0 {vcm}
Rbh both_source both 300
Rbl botl_source botl 300

* TOP PLATES
* The 1 Gohm resistors only set the operating point, so kickback stays on
* the plates. Instance 1 sees +1 mV and starts with DEC low, instance 2 sees
* -1 mV and starts with DEC high.
.param vcmp=0.9 vdiff=1m
VTP tp 0 {vcmp+vdiff/2}
VTN tn 0 {vcmp-vdiff/2}
RTP1 tp topn1 1g
RTN1 tn topp1 1g
RTP2 tp topp2 1g
RTN2 tn topn2 1g

* FRONT ENDS
* Converting top switches off, iso switches on
XFE1 both botl both botl idle topp1 topn1 reference supply supply vss ph2 dec1 decb1 supply vss frontend
XFE2 both botl both botl idle topp2 topn2 reference supply supply vss ph2 dec2 decb2 supply vss frontend
.ic v(dec1)=0 v(decb1)={vdd} v(dec2)={vdd} v(decb2)=0

.tran 5p 12n

.control
set num_threads=1
run
let half = v(supply)[0]/2
let split1 = v(dec1) - v(decb1)
let split2 = v(dec2) - v(decb2)

* DECISIONS
* Time each decision to the last zero crossing of DEC - DECB, because the
* NAND latch passes through DEC = DECB = 1 on a slow decision.
let clock_rise = -1
let up = -1
let down = -1
meas tran clock_rise when v(ph2)=$&half rise=1 > /dev/null
meas tran up when split1=0 cross=last > /dev/null
meas tran down when split2=0 cross=last > /dev/null

* FINAL STATES
* DEC and DECB are read as PH2 falls and after the StrongARM has reset.
let wrong = 0
let clock_fall = -1
meas tran clock_fall when v(ph2)=$&half fall=1 > /dev/null
if clock_fall < 0
  let wrong = wrong + 1
  echo "PH2 never fell"
end
meas tran up_eval find split1 at=$&clock_fall > /dev/null
meas tran down_eval find split2 at=$&clock_fall > /dev/null
meas tran up_held find split1 at=11.9n > /dev/null
meas tran down_held find split2 at=11.9n > /dev/null
let settled = 0.8 * v(supply)[0]
if up_eval < settled
  let wrong = wrong + 1
  echo "decision on +1 mV is not high as PH2 falls"
end
if up_held < settled
  let wrong = wrong + 1
  echo "decision on +1 mV is not held high"
end
if down_eval > -settled
  let wrong = wrong + 1
  echo "decision on -1 mV is not low as PH2 falls"
end
if down_held > -settled
  let wrong = wrong + 1
  echo "decision on -1 mV is not held low"
end
if clock_rise < 0
  let wrong = wrong + 1
  echo "PH2 never rose"
end
if up < 0
  let wrong = wrong + 1
  echo "measure up found no event"
end
if down < 0
  let wrong = wrong + 1
  echo "measure down found no event"
end

* INPUTS AS PH2 RISES
let input_up = -1
let input_down = -1
let across1 = v(xfe1.cmpn) - v(xfe1.cmpp)
let across2 = v(xfe2.cmpn) - v(xfe2.cmpp)
meas tran input_up find across1 at=$&clock_rise > /dev/null
meas tran input_down find across2 at=$&clock_rise > /dev/null

* KICKBACK
meas tran top_max max v(topn1) from=1n to=12n > /dev/null
meas tran top_min min v(topn1) from=1n to=12n > /dev/null

* INPUT RANGE
* Behind the iso switch the comparator inputs take the kick of every
* evaluation and reset before the top plate absorbs it.
meas tran input_p_max max v(xfe1.cmpp) from=1n to=12n > /dev/null
meas tran input_n_max max v(xfe1.cmpn) from=1n to=12n > /dev/null
meas tran input_p_min min v(xfe1.cmpp) from=1n to=12n > /dev/null
meas tran input_n_min min v(xfe1.cmpn) from=1n to=12n > /dev/null
let input_max_v = (input_p_max + input_n_max + abs(input_p_max - input_n_max)) / 2
let input_min_v = (input_p_min + input_n_min - abs(input_p_min - input_n_min)) / 2

* FIGURES
* A wrong or missing decision leaves decision_ns unprinted, so the row fails.
let kickback_mv = 1e3*(top_max - top_min)
let input_up_mv = 1e3*input_up
let input_down_mv = 1e3*input_down
echo "input_up_mv = $&input_up_mv"
echo "input_down_mv = $&input_down_mv"
echo "wrong_decisions = $&wrong"
echo "kickback_mv = $&kickback_mv"
* Counted from VDD up, and zero when the inputs stay below it.
let input_over = input_max_v - v(supply)[0]
let input_over_supply_mv = 1e3 * (input_over + abs(input_over)) / 2
echo "input_max_v = $&input_max_v"
echo "input_min_v = $&input_min_v"
echo "input_over_supply_mv = $&input_over_supply_mv"
if wrong = 0
  let decision_ns = 1e9*(max(up, down) - clock_rise)
  echo "decision_ns = $&decision_ns"
end
.endc

.end
