# ============================================================================
# draw.tcl   Placement and wiring steps for the core layout
# ============================================================================

units microns
drc off
snap internal

set pitch      0.5
set device_gap 0.4
set devices    {}
set rows       {}

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc square {layer x y half} {
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Each size is generated once and placed as often as it is used. A device
# record keeps its cell's box and pin points in the cell's own coordinates.
# Source and drain wires leave to the north, gate wires to the south,
# because the generator puts the gate contact on the south side.
proc generated {key pins args} {
    global cells
    if {![info exists cells($key)]} {
        box 0 0 0 0
        magic::gencell {*}$args
        set def [instance list celldef generated_cell]
        select cell generated_cell
        delete
        load $def
        select top cell
        set cells($key) [list $def [box values]]
        foreach pin $pins {
            findlabel $pin
            lappend cells($key) $pin [lrange [box values] 0 1]
        }
        load tansy_core
    }
    return $cells($key)
}

proc mos {name type w l nets {fingers 1}} {
    global device devices
    set width [snap [expr {double($w) / $fingers}]]
    set cell [generated "$type $width $l" {D S G} sg13g2::sg13_lv_$type generated_cell \
                  w $width l $l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1]
    for {set i 1} {$i <= $fingers} {incr i} {
        set unit [expr {$fingers == 1 ? $name : "$name.$i"}]
        set device($unit,kind) $type
        set device($unit,def) [lindex $cell 0]
        set device($unit,box) [lindex $cell 1]
        set device($unit,place) [lrange [lindex $cell 1] 0 1]
        foreach {pin at} [lrange $cell 2 end] {
            set device($unit,at,$pin) $at
        }
        set device($unit,bulk) [dict get $nets b]
        set device($unit,pins) {D up S up G down}
        set device($unit,nets) [dict create D [dict get $nets d] S [dict get $nets s] \
                                    G [dict get $nets g]]
        lappend devices $unit
    }
}

# Both pins of a MIM lie north of its plate: the top plate through a
# TopMetal1 strap and a stack from Metal5, the bottom plate through a stack
# in the plate's margin outside the MIM layer. The bottom plate, Metal5,
# reaches 0.6 um beyond the MIM; the box reaches 0.1 um further east and
# west, so that with the row's device gap two plates stand 0.6 um apart
# (M5.f: Metal5 wider than 10 um over a run of more than 10 um).
proc cap {name w nets} {
    global device devices
    set cell [generated "cap $w" {} sg13g2::cap_cmim generated_cell w $w l $w]
    set half [expr {$w / 2.0}]
    set device($name,kind) cap
    set device($name,def) [lindex $cell 0]
    set device($name,place) [lrange [lindex $cell 1] 0 1]
    set device($name,half) $half
    set device($name,pins) {B up T up}
    set device($name,nets) [dict create T [dict get $nets t] B [dict get $nets b]]
    set device($name,at,B) [list [expr {-$half + 0.3}] [expr {$half + 0.3}]]
    set device($name,at,T) [list [expr {-$half + 1.3}] [expr {$half + 2.0}]]
    set device($name,box) [list [expr {-$half - 0.7}] [expr {-$half - 0.6}] \
                              [expr {$half + 0.7}] [expr {$half + 2.9}]]
    lappend devices $name
}

# Dummy unit with every terminal on VDD.
set dummies 0
proc dummy {l} {
    global dummies
    incr dummies
    mos dummy_$dummies pmos 0.3 $l {d vdd g vdd s vdd b vdd}
    return dummy_$dummies
}

proc device_move {name x y} {
    global device
    lassign $device($name,place) llx lly
    box [snap [expr {$x + $llx}]] [snap [expr {$y + $lly}]] \
        [snap [expr {$x + $llx}]] [snap [expr {$y + $lly}]]
    getcell $device($name,def)
    identify $name
    select clear
    set device($name,origin) [list $x $y]
}

proc pin_point {name pin} {
    global device
    lassign $device($name,origin) x y
    lassign $device($name,at,$pin) px py
    return [list [snap [expr {$x + $px}]] [snap [expr {$y + $py}]]]
}

# ----------------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------------

# Via1 just north of a source or drain contact, or just south of a gate
# contact, with Metal1 stretched away from the other terminals.
proc pin_via {x y side} {
    if {$side eq "up"} {
        paint_box m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.28}]
        set vy [expr {$y + 0.1}]
    } else {
        paint_box m1 [expr {$x - 0.16}] [expr {$y - 0.3}] [expr {$x + 0.16}] $y
        set vy [expr {$y - 0.15}]
    }
    square via1 $x $vy 0.1
    return $vy
}

