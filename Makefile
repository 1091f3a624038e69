CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml %.rows.toml,$(CONFIGS))
CORNER ?= tt
JOBS ?= 8
FLOW_CORES ?= 2

.PHONY: all rtl layout layout_png system logic flow model model_records peg_phase peg_levels midpoint_sweep crossings rect_levels hold_curve datasheet_plots test clean

all: rtl layout

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/layout/sample_hold.gds build/layout/enable_comparator.gds

layout: $(LAYOUTS)

# magic exits 0 even when its script stops on an error, so the rule checks for the GDS
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@

PYTHON_EXE ?= python3
LAYOUT_PNGS := doc/img/sample_hold.png doc/img/enable_comparator.png

layout_png: $(LAYOUT_PNGS)

doc/img/%.png: build/layout/%.gds tools/layout_png.py
	mkdir -p doc/img
	$(PYTHON_EXE) tools/layout_png.py $< $@

system: rtl layout
	signoff sim signoff/gabtep.toml system --corner $(CORNER)

logic:
	python3 tools/logic.py

flow:
	NUM_CORES=$(FLOW_CORES) python3 tools/flow.py

peg_phase: rtl layout
	signoff sim sweeps/peg_phase.toml peg_phase --corner tt --samples 0 -D jobs=$(JOBS)

# JOBS whole-circuit runs at a time, each on one thread
peg_levels: rtl layout
	python3 tools/peg_levels.py --jobs $(JOBS)

midpoint_sweep: rtl layout
	python3 tools/midpoint.py --jobs $(JOBS)

rect_levels:
	signoff sim sweeps/rect_levels.toml rect_levels --corner $(CORNER) -j $(JOBS) \
		--at level=$(shell seq -s, 1.20 0.01 1.65) --out build/signoff/rect_levels_$(CORNER)

model: rtl layout
	signoff sim signoff/gabtep.toml model --corner $(CORNER)

# signoff sim exits non-zero because the records mode prints no row figures, so its status is
# left aside and the join fails when a corner wrote no tables
model_records: rtl layout
	-signoff sim sweeps/model_records.toml model --corner tt,slow,fast -j $(JOBS) --out build/signoff/model_records
	python3 tools/records.py build/signoff/model_records

crossings: rtl
	python3 tools/crossings.py

hold_curve: rtl layout
	signoff sim signoff/gabtep.toml hold --corner fast
	python3 tools/hold_curve.py

# matplotlib comes from pip for python3, not from the EDA tools' python
datasheet_plots:
	python3 tools/datasheet_plots.py

# The configurations run side by side, so that the small ones fill the cores that the largest
# leaves idle at its end. Each log is printed whole once its run is over.
test: rtl layout
	python3 -m unittest discover -s tests -v
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build/signoff
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/signoff/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	set -- $$pids; \
	for config in $(CONFIGS); do \
		wait $$1 || status=1; shift; \
		echo "signoff run $$config"; \
		cat build/signoff/$$(basename $$config .toml).log; \
		python3 tools/bench_times.py build/signoff/$$(basename $$config .toml) || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
