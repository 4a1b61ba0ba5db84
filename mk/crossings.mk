# =============================================================================
# crossings.mk   Shortest benches at the crossings of the ranges
# =============================================================================

CROSSINGS        := crossings/tansy_crossings.toml
CROSSING_CORNERS := ss_cold_low,ss_hot_low,ff_hot_low,ff_cold_high,sf_cold_low,sf_cold_high,sf_hot_low,sf_hot_high,fs_cold_low,fs_cold_high,fs_hot_low,fs_hot_high,ss_low_passives,ff_high_passives,tt_high_passives,tt_low_passives
PASSIVE_CORNERS  := ss_low_passives,ff_high_passives,tt_high_passives,tt_low_passives
CORES            ?= $(shell nproc)

.PHONY: crossings

# Start-up and leakage at every crossing, the range at the passive ones
# (1.2 V, 27 C, no mismatch). Each signoff sim keeps going past a failed
# run, so the table is written from whatever ran and names what did not.
crossings: all
	@mkdir -p build/crossings
	git describe --always --dirty > build/crossings/commit
	-signoff sim $(CROSSINGS) startup leakage --corner $(CROSSING_CORNERS) -j $(CORES) \
	    --out build/crossings/bias > build/crossings_bias.log 2>&1
	-signoff sim $(CROSSINGS) range --corner $(PASSIVE_CORNERS) --samples 0 --at vdd=1.2 --at temp=27 \
	    -j $(CORES) --out build/crossings/range > build/crossings_range.log 2>&1
	$(PYTHON) crossings/table.py build/crossings doc/crossings.rst
