PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/stage_count.vvp

STRESS_DECKS := benches/stress.sp benches/rail_down.sp benches/rail_ramp.sp
CORE_NODES := rfp rfn vout n1 n2 shunt shunt on2_a on2_b by2_a by2_b on3_a on3_b by3_a by3_b 0

.PHONY: all rtl layout picture run test unit probes flow signoff sim recorded loss-budget crossings model fault-core clean

all: rtl

rtl: $(VVP)

$(VVP): rtl/stage_count.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# the drawn core and its blocks under build/gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout:
	$(KLAYOUT) -r layout/rectifier_core.py

# the committed picture of the drawn core
picture: layout
	$(KLAYOUT) -r layout/picture.py

build/extracted/rectifier_core.spice: layout
	signoff extract signoff/rectifier_core.toml rectifier_core

# stress probes under build/probes, included by the decks; the harvester's core is its extraction
PROBE_NETLISTS := $(filter-out design/rectifier_core.spice,$(wildcard design/*.spice)) \
	benches/stage_count_cosim.spice $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
probes: build/extracted/rectifier_core.spice
	@set -e; for deck in $(STRESS_DECKS); do \
		$(PYTHON) benches/gen_stress.py --deck $$deck $(PROBE_NETLISTS) build/extracted/rectifier_core.spice; done
	$(PYTHON) benches/gen_stress.py --deck benches/switch_stress.sp --top rectifier_core --instance xcore \
		--nodes "$(CORE_NODES)" $(wildcard design/*.spice)

# the controller through the kit's stock OpenROAD flow; the rail bench reads its power report
flow:
	flow/run.sh

unit:
	$(PYTHON) -m pytest -q tests

# whole-circuit step test at typical
run: rtl probes
	signoff sim signoff/harvester.toml function --corner tt

# one bench at one corner: make sim BENCH=pce CORNER=tt
sim: rtl probes
	signoff sim signoff/harvester.toml $(BENCH) --corner $(or $(CORNER),tt)

# the configurations run side by side, and each one's report is printed whole
signoff: rtl layout probes
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		(signoff run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status) & \
	done; wait; status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; cat build/signoff-$$name.log; \
		[ "$$(cat build/signoff-$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

test: rtl layout probes flow unit signoff

# block runs recorded in the design review
RECORDED := signoff sim benches/recorded.toml
WHOLE := signoff sim benches/whole.toml
recorded: rtl probes
	$(RECORDED) core_count --corner tt --at count=1,2,3 --at pin_dbm=-18,-13,-8,-3
	$(RECORDED) core_admittance --corner tt
	$(RECORDED) bypass_drop --corner slow_cold,fast_hot
	$(RECORDED) divider_step --corner tt,slow_cold,fast_hot
	$(RECORDED) divider_stress --corner tt,slow_cold,fast_hot
	$(RECORDED) divider_rail_down --corner tt
	$(WHOLE) rail_down --corner tt
	$(WHOLE) rail_ramp --corner tt
	$(WHOLE) settling_phase --corner tt,slow_cold --at phase=0,0.25,0.5,0.75
	$(WHOLE) from_below --corner tt,slow_cold,fast_hot --at pin_dbm=-3 --at t_end=16u
	$(WHOLE) from_below --corner tt,fast_hot --at pin_dbm=-8
	$(WHOLE) from_below --corner fast_hot --at pin_dbm=-13 --at t_end=28u
	$(WHOLE) from_below --corner tt,slow_cold --at pin_dbm=-13 --at t_end=50u
	$(RECORDED) u3_trip --corner tt --samples 30
	$(RECORDED) thresholds --corner tt --samples 30
	$(RECORDED) cosim_check --corner tt,slow_cold,fast_hot
	$(RECORDED) switch_release --corner tt,slow_cold,fast_hot
	$(RECORDED) switch_stress --corner fast_hot
	$(RECORDED) stage_removal --corner tt,slow_cold --at pin_dbm=-13
	$(MAKE) loss-budget

# loss budget at each level's count, each run started near its own settled state
LOSS := $(RECORDED) loss_budget
loss-budget: rtl
	$(LOSS) --corner tt --at count=2 --at pin_dbm=-13 --at n1_start=0.706 --at n2_start=1.313 --at vout_start=1.310
	$(LOSS) --corner tt --at count=3 --at pin_dbm=-8 --at n1_start=0.871 --at n2_start=1.653 --at vout_start=2.427
	$(LOSS) --corner tt --at count=3 --at pin_dbm=-3 --at n1_start=1.139 --at n2_start=2.185 --at vout_start=3.241
	$(LOSS) --corner slow_cold --at count=2 --at pin_dbm=-13 --at n1_start=0.734 --at n2_start=1.321 --at vout_start=1.308
	$(LOSS) --corner slow_cold --at count=3 --at pin_dbm=-8 --at n1_start=0.874 --at n2_start=1.634 --at vout_start=2.411
	$(LOSS) --corner slow_cold --at count=3 --at pin_dbm=-3 --at n1_start=1.153 --at n2_start=2.201 --at vout_start=3.250
	$(LOSS) --corner fast_hot --at count=2 --at pin_dbm=-13 --at n1_start=0.606 --at n2_start=1.129 --at vout_start=1.125
	$(LOSS) --corner fast_hot --at count=3 --at pin_dbm=-8 --at n1_start=0.833 --at n2_start=1.588 --at vout_start=2.345
	$(LOSS) --corner fast_hot --at count=3 --at pin_dbm=-3 --at n1_start=1.103 --at n2_start=2.120 --at vout_start=3.151

# each block's shortest bench at the crossings of the specification's ranges
CROSS := signoff sim benches/crossings.toml
CROSS_CORNERS := fast_hot_low,slow_cold_bcs,fast_hot_wcs
CORE_CROSS := signoff sim benches/core_crossings.toml
WHOLE_CROSS := signoff sim benches/whole_crossings.toml
crossings: rtl layout
	$(CROSS) startup --corner $(CROSS_CORNERS)
	$(CROSS) comparator --corner $(CROSS_CORNERS)
	$(CROSS) divider_step --corner $(CROSS_CORNERS)
	$(CROSS) thresholds --corner $(CROSS_CORNERS)
	$(CROSS) bypass_drop --corner $(CROSS_CORNERS)
	$(CROSS) switch_release --corner $(CROSS_CORNERS)
	$(CROSS) cosim_check --corner $(CROSS_CORNERS)
	$(CORE_CROSS) core --corner slow_cold_bcs,fast_hot_wcs --at count=3 --at pin_dbm=-8,-3
	$(CORE_CROSS) core --corner slow_cold_bcs,fast_hot_wcs --at count=2 --at pin_dbm=-13
	$(WHOLE_CROSS) from_below --corner fast_hot_low --at pin_dbm=-11.0,-10.15 --at t_end=20u
	$(WHOLE_CROSS) pce --corner fast_hot_low --at pin_dbm=-3
	$(WHOLE_CROSS) model --corner fast_hot_low

# per-count tables, the model's pdr and the closed loop at -12 dbm, at every corner
model: rtl layout
	$(WHOLE) model --corner tt,slow_cold,fast_hot

# the core fault's model bench at typical, on a patched copy under build/; kept out of ci for its cost
FAULT_COPY := build/fault-core
fault-core:
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)
	git archive HEAD | tar -x -C $(FAULT_COPY)
	cd $(FAULT_COPY) && patch -p1 < tests/faults/stage2_coupling_wrong_input.patch && $(MAKE) rtl layout
	cd $(FAULT_COPY) && signoff sim benches/whole.toml model --corner tt

clean:
	rm -rf build
