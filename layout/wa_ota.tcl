# wa_ota layout

# Size the output stage, as the netlist gives it (total W, L, fingers)
set drive_w 8.0
set drive_l 0.5
set drive_nf 2
set drive_low_w 8.0
set drive_low_l 0.5
set drive_low_nf 2
set source_w 70.0
set source_l 1.0
set source_nf 14
set source_diode_w 5.0
set source_diode_l 1.0
set source_diode_nf 1
set source_sink_w 2.0
set source_sink_l 16.0
set source_sink_nf 2
set zero_w 1.0
set zero_l 19.08

# Reserve twice today's footprint for each of them
set drive_slot 6.5          ;# x room of each drive device
set drive_height 8.0        ;# y room of the drive row
set source_slot 24.0        ;# x room of each output source
set source_diode_slot 7.0

set output build/gds/wa_ota.gds

units microns
snap internal
drc off
load wa_ota -silent
select top cell

# Take the painting helpers that every drawn cell shares
source layout/draw.tcl

# Claim every line and strip that the vertical wiring crosses before it is drawn
set claim_gap 0.25

# Order the buses of the channel from the top, pairs side by side
set bus_names {vdd enable fold_target replica_fold tail_fold sense_tail source_gate
    cascode_gate top_gate tail_gate sense_out sense_ref sink_gate sense_dump
    fold_p fold_n stage1_p stage1_n outp outn stack_p stack_n tail inp inn
    ib_ota disable sensep sensen refp refn vss}
set port_names {vdd vss inp inn outp outn sensep sensen refp refn ib_ota enable disable}
set pairs {{fold_p fold_n} {stage1_p stage1_n} {outp outn} {stack_p stack_n}
    {inp inn} {sensep sensen} {refp refn}}
set bus_pitch 1.6
set bus_width 1.0
set channel_top [expr {2.0 + [llength $bus_names] * $bus_pitch}]
set index 0
foreach name $bus_names {
    set bus_y($name) [expr {$channel_top - 1.0 - ($index + 1) * $bus_pitch}]
    set bus_left($name) 1e9
    set bus_right($name) -1e9
    incr index
}

# Drop a Metal4 line from a point above the channel down to its bus
proc drop {net x y {width 0.3}} {
    global bus_y bus_width
    set half [expr {$width / 2.0}]
    wire metal4 $net [expr {$x - $half}] [expr {$bus_y($net) + 0.1}] [expr {$x + $half}] $y
    paint_vias via3 [expr {$x - $half}] [expr {$bus_y($net) + 0.1}] [expr {$x + $half}] [expr {$bus_y($net) + $bus_width - 0.1}]
    reach $net [expr {$x - $half}] [expr {$x + $half}]
}

# Raise a line from a point below the channel up to its bus, on Metal2 or Metal4
proc rise {net x y {layer metal2} {width 0.3}} {
    global bus_y bus_width
    set half [expr {$width / 2.0}]
    set via [expr {$layer eq "metal2" ? "via2" : "via3"}]
    wire $layer $net [expr {$x - $half}] $y [expr {$x + $half}] [expr {$bus_y($net) + $bus_width - 0.1}]
    paint_vias $via [expr {$x - $half}] [expr {$bus_y($net) + 0.1}] [expr {$x + $half}] [expr {$bus_y($net) + $bus_width - 0.1}]
    reach $net [expr {$x - $half}] [expr {$x + $half}]
}

# Find a source or drain strip of the kit generator's MOS
proc strip_x {center_x l nf i} {
    return [expr {$center_x + ($i - $nf / 2.0) * ($l + 0.38)}]
}

# Span a gate contact between two strips, at least 0.26 um wide over a short gate
proc gate_pad {strip next} {
    set half [expr {max(($next - $strip) / 2.0 - 0.21, 0.13)}]
    set middle [expr {($strip + $next) / 2.0}]
    return [list [expr {$middle - $half}] [expr {$middle + $half}]]
}

