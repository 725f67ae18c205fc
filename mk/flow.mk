# Controller through the OpenROAD flow

FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(abspath build/flow)
FLOW_CONFIG := $(abspath flow/config.mk)
FLOW_CORES ?= 2

.PHONY: ctrl-flow

# Start from a clean work folder, so no report outlives the run that made it
ctrl-flow:
	@rm -rf $(FLOW_WORK)/logs $(FLOW_WORK)/objects $(FLOW_WORK)/reports $(FLOW_WORK)/results
	@mkdir -p $(FLOW_WORK)
	@echo "ctrl-flow: synthesis to finish on $(FLOW_CORES) cores, log in $(FLOW_WORK)/flow.log"
	@cd $(FLOW_WORK) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
	  DESIGN_CONFIG=$(FLOW_CONFIG) WORK_HOME=$(FLOW_WORK) NUM_CORES=$(FLOW_CORES) finish \
	  >$(FLOW_WORK)/flow.log 2>&1 || { tail -30 $(FLOW_WORK)/flow.log; echo "ctrl-flow: the flow failed"; exit 1; }
	@$(PYTHON) -m measure.flow $(FLOW_WORK)
