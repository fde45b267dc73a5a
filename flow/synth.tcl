yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/synth

# READ AND ELABORATE
read_verilog -sv rtl/ourif_ctrl.sv
synth -top ourif_ctrl -flatten
opt_clean -purge

# CELL MAPPING
# Scan flops, clock gates, delay cells and tristate drivers are kept out of the mapping.
set avoid {sg13g2_sdf* sg13g2_*gcp* sg13g2_dlygate* sg13g2_ebufn* sg13g2_einvn* sg13g2_sighold sg13g2_antennanp}
set dont_use {}
foreach cell $avoid { lappend dont_use -dont_use $cell }
dfflibmap -liberty $lib {*}$dont_use

# dfflibmap puts an inverter on each falling-edge clock pin, so merge them to one.
opt_merge
opt_clean
abc -liberty $lib {*}$dont_use
opt_clean -purge

# REPORTS AND NETLISTS
tee -o $out/stat.txt stat -liberty $lib
write_verilog -noattr -noexpr $out/ourif_ctrl.v
write_json $out/ourif_ctrl.json