# Place a MOS with its active area from y up, and wire it to the channel
# nets holds the net of each strip and gates the gate net of each finger. A finger whose gate
# and both strips share a net is a dummy, tied to its outer strip. Face down puts the device above
# the channel, its strips dropped on Metal4 and its first gate net contacted on top. Face up puts
# it below, its strips raised on Metal2 (or Metal4) and its first gate net contacted below. A
# second gate net is contacted on the near side and taken out on the other side from the first.
proc mos {type x y w l nets gates face {out left} {layer metal2}} {
    set nf [expr {[llength $nets] - 1}]
    if {[llength $gates] != $nf} {
        error "$type at $x: [llength $gates] gates for $nf fingers"
    }

    # Sort the fingers into gate nets and dummies
    set gate_nets {}
    set dummies {}
    for {set i 0} {$i < $nf} {incr i} {
        set gate [lindex $gates $i]
        if {$gate eq [lindex $nets $i] && $gate eq [lindex $nets [expr {$i + 1}]]} {
            lappend dummies $i
        } elseif {[lsearch $gate_nets $gate] < 0} {
            lappend gate_nets $gate
        }
    }
    if {[llength $gate_nets] > 2} {
        error "$type at $x has more than two gate nets"
    }

    # Contact the gates on the far side, or on both
    set far [expr {$face eq "down" ? "top" : "bottom"}]
    set near [expr {$face eq "down" ? "bottom" : "top"}]
    if {[llength $gate_nets] == 2} {
        set params [list w $w l $l nf $nf topc 1 botc 1 viagate 0]
        set center_y [expr {$y + $w / 2.0}]
    } elseif {$far eq "top"} {
        set params [list w $w l $l nf $nf topc 1 botc 0 viagate 0]
        set center_y [expr {$y + $w / 2.0 + 0.095}]
    } else {
        set params [list w $w l $l nf $nf topc 0 botc 1 viagate 0]
        set center_y [expr {$y + $w / 2.0 - 0.095}]
    }
    place [device_cell $type $params] $x $center_y
    set top [expr {$y + $w}]

    # Wire each strip to its bus, on lines narrowed for the closest pitch
    set line [expr {min(0.3, $l + 0.38 - 0.26)}]
    set half [expr {$line / 2.0}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        set strip [strip_x $x $l $nf $i]
        set net [lindex $nets $i]
        lappend strips $strip
        if {$face eq "down"} {
            paint_vias {via2 via3} [expr {$strip - $half}] [expr {$y + 0.03}] [expr {$strip + $half}] [expr {$y + 0.53}]
            drop $net $strip [expr {$y + 0.53}] $line
        } else {
            claim metal2 $net [expr {$strip - 0.1}] $y [expr {$strip + 0.1}] $top
            if {$layer eq "metal4"} {
                paint_vias {via2 via3} [expr {$strip - $half}] [expr {$top - 0.53}] [expr {$strip + $half}] [expr {$top - 0.03}]
            }
            rise $net $strip [expr {$top - 0.53}] $layer $line
        }
    }

    # Tie each dummy's far gate contact to its outer strip
    foreach i $dummies {
        set outer [expr {$i == $nf - 1 && $i > 0 ? $i + 1 : $i}]
        set strip [lindex $strips $outer]
        set pad_x1 [expr {[lindex $strips $i] + 0.21}]
        set pad_x2 [expr {[lindex $strips [expr {$i + 1}]] - 0.21}]
        if {$far eq "top"} {
            set band [list [expr {$top + 0.14}] [expr {$top + 0.30}]]
            paint_box metal1 [expr {$strip - 0.15}] [expr {$top - 0.3}] [expr {$strip + 0.15}] [lindex $band 1]
        } else {
            set band [list [expr {$y - 0.30}] [expr {$y - 0.14}]]
            paint_box metal1 [expr {$strip - 0.15}] [lindex $band 0] [expr {$strip + 0.15}] [expr {$y + 0.3}]
        }
        paint_box metal1 [expr {min($strip - 0.15, $pad_x1)}] [lindex $band 0] [expr {max($strip + 0.15, $pad_x2)}] [lindex $band 1]
    }

    # Join each gate net's contacts with a bar and take it out beside the device
    foreach gate $gate_nets side [list $far $near] exit [list $out [expr {$out eq "left" ? "right" : "left"}]] {
        if {$gate eq ""} {
            continue
        }
        if {$side eq "top"} {
            set pad [list [expr {$top + 0.14}] [expr {$top + 0.30}]]
            set bar [list [expr {$top + 0.55}] [expr {$top + 0.85}]]
            set stub [list [expr {$top + 0.14}] [expr {$top + 0.85}]]
        } else {
            set pad [list [expr {$y - 0.30}] [expr {$y - 0.14}]]
            set bar [list [expr {$y - 0.85}] [expr {$y - 0.55}]]
            set stub [list [expr {$y - 0.85}] [expr {$y - 0.14}]]
        }
        set landing [expr {$exit eq "left" ? [lindex $strips 0] - 1.0 : [lindex $strips end] + 1.0}]
        set left [expr {$landing - 0.25}]
        set right [expr {$landing + 0.25}]
        for {set i 0} {$i < $nf} {incr i} {
            if {[lindex $gates $i] ne $gate || [lsearch $dummies $i] >= 0} {
                continue
            }
            lassign [gate_pad [lindex $strips $i] [lindex $strips [expr {$i + 1}]]] pad_x1 pad_x2
            paint_box metal1 $pad_x1 [lindex $stub 0] $pad_x2 [lindex $stub 1]
            set left [expr {min($left, $pad_x1)}]
            set right [expr {max($right, $pad_x2)}]
        }
        paint_box metal1 $left [lindex $bar 0] $right [lindex $bar 1]
        set y1 [expr {[lindex $bar 0] - 0.1}]
        set y2 [expr {[lindex $bar 1] + 0.1}]
        if {$face eq "down"} {
            paint_vias {via1 via2 via3} [expr {$landing - 0.25}] $y1 [expr {$landing + 0.25}] $y2
            drop $gate $landing $y2
        } else {
            paint_box metal1 [expr {$landing - 0.25}] $y1 [expr {$landing + 0.25}] $y2
            paint_vias [expr {$layer eq "metal4" ? {via1 via2 via3} : {via1}}] [expr {$landing - 0.25}] $y1 [expr {$landing + 0.25}] $y2
            rise $gate $landing $y1 $layer
        }
    }
    return $strips
}

