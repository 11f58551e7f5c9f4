# wa_core layout

# Size the arrays
set pair_columns 16     ;# pair devices in a row, Nx=10
set pair_rows 16        ;# rows of the pair, P and N in ABBA order
set wide_columns 10     ;# QB devices in a row, Nx=10
set mixed_rows 4        ;# rows of QA and QB on each side of the pair, then one of QB alone
set unit_slots 4        ;# slots of QA on each end of a mixed row, two Nx=1 each

# Set the array pitch
set slot_pitch 27.0
set row_pitch 11.0

# Split the replica base resistors
set base_segments 4
set base_segment_length 180.94   ;# 727.7 um less the end terms of three more segments

set output build/gds/wa_core.gds

units microns
snap internal
drc off
gds readonly true
gds rescale false
gds read build/gds/npn13G2_nx10.gds
gds read build/gds/npn13G2_nx1.gds
load wa_core -silent
select top cell

# Take the painting helpers that every drawn cell shares
source layout/draw.tcl

# Stack the buses above the array
set bus_names {vss cp inp inn cn bias base_unit wide base_wide emitter_wide
    vdd pgate ea_out ea_mirror ea_tail ib_ea kick enable disable zero mute}
set port_names {vdd vss inp inn cp cn ib_ea enable disable ea_out pgate}
set bus_pitch 3.0
set bus_width 1.6
set slots [expr {$pair_columns + 2}]
set rows [expr {$pair_rows + 2 * $mixed_rows + 2}]
set array_width [expr {$slots * $slot_pitch}]
set array_height [expr {$rows * $row_pitch}]
set bus_base [expr {$array_height + 12.0}]
set index 0
foreach name $bus_names {
    set bus_y($name) [expr {$bus_base + $index * $bus_pitch}]
    set bus_left($name) 1e9
    set bus_right($name) -1e9
    incr index
}
set bus_top [expr {$bus_base + $index * $bus_pitch}]
set tier_base [expr {$bus_top + 3.0}]

if {$slots != $wide_columns + 2 * $unit_slots} {
    error "a mixed row must fill the pair row's $slots slots"
}

# Drop a Metal4 line from a point down to its bus
proc drop {net x y {width 0.6}} {
    global bus_y bus_width
    set half [expr {$width / 2.0}]
    paint_box metal4 [expr {$x - $half}] [expr {$bus_y($net) + 0.1}] [expr {$x + $half}] $y
    paint_vias via3 [expr {$x - $half}] [expr {$bus_y($net) + 0.1}] [expr {$x + $half}] [expr {$bus_y($net) + $bus_width - 0.1}]
    reach $net [expr {$x - $half}] [expr {$x + $half}]
}

# Raise a Metal2 line from the array to its bus
proc rise {net x1 x2 y} {
    global bus_y bus_width
    paint_box metal2 $x1 $y $x2 [expr {$bus_y($net) + $bus_width}]
    paint_vias via2 $x1 [expr {$bus_y($net) + 0.1}] $x2 [expr {$bus_y($net) + $bus_width - 0.1}]
    reach $net $x1 $x2
}

# Span the emitters of the kit's npn13G2 from its first one
set npn_span(1) 0.0
set npn_span(10) 16.65

# Find a slot and a row
proc slot_left {slot} {
    global slot_pitch
    return [expr {$slot * $slot_pitch}]
}

proc row_origin {row} {
    global row_pitch
    return [expr {$row * $row_pitch + 3.33}]
}

# Place the devices of one run and return their emitter origins
proc place_run {kind first_slot last_slot row} {
    set y [row_origin $row]
    set origins {}
    for {set slot $first_slot} {$slot <= $last_slot} {incr slot} {
        set left [slot_left $slot]
        if {$kind eq "wide"} {
            place npn13G2_nx10 [expr {$left + 3.35}] $y
            lappend origins [expr {$left + 3.35}]
        } else {
            foreach offset {4.925 18.425} {
                place npn13G2_nx1 [expr {$left + $offset}] $y
                lappend origins [expr {$left + $offset}]
            }
        }
    }
    return $origins
}

# Strap a run's emitters on Metal3
proc strap_emitters {origins nx y} {
    global npn_span
    foreach x $origins {
        paint_vias via2 [expr {$x - 0.8}] [expr {$y - 0.66}] [expr {$x + $npn_span($nx) + 0.8}] [expr {$y + 0.645}]
    }
    set left [expr {[lindex $origins 0] - 0.925}]
    set right [expr {[lindex $origins end] + $npn_span($nx) + 0.925}]
    paint_box metal3 $left [expr {$y - 0.785}] $right [expr {$y + 0.77}]
    return [list $left $right]
}

# Run the collector and base lines of a run on Metal1
proc run_lines {origins nx y} {
    global npn_span
    set first [expr {[lindex $origins 0] - 0.975}]
    set last [expr {[lindex $origins end] + $npn_span($nx) + 0.975}]
    set collector_bottom [expr {$nx == 1 ? 1.01 : 1.02}]
    paint_box metal1 $first [expr {$y + $collector_bottom}] $last [expr {$y + 2.2}]
    paint_box metal1 $first [expr {$y - 1.9}] $last [expr {$y - 1.02}]
    return [list $first $last]
}

