# =============================================================================
# accuracy.mk : integration settings against a Gear 2 reference
# =============================================================================

ACCURACY_DIR       := build/accuracy
ACCURACY_CODES     := 0 16 31
ACCURACY_START     := 3e-6
ACCURACY_STOP      := 10e-6
ACCURACY_TOLERANCE := 0.2
ACCURACY_DECK      := benches/accuracy/accuracy.sp
ACCURACY_KIT       := $(PDK_ROOT)/$(PDK)

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

# Each setting is ngspice options, TSTEP and TMAX of the transient.
options_reference       := method=gear maxord=2 reltol=1e-4
step_reference          := 0.25n
max_reference           := 0.25n

options_euler_1e3_1n    := method=gear maxord=1 reltol=1e-3 itl4=100
step_euler_1e3_1n       := 1n
max_euler_1e3_1n        := 1n

options_gear2_1e3_1n    := method=gear maxord=2 reltol=1e-3
step_gear2_1e3_1n       := 1n
max_gear2_1e3_1n        := 1n

options_gear2_1e3_2n    := method=gear maxord=2 reltol=1e-3
step_gear2_1e3_2n       := 2n
max_gear2_1e3_2n        := 2n

options_gear2_1e3_4n    := method=gear maxord=2 reltol=1e-3
step_gear2_1e3_4n       := 4n
max_gear2_1e3_4n        := 4n

options_gear2_1e4_1n    := method=gear maxord=2 reltol=1e-4
step_gear2_1e4_1n       := 1n
max_gear2_1e4_1n        := 1n

options_gear2_1e4_2n    := method=gear maxord=2 reltol=1e-4
step_gear2_1e4_2n       := 2n
max_gear2_1e4_2n        := 2n

options_gear2_1e4_4n    := method=gear maxord=2 reltol=1e-4
step_gear2_1e4_4n       := 4n
max_gear2_1e4_4n        := 4n

options_gear2_1e3_q17_4n  := method=gear maxord=2 reltol=1e-3 chgtol=1e-17
step_gear2_1e3_q17_4n     := 4n
max_gear2_1e3_q17_4n      := 4n

options_gear2_1e3_q17_10n := method=gear maxord=2 reltol=1e-3 chgtol=1e-17
step_gear2_1e3_q17_10n    := 10n
max_gear2_1e3_q17_10n     := 10n

options_gear2_1e4_q16_4n  := method=gear maxord=2 reltol=1e-4 chgtol=1e-16
step_gear2_1e4_q16_4n     := 4n
max_gear2_1e4_q16_4n      := 4n

options_gear2_3e4_1n      := method=gear maxord=2 reltol=3e-4
step_gear2_3e4_1n         := 1n
max_gear2_3e4_1n          := 1n

options_gear2_1e4_1p5n    := method=gear maxord=2 reltol=1e-4
step_gear2_1e4_1p5n       := 1.5n
max_gear2_1e4_1p5n        := 1.5n

options_gear2_1e4_t1_2n   := method=gear maxord=2 reltol=1e-4 trtol=1
step_gear2_1e4_t1_2n      := 2n
max_gear2_1e4_t1_2n       := 2n

options_gear2_1e4_s0p1_2n := method=gear maxord=2 reltol=1e-4
step_gear2_1e4_s0p1_2n    := 0.1n
max_gear2_1e4_s0p1_2n     := 2n

options_gear2_1e4_t1_4n   := method=gear maxord=2 reltol=1e-4 trtol=1
step_gear2_1e4_t1_4n      := 4n
max_gear2_1e4_t1_4n       := 4n

options_gear2_3e4_t1_2n   := method=gear maxord=2 reltol=3e-4 trtol=1
step_gear2_3e4_t1_2n      := 2n
max_gear2_3e4_t1_2n       := 2n

options_gear2_1e4_t1_4n_klu := method=gear maxord=2 reltol=1e-4 trtol=1 klu
step_gear2_1e4_t1_4n_klu    := 4n
max_gear2_1e4_t1_4n_klu     := 4n

options_gear2_1e4_t1_2n_klu := method=gear maxord=2 reltol=1e-4 trtol=1 klu
step_gear2_1e4_t1_2n_klu    := 2n
max_gear2_1e4_t1_2n_klu     := 2n

options_gear2_2e4_t1_2n_klu := method=gear maxord=2 reltol=2e-4 trtol=1 klu
step_gear2_2e4_t1_2n_klu    := 2n
max_gear2_2e4_t1_2n_klu     := 2n

