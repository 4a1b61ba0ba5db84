# =============================================================================
# crossings.mk   Shortest benches at the crossings of the ranges
# =============================================================================

CROSSINGS        := crossings/tansy_crossings.toml
PROCESS_CORNERS  := ss_cold_low ss_hot_low ff_hot_low ff_cold_high \
                    sf_cold_low sf_cold_high sf_hot_low sf_hot_high \
                    fs_cold_low fs_cold_high fs_hot_low fs_hot_high
END_CORNERS      := ss_bcs_cold_low ss_bcs_cold_high ss_bcs_hot_low ss_bcs_hot_high \
                    ff_wcs_cold_low ff_wcs_cold_high ff_wcs_hot_low ff_wcs_hot_high \
                    tt_bcs_cold_low tt_bcs_cold_high tt_bcs_hot_low tt_bcs_hot_high \
                    tt_wcs_cold_low tt_wcs_cold_high tt_wcs_hot_low tt_wcs_hot_high
PASSIVE_CORNERS  := ss_low_passives ff_high_passives tt_high_passives tt_low_passives
CROSSING_CORNERS := $(PROCESS_CORNERS) $(END_CORNERS) $(PASSIVE_CORNERS)
CROSSINGS_DIR    := build/crossings
CROSSINGS_TABLE  ?= doc/crossings.rst
CORES            ?= $(shell nproc)

# signoff takes its corners with commas between them
comma  := ,
empty  :=
space  := $(empty) $(empty)
commas = $(subst $(space),$(comma),$(strip $(1)))

.PHONY: crossings

# Start-up and leakage at every crossing, the range at the passive ones
# (1.2 V, 27 C, no mismatch), all on the extracted core. Each signoff sim
# keeps going past a failed run, so the table is written from whatever ran
# and names what did not. Old runs are removed first, so that the table
# never mixes two commits.
crossings: all
	rm -rf $(CROSSINGS_DIR)
	@mkdir -p $(CROSSINGS_DIR)
	git describe --always --dirty > $(CROSSINGS_DIR)/commit
	-signoff sim $(CROSSINGS) startup leakage --corner $(call commas,$(CROSSING_CORNERS)) -j $(CORES) \
	    --out $(CROSSINGS_DIR)/bias > $(CROSSINGS_DIR)/bias.log 2>&1
	-signoff sim $(CROSSINGS) range --corner $(call commas,$(PASSIVE_CORNERS)) --samples 0 --at vdd=1.2 --at temp=27 \
	    -j $(CORES) --out $(CROSSINGS_DIR)/range > $(CROSSINGS_DIR)/range.log 2>&1
	$(PYTHON) crossings/table.py $(CROSSINGS_DIR) $(CROSSINGS_TABLE)
