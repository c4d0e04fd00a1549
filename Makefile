PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
DRAWN := lna_core detector sample_hold strongarm
LAYOUTS := $(addprefix build/gds/,$(addsuffix .gds,$(DRAWN)))
CONFIG := signoff/halow_lna.toml
RTL := rtl/cal_search.sv rtl/cal_search_cosim.sv
VLNGGEN := ngspice -b vlnggen --
CASE78 := tests/cases/search_78_cycles.sv
# more options of signoff sim, such as --out and -j
SIMFLAGS ?=

.PHONY: all cosim model layout rules layout-png test validate signoff cal cal-tone case-cal78 case-startup crossings logic flow datasheet clean

all: cosim model layout

# vlnggen names its library after a .v source, so the .sv build comes out as .so
build/cosim/cal_search.so: $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && $(VLNGGEN) --top-module cal_search_cosim $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1
	mv build/cosim/.so $@

build/cosim78/cal_search.so: $(RTL) $(CASE78)
	rm -rf build/cosim78 && mkdir -p build/cosim78
	cd build/cosim78 && $(VLNGGEN) --top-module search_78_cycles $(addprefix $(CURDIR)/,$(RTL) $(CASE78)) > vlnggen.log 2>&1
	mv build/cosim78/.so $@

cosim: build/cosim/cal_search.so

build/model/halow_lna.osdi: model/halow_lna.va
	mkdir -p build/model
	openvaf $< -o $@

model: build/model/halow_lna.osdi

build/gds/%.gds: layout/%.py
	$(KLAYOUT_PYTHON) $<

# blocks simulated from their extraction with parallel fingers merged (halow/merge.py)
MERGED := $(addprefix build/merged/,$(addsuffix .spice,lna_core detector strongarm))

# the tank's node and the bank's bit lines keep their fingers: merged, the bank switches
# and the cascode on out moved code 0 by 7.4 MHz at ss_cold
APART_lna_core := --apart out,b0,b1,b2,b3

build/merged/%.spice: build/gds/%.gds cells/%.sp halow/merge.py
	signoff extract signoff/$*.toml $* > /dev/null
	$(PYTHON) -m halow.merge build/extracted/$*.spice cells/$*.sp $@ $(APART_$*)

layout: $(LAYOUTS) $(MERGED)

rules: $(LAYOUTS)
	@status=0; for gds in $(LAYOUTS); do $(KLAYOUT_PYTHON) layout/rules.py $$gds || status=1; done; exit $$status