# Repeat a net
proc repeat {count net} {
    return [lrepeat $count $net]
}

# Alternate two nets over count fingers, starting with the first
proc alternate {first second count} {
    set nets {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend nets [expr {$i % 2 == 0 ? $first : $second}]
    }
    return $nets
}

# Place a resistor bar with its lower pad at y and return its pad centres
proc resistor {cell x y length} {
    set center [expr {$y + $length / 2.0 + 0.24}]
    place $cell $x $center
    return [list [expr {$center - $length / 2.0 - 0.24}] [expr {$center + $length / 2.0 + 0.24}]]
}

# Join two pads of a series chain with a Metal3 jumper at a given offset
proc jumper {x1 x2 y level} {
    set jump_y [expr {$y + $level}]
    foreach x [list $x1 $x2] {
        paint_box metal2 [expr {$x - 0.15}] [expr {min($y, $jump_y) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $jump_y) + 0.15}]
        paint_vias via2 [expr {$x - 0.15}] [expr {$jump_y - 0.15}] [expr {$x + 0.15}] [expr {$jump_y + 0.15}]
    }
    paint_box metal3 [expr {$x1 - 0.15}] [expr {$jump_y - 0.2}] [expr {$x2 + 0.15}] [expr {$jump_y + 0.2}]
}

# Draw chains of resistor segments below the channel in an order of roles, a dummy at each end
# Each role's segments are joined in the order they appear, alternately below and above, so both
# of its ends come out on top and rise on Metal2. Jumpers of wider span sit further out.
set jump_pitch 0.9
proc resistor_chain {x y pitch width length order ends} {
    global jump_pitch
    set cell [device_cell rppd [list w $width l $length bar 0 guard 0]]
    set order [concat dummy $order dummy]
    set chains {}
    set dummies {}
    foreach role $order {
        lassign [resistor $cell $x $y $length] bottom top
        if {$role eq "dummy"} {
            lappend dummies [list $x $bottom $top]
        } else {
            dict lappend chains $role [list $x $bottom $top]
        }
        set x [expr {$x + $pitch}]
    }

    # Tie the dummies to vss at both ends
    foreach dummy $dummies {
        lassign $dummy pad_x bottom top
        foreach pad_y [list $bottom $top] {
            rise vss $pad_x [expr {$pad_y - 0.15}]
        }
    }

    # Join each role's segments and take its ends to their buses
    dict for {role pads} $chains {
        set count [llength $pads]
        for {set i 0} {$i < $count - 1} {incr i} {
            lassign [lindex $pads $i] x1 bottom top
            set x2 [lindex $pads [expr {$i + 1}] 0]
            set span [expr {round(abs($x2 - $x1) / $pitch)}]
            set level [expr {(($span + 1) / 2) * $jump_pitch}]
            if {$i % 2 == 0} {
                jumper $x1 $x2 $bottom [expr {-$level}]
            } else {
                jumper $x1 $x2 $top $level
            }
        }
        foreach pad [list [lindex $pads 0] [lindex $pads end]] net [dict get $ends $role] {
            lassign $pad pad_x bottom top
            rise $net $pad_x [expr {$top - 0.15}]
        }
    }
    return $x
}

puts "drawing the PMOS tier"
set pmos_y [expr {$channel_top + 5.0}]

# Interleave the top sources pair by pair, drains in ABBA order, with the replica and the tail source at the ends
set top_nets {vdd vdd replica_fold vdd}
foreach drain {p n n p p n n p p n} {
    lappend top_nets fold_$drain vdd
}
lappend top_nets tail_fold vdd vdd
set top_gates [concat vdd [repeat 24 top_gate] vdd]
set top_strips [mos sg13_lv_pmos 0.0 $pmos_y 24.0 12.0 $top_nets $top_gates down]

