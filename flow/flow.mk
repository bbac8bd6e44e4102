# Control logic through the stock OpenROAD flow
PYTHON ?= python3

.PHONY: flow

# Run the flow in build/flow and print its figures
flow:
	$(PYTHON) flow/flow.py
