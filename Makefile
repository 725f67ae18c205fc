# cellcolumn-incadc

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists sim test pytest signoff sweeps sweep-overrange sweep-ramp sweep-timing clean

all: netlists rtl

-include mk/rtl.mk

# netlist leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

# convert at typical and print the codes
sim: all
	signoff sim signoff/incadc.toml adc_fast --corner tt --samples 0 --out build/sim
	@cat build/sim/spec/adc_fast/tt/post.log

# tests, then every configuration's sign-off
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# long records outside CI, one bench at typical each
SWEEP := signoff sim sweeps/sweeps.toml --corner tt --samples 0

sweeps: sweep-overrange sweep-ramp sweep-timing

sweep-overrange: all
	$(SWEEP) adc_overrange --out build/sweeps/overrange

sweep-ramp: all
	$(SWEEP) adc_ramp --at tramp=1e-6,1e-4 --out build/sweeps/ramp

sweep-timing: all
	@start=$$(date +%s.%N); $(SWEEP) adc_timing --out build/sweeps/timing; \
	  end=$$(date +%s.%N); \
	  echo "$$start $$end" | awk '{printf "adc_timing: %.1f s for 24 cycles, %.2f s a cycle\n", $$2 - $$1, ($$2 - $$1) / 24}'

clean:
	rm -rf build