# Place devices leftwards or rightwards from a cursor, spaced by 3 um
proc place_left {type width l nets gates {out left}} {
    global left_cursor pmos_y
    set nf [expr {[llength $nets] - 1}]
    set x [expr {$left_cursor - 3.0 - $nf * ($l + 0.38) / 2.0}]
    mos $type $x $pmos_y $width $l $nets $gates down $out
    set left_cursor [expr {$x - $nf * ($l + 0.38) / 2.0 - ($out eq "left" ? 1.0 : 0.0)}]
}

proc place_right {type width l nets gates {out left} {slot 0}} {
    global right_cursor pmos_y
    set nf [expr {[llength $nets] - 1}]
    set span [expr {max($nf * ($l + 0.38) + 4.0, $slot)}]
    set x [expr {$right_cursor + $span / 2.0}]
    mos $type $x $pmos_y $width $l $nets $gates down $out
    set right_cursor [expr {$right_cursor + $span}]
}
set left_cursor [expr {[lindex $top_strips 0] - 1.0}]
set right_cursor [expr {[lindex $top_strips end] + 0.5}]

# Interdigitate the cascodes pair by pair, unit by unit, between the replica's and the tail's
place_left sg13_lv_pmos 20.0 2.0 {vdd vdd} {vdd}
place_left sg13_lv_pmos 20.0 2.0 {tail_fold tail_gate tail_fold tail_gate tail_fold} [repeat 4 cascode_gate]
foreach side {p n n p} {
    place_left sg13_lv_pmos 20.0 2.0 [list fold_$side stage1_$side fold_$side] [repeat 2 cascode_gate]
}
place_left sg13_lv_pmos 20.0 2.0 {replica_fold top_gate replica_fold top_gate replica_fold} [repeat 4 cascode_gate]
place_left sg13_lv_pmos 20.0 2.0 {vdd vdd} {vdd}

# Place the fold bias and the power-down switches
place_left sg13_lv_pmos 16.0 2.0 {fold_target cascode_gate fold_target} [repeat 2 cascode_gate]
place_left sg13_lv_pmos 0.5 0.5 {source_gate vdd} {enable}
place_left sg13_lv_pmos 0.5 0.5 {top_gate vdd cascode_gate} [repeat 2 enable]
set pmos_left [expr {$left_cursor - 2.0}]

# Place the output sources side by side, the diode between them
set finger_w [expr {$source_w / $source_nf}]
place_right sg13_lv_pmos $finger_w $source_l {vdd vdd} {vdd}
place_right sg13_lv_pmos $finger_w $source_l [alternate vdd outp $source_nf] [repeat $source_nf source_gate] left $source_slot
place_right sg13_lv_pmos [expr {$source_diode_w / $source_diode_nf}] $source_diode_l \
    [alternate vdd source_gate $source_diode_nf] [repeat $source_diode_nf source_gate] left $source_diode_slot
place_right sg13_lv_pmos $finger_w $source_l [lreverse [alternate vdd outn $source_nf]] [repeat $source_nf source_gate] right $source_slot
place_right sg13_lv_pmos $finger_w $source_l {vdd vdd} {vdd} right

# Interleave the common-mode sense pair in ABBA order between dummies, the output side's gates on top
place_right sg13_lv_pmos 5.0 1.0 {vdd sense_tail vdd} [repeat 2 source_gate]
set sense_nets {sense_tail sense_tail}
set sense_gates {sense_tail}
foreach drain {out ref ref out out ref} {
    set net [expr {$drain eq "out" ? "sink_gate" : "sense_dump"}]
    lappend sense_nets $net sense_tail
    lappend sense_gates sense_$drain sense_$drain
}
lappend sense_nets sense_tail
lappend sense_gates sense_tail
place_right sg13_lv_pmos 10.0 1.0 $sense_nets $sense_gates right
set pmos_right [expr {$right_cursor + 1.0}]

# Ring the PMOS devices with well taps, tied at the lower left corner
set ring_bottom [expr {$channel_top + 1.5}]
set pmos_top [expr {$pmos_y + 24.0 + 2.5}]
tap_ring n $pmos_left $ring_bottom $pmos_right $pmos_top
paint_vias {via1 via2 via3} [expr {$pmos_left + 0.1}] [expr {$ring_bottom + 0.1}] [expr {$pmos_left + 0.9}] [expr {$ring_bottom + 0.9}]
drop vdd [expr {$pmos_left + 0.5}] [expr {$ring_bottom + 0.9}]

puts "drawing the NMOS tier"

# Size the input pair's array and place its collectors beside it
set pair_fingers 32
set pair_rows 8
set pair_pitch 27.6
set pair_l 4.0
set pair_w 25.0
set half_span [expr {$pair_fingers * ($pair_l + 0.38) / 2.0}]
set collector(tail) [expr {$half_span + 2.5}]
set collector(fold) [expr {$half_span + 4.0}]
set collector(gate) [expr {$half_span + 5.5}]

