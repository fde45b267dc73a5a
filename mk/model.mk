MODEL_SOURCES := $(filter-out rtl/ourif_ctrl_cosim.sv,$(CTRL_RTL)) rtl/ourif_model.sv benches/ourif_model_tb.sv

.PHONY: model
all: model

# REAL-NUMBER MODEL
model: build/model/ourif_model_tb

build/model/ourif_model_tb: $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary -j 0 --no-sched-zero-delay -Wno-COMBDLY --top-module ourif_model_tb --Mdir build/model/obj \
	  -o ../ourif_model_tb $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
	  || { tail -30 build/model/verilator.log; exit 1; }
