.include $ROOT/build/rtl/ctrl_cosim.spice
.model ourif_ctrl_rtl d_cosim simulation="$ROOT/build/rtl/ourif_ctrl_cosim.so" delay=0.1n
