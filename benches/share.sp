Ourif cdac_half share residual of bank A0 into CH
.include $ROOT/spice/cdac_half.spice

* SUPPLIES AND LEVELS
Vdd supply 0 {vdd}
Vref reference 0 {vref}
Vhi hi 0 {vdd}
Vlo lo 0 0

* GATE STIMULI
Vsg sg 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
Vsgb sgb 0 pwl(0 0 25n 0 25.1n {vdd})
Vhg hg 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 27n 0 27.1n {vdd} 58n {vdd} 58.1n 0)
Vhgb hgb 0 pwl(0 0 2n 0 2.1n {vdd} 27n {vdd} 27.1n 0 58n 0 58.1n {vdd})

* INPUTS
Vin1 src1 0 pwl(0 0.1 3n 0.1 3.1n 1.1)
Rin1 src1 in1 1k
Vin2 src2 0 pwl(0 0.6 3n 0.6 3.1n 0.1)
Rin2 src2 in2 1k
Vin3 src3 0 pwl(0 1.1 3n 1.1 3.1n 0.1)
Rin3 src3 in3 1k

* HALF 1
Xh1 in1 cmp1 ta1 tb1 chb1 reference supply 0 sg sg
+ sg sg lo lo lo lo lo lo lo lo
+ lo lo lo lo sgb sgb sgb sgb hi hi
+ hi hi hi hi hi hi hi hi hi hi
+ hg lo lo lo hgb hi hi hi lo lo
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

* HALF 2
Xh2 in2 cmp2 ta2 tb2 chb2 reference supply 0 sg sg
+ sg sg lo lo lo lo lo lo lo lo
+ lo lo lo lo sgb sgb sgb sgb hi hi
+ hi hi hi hi hi hi hi hi hi hi
+ hg lo lo lo hgb hi hi hi lo lo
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

* HALF 3
Xh3 in3 cmp3 ta3 tb3 chb3 reference supply 0 sg sg
+ sg sg lo lo lo lo lo lo lo lo
+ lo lo lo lo sgb sgb sgb sgb hi hi
+ hi hi hi hi hi hi hi hi hi hi
+ hg lo lo lo hgb hi hi hi lo lo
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

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 0.1n 60n 0 0.5n
linearize
let residual = vector(3)
let start = v(xh1.as0)[265] - v(chb1)[265]
let residual[0] = abs((v(xh1.as0)[580] - v(chb1)[580])/start)
let start = v(xh2.as0)[265] - v(chb2)[265]
let residual[1] = abs((v(xh2.as0)[580] - v(chb2)[580])/start)
let start = v(xh3.as0)[265] - v(chb3)[265]
let residual[2] = abs((v(xh3.as0)[580] - v(chb3)[580])/start)
let worst = vecmax(residual)
echo "share_residual = $&worst"
.endc

.end
