# lofcal_ctrl and lofcal_iq_ctrl through the stock OpenROAD flow (flow/config.mk, flow/iq/config.mk)

FLOW_WORK    := build/flow
FLOW_IQ_WORK := build/flow_iq

.PHONY: flow flow-iq
# The flow rebuilds nothing after a change to a configuration or its hooks, so
# every run starts from an empty folder.
flow:
	rm -rf $(FLOW_WORK)
	flow/run.sh $(FLOW_WORK)
	@echo "reports: $(FLOW_WORK)/reports/sky130hd/lofcal_ctrl/base"

flow-iq:
	rm -rf $(FLOW_IQ_WORK)
	flow/run.sh $(FLOW_IQ_WORK) flow/iq/config.mk
	@echo "reports: $(FLOW_IQ_WORK)/reports/sky130hd/lofcal_iq_ctrl/base"
