PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
all: layout

# LAYOUT
layout: build/gds/cdac_array.gds

# Magic reads a cdac_array.mag from its working folder before drawing, so it
# runs in an empty one, and its console gets no input if the script stops.
build/gds/cdac_array.gds: layout/cdac_array.tcl
	@rm -rf build/magic $@ && mkdir -p build/magic build/gds
	cd build/magic && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cdac_array.tcl \
	  ../gds/cdac_array.gds < /dev/null > magic.log 2>&1
	@test -s $@ || { tail -20 build/magic/magic.log; exit 1; }

# README IMAGE
.PHONY: layout-png
layout-png: build/gds/cdac_array.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/cdac_array.png
