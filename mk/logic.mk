# =============================================================================
# logic.mk : controller bench and reset test outside signoff
# =============================================================================

.PHONY: logic

logic:
	rm -rf build/logic
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic $(PYTHON) benches/logic.py
