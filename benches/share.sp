Ourif cdac_half share residual of bank A0 into CH
.include $ROOT/spice/cdac_half.spice

* SHARING HALF
* Bank A0 samples IN until 25 ns and shares with CH from 27 ns to 58 ns. CH
* takes the input level of 0 to 2 ns. Every other gate is off, the top
* switches hold both top plates at VREF and the drivers are off.
.subckt share_half IN CHB REF SUPPLY SG SGB HG HGB
Vhi hi 0 {vdd}
Vlo lo 0 0
Xh IN cmp ta tb CHB SUPPLY REF SUPPLY 0 SG SG
+ SG SG lo lo lo lo lo lo lo lo
+ lo lo lo lo SGB SGB SGB SGB hi hi
+ hi hi hi hi hi hi hi hi hi hi
+ HG lo lo lo HGB hi hi hi lo lo
+ hi hi hi hi hi hi hi lo lo lo
+ lo lo lo hi hi hi hi hi hi lo
+ lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo
+ lo hi hi hi hi hi hi hi hi hi
+ hi hi hi hi hi hi hi lo lo lo
+ lo hi hi hi hi lo lo hi hi hi
+ hi hi hi hi lo lo lo lo lo lo
+ hi hi hi hi hi hi lo lo lo lo
+ lo lo cdac_half
.ends

* SUPPLIES
Vdd supply 0 {vdd}
Vref reference 0 {vref}

* GATE STIMULI
Vsg sg 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
Vsgb sgb 0 pwl(0 0 25n 0 25.1n {vdd})
Vhg hg 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 27n 0 27.1n {vdd} 58n {vdd} 58.1n 0)
Vhgb hgb 0 pwl(0 0 2n 0 2.1n {vdd} 27n {vdd} 27.1n 0 58n 0 58.1n {vdd})

* INPUTS
* CH level before the share, then the bank level. Halves 4 and 5 end near
* 0.6 V, where the share gate is weakest.
Vin1 src1 0 pwl(0 0.1 3n 0.1 3.1n 1.1)
Vin2 src2 0 pwl(0 0.6 3n 0.6 3.1n 0.1)
Vin3 src3 0 pwl(0 1.1 3n 1.1 3.1n 0.1)
Vin4 src4 0 pwl(0 0.35 3n 0.35 3.1n 1.1)
Vin5 src5 0 pwl(0 0.85 3n 0.85 3.1n 0.1)
Rin1 src1 in1 1k
Rin2 src2 in2 1k
Rin3 src3 in3 1k
Rin4 src4 in4 1k
Rin5 src5 in5 1k

* HALVES
Xh1 in1 chb1 reference supply sg sgb hg hgb share_half
Xh2 in2 chb2 reference supply sg sgb hg hgb share_half
Xh3 in3 chb3 reference supply sg sgb hg hgb share_half
Xh4 in4 chb4 reference supply sg sgb hg hgb share_half
Xh5 in5 chb5 reference supply sg sgb hg hgb share_half

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 0.1n 60n 0 0.5n
linearize

* RESIDUALS
* Samples 265 and 580 are 26.5 ns, before the share, and 58 ns, as the share
* gate starts to open.
let residual = vector(5)
let final = vector(5)
let start = v(xh1.xh.as0)[265] - v(chb1)[265]
let residual[0] = abs((v(xh1.xh.as0)[580] - v(chb1)[580])/start)
let final[0] = v(chb1)[580]
let start = v(xh2.xh.as0)[265] - v(chb2)[265]
let residual[1] = abs((v(xh2.xh.as0)[580] - v(chb2)[580])/start)
let final[1] = v(chb2)[580]
let start = v(xh3.xh.as0)[265] - v(chb3)[265]
let residual[2] = abs((v(xh3.xh.as0)[580] - v(chb3)[580])/start)
let final[2] = v(chb3)[580]
let start = v(xh4.xh.as0)[265] - v(chb4)[265]
let residual[3] = abs((v(xh4.xh.as0)[580] - v(chb4)[580])/start)
let final[3] = v(chb4)[580]
let start = v(xh5.xh.as0)[265] - v(chb5)[265]
let residual[4] = abs((v(xh5.xh.as0)[580] - v(chb5)[580])/start)
let final[4] = v(chb5)[580]
print residual final

* FIGURES
let worst = vecmax(residual)
let mid_rail = vecmax(residual[3,4])
echo "share_residual = $&worst"
echo "mid_rail_residual = $&mid_rail"
.endc

.end
