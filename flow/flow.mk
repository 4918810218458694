# Trim register benches

.PHONY: logic flow

# Register and model in Icarus
logic:
	$(PYTHON) tb/run_logic.py

# Stock flow and timing at both corners
flow:
	$(PYTHON) flow/run_flow.py
