# The routed controller at one corner alone, with its own select bounds.
set results $::env(OURIF_FLOW_RESULTS)
set corner $::env(OURIF_CORNER)
set libraries {
  slow sg13g2_stdcell_slow_1p08V_125C
  typical sg13g2_stdcell_typ_1p20V_25C
  fast sg13g2_stdcell_fast_1p32V_m40C
}

read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/[dict get $libraries $corner].lib
read_verilog $results/6_final.v
link_design ourif_ctrl
set ::clock_tree_built 1
read_sdc $::env(OURIF_ROOT)/flow/ourif_ctrl.sdc
read_spef $results/6_final.spef

# WORST SLACKS
puts "period [get_property [get_clocks clk] period]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# WORST SELECTS
puts "select en"
report_checks -path_delay max -group_path_count 1 -format end -digits 4 \
  -to [get_ports {as_en* bs_en* ah_en* bh_en* ap_* an_* bp_* bn_*}]
puts "select hold"
report_checks -path_delay max -group_path_count 1 -format end -digits 4 \
  -to [get_ports {as_hold* bs_hold* ah_hold* bh_hold* top_* iso_*}]
