current_design ourif_ctrl

# CLOCK
# The platform's SDC parser reads the period from clk_period alone.
set clk_period 12.5
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PH1D DELAY
# PH1D behind CLK on its rising and falling edges in the phase_margin bench,
# run at the PVT of each Liberty corner (ns). An EN line is held to the rise
# and a HOLD line to the fall, each less the 0.5 ns select margin.
set ph1d_rise {slow 2.62 typical 1.70 fast 1.20}
set ph1d_fall {slow 2.82 typical 1.70 fast 1.15}

proc select_bound {delays corner} {
  expr {[dict get $delays $corner] - 0.5}
}

# The flow times both corners in one session, where an output delay cannot
# differ by corner, and the fast corner's bounds bind. A routed select path
# takes 2.36 to 2.38 times as long at the slow corner, so the flow holds the
# outputs to 2.3 times the fast bounds, never past the slow ones. The
# retiming after the flow holds each corner to its own bounds.
if {[info exists ::env(OURIF_CORNER)]} {
  set corner $::env(OURIF_CORNER)
  set en_bound [select_bound $ph1d_rise $corner]
  set hold_bound [select_bound $ph1d_fall $corner]
} else {
  set corner slow
  set en_bound [expr {min(2.3 * [select_bound $ph1d_rise fast], [select_bound $ph1d_rise slow])}]
  set hold_bound [expr {min(2.3 * [select_bound $ph1d_fall fast], [select_bound $ph1d_fall slow])}]
}

# INPUTS
# DEC is set by the SR latch after PH2 rises, D plus 0.45 ns after the falling
# edge, and the decision takes at most 2 ns.
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_input_delay 2.5 -clock clk [get_ports {rst_n test}]
set dec_delay [expr {$clk_period / 2 + [dict get $ph1d_fall $corner] + 2.45}]
set_input_delay -max $dec_delay -clock clk [get_ports dec]
set_input_delay -min [expr {$clk_period / 2}] -clock clk [get_ports dec]

# OUTPUTS
# Selects and drivers must settle D - 0.5 ns after their CLK edge, counted from
# the CLK port, so the output delay is the rest of the period.
set en_ports [get_ports {as_en* bs_en* ah_en* bh_en* ap_* an_* bp_* bn_*}]
set hold_ports [get_ports {as_hold* bs_hold* ah_hold* bh_hold* top_* iso_*}]
set code_ports [get_ports {dout* dvalid}]

set_load 0.010 [all_outputs]
set_output_delay -max [expr {$clk_period - $en_bound}] -clock clk $en_ports
set_output_delay -min 0 -clock clk $en_ports
set_output_delay -max [expr {$clk_period - $hold_bound}] -clock clk -clock_fall $hold_ports
set_output_delay -min 0 -clock clk -clock_fall $hold_ports
set_output_delay -max [expr {$clk_period / 2}] -clock clk $code_ports
set_output_delay -min 0 -clock clk $code_ports

# REST
# REST reaches its switch through a phase gate without PH1D, and it moves only
# at the edges that start clocks 3 and 14, a clock or more from any share, so
# it gets the code ports' half period.
set_output_delay -max [expr {$clk_period / 2}] -clock clk [get_ports rest]
set_output_delay -min 0 -clock clk [get_ports rest]

# MODE TO HOLD
# A mode register moves on the rising edge that starts clock 15, where every
# HOLD line it selects is low in both modes, so its paths to the HOLD ports
# carry no transition.
set_false_path -from [get_cells {mode_a* mode_b*}] -to $hold_ports
