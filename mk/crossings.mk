CROSSINGS_OUT := build/signoff-crossings
CROSSINGS_BENCHES := ratio share phase_margin comparator

.PHONY: crossings

# CROSSED CORNERS
# Block benches at every corner of sweeps/crossings.toml, outside CI. The table is written even
# when a row misses, and the run's exit status is kept, so a miss still fails the target.
crossings: netlists
	@mkdir -p build
	/usr/bin/time -f 'cpu_s = %U %S' -o build/crossings_time.txt \
	  signoff sim sweeps/crossings.toml $(CROSSINGS_BENCHES) -j 2 --out $(CROSSINGS_OUT) \
	  > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; \
	python3 scripts/crossings_table.py $(CROSSINGS_OUT)/spec/values.csv build/crossings_time.txt \
	  > doc/crossings_table.rst && exit $$status
