# Drawn cells: Magic scripts to GDS

PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := $(filter-out draw devices switches,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUT_GDS := $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUT_CELLS)))

.PHONY: layout

layout: $(LAYOUT_GDS)

# one script a cell, run from the project root
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/devices.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { tail -40 build/layout/$*.log; exit 1; }

# Cells with rppd: Magic leaves EXTBlock off the resistors, so add it after the script
build/layout/sw1.gds build/layout/bias.gds: build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/rppd_marks.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { tail -40 build/layout/$*.log; exit 1; }
	$(PYTHON_EXE) layout/rppd_marks.py $@ >>build/layout/$*.log 2>&1

build/layout/integ1.gds: build/layout/ota1.gds build/layout/sw1.gds
build/layout/integ2.gds: build/layout/ota2.gds build/layout/sw2.gds
build/layout/sw1.gds build/layout/sw2.gds: layout/switches.tcl

# picture of the drawn integrator for the docs (committed, made by this rule)
doc/integ1_layout.png: build/layout/integ1.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@