# Place the drive devices and their power-down switches, mirrored about the axis
set drive_top -4.0
proc mirrored {type x_n w l nets_n gates_n} {
    global drive_top
    foreach side {n p} sign {1 -1} {
        set nets $nets_n
        set gates $gates_n
        if {$side eq "p"} {
            set nets [lreverse [string map {_n _p outn outp} $nets]]
            set gates [lreverse [string map {_n _p} $gates]]
        }
        mos $type [expr {$sign * $x_n}] [expr {$drive_top - $w}] $w $l $nets $gates up [expr {$side eq "n" ? "right" : "left"}]
    }
}
set x [expr {$drive_slot / 2.0 + 0.5}]
mirrored sg13_lv_nmos $x [expr {$drive_w / $drive_nf}] $drive_l [alternate outn stack_n $drive_nf] [repeat $drive_nf stage1_n]
set x [expr {$x + $drive_slot}]
mirrored sg13_lv_nmos $x [expr {$drive_low_w / $drive_low_nf}] $drive_low_l [alternate stack_n vss $drive_low_nf] [repeat $drive_low_nf stage1_n]
set x [expr {$x + $drive_slot}]
mirrored sg13_lv_nmos $x 0.5 0.5 {stage1_n vss} {disable}

# Interdigitate the sinks pair by pair with the sense diode, ABBA in rows and columns
set row_top [expr {$drive_top - $drive_height - 2.5}]
set sink_offset 0.0
# The sinks rise on Metal4, past the drive row's Metal2, and shift off the top sources' drops.
foreach row {{p n n p} {d n p d} {n p p n}} shift {3.0 5.5 8.0} {
    set nets {vss vss}
    foreach drain $row {
        lappend nets [expr {$drain eq "d" ? "sink_gate" : "stage1_$drain"}] vss
    }
    lappend nets vss
    set gates [concat vss [repeat 8 sink_gate] vss]
    mos sg13_lv_nmos $shift [expr {$row_top - 2.0}] 2.0 12.0 $nets $gates up left metal4
    set row_top [expr {$row_top - 2.0 - 2.5}]
}

# Place the sense side's diode and the power-down switches of the bias lines
# Their lines pass the sink rows 10 um past a multiple of the 12.38 um finger pitch.
mos sg13_lv_nmos -27.14 [expr {$row_top - 2.0}] 2.0 12.0 {vss sense_dump vss sense_dump vss} [repeat 4 sense_dump] up left metal4
mos sg13_lv_nmos 22.98 [expr {$row_top - 0.5}] 0.5 0.5 {ib_ota vss tail_gate} [repeat 2 disable] up left metal4
mos sg13_lv_nmos 35.46 [expr {$row_top - 0.5}] 0.5 0.5 {sink_gate vss} {disable} up left metal4
set row_top [expr {$row_top - 2.0 - 2.5}]

# Tap the substrate across the column between these rows and the input pair, out to its tap ring
set tap_half [expr {$collector(gate) + 3.0}]
tap_strip p [expr {-$tap_half}] [expr {$row_top - 0.5}] $tap_half [expr {$row_top + 0.5}]

puts "drawing the input pair"

# Build each row of the input pair, drains in ABBA order and a dummy finger at each end
# Rows 0, 3, 4 and 7 give fold_p the odd drains, rows 1, 2, 5 and 6 the even ones, so the array
# is common-centroid in both axes. inp is joined on top of each row and inn below it. The rows
# are 25 um high with a tap bar between each two, because rule LU.b wants every part of an
# NMOS within 20 um of a substrate tap.
set pair_cell [device_cell sg13_lv_nmos [list w $pair_w l $pair_l nf $pair_fingers topc 1 botc 1 viagate 0]]
set pair_bottom [expr {$row_top - 1.5 - ($pair_rows - 1) * $pair_pitch - $pair_w - 0.85}]

