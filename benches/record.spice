.control
save v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(xcore.xphase.ph1d) v(inp_src) v(inn_src) v(test) v(xcore.cmpp) v(xcore.cmpn)
+ i(vsupply) i(vreference)
run
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(xcore.xphase.ph1d) v(inp_src) v(inn_src) v(test)

* COMPARATOR INPUT RANGE
let high_p = vecmax(v(xcore.cmpp))
let high_n = vecmax(v(xcore.cmpn))
let cmp_max_v = (high_p + high_n + abs(high_p - high_n)) / 2
let low_p = -vecmax(-v(xcore.cmpp))
let low_n = -vecmax(-v(xcore.cmpn))
let cmp_min_v = (low_p + low_n - abs(low_p - low_n)) / 2
echo "cmp_max_v = $&cmp_max_v"
echo "cmp_min_v = $&cmp_min_v"
.endc