options_gear2_3e4_t1_2n_klu := method=gear maxord=2 reltol=3e-4 trtol=1 klu
step_gear2_3e4_t1_2n_klu    := 2n
max_gear2_3e4_t1_2n_klu     := 2n

options_gear2_1e4_t1_1n_klu := method=gear maxord=2 reltol=1e-4 trtol=1 klu
step_gear2_1e4_t1_1n_klu    := 1n
max_gear2_1e4_t1_1n_klu     := 1n

options_gear2_3e4_t1_4n   := method=gear maxord=2 reltol=3e-4 trtol=1
step_gear2_3e4_t1_4n      := 4n
max_gear2_3e4_t1_4n       := 4n

options_gear2_1e4_t1_8n   := method=gear maxord=2 reltol=1e-4 trtol=1
step_gear2_1e4_t1_8n      := 8n
max_gear2_1e4_t1_8n       := 8n

ACCURACY_SWEEP    := euler_1e3_1n gear2_1e3_1n gear2_1e3_2n gear2_1e3_4n \
                     gear2_1e4_1n gear2_1e4_1p5n gear2_1e4_2n gear2_1e4_4n \
                     gear2_3e4_1n gear2_1e3_q17_4n gear2_1e3_q17_10n gear2_1e4_q16_4n \
                     gear2_1e4_s0p1_2n gear2_1e4_t1_2n gear2_1e4_t1_4n gear2_1e4_t1_8n \
                     gear2_3e4_t1_2n gear2_3e4_t1_4n gear2_1e4_t1_4n_klu \
                     gear2_1e4_t1_2n_klu gear2_1e4_t1_1n_klu gear2_2e4_t1_2n_klu gear2_3e4_t1_2n_klu

# the setting of the decks and of the trim search, and the one before it
ACCURACY_SETTINGS ?= gear2_3e4_t1_2n_klu gear2_1e4_t1_2n_klu

.PHONY: accuracy accuracy-runs FORCE

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

ACCURACY_RUNS := $(foreach setting,reference $(ACCURACY_SETTINGS), \
                   $(foreach code,$(ACCURACY_CODES),$(ACCURACY_DIR)/$(setting)/code$(code).rc))

accuracy-runs: $(ACCURACY_RUNS)

$(ACCURACY_DIR)/.spiceinit: benches/accuracy/spiceinit
	@mkdir -p $(@D)
	sed 's|@KIT@|$(ACCURACY_KIT)|g' $< > $@

$(ACCURACY_DIR)/%/header.spice: benches/accuracy/header.spice
	@mkdir -p $(@D)
	sed 's|@KIT@|$(ACCURACY_KIT)|g' $< > $@

# The setting file changes only when the setting does, so that a new or
# edited setting reruns its own runs and no others.
$(ACCURACY_DIR)/%/setting: FORCE
	@mkdir -p $(@D)
	@test -n "$(options_$*)" || { echo "no setting $*"; exit 1; }
	@echo '$(options_$*) | $(step_$*) | $(max_$*)' > $@.new
	@cmp -s $@.new $@ && rm $@.new || mv $@.new $@

# A stalled or failed run still leaves its status file, so that the comparison
# names it rather than make stopping on the first one.
.SECONDEXPANSION:
$(ACCURACY_DIR)/%.rc: $(ACCURACY_DECK) $(NETLISTS) benches/fixture.spice spice/tansy.spice \
                      $(ACCURACY_DIR)/.spiceinit $(ACCURACY_DIR)/$$(*D)/header.spice \
                      $(ACCURACY_DIR)/$$(*D)/setting
	sed -e 's|@ROOT@|$(CURDIR)|g' -e 's|@KIT@|$(ACCURACY_KIT)|g' \
	    -e 's|@OPTIONS@|$(options_$(*D))|' -e 's|@STEP@|$(step_$(*D))|' \
	    -e 's|@MAX@|$(max_$(*D))|' -e 's|@STOP@|$(ACCURACY_STOP)|' \
	    -e 's|@CODE@|$(subst code,,$(*F))|g' $< > $(@:.rc=.sp)
	cd $(@D) && SPICE_USERINIT_DIR=$(abspath $(ACCURACY_DIR)) \
	    $(NGSPICE) -b $(*F).sp > $(*F).log 2>&1; echo $$? > $(*F).rc

FORCE:

# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

accuracy: accuracy-runs
	$(PYTHON) benches/accuracy/compare.py $(ACCURACY_DIR) reference $(ACCURACY_SETTINGS) \
	    --codes "$(ACCURACY_CODES)" --start $(ACCURACY_START) --stop $(ACCURACY_STOP) \
	    --supply 1.2 --tolerance-pct $(ACCURACY_TOLERANCE)