# Assign the lines in the gaps between slots, left to right
set gap_lines(1) {bias base_unit}
set gap_lines(15) {base_unit bias}
set gap_lines(2) {cp inp inn cn}
set gap_lines(14) {cn inn inp cp}
set gap_lines(5) {wide base_wide emitter_wide}
set gap_lines(11) {emitter_wide base_wide wide}
set gap_lines(7) {cp inp inn cn}
set gap_lines(9) {cn inn inp cp}
set gap_lines(0) {vss vss vss vss}
set gap_lines(16) {vss vss vss vss}
set gap_lines(4) {vss vss}
set gap_lines(12) {vss vss}

# Find a gap line
proc line_x {gap index} {
    set left [expr {[slot_left $gap] + 21.95 + 1.8 * $index}]
    return [list $left [expr {$left + 1.0}]]
}

# Test a gap line against a run
proc inside {x1 x2 extent} {
    return [expr {$x1 >= [lindex $extent 0] && $x2 <= [lindex $extent 1]}]
}

# Connect a run to the gap lines it crosses
proc tap_lines {line_extent strap_extent y collector base emitter} {
    global gap_lines line_bottom
    foreach gap [array names gap_lines] {
        set index 0
        foreach net $gap_lines($gap) {
            lassign [line_x $gap $index] x1 x2
            incr index
            set key $gap,[expr {$index - 1}]
            set bottom [expr {$y - 2.4}]
            if {$net eq $collector && [inside $x1 $x2 $line_extent]} {
                paint_vias via1 [expr {$x1 + 0.1}] [expr {$y + 1.12}] [expr {$x2 - 0.1}] [expr {$y + 2.1}]
            } elseif {$net eq $base && [inside $x1 $x2 $line_extent]} {
                paint_vias via1 [expr {$x1 + 0.1}] [expr {$y - 1.8}] [expr {$x2 - 0.1}] [expr {$y - 1.12}]
            } elseif {$net eq $emitter && [inside $x1 $x2 $strap_extent]} {
                paint_vias via2 [expr {$x1 + 0.1}] [expr {$y - 0.6}] [expr {$x2 - 0.1}] [expr {$y + 0.6}]
            } else {
                continue
            }
            if {![info exists line_bottom($key)] || $bottom < $line_bottom($key)} {
                set line_bottom($key) $bottom
            }
        }
    }
}

# Tie the vss emitter straps to the Metal4 straps above them
proc tie_straps {first_slot last_slot y} {
    for {set slot $first_slot} {$slot <= $last_slot} {incr slot} {
        set left [slot_left $slot]
        paint_vias via3 [expr {$left + 5.0}] [expr {$y - 0.6}] [expr {$left + 18.0}] [expr {$y + 0.6}]
    }
}

# Build a row of the pair, its emitter strap run on to the vss lines in the end slots
# Leave the end slots without dummies, because tied npn13G2 dummies, which keep the
# kit's self-heating in the extracted netlist, stalled its operating point.
proc pair_row {row side} {
    global slots
    set y [row_origin $row]
    set origins [place_run wide 1 [expr {$slots - 2}] $row]
    strap_emitters $origins 10 $y
    set strap [list [expr {[slot_left 0] + 3.0}] [expr {[slot_left $slots] - 7.65}]]
    paint_box metal3 [lindex $strap 0] [expr {$y - 0.785}] [lindex $strap 1] [expr {$y + 0.77}]
    tie_straps 0 [expr {$slots - 1}] $y
    set extent [run_lines $origins 10 $y]
    if {$side eq "p"} {
        tap_lines $extent $strap $y cp inp vss
    } else {
        tap_lines $extent $strap $y cn inn vss
    }
}

# Build a row of QB, with QA in the end slots or these left empty
proc replica_row {row ends} {
    global slots unit_slots
    set y [row_origin $row]
    set last_unit [expr {$slots - $unit_slots}]
    foreach {first last} [list 0 [expr {$unit_slots - 1}] $last_unit [expr {$slots - 1}]] {
        if {$ends eq "unit"} {
            set origins [place_run unit $first $last $row]
            set strap [strap_emitters $origins 1 $y]
            tie_straps $first $last $y
            set extent [run_lines $origins 1 $y]
            tap_lines $extent $strap $y bias base_unit vss
        }
    }
    set origins [place_run wide $unit_slots [expr {$last_unit - 1}] $row]
    set strap [strap_emitters $origins 10 $y]
    set extent [run_lines $origins 10 $y]
    tap_lines $extent $strap $y wide base_wide emitter_wide
}

# Place the rows from the bottom, mirrored about the middle
puts "placing the npn13G2 array"
set row 0
replica_row $row empty
incr row
for {set i 0} {$i < $mixed_rows} {incr i} {
    replica_row $row unit
    incr row
}
for {set i 0} {$i < $pair_rows} {incr i} {
    if {$i % 4 == 0 || $i % 4 == 3} {
        pair_row $row p
    } else {
        pair_row $row n
    }
    incr row
}
for {set i 0} {$i < $mixed_rows} {incr i} {
    replica_row $row unit
    incr row
}
replica_row $row empty

# Raise the gap lines to their buses
foreach gap [array names gap_lines] {
    set index 0
    foreach net $gap_lines($gap) {
        lassign [line_x $gap $index] x1 x2
        if {[info exists line_bottom($gap,$index)]} {
            rise $net $x1 $x2 $line_bottom($gap,$index)
        } else {
            puts "gap $gap line $index ($net) taps no row and is left out"
        }
        incr index
    }
}

