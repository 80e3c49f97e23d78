# ----------------------------------------------------------------------------
# flow.mk  control logic through the OpenROAD flow
# ----------------------------------------------------------------------------

FLOW_HOME  ?= /opt/orfs/flow
FLOW_WORK  ?= build/flow
FLOW_CORES ?= 2

FLOW_MAKE = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	FLOW_HOME=$(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=$(FLOW_CORES)

.PHONY: control-flow

# The flow starts from an empty work folder on every call, so the figures
# never come from an earlier run. Its log goes to a file because the bench
# output may hold only the figures.
control-flow:
	@rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	@$(FLOW_MAKE) finish > $(FLOW_WORK)/flow.log 2>&1 || \
		{ tail -n 40 $(FLOW_WORK)/flow.log >&2; echo "control-flow: the flow failed, see $(FLOW_WORK)/flow.log" >&2; exit 1; }
	@$(PYTHON) scripts/flow_figures.py $(FLOW_WORK)
