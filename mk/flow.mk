# =============================================================================
# flow.mk   Trim controller through the OpenROAD flow
# =============================================================================

.PHONY: flow test-flow

flow:
	$(PYTHON) flow/run.py

test-flow:
	$(PYTHON) -m pytest -q flow/test_run.py