# Strap vss on Metal4 over every slot, between bars above and below the array
for {set slot 0} {$slot < $slots} {incr slot} {
    set left [slot_left $slot]
    paint_box metal4 [expr {$left + 4.0}] -9.0 [expr {$left + 19.0}] [expr {$array_height + 9.0}]
}
paint_box metal4 0 -9.0 $array_width -5.0
paint_box metal4 0 [expr {$array_height + 5.0}] $array_width [expr {$array_height + 9.0}]

# Strap the vss bus down to the upper bar over every slot
# RE returns QB's current into this bus, so it is tied to the array's Metal4 at every slot
# rather than only through the thin vss lines on Metal2.
for {set slot 0} {$slot < $slots} {incr slot} {
    set left [slot_left $slot]
    paint_box metal4 [expr {$left + 8.0}] [expr {$array_height + 9.0}] [expr {$left + 15.0}] [expr {$bus_y(vss) + $bus_width - 0.1}]
    paint_vias via3 [expr {$left + 8.0}] [expr {$bus_y(vss) + 0.1}] [expr {$left + 15.0}] [expr {$bus_y(vss) + $bus_width - 0.1}]
}

# Ring the array with a substrate tap, tied to the Metal4 bars
tap_ring p -3.0 -3.0 [expr {$array_width + 3.0}] [expr {$array_height + 3.0}]
for {set slot 0} {$slot < $slots} {incr slot} {
    set left [slot_left $slot]
    foreach y [list -2.5 [expr {$array_height + 2.5}]] {
        paint_vias {via1 via2 via3} [expr {$left + 8.0}] [expr {$y - 0.4}] [expr {$left + 15.0}] [expr {$y + 0.4}]
    }
}

# Collect QB's emitters on Metal4 columns in the gaps between its slots
# Each column straps every QB row, hops the upper vss bar on Metal3 and rises to a Metal5 header
# above the array, so that QB's current reaches RE without the thin gap lines. The columns stay
# 10 um wide, below the kit's wide-metal spacing, and the header keeps 0.7 um above the bar,
# over which the macro lays its top Metal5 mesh row.
puts "drawing QB's emitter columns"
set column_gaps {4 5 6 7 8 9 10 11 12}
set replica_rows {}
for {set row 0} {$row < $rows} {incr row} {
    if {$row <= $mixed_rows || $row >= $rows - 1 - $mixed_rows} {
        lappend replica_rows $row
    }
}
set top_strap [expr {[row_origin [expr {$rows - 1}]] - 0.785}]
set header_top [expr {$array_height + 1.4}]
set hop_top [expr {$bus_y(vss) - 0.3}]
set header5_bottom [expr {$array_height + 9.7}]
set header5_top [expr {$bus_y(bias) - 0.6}]
set header_left [expr {[slot_left [lindex $column_gaps 0]] + 20.0}]
set header_right [expr {[slot_left [lindex $column_gaps end]] + 30.0}]
paint_box metal3 $header_left $top_strap $header_right $header_top
paint_box metal5 $header_left $header5_bottom $header_right $header5_top
foreach gap $column_gaps {
    set x1 [expr {[slot_left $gap] + 20.0}]
    set x2 [expr {$x1 + 10.0}]

    # Strap the QB rows below the header
    paint_box metal4 $x1 [expr {[row_origin 0] - 1.0}] $x2 [expr {$array_height + 4.7}]
    foreach row $replica_rows {
        set y [row_origin $row]
        if {$y - 0.6 < $top_strap} {
            paint_vias via3 [expr {$x1 + 0.1}] [expr {$y - 0.6}] [expr {$x2 - 0.1}] [expr {$y + 0.6}]
        }
    }
    paint_vias via3 [expr {$x1 + 0.1}] [expr {$top_strap + 0.15}] [expr {$x2 - 0.1}] [expr {$array_height + 4.5}]

    # Hop the upper bar and rise to the Metal5 header
    paint_box metal3 $x1 $header_top $x2 $hop_top
    paint_box metal4 $x1 [expr {$array_height + 9.3}] $x2 $header5_top
    paint_vias via3 [expr {$x1 + 0.1}] [expr {$array_height + 9.4}] [expr {$x2 - 0.1}] [expr {$hop_top - 0.1}]
    paint_vias via4 [expr {$x1 + 0.1}] [expr {$hop_top + 0.2}] [expr {$x2 - 0.1}] [expr {$header5_top - 0.1}]
}

# Place a resistor bar standing up with its lower pad at y and return its pad centres
proc resistor {cell x y length kind} {
    set pad [expr {$kind eq "rppd" ? 0.24 : 0.2}]
    set center [expr {$y + $length / 2.0 + $pad}]
    place $cell $x $center
    return [list [expr {$center - $length / 2.0 - $pad}] [expr {$center + $length / 2.0 + $pad}]]
}

# Place a resistor bar lying across with its left pad at x and return its pad centres
proc resistor_across {cell x y length} {
    set pad 0.2
    set center [expr {$x + $length / 2.0 + $pad}]
    getcell $cell 90 child 0 0 parent [on_grid $center]um [on_grid $y]um
    return [list $x [expr {$x + $length + 2.0 * $pad}]]
}

# Size a pad's via to its bar
proc via_width {width} {
    if {$width >= 2.0} {return 1.2}
    if {$width >= 1.0} {return 0.6}
    return 0.3
}

