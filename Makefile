PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/stage_count.vvp

STRESS_DECKS := benches/stress.sp benches/rail_down.sp benches/rail_ramp.sp

.PHONY: all rtl run test unit probes check-probes signoff sim recorded crossings clean

all: rtl

rtl: $(VVP)

$(VVP): rtl/stage_count.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

probes:
	@set -e; for deck in $(STRESS_DECKS); do $(PYTHON) benches/gen_stress.py --deck $$deck; done

check-probes:
	@set -e; for deck in $(STRESS_DECKS); do $(PYTHON) benches/gen_stress.py --check --deck $$deck; done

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

# block runs recorded in the design review
RECORDED := signoff sim benches/recorded.toml
recorded: rtl
	$(RECORDED) core_count --corner tt --at count=1,2,3 --at pin_dbm=-18,-13,-8,-3
	$(RECORDED) core_admittance --corner tt
	$(RECORDED) bypass_drop --corner slow_cold,fast_hot
	$(RECORDED) divider_step --corner tt,slow_cold,fast_hot
	$(RECORDED) divider_stress --corner tt,slow_cold,fast_hot
	$(RECORDED) divider_rail_down --corner tt
	$(RECORDED) u3_trip --corner tt --samples 30
	$(RECORDED) cosim_check --corner tt,slow_cold,fast_hot

clean:
	rm -rf build