proc stack_m5 {x y} {
    square m2 $x $y 0.19
    square via2 $x $y 0.1
    square m3 $x $y 0.19
    square via3 $x $y 0.1
    square m4 $x $y 0.19
    square via4 $x $y 0.1
}

proc cap_pins {name} {
    global device
    lassign $device($name,origin) x y
    set half $device($name,half)
    lassign [pin_point $name B] bx by
    stack_m5 $bx $by
    lassign [pin_point $name T] tx ty
    paint_box m6 [expr {min($x - $half + 0.2, $tx - 0.82)}] [expr {$y - $half + 0.2}] \
                 [expr {max($x + $half - 0.2, $tx + 0.82)}] [expr {$ty + 0.82}]
    square via5 $tx $ty 0.31
    stack_m5 $tx $ty
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# A row is a list of segments {kind bulk devices}: p is one n-well with its
# tap, n is NMOS with a substrate tap, c holds capacitors.
proc row {args} {
    global rows centred
    if {[lindex $args 0] eq "centred"} {
        set centred([llength $rows]) 1
        set args [lrange $args 1 end]
    }
    lappend rows $args
}

proc segment_check {kind bulk names} {
    global device
    foreach name $names {
        set k $device($name,kind)
        if {($kind eq "p" && $k ne "pmos") || ($kind eq "n" && $k ne "nmos") ||
            ($kind eq "c" && $k ne "cap")} {
            error "$name is $k, not in a $kind segment"
        }
        if {$k ne "cap" && $device($name,bulk) ne $bulk} {
            error "$name has bulk $device($name,bulk), segment $bulk"
        }
    }
}

# Place one row at origin height y0. Pin points of neighbouring devices
# stay a wire pitch apart, so that each Metal2 vertical has its own column.
proc place_row {segments x0 y0 {dry 0}} {
    global device device_gap pitch
    set x $x0
    set taps {}
    foreach segment $segments {
        lassign $segment kind bulk names
        segment_check $kind $bulk $names
        set seg_x1 [expr {$x + 1.0}]
        set x [expr {$seg_x1 + 1.0}]
        set last_pin [expr {$seg_x1 + 0.45}]
        foreach name $names {
            lassign $device($name,box) bx1 by1 bx2 by2
            set first 1e9
            set last -1e9
            foreach {pin side} $device($name,pins) {
                set px [lindex $device($name,at,$pin) 0]
                set first [expr {min($first, $px)}]
                set last [expr {max($last, $px)}]
            }
            set cx [expr {$x - $bx1}]
            if {$cx + $first < $last_pin + $pitch} {
                set cx [expr {$last_pin + $pitch - $first}]
            }
            set cx [snap $cx]
            if {!$dry} {
                device_move $name $cx $y0
            }
            set last_pin [expr {$cx + $last}]
            set x [expr {$cx + $bx2 + $device_gap}]
        }
        set seg_x2 [expr {$x + 0.6}]
        lappend taps [list $kind $bulk $seg_x1 $seg_x2]
        set x [expr {$seg_x2 + 1.5}]
    }
    return [list $x $taps]
}

proc row_extent {segments} {
    global device
    set low 1e9
    set high -1e9
    foreach segment $segments {
        foreach name [lindex $segment 2] {
            lassign $device($name,box) bx1 by1 bx2 by2
            set low [expr {min($low, $by1)}]
            set high [expr {max($high, $by2)}]
        }
    }
    return [list $low $high]
}

# Tap strip of a segment along the north side of its devices, with the
# n-well of a p segment drawn over devices and strip.
proc draw_tap {kind x1 x2 ylow ytap} {
    set y1 $ytap
    set y2 [expr {$ytap + 0.16}]
    if {$kind eq "p"} {
        paint_box nwell [expr {$x1 - 0.2}] [expr {$ylow - 0.1}] [expr {$x2 + 0.2}] [expr {$y2 + 0.4}]
        paint_box nsd [expr {$x1 + 0.2 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 - 0.2 + 0.07}] [expr {$y2 + 0.07}]
        paint_box nsc [expr {$x1 + 0.2}] $y1 [expr {$x2 - 0.2}] $y2
    } else {
        paint_box psd [expr {$x1 + 0.2 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 - 0.2 + 0.07}] [expr {$y2 + 0.07}]
        paint_box psc [expr {$x1 + 0.2}] $y1 [expr {$x2 - 0.2}] $y2
    }
    paint_box m1 [expr {$x1 + 0.15}] [expr {$y1 - 0.02}] [expr {$x2 - 0.15}] [expr {$y2 + 0.02}]
    set vx [expr {$x1 + 0.45}]
    set vy [expr {($y1 + $y2) / 2.0}]
    square m1 $vx $vy 0.15
    square via1 $vx $vy 0.1
    return [list $vx $vy]
}

# ----------------------------------------------------------------------------
# Channels, tracks and spines
# ----------------------------------------------------------------------------

# Each channel holds one Metal3 track per net, and a Metal2 vertical joins
# every pin to its track.
proc channel_nets {segments side} {
    global device
    set nets {}
    foreach segment $segments {
        lassign $segment kind bulk names
        if {$side eq "up" && $kind ne "c"} {
            lappend nets $bulk
        }
        foreach name $names {
            foreach {pin s} $device($name,pins) {
                if {$s eq $side} {
                    lappend nets [dict get $device($name,nets) $pin]
                }
            }
        }
    }
    return [lsort -unique $nets]
}

proc net_class {net analog} {
    if {$net in {vdd vss}} {
        return supply
    } elseif {$net in $analog || [string match cmp* $net]} {
        return analog
    }
    return digital
}

# Tracks in a channel are ordered by class, with the analog nets next to
# the row and the supplies between them and the logic.
proc track_order {nets side analog} {
    set order [expr {$side eq "s" ? {analog supply digital} : {digital supply analog}}]
    set result {}
    foreach class $order {
        foreach net $nets {
            if {[net_class $net $analog] eq $class} {
                lappend result $net
            }
        }
    }
    return $result
}

# A net on more than one channel, or a port, gets a Metal4 spine over its
# own devices: at the top plate stack of a capacitor where it has one, else
# at the mean of its pins, moved east in pitch steps clear of other spines
# and of stacks. Analog spines keep two pitches from all others.
proc local_spine {net class points low high} {
    global pitch spines_m4 stacks
    set low [expr {$low - 0.15}]
    set high [expr {max($high + 0.15, $low + 0.8)}]
    set x 0.0
    foreach point $points {
        set x [expr {$x + [lindex $point 0]}]
    }
    set x [snap [expr {$x / [llength $points]}]]
    foreach stack $stacks {
        lassign $stack sx sy snet
        if {$snet eq $net && $sy >= $low - 3.0 && $sy <= $high + 3.0} {
            set x $sx
        }
    }
    while {1} {
        set clear 1
        foreach spine $spines_m4 {
            lassign $spine ox olow ohigh oclass
            set gap [expr {($class eq "analog") != ($oclass eq "analog") ? 2 * $pitch : $pitch}]
            if {abs($ox - $x) < $gap - 0.001 && $olow < $high + 0.3 && $ohigh > $low - 0.3} {
                set clear 0
            }
        }
        foreach stack $stacks {
            lassign $stack sx sy snet
            if {$snet ne $net && abs($sx - $x) < 0.6 && $sy > $low - 0.5 && $sy < $high + 0.5} {
                set clear 0
            }
        }
        if {$clear} break
        set x [snap [expr {$x + $pitch}]]
    }
    lappend spines_m4 [list $x $low $high $class]
    return $x
}

proc build {ports analog} {
    global device rows pitch spines_m4 stacks centred
    set spines_m4 {}
    set stacks {}

    # channels and their nets
    set channels {}
    set index 0
    foreach segments $rows {
        lappend channels [list g$index [track_order [channel_nets $segments down] g $analog]]
        lappend channels [list s$index [track_order [channel_nets $segments up] s $analog]]
        incr index
    }
    set count [dict create]
    foreach channel $channels {
        foreach net [lindex $channel 1] {
            dict incr count $net
        }
    }

    set spine_x [dict create]
    set rows_x0 1.0

    # rows marked centred share one axis
    set widest 0.0
    set index 0
    foreach segments $rows {
        if {[info exists centred($index)]} {
            set width [expr {[lindex [place_row $segments 0.0 0.0 1] 0]}]
            set widths($index) $width
            set widest [expr {max($widest, $width)}]
        }
        incr index
    }

    # rows and channels from south to north
    set y 0.0
    set index 0
    set track_y [dict create]
    array set reach {}
    foreach segments $rows {
        foreach side {g s} {
            set nets [lindex [lsearch -inline -index 0 $channels $side$index] 1]
            if {$side eq "s"} {
                set y [expr {$y + 0.3}]
            }
            foreach net $nets {
                set y [expr {$y + $pitch}]
                dict set track_y $side$index $net $y
            }
            set y [expr {$y + $pitch}]
            if {$side eq "g"} {
                lassign [row_extent $segments] low high
                set y0 [expr {$y + 0.3 - $low}]
                set x0 $rows_x0
                if {[info exists centred($index)]} {
                    set x0 [snap [expr {$rows_x0 + ($widest - $widths($index)) / 2.0}]]
                }
                lassign [place_row $segments $x0 $y0] row_end taps
                set y [expr {$y0 + $high + 0.4}]
                foreach tap $taps {
                    lassign $tap kind bulk x1 x2
                    if {$kind eq "c"} continue
                    lassign [draw_tap $kind $x1 $x2 [expr {$y0 + $low}] $y] vx vy
                    lappend reach(s$index,$bulk) [list $vx $vy]
                }
                set y [expr {$y + 0.16}]
            }
        }

        # pins of the row
        foreach segment $segments {
            foreach name [lindex $segment 2] {
                if {$device($name,kind) eq "cap"} {
                    cap_pins $name
                    foreach pin {B T} {
                        lassign [pin_point $name $pin] px py
                        lappend stacks [list $px $py [dict get $device($name,nets) $pin]]
                    }
                }
                foreach {pin side} $device($name,pins) {
                    lassign [pin_point $name $pin] px py
                    set net [dict get $device($name,nets) $pin]
                    if {$device($name,kind) ne "cap"} {
                        set py [pin_via $px $py $side]
                    }
                    set channel [expr {$side eq "up" ? "s$index" : "g$index"}]
                    lappend reach($channel,$net) [list $px $py]
                }
            }
        }
        incr index
    }

    # spines, analog nets first
    foreach class {analog supply digital} {
        foreach net [lsort [dict keys $count]] {
            if {[net_class $net $analog] ne $class} continue
            if {[dict get $count $net] == 1 && $net ni $ports} continue
            set points {}
            set ys {}
            foreach key [array names reach *,$net] {
                lassign [split $key ,] channel
                lappend points {*}$reach($key)
                lappend ys [dict get $track_y $channel $net]
            }
            set ys [lsort -real $ys]
            dict set spine_x $net [local_spine $net $class $points [lindex $ys 0] [lindex $ys end]]
        }
    }

    # verticals and tracks
    foreach key [lsort [array names reach]] {
        lassign [split $key ,] channel net
        set ty [dict get $track_y $channel $net]
        set xs {}
        foreach point $reach($key) {
            lassign $point px py
            paint_box m2 [expr {$px - 0.1}] [expr {min($py, $ty) - 0.15}] \
                         [expr {$px + 0.1}] [expr {max($py, $ty) + 0.15}]
            square via2 $px $ty 0.1
            lappend xs $px
        }
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            lappend xs $sx
            square via3 $sx $ty 0.1
            dict lappend spine_y $net $ty
        }
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.15}]
        set x2 [expr {max([lindex $xs end] + 0.15, $x1 + 0.8)}]
        paint_box m3 $x1 [expr {$ty - 0.1}] $x2 [expr {$ty + 0.1}]
    }

    # spines and port labels
    dict for {net sx} $spine_x {
        set layer metal4
        set ys [lsort -real [dict get $spine_y $net]]
        set y1 [expr {[lindex $ys 0] - 0.15}]
        set y2 [expr {[lindex $ys end] + 0.15}]
        if {$y2 - $y1 < 0.8} {
            set y2 [expr {$y1 + 0.8}]
        }
        paint_box $layer [expr {$sx - 0.1}] $y1 [expr {$sx + 0.1}] $y2
        if {$net in $ports} {
            box [snap [expr {$sx - 0.1}]] [snap $y1] [snap [expr {$sx + 0.1}]] [snap [expr {$y1 + 0.3}]]
            label $net c $layer
            port make
        }
    }
}