# Set out the Metal4 lanes on one side of the resistor block, from x rightwards
proc set_lanes {side x lanes} {
    global lane_x lane_width lane_top
    foreach {net width} $lanes {
        set lane_x($side,$net) [expr {$x + $width / 2.0}]
        set lane_width($side,$net) $width
        set lane_top($side,$net) -1e9
        set x [expr {$x + $width + 0.8}]
    }
    return [expr {$x - 0.8}]
}

# Run a Metal2 stub from a pad out to its lane
proc stub {side net pad_x y width} {
    global lane_x lane_width lane_top
    set x $lane_x($side,$net)
    set half_lane [expr {$lane_width($side,$net) / 2.0}]
    set half [expr {max($width, 0.5) / 2.0}]
    paint_box metal2 [expr {min($pad_x, $x - $half_lane)}] [expr {$y - $width / 2.0}] [expr {max($pad_x, $x + $half_lane)}] [expr {$y + $width / 2.0}]
    paint_vias {via2 via3} [expr {$x - $half_lane}] [expr {$y - $half}] [expr {$x + $half_lane}] [expr {$y + $half}]
    if {$y + $half > $lane_top($side,$net)} {
        set lane_top($side,$net) [expr {$y + $half}]
    }
}

# Drop every lane to its bus
proc drop_lanes {} {
    global lane_x lane_width lane_top
    foreach key [array names lane_x] {
        set net [lindex [split $key ,] 1]
        if {$lane_top($key) < 0} {
            error "lane $key takes no pad"
        }
        drop $net $lane_x($key) $lane_top($key) $lane_width($key)
    }
}

# Draw a group of bars lying across, a dummy at each end, and return the last bar's centre
proc bar_rows {x y length width pitch nets} {
    set cell [device_cell rsil [list w $width l $length bar 0 guard 0]]
    set stub_width [via_width $width]
    foreach pair [concat {{vss vss}} $nets {{vss vss}}] {
        lassign [resistor_across $cell $x $y $length] left right
        stub left [lindex $pair 0] $left $y $stub_width
        stub right [lindex $pair 1] $right $y $stub_width
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch}]
}

# Join two pads at one end of a series chain with a labelled Metal3 jumper at jump_x
proc jumper {jump_x pad_x y1 y2 net} {
    foreach y [list $y1 $y2] {
        paint_box metal2 [expr {min($pad_x, $jump_x - 0.25)}] [expr {$y - 0.15}] [expr {max($pad_x, $jump_x + 0.25)}] [expr {$y + 0.15}]
        paint_vias via2 [expr {$jump_x - 0.25}] [expr {$y - 0.15}] [expr {$jump_x + 0.25}] [expr {$y + 0.15}]
    }
    paint_box metal3 [expr {$jump_x - 0.25}] [expr {$y1 - 0.15}] [expr {$jump_x + 0.25}] [expr {$y2 + 0.15}]
    net_label $net metal3 [expr {$jump_x - 0.25}] [expr {$y1 + 0.5}] [expr {$jump_x + 0.25}] [expr {$y1 + 1.0}]
}

# Set out the resistor block, bars lying across between two sets of lanes
# The lanes run down on Metal4 outside the bars' ends, so that no wire crosses a matched bar.
puts "drawing the resistors"
set resistor_left 10.6
set_lanes left -1.5 {vss 1.2 cp 1.2 cn 1.2 inp 0.6 inn 0.6}

# Start the right lanes beyond RE, the longest bar
set right_end [expr {$resistor_left + 186.7 + 0.4}]
set lanes_right [set_lanes right [expr {$right_end + 1.2}] {emitter_wide 0.6 bias 0.6 base_unit 0.6 base_wide 0.6 vdd 1.2 vss 1.2}]

# Stack Rb, RL and RE from the bottom
set y [expr {$tier_base + 1.2}]
set y [bar_rows $resistor_left $y 143.1 1.0 3.0 {{inp bias} {inn bias}}]
set rl_y [expr {$y + 9.5}]
set y [bar_rows $resistor_left [expr {$rl_y - 4.0}] 142.3 2.0 4.0 {{cp vdd} {cn vdd}}]
set re_y [expr {$y + 10.0}]
set y [bar_rows $resistor_left [expr {$re_y - 4.0}] 186.7 2.0 4.0 {{vss emitter_wide}}]

# Interleave the replica base resistors above them, A for QA and B for QB
set y [expr {$y + 5.25}]
set segment [device_cell rsil [list w 0.5 l $base_segment_length bar 0 guard 0]]
set order [list D]
for {set i 0} {$i < $base_segments / 2} {incr i} {
    lappend order A B B A
}
lappend order D
set a_pads {}
set b_pads {}
foreach role $order {
    lassign [resistor_across $segment $resistor_left $y $base_segment_length] left right
    if {$role eq "D"} {
        stub left vss $left $y 0.3
        stub right vss $right $y 0.3
    } elseif {$role eq "A"} {
        lappend a_pads [list $left $right $y]
    } else {
        lappend b_pads [list $left $right $y]
    }
    set y [expr {$y + 2.5}]
}
set resistor_top [expr {$y - 2.5 + 0.5}]

