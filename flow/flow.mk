FLOW_SAVED_GOAL := $(.DEFAULT_GOAL)

FLOW_RESULTS := build/flow/results/sky130hd/yucca_logic/base
FLOW_FILES   := flow/run.sh flow/config.mk flow/constraint.sdc

.PHONY: flow flow-check

# THE LOGIC'S FLOW
# the stock flow's own make keeps no record of its configuration, so every change starts afresh
flow: $(FLOW_RESULTS)/6_final.odb

$(FLOW_RESULTS)/6_final.odb: $(LOGIC_RTL) $(FLOW_FILES)
	rm -rf build/flow
	bash flow/run.sh

flow-check: flow
	bash flow/check.sh

# an include must not take over the including Makefile's default goal
.DEFAULT_GOAL := $(FLOW_SAVED_GOAL)
