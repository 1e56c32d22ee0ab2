.PHONY: flow

# STOCK ORFS FLOW
# Every run starts afresh in build/flow.
flow:
	$(PYTHON) scripts/flow/run_flow.py
