Ourif extracted cdac_array in its half: capacitance ratio of CH to each bank
.include $ROOT/spice/cdac_half.spice
.include $ROOT/build/netlist/slot_cell_4u.spice
.include $ROOT/build/netlist/slot_cell_2u.spice
.include $ROOT/build/netlist/slot_cell_1u.spice
.include $ROOT/build/netlist/top_switch.spice
.include $ROOT/build/netlist/rest_switch.spice
.include $ROOT/build/netlist/iso_switch.spice

* SUPPLIES AND LEVELS
Vdd supply 0 {vdd}
Vref reference 0 {vref}
Vin in 0 {vcm}
Vcmp cmp 0 0.9
Vhi hi 0 {vdd}
Vlo lo 0 0
Vchb chb 0 dc {vcm} ac 1

* SHARE LINES
Vah0 ah_g0 0 0
Vahb0 ah_gb0 0 {vdd}
Vah1 ah_g1 0 0
Vahb1 ah_gb1 0 {vdd}
Vah2 ah_g2 0 0
Vahb2 ah_gb2 0 {vdd}
Vah3 ah_g3 0 0
Vahb3 ah_gb3 0 {vdd}
Vbh0 bh_g0 0 0
Vbhb0 bh_gb0 0 {vdd}
Vbh1 bh_g1 0 0
Vbhb1 bh_gb1 0 {vdd}
Vbh2 bh_g2 0 0
Vbhb2 bh_gb2 0 {vdd}
Vbh3 bh_g3 0 0
Vbhb3 bh_gb3 0 {vdd}

* HALF
Xhalf in cmp ta tb chb supply reference supply 0 lo lo
+ lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo hi hi hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi
+ ah_g0 ah_g1 ah_g2 ah_g3 ah_gb0 ah_gb1 ah_gb2 ah_gb3 lo lo
+ hi hi hi hi hi hi hi lo lo lo
+ lo lo lo hi hi hi hi hi hi lo
+ lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo
+ lo hi hi hi hi hi hi hi hi hi
+ hi hi hi hi hi hi hi bh_g0 bh_g1 bh_g2
+ bh_g3 bh_gb0 bh_gb1 bh_gb2 bh_gb3 lo lo hi hi hi
+ hi hi hi hi lo lo lo lo lo lo
+ hi hi hi hi hi hi lo lo lo lo
+ lo lo cdac_half

.control
set num_threads=1
op
let vd = v(supply)
set von = "$&vd"

* CH ALONE
ac lin 1 100k 100k
let c = -imag(i(vchb))/(2*pi*100e3)
set c0 = "$&c"

* ONE BANK AT A TIME
alter vah0 dc = $von
alter vahb0 dc = 0
ac lin 1 100k 100k
let c = -imag(i(vchb))/(2*pi*100e3)
set c1 = "$&c"
alter vah0 dc = 0
alter vahb0 dc = $von

alter vah1 dc = $von
alter vahb1 dc = 0
ac lin 1 100k 100k
let c = -imag(i(vchb))/(2*pi*100e3)
set c2 = "$&c"
alter vah1 dc = 0
alter vahb1 dc = $von

alter vah2 dc = $von
alter vahb2 dc = 0
ac lin 1 100k 100k
let c = -imag(i(vchb))/(2*pi*100e3)
set c3 = "$&c"
alter vah2 dc = 0
alter vahb2 dc = $von

alter vah3 dc = $von
alter vahb3 dc = 0
ac lin 1 100k 100k
let c = -imag(i(vchb))/(2*pi*100e3)
set c4 = "$&c"
alter vah3 dc = 0
alter vahb3 dc = $von

alter vbh0 dc = $von
alter vbhb0 dc = 0
ac lin 1 100k 100k
let c = -imag(i(vchb))/(2*pi*100e3)
set c5 = "$&c"
alter vbh0 dc = 0
alter vbhb0 dc = $von

alter vbh1 dc = $von
alter vbhb1 dc = 0
ac lin 1 100k 100k
let c = -imag(i(vchb))/(2*pi*100e3)
set c6 = "$&c"
alter vbh1 dc = 0
alter vbhb1 dc = $von

alter vbh2 dc = $von
alter vbhb2 dc = 0
ac lin 1 100k 100k
let c = -imag(i(vchb))/(2*pi*100e3)
set c7 = "$&c"
alter vbh2 dc = 0
alter vbhb2 dc = $von

alter vbh3 dc = $von
alter vbhb3 dc = 0
ac lin 1 100k 100k
let c = -imag(i(vchb))/(2*pi*100e3)
set c8 = "$&c"
alter vbh3 dc = 0
alter vbhb3 dc = $von

* FIGURES
let bank = vector(8)
let bank[0] = $c1 - $c0
let bank[1] = $c2 - $c0
let bank[2] = $c3 - $c0
let bank[3] = $c4 - $c0
let bank[4] = $c5 - $c0
let bank[5] = $c6 - $c0
let bank[6] = $c7 - $c0
let bank[7] = $c8 - $c0
let ratio = $c0/bank
let error = 100*abs(ratio/2 - 1)
let worst = vecmax(error)
let rmin = vecmin(ratio)
let rmax = vecmax(ratio)
let chff = $c0*1e15
let bankff = bank*1e15
echo "worst_error_pct = $&worst"
echo "ratio_min = $&rmin"
echo "ratio_max = $&rmax"
echo "ch_total_ff = $&chff"
let bank_a0 = bankff[0]
let bank_a1 = bankff[1]
let bank_a2 = bankff[2]
let bank_a3 = bankff[3]
let bank_b0 = bankff[4]
let bank_b1 = bankff[5]
let bank_b2 = bankff[6]
let bank_b3 = bankff[7]
echo "bank_a0_ff = $&bank_a0"
echo "bank_a1_ff = $&bank_a1"
echo "bank_a2_ff = $&bank_a2"
echo "bank_a3_ff = $&bank_a3"
echo "bank_b0_ff = $&bank_b0"
echo "bank_b1_ff = $&bank_b1"
echo "bank_b2_ff = $&bank_b2"
echo "bank_b3_ff = $&bank_b3"
.endc

.end
