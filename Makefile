PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/stage_count.vvp

.PHONY: all rtl run test unit probes check-probes signoff sim clean

all: rtl

rtl: $(VVP)

$(VVP): rtl/stage_count.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

probes:
	$(PYTHON) benches/gen_stress.py

check-probes:
	$(PYTHON) benches/gen_stress.py --check

unit:
	$(PYTHON) -m pytest -q tests

# whole-circuit step test at typical
run: rtl
	signoff sim signoff/harvester.toml function --corner tt

# one bench at one corner: make sim BENCH=pce CORNER=tt
sim: rtl
	signoff sim signoff/harvester.toml $(BENCH) --corner $(or $(CORNER),tt)

signoff: rtl
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

test: rtl check-probes unit signoff

clean:
	rm -rf build
