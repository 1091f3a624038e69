CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all rtl system peg_phase test clean

all: rtl

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

system: rtl
	signoff sim signoff/gabtep.toml system --corner $(CORNER)

peg_phase: rtl
	signoff sim sweeps/peg_phase.toml peg_phase --corner tt --samples 0

test: rtl
	python3 -m unittest discover -s tests -v
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
		python3 tools/bench_times.py build/signoff/$$(basename $$config .toml) || exit 1; \
	done

clean:
	rm -rf build
