# =============================================================================
# Makefile   TANSY build, tests and sign-off
# =============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS      := tansy_dac tansy_comp tansy_ramp tansy_latch tansy_rref
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS   := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
PYTHON     ?= python3

.PHONY: all netlists test signoff demo clean

all: netlists cosim

include mk/cosim.mk

# -----------------------------------------------------------------------------
# Leaf cells from xschem
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem wants a ~/.xschem folder, so it gets a private HOME. Runs started
# together also need the in-memory undo buffer.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem/home/.xschem
	HOME=$(abspath build/xschem/home) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath build/xschem) $< \
	    > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/xschem/$*.log; echo "no subcircuit in $@"; exit 1; }

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) test-trim

signoff: all
	signoff run signoff/tansy.toml

demo: all
	signoff sim signoff/tansy.toml trim --corner typical

clean:
	rm -rf build