# Chain each replica's segments, A's jumpers outside B's on the left and inside on the right
foreach pads [list $a_pads $b_pads] start {bias bias} end {base_unit base_wide} chain {A B} tap {unit_tap wide_tap} {
    set count [llength $pads]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $pads $i] left right pad_y
        if {$i == 0} {
            stub right $start $right $pad_y 0.3
        }
        if {$i == $count - 1} {
            stub right $end $right $pad_y 0.3
            continue
        }
        set next_y [lindex $pads [expr {$i + 1}] 2]
        if {$i % 2 == 0} {
            set level [expr {$chain eq "A" ? 3.0 : 1.5}]
            jumper [expr {$left - $level}] $left $pad_y $next_y $tap[expr {$i + 1}]
        } else {
            set level [expr {$chain eq "A" ? 1.5 : 3.0}]
            jumper [expr {$right + $level}] $right $pad_y $next_y $tap[expr {$i + 1}]
        }
    }
}
drop_lanes

# Join RE's vss head to its dummies' heads and stack it up to TopMetal1
# RE returns QB's current here, and its own five via1 cuts alone would lift its end 0.18 mV
# above QA's emitters. The macro ties the TopMetal1 plate to a vss stripe above it.
set head_left [expr {$lane_x(left,vss) - $lane_width(left,vss) / 2.0}]
set head_right [expr {$resistor_left - 0.15}]
set head_bottom [expr {$re_y - 4.8}]
set head_top [expr {$re_y + 4.8}]
paint_box metal1 $head_left [expr {$re_y - 4.98}] [expr {$resistor_left + 0.105}] [expr {$re_y + 4.98}]
paint_box metal2 $head_left $head_bottom [expr {$resistor_left + 0.145}] $head_top
foreach layer {metal3 metal4 metal5 metal6} {
    paint_box $layer $head_left $head_bottom $head_right $head_top
}
paint_vias via1 [expr {$head_left + 0.1}] [expr {$head_bottom + 0.1}] [expr {$resistor_left - 0.4}] [expr {$head_top - 0.1}]
paint_vias {via2 via3 via4} [expr {$head_left + 0.1}] [expr {$head_bottom + 0.1}] [expr {$head_right - 0.1}] [expr {$head_top - 0.1}]
paint_vias via5 [expr {$head_left + 0.4}] [expr {$head_bottom + 0.4}] [expr {$head_right - 0.4}] [expr {$head_top - 0.4}]

# Open RE's emitter end into a band that passes under the lanes
# Beyond the lanes the band stacks up to Metal5, which returns over them to QB's trunk. Each via
# array stays compact at the end of the band where the current enters it.
set band_bottom [expr {$re_y - 2.8}]
set band_top [expr {$re_y + 2.8}]
set band_right [expr {$lanes_right + 6.3}]
set beyond [expr {$lanes_right + 0.7}]
set trunk_right [expr {$lane_x(right,emitter_wide) + $lane_width(right,emitter_wide) / 2.0}]
set trunk_left [expr {$trunk_right - 29.5}]
foreach layer {metal1 metal2 metal3} {
    paint_box $layer [expr {$right_end - 0.1}] $band_bottom $band_right $band_top
}
paint_box metal4 [expr {$right_end - 0.1}] [expr {$re_y - 5.5}] $trunk_right $band_top
paint_box metal4 $beyond [expr {$re_y - 18.7}] $band_right $band_top
paint_box metal5 [expr {$right_end - 0.1}] [expr {$re_y - 18.7}] $band_right $band_top
paint_vias {via1 via2} [expr {$right_end + 0.35}] [expr {$band_bottom + 0.1}] [expr {$trunk_right + 1.5}] [expr {$band_top - 0.1}]
paint_vias via3 [expr {$right_end + 0.35}] [expr {$band_bottom + 0.1}] [expr {$trunk_right - 0.1}] [expr {$band_top - 0.1}]
paint_vias {via1 via2 via3} [expr {$beyond + 0.1}] [expr {$band_bottom + 0.1}] [expr {$band_right - 0.1}] [expr {$band_top - 0.1}]
paint_vias via4 [expr {$beyond + 0.1}] [expr {$re_y - 18.6}] [expr {$band_right - 0.1}] [expr {$band_bottom - 0.3}]

# Run QB's trunk from the Metal5 header up to RE's emitter end, on Metal4 and Metal5
# The trunk stays under 30 um wide, beyond which the kit requires slits.
paint_box metal5 $trunk_left $header5_bottom $trunk_right [expr {$re_y - 5.5}]
paint_box metal4 $trunk_left [expr {$bus_y(vss) + 2.1}] $trunk_right [expr {$re_y - 5.5}]
paint_vias via3 [expr {$trunk_left + 0.1}] [expr {$bus_y(emitter_wide) + 0.1}] [expr {$trunk_right - 0.1}] [expr {$bus_y(emitter_wide) + $bus_width - 0.1}]
paint_vias via4 [expr {$trunk_left + 0.1}] [expr {$bus_y(vss) + 2.2}] [expr {$trunk_right - 0.1}] [expr {$bus_y(emitter_wide) - 0.3}]
paint_vias via4 [expr {$trunk_left + 0.1}] [expr {$bus_y(emitter_wide) + $bus_width + 0.3}] [expr {$trunk_right - 0.1}] [expr {$re_y - 5.6}]

