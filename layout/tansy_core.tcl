# ============================================================================
# tansy_core.tcl   Magic layout of the oscillator core
# ============================================================================

set here [file dirname [info script]]
set gds_out [expr {[info exists env(TANSY_GDS)] ? $env(TANSY_GDS) : "build/layout/tansy_core.gds"}]

cellname create tansy_core
load tansy_core
source $here/draw.tcl

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

source $here/tansy_dac.tcl
source $here/tansy_comp.tcl
source $here/tansy_ramp.tcl
source $here/tansy_latch.tcl
comparator cmp1 ramp1 set_n
comparator cmp2 ramp2 reset_n

# ----------------------------------------------------------------------------
# DAC unit array
# ----------------------------------------------------------------------------

# Slots are filled in pairs that are point symmetric about the group's
# centre, each device taking its next pair when it lags its share most.
# An odd slot count leaves the centre slot to a dummy.
proc centroid {l columns rows units} {
    set slots [expr {$columns * $rows}]
    set fill [lrepeat $slots ""]
    set total 0
    foreach {name count} $units {
        set total [expr {$total + $count}]
        for {set i 1} {$i <= $count} {incr i} {
            lappend queue($name) $name.$i
        }
    }
    set taken [dict create]
    foreach {name count} $units {
        dict set taken $name 0
    }
    set slot 0
    while {$slot < $slots / 2} {
        set best ""
        set lag -1e9
        foreach {name count} $units {
            set left [expr {$count - [dict get $taken $name]}]
            if {$left <= 0} continue
            set share [expr {double($left) / $count}]
            if {$share > $lag} {
                set lag $share
                set best $name
            }
        }
        if {$best eq ""} break
        set pair [lrange $queue($best) [dict get $taken $best] [expr {[dict get $taken $best] + 1}]]
        dict incr taken $best [llength $pair]
        lset fill $slot [lindex $pair 0]
        if {[llength $pair] > 1} {
            lset fill [expr {$slots - 1 - $slot}] [lindex $pair 1]
        }
        incr slot
    }
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set line [list [dummy $l]]
        for {set c 0} {$c < $columns} {incr c} {
            set name [lindex $fill [expr {$r * $columns + $c}]]
            if {$name eq ""} {
                set name [dummy $l]
            }
            lappend line $name
        }
        lappend line [dummy $l]
        lappend result $line
    }
    return $result
}

proc dummy_row {l count} {
    set line {}
    for {set i 0} {$i < $count} {incr i} {
        lappend line [dummy $l]
    }
    return $line
}

# ----------------------------------------------------------------------------
# Rows, south to north
# ----------------------------------------------------------------------------

# SR latch and CLK buffer
row [list p vdd {lat_Mq_pa lat_Mq_pb lat_Mqn_pa lat_Mqn_pb lat_Mqn_pc}] \
    [list n vss {lat_Mq_na lat_Mq_nb lat_Mqn_na lat_Mqn_nb lat_Mqn_nc}] \
    [list p vdd {lat_Minv1_p lat_Mbuf1_p lat_Mbuf2_p}] \
    [list n vss {lat_Minv1_n lat_Mbuf1_n lat_Mbuf2_n}]

# phase and reset gates
row [list p vdd {lat_Minv2_p lat_Minv3_p lat_Mp1_pa lat_Mp1_pb lat_Mphi1_p lat_Mr1_pa lat_Mr1_pb}] \
    [list n vss {lat_Minv2_n lat_Minv3_n lat_Mp1_na lat_Mp1_nb lat_Mphi1_n lat_Mr1_na lat_Mr1_nb}] \
    [list p vdd {lat_Mp2_pa lat_Mp2_pb lat_Mphi2_p lat_Mr2_pa lat_Mr2_pb}] \
    [list n vss {lat_Mp2_na lat_Mp2_nb lat_Mphi2_n lat_Mr2_na lat_Mr2_nb}]

# DAC logic and switches
row [list p vdd {dac_Men_p dac_Mtrim4_p dac_Mtrim3_p dac_Mtrim2_p dac_Mtrim1_p dac_Mtrim0_p
                 dac_Mhold dac_Mdump4 dac_Mdump3 dac_Mdump2 dac_Mdump1 dac_Mdump0
                 dac_Msel4 dac_Msel3 dac_Msel2 dac_Msel1 dac_Msel0}] \
    [list n vss {dac_Men_n dac_Mtrim4_n dac_Mtrim3_n dac_Mtrim2_n dac_Mtrim1_n dac_Mtrim0_n
                 dac_Mpin_a dac_Mpin_b dac_Mpin_run dac_Mpin_start dac_Mcas_diode dac_Mcas_clamp}]

