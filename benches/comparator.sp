StrongARM comparator with SR latch, 1 mV decisions

* SUPPLY
Vdd supply 0 {vdd}
VSS vss 0 0

* COMPARATOR CLOCK
* PH2-like pulse, rising at 2 ns and high for about 4.5 ns in each 12.5 ns clock
VCK ck 0 PULSE(0 {vdd} 1.95n 100p 100p 4.4n 12.5n)

* TOP PLATES
* Every input sits on a floating 1.7 pF top plate behind a 1 kohm iso switch. The 1 Gohm
* resistors only set the operating point, so kickback stays on the plates.
.param vcmp=0.9 vdiff=1m
VTP tp 0 {vcmp+vdiff/2}
VTN tn 0 {vcmp-vdiff/2}
RTP1 tp topp1 1g
RTN1 tn topn1 1g
RTP2 tp topn2 1g
RTN2 tn topp2 1g
CTP1 topp1 0 1.7p
CTN1 topn1 0 1.7p
CTP2 topp2 0 1.7p
CTN2 topn2 0 1.7p
RIP1 topp1 inp1 1k
RIN1 topn1 inn1 1k
RIP2 topp2 inp2 1k
RIN2 topn2 inn2 1k

* COMPARATORS
* Instance 1 sees +1 mV and starts with Q low, instance 2 sees -1 mV and starts with Q high.
XSA1 inp1 inn1 ck outp1 outn1 supply vss strongarm
XSR1 outn1 outp1 q1 qb1 supply vss sr_latch
XSA2 inp2 inn2 ck outp2 outn2 supply vss strongarm
XSR2 outn2 outp2 q2 qb2 supply vss sr_latch
XCQ1 q1 vss cparasitic C=5f
XCQ2 q2 vss cparasitic C=5f
.ic v(q1)=0 v(qb2)=0

.tran 5p 25n

.control
set num_threads=1
run
let half = v(supply)[0]/2

* DECISIONS
let up = -1
let down = -1
meas tran up trig v(ck) val=$&half rise=1 targ v(q1) val=$&half rise=1 > /dev/null
meas tran down trig v(ck) val=$&half rise=1 targ v(q2) val=$&half fall=1 > /dev/null

* KICKBACK
meas tran top_max max v(topp1) from=1n to=25n > /dev/null
meas tran top_min min v(topp1) from=1n to=25n > /dev/null

* FIGURES
let decision_ns = 1e9*max(up, down)
let kickback_mv = 1e3*(top_max - top_min)
echo "decision_ns = $&decision_ns"
echo "kickback_mv = $&kickback_mv"

* MISSING EVENTS
if up < 0
  echo "measure up found no event"
end
if down < 0
  echo "measure down found no event"
end
.endc

.end