# Bring RL's collector ends down to their buses on Metal5
# The thin lanes and their few cuts alone would leave RL's side of the collector paths heavier
# than R1's side, which the macro brings down on TopMetal1. Each end opens into a plate left of
# its pad that stacks up to a Metal5 strip, and the strip lands on its bus just right of the
# lanes. cp's strip runs on the right, so cn's foot bridges over it on TopMetal1.
set strip_left $head_left
set strip_right [expr {$resistor_left - 0.2}]
set pad_left [expr {$lane_x(left,cn) + $lane_width(left,cn) / 2.0 + 0.3}]
set parting [expr {$pad_left + 0.25}]
set foot_left [expr {$lane_x(left,inn) + $lane_width(left,inn) / 2.0 + 0.3}]
set foot_right [expr {$foot_left + 33.2}]
set plate_y(cp) [list [expr {$rl_y - 2.75}] [expr {$rl_y + 1.75}]]
set plate_y(cn) [list [expr {$rl_y + 2.05}] [expr {$rl_y + 6.75}]]
foreach net {cp cn} {
    lassign $plate_y($net) y1 y2
    set lane_left [expr {$lane_x(left,$net) - $lane_width(left,$net) / 2.0}]
    set lane_right [expr {$lane_x(left,$net) + $lane_width(left,$net) / 2.0}]

    # Open the end into a plate and stack it up to Metal5
    paint_box metal1 $pad_left $y1 [expr {$resistor_left + 0.105}] $y2
    paint_box metal2 $lane_left $y1 [expr {$resistor_left + 0.145}] $y2
    paint_box metal3 $lane_left $y1 [expr {$strip_right + 0.05}] $y2
    paint_box metal4 $pad_left $y1 $strip_right $y2
    paint_vias via1 [expr {$pad_left + 0.1}] [expr {$y1 + 0.1}] [expr {$resistor_left - 0.4}] [expr {$y2 - 0.1}]
    paint_vias via2 [expr {$lane_left + 0.1}] [expr {$y1 + 0.1}] [expr {$strip_right - 0.1}] [expr {$y2 - 0.1}]
    paint_vias via3 [expr {$lane_left + 0.1}] [expr {$y1 + 0.1}] [expr {$lane_right - 0.1}] [expr {$y2 - 0.1}]
    paint_vias via3 [expr {$pad_left + 0.1}] [expr {$y1 + 0.1}] [expr {$strip_right - 0.1}] [expr {$y2 - 0.1}]
    paint_vias via4 [expr {$parting + 0.25}] [expr {$y1 + 0.1}] [expr {$strip_right - 0.1}] [expr {$y2 - 0.1}]

    # Land a Metal4 foot on the bus right of the lanes
    set foot_y($net) [list [expr {$bus_y($net) - 1.2}] [expr {$bus_y($net) + 2.8}]]
    lassign $foot_y($net) y1 y2
    paint_box metal4 $foot_left $y1 $foot_right $y2
    paint_vias via3 [expr {$foot_left + 0.1}] [expr {$bus_y($net) + 0.1}] [expr {$foot_right - 0.1}] [expr {$bus_y($net) + $bus_width - 0.1}]
}

# Run cp's strip on the right, from its foot up to its plate
lassign $foot_y(cp) y1 y2
paint_box metal5 [expr {$parting + 0.15}] $y1 $foot_right $y2
paint_box metal5 [expr {$parting + 0.15}] $y1 $strip_right [lindex $plate_y(cp) 1]
paint_vias via4 [expr {$foot_left + 0.1}] [expr {$y1 + 0.1}] [expr {$foot_right - 0.1}] [expr {$y2 - 0.1}]

# Run cn's strip on the left, from a landing above cp's plate down to a bridge over cp's strip
set landing_top [expr {$head_bottom - 1.7}]
lassign $foot_y(cn) y1 y2
paint_box metal5 $strip_left [lindex $plate_y(cn) 0] $strip_right $landing_top
paint_box metal5 $strip_left $y1 [expr {$parting - 0.15}] $landing_top
paint_box metal5 [expr {$strip_right + 0.3}] $y1 $foot_right $y2
paint_box metal6 $strip_left $y1 $foot_right $y2
paint_vias via4 [expr {$strip_right + 0.4}] [expr {$y1 + 0.1}] [expr {$foot_right - 0.1}] [expr {$y2 - 0.1}]
paint_vias via5 [expr {$strip_left + 0.4}] [expr {$y1 + 0.4}] [expr {$parting - 0.55}] [expr {$y2 - 0.4}]
paint_vias via5 [expr {$strip_right + 0.7}] [expr {$y1 + 0.4}] [expr {$foot_right - 0.4}] [expr {$y2 - 0.4}]

# Find a source or drain strip of the kit generator's MOS, gate contacts on top only
proc strip_x {center_x l nf i} {
    return [expr {$center_x + ($i - $nf / 2.0) * ($l + 0.38)}]
}

# Place a MOS with its strips dropped from their lower ends
proc mos {type x y w l nf nets gate {gate_out left}} {
    set cell [device_cell $type [list w $w l $l nf $nf topc 1 botc 0 viagate 0]]
    set center_y [expr {$y + $w / 2.0 + 0.065}]
    place $cell $x $center_y
    set active_top [expr {$center_y + $w / 2.0 - 0.095}]
    for {set i 0} {$i <= $nf} {incr i} {
        set strip [strip_x $x $l $nf $i]
        paint_vias {via2 via3} [expr {$strip - 0.15}] $y [expr {$strip + 0.15}] [expr {$y + 0.5}]
        drop [lindex $nets $i] $strip [expr {$y + 0.5}] 0.3
    }

    # Join the gate contacts and take the gate out on the left
    set half [expr {max($l / 2.0 - 0.02, 0.13)}]
    set first_gate [expr {[strip_x $x $l $nf 0] + ($l + 0.38) / 2.0}]
    set last_gate [expr {[strip_x $x $l $nf $nf] - ($l + 0.38) / 2.0}]
    set pad_bottom [expr {$active_top + 0.14}]
    set pad_top [expr {$active_top + 0.30}]
    if {$gate_out eq "left"} {
        set landing [expr {[strip_x $x $l $nf 0] - 1.0}]
        paint_box metal1 [expr {$landing - 0.25}] $pad_bottom [expr {$last_gate + $half}] $pad_top
        paint_vias {via1 via2 via3} [expr {$landing - 0.25}] [expr {$active_top - 0.03}] [expr {$landing + 0.25}] [expr {$active_top + 0.47}]
        drop $gate $landing [expr {$active_top - 0.03}]
    }
    return [list $active_top $pad_bottom $pad_top $half]
}