for {set row 0} {$row < $pair_rows} {incr row} {
    set y [expr {$pair_bottom + $row * $pair_pitch}]
    set top [expr {$y + $pair_w}]
    place $pair_cell 0.0 [expr {$y + $pair_w / 2.0}]
    set swap [expr {$row % 4 == 1 || $row % 4 == 2}]

    # Name the strips and the fingers
    set nets {tail tail}
    for {set drain 1} {$drain <= 15} {incr drain} {
        lappend nets [expr {($drain % 2 == 1) != $swap ? "fold_p" : "fold_n"}] tail
    }
    lappend nets tail
    set strips {}
    for {set i 0} {$i <= $pair_fingers} {incr i} {
        lappend strips [strip_x 0.0 $pair_l $pair_fingers $i]
    }

    # Strap the strips on Metal3 across the row, fold_p above the middle and fold_n below
    foreach net {fold_p tail fold_n} offset {17.5 11.0 4.5} {
        set y1 [expr {$y + $offset}]
        set y2 [expr {$y1 + 3.0}]
        foreach strip $strips strip_net $nets {
            if {$strip_net eq $net} {
                paint_vias via2 [expr {$strip - 0.15}] $y1 [expr {$strip + 0.15}] $y2
            }
        }
        switch $net {
            tail {set sides {-1 1}}
            fold_p {set sides -1}
            fold_n {set sides 1}
        }
        set left [expr {[lindex $strips 0] - 0.3}]
        set right [expr {[lindex $strips end] + 0.3}]
        foreach sign $sides {
            set x [expr {$sign * $collector([expr {$net eq "tail" ? "tail" : "fold"}])}]
            set left [expr {min($left, $x - 0.3)}]
            set right [expr {max($right, $x + 0.3)}]
            paint_vias via2 [expr {$x - 0.3}] [expr {$y1 + 0.3}] [expr {$x + 0.3}] [expr {$y2 - 0.3}]
        }
        paint_box metal3 $left $y1 $right $y2
    }

    # Tie the dummy fingers to the tail on top
    foreach finger [list 0 [expr {$pair_fingers - 1}]] outer [list 0 $pair_fingers] {
        set strip [lindex $strips $outer]
        set pad_x1 [expr {[lindex $strips $finger] + 0.21}]
        set pad_x2 [expr {[lindex $strips [expr {$finger + 1}]] - 0.21}]
        paint_box metal1 [expr {$strip - 0.15}] [expr {$top - 0.3}] [expr {$strip + 0.15}] [expr {$top + 0.30}]
        paint_box metal1 [expr {min($strip - 0.15, $pad_x1)}] [expr {$top + 0.14}] [expr {max($strip + 0.15, $pad_x2)}] [expr {$top + 0.30}]
    }

    # Join inp's fingers on top and inn's below, each bar out to its own side
    foreach gate {inp inn} drain {fold_p fold_n} {
        if {$gate eq "inp"} {
            set stub [list [expr {$top + 0.14}] [expr {$top + 0.85}]]
            set bar [list [expr {$top + 0.55}] [expr {$top + 0.85}]]
            set x [expr {-$collector(gate)}]
        } else {
            set stub [list [expr {$y - 0.85}] [expr {$y - 0.14}]]
            set bar [list [expr {$y - 0.85}] [expr {$y - 0.55}]]
            set x $collector(gate)
        }
        for {set finger 1} {$finger < $pair_fingers - 1} {incr finger} {
            set strip_net [lindex $nets [expr {$finger % 2 == 1 ? $finger + 1 : $finger}]]
            if {$strip_net eq $drain} {
                paint_box metal1 [expr {[lindex $strips $finger] + 0.21}] [lindex $stub 0] [expr {[lindex $strips [expr {$finger + 1}]] - 0.21}] [lindex $stub 1]
            }
        }
        paint_box metal1 [expr {min($x - 0.3, [lindex $strips 1])}] [lindex $bar 0] [expr {max($x + 0.3, [lindex $strips end-1])}] [lindex $bar 1]
        paint_vias via1 [expr {$x - 0.3}] [lindex $bar 0] [expr {$x + 0.3}] [lindex $bar 1]
    }

    # Tap the gap to the next row, midway between the two gate bars
    if {$row < $pair_rows - 1} {
        set middle [expr {$top + ($pair_pitch - $pair_w) / 2.0}]
        tap_strip p [expr {-$tap_half}] [expr {$middle - 0.15}] $tap_half [expr {$middle + 0.15}]
    }
}

# Raise the collectors on Metal2 at both sides of the array to their buses
set pair_top [expr {$pair_bottom + ($pair_rows - 1) * $pair_pitch + $pair_w + 0.85}]
foreach net {tail fold_p inp tail fold_n inn} sign {-1 -1 -1 1 1 1} kind {tail fold gate tail fold gate} {
    set x [expr {$sign * $collector($kind)}]
    wire metal2 $net [expr {$x - 0.3}] [expr {$pair_bottom - 0.85}] [expr {$x + 0.3}] $pair_top
    rise $net $x $pair_top metal2 0.6
}

