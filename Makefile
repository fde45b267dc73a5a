PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists test
all: netlists rtl synth

-include mk/*.mk

netlists: $(NETLISTS)

# xschem leaves the top cell's .subckt lines commented, so uncomment them
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o build/netlist -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/netlist/$*.raw.spice > $@
	rm -f build/netlist/$*.raw.spice

# The tests read the netlists, the controller's builds and the model harness.
test: all
	python3 -m pytest -q tests

# LONG SWEEPS
# Whole-core sweeps that need more CPU than CI has; their figures are recorded in the README.
.PHONY: sweep-offset sweep-power
sweep-offset: all
	signoff sim sweeps/ourif.toml offset

sweep-power: all
	signoff sim sweeps/ourif.toml power --corner tt

