.control
save v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(xcore.xphase.ph1d) v(inp_src) v(inn_src) v(test)
run
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(xcore.xphase.ph1d) v(inp_src) v(inn_src) v(test)
.endc
