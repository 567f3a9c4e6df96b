# sar logic through the stock flow

PYTHON ?= python3
FLOW_OUT := build/logic_flow

.PHONY: logic-flow

logic-flow:
	@echo "make: logic-flow into $(FLOW_OUT), about 1.5 CPU minutes on 2 cores"
	$(PYTHON) flow/run.py --out $(FLOW_OUT)
