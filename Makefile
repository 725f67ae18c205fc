# cellcolumn-incadc

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists sim test pytest signoff sweeps sweep-overrange sweep-ramp sweep-timing sweep-crossings sweep-headroom clean

all: netlists rtl layout

-include mk/rtl.mk
-include mk/layout.mk
-include mk/flow.mk

# netlist leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

# convert at typical and print the codes
sim: all
	@echo "converting 0, +0.3 and -0.3 V in fast mode at tt, after start-up and calibration (about 8 minutes of one core)"
	signoff sim signoff/incadc.toml adc_fast --corner tt --samples 0 --out build/sim
	@cat build/sim/spec/adc_fast/tt/post.log

# tests, then every configuration's sign-off
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# Run the configurations at once, each into its own log, and print the logs in turn
signoff: all
	@mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
	  echo "== signoff run $$config (log build/$$(basename $$config .toml).signoff.log)"; \
	  signoff run $$config >build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; \
	done; exit $$status

# long records outside CI, one bench at typical each
SWEEP := signoff sim sweeps/sweeps.toml --corner tt --samples 0

sweeps: sweep-overrange sweep-ramp sweep-timing sweep-crossings sweep-headroom

sweep-overrange: all
	$(SWEEP) adc_overrange --out build/sweeps/overrange

sweep-ramp: all
	$(SWEEP) adc_ramp --at tramp=1e-6,1e-4 --out build/sweeps/ramp

sweep-timing: all
	@start=$$(date +%s.%N); $(SWEEP) adc_timing --out build/sweeps/timing; \
	  end=$$(date +%s.%N); \
	  echo "$$start $$end" | awk '{printf "adc_timing: %.1f s for 24 cycles, %.2f s a cycle\n", $$2 - $$1, ($$2 - $$1) / 24}'

# block benches at the crossings of the ranges, one run folder each (make -j4 sweep-crossings)
CROSS_CORNERS := ss_cold_lv ff_hot_lv ss_cold_bcs ff_hot_wcs ff_hot_lv_wcs
CROSS_BENCHES := bias_start ota1_dc ota1_loop ota2_loop int1_settle int2_cm sw_res cmp_dec phases_chk
CROSS_RUNS := $(foreach c,$(CROSS_CORNERS),$(foreach b,$(CROSS_BENCHES),build/sweeps/crossings/$(b).$(c)/run.log))

sweep-crossings: $(CROSS_RUNS)
	@grep -h ' = ' $(CROSS_RUNS) | sort

# OTA1 headroom at the corners and crossings; it reads device names, so the schematic is simulated
HEADROOM_CORNERS := tt ss_cold ff_hot $(CROSS_CORNERS)

sweep-headroom: all
	@mkdir -p build/sweeps/headroom
	@for corner in $(HEADROOM_CORNERS); do \
	  signoff sim sweeps/crossings.toml ota1_headroom --corner $$corner --schematic --samples 0 \
	    --out build/sweeps/headroom/$$corner >build/sweeps/headroom.$$corner.log 2>&1 || exit 1; \
	  echo "$$corner: $$(grep -o 'headroom_min_mv=[-0-9.]*' build/sweeps/headroom.$$corner.log)"; \
	done

build/sweeps/crossings/%/run.log: all
	@mkdir -p $(@D)
	signoff sim sweeps/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  --samples 0 --out $(@D)/out >$@.tmp 2>&1 || { tail -20 $@.tmp; exit 1; }
	@mv $@.tmp $@

# datasheet plots from the last sign-off run's folders
.PHONY: plots

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
