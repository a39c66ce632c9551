# lofcal_ctrl through the stock OpenROAD flow (flow/config.mk)

FLOW_WORK := build/flow

.PHONY: flow
# The flow rebuilds nothing after a change to flow/config.mk or its hooks, so
# every run starts from an empty folder.
flow:
	rm -rf $(FLOW_WORK)
	flow/run.sh $(FLOW_WORK)
	@echo "reports: $(FLOW_WORK)/reports/sky130hd/lofcal_ctrl/base"
