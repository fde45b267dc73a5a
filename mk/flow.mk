FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/ourif_ctrl/base
FLOW_INPUTS := rtl/ourif_ctrl.sv $(filter-out flow/retime.tcl,$(wildcard flow/*))
FLOW_CALL := $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
  WORK_HOME=$(CURDIR)/$(FLOW_WORK) OURIF_ROOT=$(CURDIR) NUM_CORES=3

.PHONY: flow

# CONTROLLER THROUGH THE STOCK FLOW
flow: $(FLOW_RESULTS)/6_final.v

$(FLOW_RESULTS)/6_final.v: $(FLOW_INPUTS)
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	$(FLOW_CALL) $(CURDIR)/$@ > $(FLOW_WORK)/flow.log 2>&1 || { tail -n 40 $(FLOW_WORK)/flow.log; exit 1; }
	@test -s $@

# GATE NETLIST FOR SIMULATION
# The flow writes its netlist without fill and decap cells, which the gate
# testbenches and the SPICE view therefore leave out too.
build/synth/ourif_ctrl.v: $(FLOW_RESULTS)/6_final.v
	@mkdir -p build/synth
	cp $< $@

build/synth/ourif_ctrl.json: build/synth/ourif_ctrl.v
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -p "read_liberty -lib $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
	  read_verilog $<; hierarchy -top ourif_ctrl; write_json $@; tee -o build/synth/stat.txt stat"
