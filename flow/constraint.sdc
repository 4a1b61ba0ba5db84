# =============================================================================
# constraint.sdc   Timing constraints of the trim controller
# =============================================================================

current_design tansy_trim

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------

set tclk_period 1000.0
set osc_period  285.7
set io_fraction 0.2

# The oscillator clock is 3.5 MHz, above the fastest code of the extracted
# core at the fast corner (about 2.97 MHz at code 31) with some margin.
create_clock -name tclk    -period $tclk_period [get_ports tclk]
create_clock -name clk_osc -period $osc_period  [get_ports clk_osc]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set io_delay [expr {$io_fraction * $tclk_period}]
set data_inputs [get_ports {test_mode fuse_in[*]}]
set outputs     [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# fuse_in and test_mode reach trim through the mux alone, so that path is
# timed port to port in what both delays leave of the tclk period.
set_input_delay  $io_delay -clock tclk $data_inputs
set_output_delay $io_delay -clock tclk $outputs

# -----------------------------------------------------------------------------
# Clock-domain crossings
# -----------------------------------------------------------------------------

# tclk and clk_osc are asynchronous. Each crossing gets its own bound below
# instead of a clock group, and the timing script stops on a crossing path
# that none of them covers.

# The gate into both oscillator synchronisers. Each opening must come back
# within four tclk periods, so the wire is held to one clk_osc period.
foreach sync {gate_meta gate_meta_fall} {
    set_max_delay $osc_period -ignore_clock_latency \
        -from [get_cells {gate$*}] -to [get_pins "$sync\$*/D"]
    set_false_path -hold -from [get_cells {gate$*}] -to [get_pins "$sync\$*/D"]
}

# The returned gates into the tclk synchronisers, bounded for the same
# round trip.
foreach {source sync} {gate_osc back_meta gate_osc_fall back_meta_fall} {
    set_max_delay $osc_period -ignore_clock_latency \
        -from [get_cells "$source\$*"] -to [get_pins "$sync\$*/D"]
    set_false_path -hold -from [get_cells "$source\$*"] -to [get_pins "$sync\$*/D"]
}

# The count buses go straight into rise_held and fall_held, which the
# search reads only after both closed gates have come back, each of which
# left on the same oscillator edge as its counter's last change. A bound of
# one tclk period leaves the other period to the synchronisers.
foreach count {rise_count fall_count} {
    set_max_delay $tclk_period -ignore_clock_latency \
        -from [get_cells "$count*"] -to [get_clocks tclk]
    set_false_path -hold -from [get_cells "$count*"] -to [get_clocks tclk]
}

# -----------------------------------------------------------------------------
# Asynchronous inputs
# -----------------------------------------------------------------------------

# test_mode is a tester level at any phase of tclk, so its hold check into
# the synchroniser is removed. The setup check against the port's input
# delay stays as a bound on the wire.
set_false_path -hold -from [get_ports test_mode] -to [get_pins {test_meta$*/D}]

# rst_n is released at any phase of either clock without a synchroniser.
# Only the first stage of the test_mode synchroniser can move before
# test_sync rises, so recovery and removal checks are replaced by a bound of
# one clk_osc period on the reset tree.
set_max_delay $osc_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
