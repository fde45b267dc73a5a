Ourif neighbour kick on a sampled slot, bottom nodes parked at the initial state
.include $ROOT/spice/cdac_half.spice

* QUIET HALF
* One half with slots 0 and 1 of CDAC A switched by the bench. The A drivers
* of the H and L sides are driven by the bench (DP low-active, DN
* high-active), the A top is held at VREF, both iso switches are open, and
* CDAC B is parked with its top held.
.subckt kick_half in s0 s0b s1 s1b dph dnh dpl dnl vref vdd vss
Xhalf in cmp ta tb chb vdd vref vdd vss
+ s0 s1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ s0b s1b vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vss vss vss vss vdd vdd vdd vdd
+ vss vss vdd
+ dph dph dph dph dph dph dnh dnh dnh dnh dnh dnh dpl dpl dpl dpl dpl dpl dnl dnl dnl dnl dnl dnl
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vss vss vss vss vdd vdd vdd vdd
+ vss vss vdd
+ vss vss vss vss vss vss vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ cdac_half
XWCMP cmp vss cparasitic C=8f
.ends kick_half

* SUPPLIES
Vdd supply 0 {vdd}
Vref reference 0 {vref}

* GATE LINES
* Slot 0 tracks from 5 ns and samples at 23.75 ns. Slot 1 joins 6.25 ns
* before that edge, as in the frame. The drivers park every node until 2 ns
* and then release it, so it floats at the parked level.
.param t0 = 5n
.param edge = 150p
Vs0 s0_src 0 pwl(0 0 {t0} 0 {t0 + edge} {vdd} {t0 + 18.75n} {vdd} {t0 + 18.75n + edge} 0)
Vs0b s0b_src 0 pwl(0 {vdd} {t0} {vdd} {t0 + edge} 0 {t0 + 18.75n} 0 {t0 + 18.75n + edge} {vdd})
Vs1 s1_src 0 pwl(0 0 {t0 + 12.5n} 0 {t0 + 12.5n + edge} {vdd})
Vs1b s1b_src 0 pwl(0 {vdd} {t0 + 12.5n} {vdd} {t0 + 12.5n + edge} 0)
Vparkn parkn_src 0 pwl(0 {vdd} 2n {vdd} {2n + edge} 0)
Vparkp parkp_src 0 pwl(0 0 2n 0 {2n + edge} {vdd})
Rs0 s0_src s0 200
Rs0b s0b_src s0b 200
Rs1 s1_src s1 200
Rs1b s1b_src s1b 200
Rparkn parkn_src parkn 200
Rparkp parkp_src parkp 200

* INPUTS
Vin in_src 0 0.6
Rsa in_src ina 1k
Rsb in_src inb 1k
Rsc in_src inc 1k

* CASES
* a: the design, H side parked at VREF and L side at VSS, so slot 1 joins from VREF
* b: slot 1 stays off, no kick
* c: the H side parked at VSS, so slot 1 joins from the other driver level
Xa ina s0 s0b s1 s1b parkp 0 supply parkn reference supply 0 kick_half
Xb inb s0 s0b 0 supply parkp 0 supply parkn reference supply 0 kick_half
Xc inc s0 s0b s1 s1b supply parkn supply parkn reference supply 0 kick_half

* The kicks are tenths of a millivolt on a 1 V node, so this deck needs a
* tighter relative tolerance than the default.
.options reltol=1e-5
.tran 100p 27n
.control
set num_threads=1
let levels = vector(5)
let kick_a = vector(5)
let kick_c = vector(5)
let k = 0
foreach level 0.1 0.35 0.6 0.85 1.1
  alter vin dc = $level
  run
  meas tran ba find v(xa.xhalf.as0) at=26.5n > /dev/null
  meas tran ta find v(xa.ta) at=26.5n > /dev/null
  meas tran bb find v(xb.xhalf.as0) at=26.5n > /dev/null
  meas tran tb find v(xb.ta) at=26.5n > /dev/null
  meas tran bc find v(xc.xhalf.as0) at=26.5n > /dev/null
  meas tran tc find v(xc.ta) at=26.5n > /dev/null
  let ka = (ba - ta) - (bb - tb)
  let kc = (bc - tc) - (bb - tb)
  let vr = v(reference)[0]
  set ka = "$&ka"
  set kc = "$&kc"
  set vr = "$&vr"
  setplot const
  let levels[k] = $level
  let kick_a[k] = $ka
  let kick_c[k] = $kc
  let k = k + 1
end

* DIFFERENTIAL ERROR
* The levels sit at VCM and 0.25 V and 0.5 V either side of it, so pairs of
* them are the two halves at a differential input of 0.5 V and 1.0 V. The
* differential kick must be a gain term. What a line through zero leaves is
* the level-dependent part, which the filter cannot remove.
let half_swing = kick_a[3] - kick_a[1]
let full_swing = kick_a[4] - kick_a[0]
let slope = (0.5 * half_swing + full_swing) / 1.25
let residual_half = abs(half_swing - 0.5 * slope)
let residual_full = abs(full_swing - slope)
let lsb = $vr / 64
let kick_nonlinear_lsb = (residual_half + residual_full + abs(residual_half - residual_full)) / (2 * lsb)
let kick_gain_pct = 100 * slope
let kick_code_lsb = 2 * vecmax(abs(kick_c - kick_a)) / lsb
echo "kick_gain_pct = $&kick_gain_pct"
echo "kick_nonlinear_lsb = $&kick_nonlinear_lsb"
echo "kick_code_lsb = $&kick_code_lsb"
print levels kick_a kick_c
.endc
.end
