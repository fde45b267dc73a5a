CROSSINGS_OUT := build/signoff-crossings
CROSSINGS_BENCHES := ratio share phase_margin comparator kick
CROSSINGS_JOBS ?= 2

.PHONY: crossings

# CROSSED CORNERS
# Block benches at every corner of sweeps/crossings.toml, outside CI, one timed run a bench.
# The table is written even when a bench fails or a row misses, and the target still fails then.
crossings: netlists
	@rm -rf $(CROSSINGS_OUT) && mkdir -p $(CROSSINGS_OUT)
	@status=0; \
	for bench in $(CROSSINGS_BENCHES); do \
	  /usr/bin/time -f 'cpu_s = %U %S' -o $(CROSSINGS_OUT)/$$bench.time \
	    signoff sim sweeps/crossings.toml $$bench -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT)/$$bench \
	    || status=1; \
	done; \
	python3 scripts/crossings_table.py $(CROSSINGS_OUT) doc/crossings.rst && exit $$status