# Set out the MOS band right of the resistor block
# Every device below keeps its place from the band's left edge, and the gaps between the
# groups leave room for the Metal4 drops of the capacitors and the zero resistor above.
puts "drawing the MOS devices"
set mos_y [expr {$tier_base + 4.5}]
set band_left [expr {$lanes_right + 1.3}]
set pmos_left $band_left
set nmos_left [expr {$band_left + 151.0}]
set mute_left [expr {$band_left + 211.5}]

# Interdigitate PA and PB finger by finger, drains in ABBA order, a dummy finger at each end
set fingers 42
set source_x [expr {$pmos_left + 55.0}]
set nets {vdd}
for {set i 1} {$i < $fingers} {incr i} {
    if {$i % 2 == 1} {
        lappend nets vdd
    } else {
        set drain [expr {$i / 2 - 1}]
        if {$drain % 4 == 0 || $drain % 4 == 3} {
            lappend nets bias
        } else {
            lappend nets wide
        }
    }
}
lappend nets vdd
lassign [mos sg13_lv_pmos $source_x $mos_y 10.0 2.0 $fingers $nets pgate none] active_top pad_bottom pad_top half
set pitch 2.38
set first_gate [expr {[strip_x $source_x 2.0 $fingers 0] + $pitch / 2.0}]
tie_gate [strip_x $source_x 2.0 $fingers 0] $first_gate $half $active_top $pad_bottom $pad_top left
set last_gate [expr {[strip_x $source_x 2.0 $fingers $fingers] - $pitch / 2.0}]
tie_gate [strip_x $source_x 2.0 $fingers $fingers] $last_gate $half $active_top $pad_bottom $pad_top right

# Widen the gate bar of the working fingers and take it down at four of them
paint_box metal1 [expr {$first_gate + $pitch - $half}] $pad_bottom [expr {$last_gate - $pitch + $half}] [expr {$active_top + 0.8}]
foreach finger {6 16 25 35} {
    set gate_x [expr {$first_gate + $finger * $pitch}]
    paint_vias {via1 via2 via3} [expr {$gate_x - 0.5}] [expr {$active_top + 0.2}] [expr {$gate_x + 0.5}] [expr {$active_top + 0.75}]
    drop pgate $gate_x [expr {$active_top + 0.2}]
}
set pmos_top [expr {$active_top + 0.8}]

# Place the other PMOS devices beside PA and PB
mos sg13_lv_pmos [expr {$pmos_left + 115.0}] $mos_y 4.0 2.0 2 {ea_mirror vdd ea_out} ea_mirror
mos sg13_lv_pmos [expr {$pmos_left + 123.0}] $mos_y 1.0 2.0 1 {bias vdd} kick
mos sg13_lv_pmos [expr {$pmos_left + 130.0}] $mos_y 10.0 2.0 1 {kick vdd} pgate
mos sg13_lv_pmos [expr {$pmos_left + 136.0}] $mos_y 2.0 0.13 1 {pgate vdd} enable
mos sg13_lv_pmos [expr {$pmos_left + 141.0}] $mos_y 1.0 0.13 1 {kick vdd} enable
well_ring n $pmos_left [expr {$mos_y - 3.5}] [expr {$pmos_left + 146.0}] [expr {$pmos_top + 2.5}] vdd

# Place the error amplifier's pair in ABBA order between dummies, then the NMOS devices
set x [expr {$nmos_left + 6.0}]
foreach role {dummy plus minus minus plus dummy} {
    switch $role {
        dummy {mos sg13_lv_nmos $x $mos_y 5.0 1.0 1 {vss vss} vss}
        plus {mos sg13_lv_nmos $x $mos_y 5.0 1.0 1 {ea_mirror ea_tail} wide}
        minus {mos sg13_lv_nmos $x $mos_y 5.0 1.0 1 {ea_out ea_tail} bias}
    }
    set x [expr {$x + 4.0}]
}
mos sg13_lv_nmos [expr {$nmos_left + 34.0}] $mos_y 4.0 2.0 2 {ea_tail vss ib_ea} ib_ea
mos sg13_lv_nmos [expr {$nmos_left + 42.0}] $mos_y 1.0 2.0 1 {kick vss} ib_ea
mos sg13_lv_nmos [expr {$nmos_left + 47.0}] $mos_y 2.0 0.13 1 {bias vss} disable
mos sg13_lv_nmos [expr {$nmos_left + 52.0}] $mos_y 1.0 0.13 1 {ib_ea vss} disable
set nmos_top [expr {$mos_y + 8.5}]
well_ring p $nmos_left [expr {$mos_y - 3.5}] [expr {$nmos_left + 56.0}] $nmos_top vss

