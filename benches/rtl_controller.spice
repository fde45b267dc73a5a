.include $ROOT/build/rtl/ctrl_cosim.spice
.model ourif_ctrl_vvp d_cosim simulation="ivlng" delay=0.1n sim_args=["$ROOT/build/rtl/ourif_ctrl_cosim.vvp"]
