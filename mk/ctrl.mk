STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_RTL := rtl/ourif_clock_gate.sv rtl/ourif_ctrl.sv rtl/ourif_ctrl_cosim.sv
CTRL_CELLS := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
CTRL_LOGS := $(foreach view,rtl gates,$(foreach bench,ctrl_tb ctrl_reset_tb,build/ctrl_test/$(view)_$(bench).log))

.PHONY: rtl synth ctrl-test ctrl-reset ctrl-logs

# RTL AND COSIMULATION
# d_cosim loads the controller as a Verilator library, built as ngspice's
# vlnggen script builds one: Verilator's port list feeds the shim's headers,
# then the shim is compiled with the model. Hazard: ngspice lowercases the
# .vvp path that the Icarus shim takes from sim_args; where that path had
# capitals the shim could not open it, and ngspice ran on without a controller
# or hung in the shim's second thread. The library's path is kept as written,
# and it runs in ngspice's own thread.
NGSPICE_SHIM ?= $(dir $(shell command -v ngspice))../share/ngspice/scripts/src
VLNG := build/rtl/vlng
VLNG_FLAGS := -Wno-COMBDLY --top-module ourif_ctrl_cosim --Mdir $(VLNG) --prefix Vlng

rtl: build/rtl/ourif_ctrl_cosim.so build/rtl/ctrl_cosim.spice

build/rtl/ourif_ctrl_cosim.so: $(CTRL_RTL)
	rm -rf $(VLNG) && mkdir -p $(VLNG)
	verilator $(VLNG_FLAGS) --cc $(CTRL_RTL) > $(VLNG)/verilator.log 2>&1 \
	  || { tail -20 $(VLNG)/verilator.log; exit 1; }
	sed -n 's/.*VL_IN[0-9]*(&\([a-z0-9_]*\),\([0-9]*\),\([0-9]*\)).*/VL_DATA(,\1,\2,\3)/p' $(VLNG)/Vlng.h > $(VLNG)/inputs.h
	sed -n 's/.*VL_OUT[0-9]*(&\([a-z0-9_]*\),\([0-9]*\),\([0-9]*\)).*/VL_DATA(,\1,\2,\3)/p' $(VLNG)/Vlng.h > $(VLNG)/outputs.h
	: > $(VLNG)/inouts.h
	test -s $(VLNG)/inputs.h && test -s $(VLNG)/outputs.h
	verilator $(VLNG_FLAGS) --CFLAGS -fpic --CFLAGS -I$(NGSPICE_SHIM) --cc --build --exe \
	  $(NGSPICE_SHIM)/verilator_main.cpp $(NGSPICE_SHIM)/verilator_shim.cpp $(CTRL_RTL) \
	  >> $(VLNG)/verilator.log 2>&1 || { tail -20 $(VLNG)/verilator.log; exit 1; }
	g++ --shared $(VLNG)/verilator_shim.o $(VLNG)/verilated.o $(VLNG)/verilated_threads.o \
	  $(VLNG)/Vlng__ALL.a -pthread -o $@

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
	@cat $(CTRL_LOGS) | grep -E '^(failures|unknown_outputs|checks|valid_codes|ideal_codes|fresh_starts) ='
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
