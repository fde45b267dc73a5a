STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_RTL := rtl/ourif_clock_gate.sv rtl/ourif_ctrl.sv rtl/ourif_ctrl_cosim.sv
CTRL_CELLS := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
CTRL_LOGS := $(foreach view,rtl gates,$(foreach bench,ctrl_tb ctrl_reset_tb,build/ctrl_test/$(view)_$(bench).log))

.PHONY: rtl synth ctrl-test ctrl-reset ctrl-logs

# RTL AND COSIMULATION
rtl: build/rtl/ourif_ctrl_cosim.vvp build/rtl/ctrl_cosim.spice

build/rtl/ourif_ctrl_cosim.vvp: $(CTRL_RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s ourif_ctrl_cosim -o $@ $(CTRL_RTL)

build/rtl/ctrl_cosim.spice build/rtl/ctrl_order.svh &: scripts/ctrl_ports.py
	python3 scripts/ctrl_ports.py --cosim build/rtl/ctrl_cosim.spice --order build/rtl/ctrl_order.svh

# GATE-LEVEL VIEW
# The gate netlist is the flow's, so the power bench and the gate testbenches
# run what was placed and routed.
synth: build/synth/ctrl_gates.spice

build/synth/ctrl_gates.spice: build/synth/ourif_ctrl.json scripts/gates2spice.py scripts/ctrl_ports.py
	python3 scripts/gates2spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# TESTBENCHES
# Every bench runs on the RTL and on the zero-delay gate netlist from the flow.
ctrl-logs: $(CTRL_LOGS)

ctrl-test: ctrl-logs
	@cat $(CTRL_LOGS) | grep -E '^(failures|unknown_outputs|checks|valid_codes) ='
	@grep -h '^FAIL' $(CTRL_LOGS) | head -5 || true
	@! grep -hE '^(failures|unknown_outputs) = [1-9]' $(CTRL_LOGS)

build/ctrl_test/rtl_%.vvp: tests/ctrl/%.sv $(CTRL_RTL) build/rtl/ctrl_order.svh
	@mkdir -p build/ctrl_test
	iverilog -g2012 -Wall -I build/rtl -s $* -o $@ $< $(CTRL_RTL)

build/ctrl_test/gates_%.vvp: tests/ctrl/%.sv build/synth/ourif_ctrl.v rtl/ourif_ctrl_cosim.sv build/rtl/ctrl_order.svh
	@mkdir -p build/ctrl_test
	iverilog -g2012 -gno-specify -I build/rtl -s $* -o $@ $< build/synth/ourif_ctrl.v \
	  rtl/ourif_ctrl_cosim.sv $(CTRL_CELLS)

build/ctrl_test/%.log: build/ctrl_test/%.vvp
	vvp -n $< > $@

# Reset test of both views, summed into the one figure that the sign-off row reads.
ctrl-reset: build/ctrl_test/rtl_ctrl_reset_tb.log build/ctrl_test/gates_ctrl_reset_tb.log
	@awk -F' = ' '/^unknown_outputs = /{n += $$2; seen++} END {if (seen != 2) exit 1; print "unknown_outputs = " n}' $^