layout-png: $(LAYOUTS)
	for block in $(DRAWN); do klayout -zz -r layout/picture.py -rd gds=build/gds/$$block.gds -rd png=doc/$${block}_layout.png || exit 1; done

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# configurations that CI does not run, read so that one that no longer loads fails
OTHER_CONFIGS := $(wildcard crossings/*.toml)

test: cosim model layout
	$(PYTHON) -m pytest -q tests
	$(MAKE) rules
	$(MAKE) validate
	$(MAKE) signoff

validate:
	@for config in $(OTHER_CONFIGS); do echo "signoff validate $$config"; signoff validate $$config || exit 1; done

# every configuration runs at once, in its own folder; each log is printed whole once all
# have ended. halow_lna takes all eight cores, since the three cal transients set CI's
# time and every other configuration ends well before them; those run one simulation at
# a time, so that fewer share the cores with the cal transients
JOBS_halow_lna := 8
jobs = $(or $(JOBS_$(1)),1)
names = $(basename $(notdir $(CONFIGS)))

signoff: cosim model layout
	@mkdir -p build/ci
	@pids=""; \
	$(foreach name,$(names),signoff run signoff/$(name).toml -j $(call jobs,$(name)) --out build/signoff/$(name) > build/ci/$(name).log 2>&1 & pids="$$pids $$!"; ) \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for name in $(names); do echo "signoff run signoff/$$name.toml:"; cat build/ci/$$name.log; done; \
	exit $$status

cal: cosim layout
	signoff sim $(CONFIG) cal --corner tt $(SIMFLAGS)

# the cal bench with the tone at both ends of its range at each corner, and at -25 dBm at
# ss, 85 C and 1.08 V, at ss, -20 C and 1.32 V and at tt, 85 C and 1.08 V, outside CI; all
# nine at once, each in its own run folder
CAL_TONES := -28 -22
CAL_TONE_OUT ?= build/run-cal-tone

cal-tone: cosim layout
	@mkdir -p build/cal-tone
	@pids=""; \
	for corner in tt ss_cold ff_hot; do \
	  for tone in $(CAL_TONES); do \
	    HALOW_TONE_DBM=$$tone signoff sim $(CONFIG) cal --corner $$corner --out $(CAL_TONE_OUT)/$$corner$$tone \
	      > build/cal-tone/$$corner$$tone.log 2>&1 & pids="$$pids $$!"; \
	  done; \
	done; \
	signoff sim $(CONFIG) cal --corner ss_cold --at temp=85 --out $(CAL_TONE_OUT)/ss_hot \
	  > build/cal-tone/ss_hot.log 2>&1 & pids="$$pids $$!"; \
	signoff sim $(CONFIG) cal --corner ss_cold --at vdd=1.32 --out $(CAL_TONE_OUT)/ss_cold_high \
	  > build/cal-tone/ss_cold_high.log 2>&1 & pids="$$pids $$!"; \
	signoff sim $(CONFIG) cal --corner tt --at vdd=1.08 --at temp=85 --out $(CAL_TONE_OUT)/tt_hot_low \
	  > build/cal-tone/tt_hot_low.log 2>&1 & pids="$$pids $$!"; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for log in build/cal-tone/*.log; do echo "$$log:"; grep -E "^(row|cycles|code|best_code|peak_mhz|held_error_mv|band_gain_db|tone_dbm) " $$log; done; \
	exit $$status

# search lengthened to 78 cycles: the cal bench must count 78 and pass
case-cal78: build/cosim78/cal_search.so layout
	HALOW_COSIM=$(CURDIR)/build/cosim78/cal_search.so signoff sim $(CONFIG) cal --corner tt $(SIMFLAGS) | tee build/case-cal78.log
	grep -q "cycles=78," build/case-cal78.log
	grep -q "row cal_cycles, met" build/case-cal78.log

# search testbench and reset test in Icarus, logs in build/logic
logic:
	$(PYTHON) -m halow.logic
	$(PYTHON) -m halow.logic reset

# stock OpenROAD flow of the search in build/flow
flow:
	$(PYTHON) flow/flow.py

clean:
	rm -rf build

# plots and results table of a finished signoff run; the lna_core run is read from beside it
RUN ?= build/signoff/halow_lna
RUN_NAME ?= run in $(RUN)
CORE_RUN ?= $(dir $(RUN))lna_core

datasheet:
	$(PYTHON) -m halow.datasheet $(RUN) "$(RUN_NAME)" --also $(CORE_RUN)

# start from a supply and reference ramp, reset held for 4.1 us
case-startup: cosim layout
	HALOW_STARTUP=1 signoff sim $(CONFIG) cal --corner ss_cold $(SIMFLAGS)

# each block's short benches at the crossings of the supply, temperature, process and
# passive ranges, outside CI; one bench at a time, logs in build/crossings
CROSSINGS := crossings/halow_lna.toml
CROSSING_CORNERS := ff_hot_low ss_cold_bcs ff_hot_wcs
CROSSINGS_OUT ?= build/run-crossings

crossings:
	mkdir -p build/crossings
	status=0; \
	for bench in ac noise power bank loop detector; do \
	  for corner in $(CROSSING_CORNERS); do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner -j 2 --out $(CROSSINGS_OUT) \
	      > build/crossings/$$bench-$$corner.log 2>&1 || status=1; \
	  done; \
	done; \
	for corner in sf_cold fs_hot; do \
	  signoff sim $(CROSSINGS) offset --corner $$corner --samples 12 -j 2 --out $(CROSSINGS_OUT) \
	    > build/crossings/offset-$$corner.log 2>&1 || status=1; \
	done; \
	grep -h "^row" build/crossings/*.log; exit $$status