# unit array: L40, L20 and L10 groups between dummy rows
row [list p vdd [dummy_row 40 5]]
foreach line [centroid 40 3 5 {dac_Mbit2 8 dac_Mbit1 4 dac_Mbit0 2}] {
    row [list p vdd $line]
}
foreach line [centroid 20 6 4 {dac_Mbit4 16 dac_Mbit3 8}] {
    row [list p vdd $line]
}
foreach line [centroid 10 10 8 {dac_Mdiode 28 dac_Mref 28 dac_Mbase 20 dac_Mcas_bias 3}] {
    row [list p vdd $line]
}
row [list p vdd [dummy_row 10 12]]

# start-up: start diode, reference copy and ratioed boost
row [list p vdd {dac_Mstart.1 dac_Mstart.2 dac_Mcopy dac_Mstart_hold dac_Mnand_pa dac_Mnand_pb dac_Mboost_p}] \
    [list n vss [concat {dac_Mcopy_diode.1 dac_Mcopy_diode.2 dac_Mcopy_diode.3} \
                 [lmap unit {1 2 3 4 5 6 7 8 9 10 11 12} {string cat dac_Mboost. $unit}] \
                 {dac_Mboost_on dac_Mnand_na dac_Mnand_nb dac_Mboost_n dac_Mbpc_clamp dac_Mvref_clear}]] \
    [list c vdd {dac_Cpower}]

# trip detector, one-shot latch and guard, each detector device beside the
# next to keep det and its sense drain short
row [list p vdd [concat [lmap unit {1 2 3 4 5 6 7 8 9 10 11 12 13 14} {string cat dac_Msense. $unit}] \
                 {dac_Msense_cas dac_Msense_onp dac_Mkeep dac_Mdet_p dac_Mguard_tail}]] \
    [list p dac_guard_s {dac_Mguard_a dac_Mguard_b}] \
    [list n vss {dac_Msense_clear dac_Msense_on dac_Mtrip dac_Mclear dac_Mdet_n dac_Mguard_md dac_Mguard_m
                 dac_Mguard_clamp}]

# latch input delays, one row each, every stage beside the next
foreach side {set reset} {
    row [list p vdd [list lat_M${side}_src lat_M${side}_pu]] \
        [list n vss [list lat_M${side}_pd]] \
        [list c vss [list lat_C${side}]] \
        [list n vss [list lat_M${side}_inv_m lat_M${side}_inv_n]] \
        [list p vdd [list lat_M${side}_inv_p lat_M${side}_buf1_p lat_M${side}_buf2_p]] \
        [list n vss [list lat_M${side}_buf1_n lat_M${side}_buf2_n]]
}

# cascodes and steering
row centred [list p vdd {dac_Mdiode_c dac_Mref_c dac_Mcas1 dac_Msteer1 dac_Msteer2 dac_Mcas2}]

# comparators, mirrored, with the reset switches
row centred [list p vdd      {cmp1_Mtail cmp1_Msecond_p cmp1_Midle}] \
    [list p cmp1_tail {cmp1_Minp cmp1_Minn}] \
    [list n vss      {cmp1_Mload_d cmp1_Mload cmp1_Msecond cmp1_Msecond_en ramp_Mreset1
                      ramp_Mreset2 cmp2_Msecond_en cmp2_Msecond cmp2_Mload cmp2_Mload_d}] \
    [list p cmp2_tail {cmp2_Minn cmp2_Minp}] \
    [list p vdd      {cmp2_Midle cmp2_Msecond_p cmp2_Mtail}]

# timing capacitors
row centred [list c vss {ramp_C1 ramp_C2}]

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

set ports {vdd vss ibias en trim4 trim3 trim2 trim1 trim0 clk vref}

# Analog nets keep their tracks next to their rows, behind the supply
# tracks, and their spines away from the logic.
set analog {ibias vbp vref ramp1 ramp2 set_n reset_n dac_det dac_vbpc dac_sum dac_diode_d dac_ref_d dac_pin_x
            dac_pin_y dac_vbs dac_copy dac_boost_x dac_sense dac_sense_out dac_guard_s dac_guard_m dac_guard
            dac_bit4_d dac_bit3_d dac_bit2_d dac_bit1_d dac_bit0_d dac_steer1 dac_steer2}

build $ports $analog

select top cell
file mkdir [file dirname $gds_out]
gds write $gds_out
puts "tansy_core: [llength $devices] devices, box [box values]"
quit -noprompt