# Ring the middle column with substrate taps, tied at its upper left corner
set middle_left [expr {-$collector(gate) - 2.0}]
set middle_right [expr {$collector(gate) + 2.0}]
set middle_top -1.5
set middle_bottom [expr {$pair_bottom - 3.0}]
tap_ring p [expr {$middle_left - 1.0}] $middle_bottom [expr {$middle_right + 1.0}] $middle_top
paint_box metal1 [expr {$middle_left - 0.9}] [expr {$middle_top - 0.9}] [expr {$middle_left - 0.1}] [expr {$middle_top - 0.1}]
paint_vias via1 [expr {$middle_left - 0.8}] [expr {$middle_top - 0.8}] [expr {$middle_left - 0.2}] [expr {$middle_top - 0.2}]
rise vss [expr {$middle_left - 0.5}] [expr {$middle_top - 0.8}]

puts "drawing the Miller capacitors"

# Mirror the Miller capacitors and their zero resistors about the axis, under the channel
# Each capacitor is four units in a square on one Metal5 bottom plate, their top plates
# bridged on TopMetal1, because the kit allows no larger MIM device.
set cap_unit 64.52
set cap_pitch 67.0
set cap_half [expr {$cap_pitch / 2.0 + $cap_unit / 2.0 + 0.6}]
set zero_offset [expr {$collector(gate) + 6.0}]
set cap_offset [expr {$zero_offset + 3.0 + $cap_half}]
set cap_y [expr {-8.0 - $cap_half}]
set capacitor [device_cell cap_cmim [list w $cap_unit l $cap_unit wmax 75 lmax 75]]
set zero [device_cell rppd [list w $zero_w l $zero_l bar 0 guard 0]]
foreach side {p n} sign {-1 1} {
    set cap_x [expr {$sign * $cap_offset}]
    foreach dx {-0.5 0.5} {
        foreach dy {-0.5 0.5} {
            place $capacitor [expr {$cap_x + $dx * $cap_pitch}] [expr {$cap_y + $dy * $cap_pitch}]
        }
    }
    paint_box metal5 [expr {$cap_x - $cap_half}] [expr {$cap_y - $cap_half}] [expr {$cap_x + $cap_half}] [expr {$cap_y + $cap_half}]
    set bridge [expr {$cap_pitch / 2.0}]
    paint_box metal6 [expr {$cap_x - $bridge}] [expr {$cap_y - 5.0}] [expr {$cap_x + $bridge}] [expr {$cap_y + 5.0}]
    paint_box metal6 [expr {$cap_x - 5.0}] [expr {$cap_y - $bridge}] [expr {$cap_x + 5.0}] [expr {$cap_y + $bridge}]

    # Take the top plates up on a TopMetal1 tab to a Metal5 island, then on Metal4
    set tab_x [expr {$cap_x - $sign * $bridge}]
    set island [expr {$cap_y + $cap_half + 1.0}]
    paint_box metal6 [expr {$tab_x - 2.0}] [expr {$cap_y + $cap_half - 4.0}] [expr {$tab_x + 2.0}] [expr {$island + 4.0}]
    paint_box metal5 [expr {$tab_x - 2.0}] $island [expr {$tab_x + 2.0}] [expr {$island + 4.0}]
    paint_vias {via4 via5} [expr {$tab_x - 1.6}] [expr {$island + 0.4}] [expr {$tab_x + 1.6}] [expr {$island + 3.6}]
    rise out$side $tab_x [expr {$island + 0.4}] metal4 1.0

    # Place the zero resistor beside the plate, the lower pad joined to the plate on Metal5
    set zero_x [expr {$sign * $zero_offset}]
    set zero_y [expr {$cap_y - $zero_l / 2.0}]
    lassign [resistor $zero $zero_x $zero_y $zero_l] bottom top
    paint_vias {via2 via3 via4} [expr {$zero_x - 0.3}] [expr {$bottom - 0.3}] [expr {$zero_x + 0.3}] [expr {$bottom + 0.3}]
    set plate_edge [expr {$cap_x - $sign * $cap_half}]
    paint_box metal5 [expr {min($zero_x - 0.3, $plate_edge)}] [expr {$bottom - 0.5}] [expr {max($zero_x + 0.3, $plate_edge)}] [expr {$bottom + 0.5}]
    net_label miller_$side metal5 [expr {$zero_x - 0.3}] [expr {$bottom - 0.3}] [expr {$zero_x + 0.3}] [expr {$bottom + 0.3}]
    paint_vias {via2 via3} [expr {$zero_x - 0.3}] [expr {$top - 0.3}] [expr {$zero_x + 0.3}] [expr {$top + 0.3}]
    rise stage1_$side $zero_x [expr {$top - 0.3}] metal4 0.6
}

puts "drawing the bias bank"

