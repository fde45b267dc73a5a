# DATASHEET PLOTS
# Made from the run folders of a signoff run, outside CI:
#   make datasheet-plots RUNS=build/signoff/ourif/spec LABEL="clean-clone CI run of commit ..."
RUNS ?= build/signoff/ourif/spec
LABEL ?= $(RUNS)
CORNERS := tt ss_cold ff_hot

.PHONY: datasheet-plots
datasheet-plots: model
	@mkdir -p build/datasheet
	for corner in $(CORNERS); do \
	  python3 -m ourif.response $(RUNS)/model/$$corner/params.txt build/datasheet/response_$$corner.csv || exit 1; \
	done
	python3 scripts/datasheet_plots.py response $(CORNERS:%=build/datasheet/response_%.csv) \
	  --out doc/response.png --label "Model with the parameters of $(LABEL), 5 mismatch seeds at each corner"
	python3 scripts/datasheet_plots.py tone $(RUNS)/tone/tt --out doc/tone.png \
	  --label "Transistors with the extracted array, tone bench at tt, $(LABEL)"
	python3 scripts/datasheet_plots.py offset doc/data/offset_samples.csv --out doc/offset.png \
	  --label "Transistors with the extracted array, offset sweep on commit 087e3c0"