# Place the Miller capacitor above the NMOS ring
# Both plates come out on the left, where their drops pass between the PMOS and NMOS rings.
puts "drawing the Miller capacitor"
set cap_x [expr {$pmos_left + 178.3}]
set cap_y [expr {$nmos_top + 1.5 + 26.4}]
set capacitor [device_cell cap_cmim {w 51.6 l 51.6 wmax 60 lmax 60}]
place $capacitor $cap_x $cap_y

# Take the bottom plate out on a Metal5 tab beyond the top plate's island
paint_box metal5 [expr {$cap_x - 35.5}] [expr {$cap_y - 16.0}] [expr {$cap_x - 25.0}] [expr {$cap_y - 12.0}]
paint_vias via4 [expr {$cap_x - 35.0}] [expr {$cap_y - 15.5}] [expr {$cap_x - 34.0}] [expr {$cap_y - 12.5}]
drop pgate [expr {$cap_x - 34.5}] [expr {$cap_y - 12.5}] 1.0

# Take the top plate out on a TopMetal1 tab to a Metal5 island
set tab_x [expr {$cap_x - 30.4}]
paint_box metal6 [expr {$cap_x - 32.8}] [expr {$cap_y - 24.0}] [expr {$cap_x - 25.0}] [expr {$cap_y - 20.0}]
paint_box metal5 [expr {$tab_x - 2.0}] [expr {$cap_y - 24.0}] [expr {$tab_x + 2.0}] [expr {$cap_y - 20.0}]
paint_vias {via4 via5} [expr {$tab_x - 1.6}] [expr {$cap_y - 23.6}] [expr {$tab_x + 1.6}] [expr {$cap_y - 20.4}]
drop zero $tab_x [expr {$cap_y - 20.4}] 3.0

# Stand the zero resistor right of the Miller capacitor, its drops between the NMOS ring and the mute
set zero_x [expr {$nmos_left + 55.5}]
set zero [device_cell rppd {w 1.0 l 38.4 bar 0 guard 0}]
lassign [resistor $zero $zero_x [expr {$nmos_top + 2.0}] 38.4 rppd] bottom top
drop_bottom wide $zero_x $bottom 0.6
drop_top zero $zero_x $top 0.6 1.0

# Place the collector mute switch and its ramp source in their own n-well
puts "drawing the collector mute"
set mute_x [expr {$mute_left + 14.5}]
set fingers 40
set nets {}
for {set i 0} {$i <= $fingers} {incr i} {
    lappend nets [expr {$i % 2 == 0 ? "cp" : "cn"}]
}
lassign [mos sg13_lv_pmos $mute_x $mos_y 20.0 0.13 $fingers $nets mute] active_top pad_bottom pad_top half
set mute_landing [expr {[strip_x $mute_x 0.13 $fingers 0] - 1.0}]
mos sg13_lv_pmos [expr {$mute_left + 34.5}] $mos_y 1.0 8.0 1 {mute vdd} pgate
set mute_top [expr {$pad_top + 2.5}]
well_ring n $mute_left [expr {$mos_y - 3.5}] [expr {$mute_left + 43.0}] $mute_top vdd

# Place the reset in its own substrate ring
mos sg13_lv_nmos [expr {$mute_left + 50.5}] $mos_y 1.0 0.13 1 {mute vss} disable
well_ring p [expr {$mute_left + 46.5}] [expr {$mos_y - 3.5}] [expr {$mute_left + 54.0}] [expr {$mos_y + 8.5}] vss

# Place the mute capacitor above them, clear of the n-well
set mute_cap_x [expr {$mute_left + 37.5}]
set mute_cap_y [expr {$mute_top + 1.0 + 2.1 + 21.1}]
set capacitor [device_cell cap_cmim {w 41.0 l 41.0 wmax 60 lmax 60}]
place $capacitor $mute_cap_x $mute_cap_y

# Take the bottom plate out to vss on a Metal5 tab at its lower right, clear of the devices' drops
set plate_x [expr {$mute_cap_x + 19.0}]
paint_box metal5 [expr {$plate_x - 2.0}] [expr {$mute_cap_y - 25.2}] [expr {$plate_x + 2.0}] [expr {$mute_cap_y - 20.7}]
paint_vias via4 [expr {$plate_x - 1.5}] [expr {$mute_cap_y - 24.7}] [expr {$plate_x + 1.5}] [expr {$mute_cap_y - 22.2}]
drop vss $plate_x [expr {$mute_cap_y - 22.2}] 3.0

# Take the top plate out on a TopMetal1 tab to the switch's gate drop, left of its fingers
paint_box metal6 [expr {$mute_landing - 2.0}] [expr {$mute_cap_y - 18.9}] [expr {$mute_cap_x - 19.7}] [expr {$mute_cap_y - 14.9}]
paint_box metal5 [expr {$mute_landing - 2.0}] [expr {$mute_cap_y - 18.9}] [expr {$mute_landing + 2.0}] [expr {$mute_cap_y - 14.9}]
paint_vias {via4 via5} [expr {$mute_landing - 1.6}] [expr {$mute_cap_y - 18.5}] [expr {$mute_landing + 1.6}] [expr {$mute_cap_y - 15.3}]
drop mute $mute_landing [expr {$mute_cap_y - 15.3}]
puts "tier top: resistors [format %.2f $resistor_top], Miller capacitor [format %.2f [expr {$cap_y + 26.4}]], mute capacitor [format %.2f [expr {$mute_cap_y + 21.1}]]"

# Paint and label the buses, and write the GDS
paint_buses
write_gds $output