# Stack the rows of 1/16 um units below the left capacitor, each row 1.6 um further right so the
# lines of the rows below pass. The lines run up on Metal2 under the capacitor's plate.
set bank_x [expr {-$cap_offset - 9.0}]
set bank_rows [list \
    {ib_ota {sense_out vss ib_ota vss ib_ota vss cascode_gate vss}} \
    {ib_ota {top_gate vss top_gate vss top_gate vss}} \
    {ib_ota {sense_ref vss}} \
    {tail_gate {tail_gate vss tail_gate vss tail_gate vss tail vss tail}} \
    {tail_gate {vss tail vss tail vss tail vss tail vss}} \
    {tail_gate {vss tail vss tail vss tail vss tail vss}} \
    {tail_gate {vss tail vss tail vss tail vss tail vss}} \
    {tail_gate {vss tail vss tail vss tail vss tail vss}} \
    {tail_gate {tail vss tail vss tail vss}}]
set bank_step 1.6
set bank_left [expr {$bank_x - (8 * 16.38 + ([llength $bank_rows] - 1) * $bank_step) / 2.0}]
set bank_top [expr {$cap_y - $cap_half - 3.0}]
set row_top [expr {$bank_top - 2.5}]
set first $bank_left
foreach entry $bank_rows {
    lassign $entry gate nets
    set nf [expr {[llength $nets] - 1}]
    mos sg13_lv_nmos [expr {$first + $nf * 16.38 / 2.0}] [expr {$row_top - 1.0}] 1.0 16.0 $nets [repeat $nf $gate] up

    # Put the source reference sink beside shift_ref, its strips 1.88 um left of the bank's grid,
    # where no line of the rows above or below runs
    if {[lindex $nets 0] eq "sense_ref"} {
        set sink_first [expr {$bank_left + 2 * 16.38 - 1.88}]
        set sink_nets [alternate vss source_gate $source_sink_nf]
        set sink_span [expr {$source_sink_nf * ($source_sink_l + 0.38)}]
        mos sg13_lv_nmos [expr {$sink_first + $sink_span / 2.0}] [expr {$row_top - 1.0}] [expr {$source_sink_w / $source_sink_nf}] \
            $source_sink_l $sink_nets [repeat $source_sink_nf ib_ota] up
    }
    set row_top [expr {$row_top - 1.0 - 2.5}]
    set first [expr {$first + $bank_step}]
}
set bank_bottom [expr {$row_top + 1.0}]
set bank_ring_left [expr {$bank_left - 2.5}]
set bank_ring_right [expr {2 * $bank_x - $bank_ring_left}]
tap_ring p $bank_ring_left [expr {$bank_bottom - 1.0}] $bank_ring_right $bank_top
paint_vias via1 [expr {$bank_ring_left + 0.2}] [expr {$bank_top - 0.8}] [expr {$bank_ring_left + 0.8}] [expr {$bank_top - 0.2}]
rise vss [expr {$bank_ring_left + 0.5}] [expr {$bank_top - 0.8}]

# Draw the fold shift as one bar beside the bank, its lower end raised on Metal4 past its upper one
set fold_x [expr {$bank_ring_left - 4.0}]
set fold_length 231.9
set fold_bar [device_cell rppd [list w 1.0 l $fold_length bar 0 guard 0]]
lassign [resistor $fold_bar $fold_x [expr {-6.0 - $fold_length - 0.5}] $fold_length] bottom top
rise fold_target $fold_x [expr {$top - 0.2}]
paint_vias {via2 via3} [expr {$fold_x - 0.3}] [expr {$bottom - 0.3}] [expr {$fold_x + 0.3}] [expr {$bottom + 0.3}]
paint_box metal4 [expr {$fold_x - 0.3}] [expr {$bottom - 0.3}] [expr {$fold_x + 1.8}] [expr {$bottom + 0.3}]
rise vdd [expr {$fold_x + 1.5}] [expr {$bottom - 0.3}] metal4 0.6

puts "drawing the sense resistors"

# Interleave the four sense resistors in ABCD DCBA order beside the right capacitor, a dummy at each end
set sense_segments 4
set sense_length [expr {778.2 / $sense_segments}]
set sense_order {}
for {set i 0} {$i < $sense_segments / 2} {incr i} {
    lappend sense_order A B C D D C B A
}
set sense_pitch 2.5
set sense_x [expr {$cap_offset + $cap_half + 4.0}]
set sense_y [expr {-4.5 - 4.0 - $sense_length - 0.5}]
resistor_chain $sense_x $sense_y $sense_pitch 0.5 $sense_length $sense_order \
    {A {sensep sense_out} B {refp sense_ref} C {refn sense_ref} D {sensen sense_out}}

# Make the two halves of each differential bus alike
foreach pair $pairs {
    lassign $pair first second
    set left [expr {min($bus_left($first), $bus_left($second))}]
    set right [expr {max($bus_right($first), $bus_right($second))}]
    foreach net $pair {
        set bus_left($net) $left
        set bus_right($net) $right
    }
}

# Paint and label the buses, and write the GDS
paint_buses
write_gds $output
