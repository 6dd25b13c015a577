# ----------------------------------------------------------------------------
# flow.mk : sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------
# Inside a sign-off run the flow works in the bench's own folder.
FLOW_WORK := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR)/flow,build/flow)

flow:
	@flow/run.sh $(FLOW_WORK)

logic: logic-bench
	@flow/run.sh $(FLOW_WORK)

.PHONY: flow logic
