# =============================================================================
# montecarlo.mk   DAC mismatch run and trim search over virtual parts
# =============================================================================

MC_DIR      := build/montecarlo
MC_SAMPLES  := 200
MC_PARTS    := 1000
MC_SEED     := 1117
MC_SPREAD   := $(MC_DIR)/dac_spread.txt
MC_UNITS    := $(MC_DIR)/tansy_dac_units.spice
MODEL_PARAMS ?= $(MC_DIR)/tansy_model.params

.PHONY: montecarlo dac-montecarlo montecarlo-test montecarlo-params

# -----------------------------------------------------------------------------
# DAC mismatch run on transistors
# -----------------------------------------------------------------------------

dac-montecarlo: $(MC_SPREAD)

# the DAC leaf with one instance a drawn finger
$(MC_UNITS): build/sim/tansy_dac.spice montecarlo/units.py
	@mkdir -p $(MC_DIR)
	$(PYTHON) montecarlo/units.py $< $@

# One ngspice run a sample, on one core.
$(MC_SPREAD): montecarlo/dac.toml montecarlo/dac.sp montecarlo/dac_stats.py benches/fixture.spice \
              $(MC_UNITS) build/xschem/tansy_rref.spice
	@mkdir -p $(MC_DIR)
	signoff sim montecarlo/dac.toml dac --corner typical --samples $(MC_SAMPLES) -j 1 \
	    --out $(MC_DIR)/dac > $(MC_DIR)/dac.log 2>&1 || { tail -20 $(MC_DIR)/dac.log; exit 1; }
	$(PYTHON) montecarlo/dac_stats.py $(MC_DIR)/dac $@ --samples $(MC_SAMPLES)

# -----------------------------------------------------------------------------
# Trim search over the parts
# -----------------------------------------------------------------------------

# The model's parameters at typical, from the model bench's block runs on
# the leaf schematics and the extracted core.
$(MC_DIR)/tansy_model.params: benches/model.py benches/model_blocks.sp benches/model_core.sp \
                              benches/model_tb.sv rtl/tansy_model.sv netlists layout
	@mkdir -p $(MC_DIR)
	signoff sim signoff/tansy.toml model --corner typical --out $(MC_DIR)/model \
	    > $(MC_DIR)/model.log 2>&1 || { tail -20 $(MC_DIR)/model.log; exit 1; }
	cp $(MC_DIR)/model/spec/model/typical/tansy_model.params $@

montecarlo-params: $(MODEL_PARAMS)
	@test -f "$(MODEL_PARAMS)" || { echo "no parameter file $(MODEL_PARAMS)"; exit 1; }

montecarlo-test:
	$(PYTHON) -m pytest -q -p no:cacheprovider montecarlo/test_montecarlo.py

montecarlo: montecarlo-params montecarlo-test $(MC_SPREAD) build/xschem/tansy_ramp.spice
	$(PYTHON) montecarlo/montecarlo.py --params $(MODEL_PARAMS) --dac $(MC_SPREAD) \
	    --kit $(PDK_ROOT)/$(PDK) --ramp build/xschem/tansy_ramp.spice \
	    --parts $(MC_PARTS) --seed $(MC_SEED) --out $(MC_DIR)/search \
	    --record doc/montecarlo.rst --plot doc/montecarlo.png \
	    --command "make montecarlo" --commit "$$(git describe --always --dirty)"
