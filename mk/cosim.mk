# =============================================================================
# cosim.mk : trim controller co-simulation library and tests
# =============================================================================

COSIM_DIR    := build/cosim
COSIM_LIB    := $(COSIM_DIR)/tansy_trim_cosim.so
COSIM_SOURCE := rtl/tansy_trim.sv rtl/tansy_trim_cosim.sv
NGSPICE      ?= ngspice

.PHONY: cosim test-trim test-trim-tb test-trim-cosim

# -----------------------------------------------------------------------------
# d_cosim shared library
# -----------------------------------------------------------------------------

cosim: $(COSIM_LIB)

# vlnggen names the library after the first source ending in .v, so the
# wrapper is linked in under that extension. Verilator parses both files as
# SystemVerilog whatever their extension.
$(COSIM_LIB): $(COSIM_SOURCE)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(abspath rtl/tansy_trim_cosim.sv) $(COSIM_DIR)/tansy_trim_cosim.v
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- -j 2 --top-module tansy_trim_cosim \
	    $(abspath rtl/tansy_trim.sv) tansy_trim_cosim.v < /dev/null > vlnggen.log 2>&1
	test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

# Both suites run one after the other, and either one failing fails the target.
test-trim: $(COSIM_LIB)
	status=0; \
	sh tests/trim/run_tb.sh || status=1; \
	sh tests/trim/run_cosim.sh || status=1; \
	exit $$status

test-trim-tb:
	sh tests/trim/run_tb.sh

test-trim-cosim: $(COSIM_LIB)
	sh tests/trim/run_cosim.sh
