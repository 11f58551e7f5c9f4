# wakeamp top-level layout

# Size the feedback network
# Each R2 is a chain of 14 rsil segments. A segment is a fourteenth of the schematic's
# 1944.5 um bar less the end terms of the 13 joints (1.286 um each), so the chain has the
# bar's resistance and LVS merges it to within 0.9% of the bar's length.
set r2_segments 14
set r2_length 137.7
set r1_length 142.3
set bar_width 2.0
set bar_pitch 5.5

# Set the margins, the channel's lines and the supply stripes
# The margin holds the TopMetal1 bars that join the stripes along the top and bottom edges.
set margin 12.0
set input_margin 5.0
set line_pitch 2.0
set supply_width 4.0
set stripe_width 10.0

set output build/gds/wakeamp.gds

units microns
snap internal
drc off
gds readonly true
gds rescale false
foreach block {wa_core wa_ota wa_bias} {
    gds read build/gds/$block.gds
}
load wakeamp -silent
select top cell

# Take the painting helpers that every drawn cell shares
source layout/draw.tcl

# Read a block's bounds and a port's label, in the block's own coordinates
proc block_bounds {block} {
    load $block
    select top cell
    set bounds [box values]
    load wakeamp
    return $bounds
}

# Magic's findlabel moves the box only once the box is in the block's coordinates
proc port_box {block port} {
    load $block
    select top cell
    set bounds [box values]
    findlabel $port
    set found [box values]
    load wakeamp
    if {$found eq $bounds} {
        error "$block has no label $port"
    }
    return $found
}

# Claim every wire of the top level before it is drawn
set claim_gap 0.3

# Place a block with its lower left corner at a point and return its origin
proc place_block {block name left bottom} {
    lassign [block_bounds $block] x1 y1 x2 y2
    set x [on_grid [expr {$left - $x1}]]
    set y [on_grid [expr {$bottom - $y1}]]
    set instance [place $block $x $y]
    select cell $instance
    identify $name
    select clear
    puts "placed $block as $name at ($x, $y), [expr {$x2 - $x1}] by [expr {$y2 - $y1}] um"
    return [list $x $y]
}

# Find a port bus of a placed block in the top cell's coordinates
proc bus {block origin port} {
    lassign [port_box $block $port] x1 y1 x2 y2
    lassign $origin x y
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# Run a port bus on Metal3 out to a vertical line at x and tie it there
# A bus runs free to both edges of its block, so the stub stays on its own track.
proc stub {net extent x {width 1.0}} {
    lassign $extent x1 y1 x2 y2
    set half [expr {$width / 2.0}]
    if {$x < $x1} {
        wire metal3 $net [expr {$x - $half}] $y1 $x2 $y2
    } else {
        wire metal3 $net $x1 $y1 [expr {$x + $half}] $y2
    }
    paint_vias via3 [expr {$x - $half}] [expr {$y1 + 0.1}] [expr {$x + $half}] [expr {$y2 - 0.1}]
}

# Run a vertical Metal4 line
proc line {net x y1 y2 {width 1.0}} {
    set half [expr {$width / 2.0}]
    wire metal4 $net [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Stack vias from Metal4 up to TopMetal2 on an area at least 3 um square
proc stack_up {net x1 y1 x2 y2} {
    wire metal5 $net $x1 $y1 $x2 $y2
    paint_vias via4 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    wire metal6 $net $x1 $y1 $x2 $y2
    paint_vias via5 [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
    paint_vias via6 [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
}

# Place the core at the lower left, the inputs' edge on its left
puts "placing the blocks"
lassign [block_bounds wa_core] core_x1 core_y1 core_x2 core_y2
lassign [block_bounds wa_ota] ota_x1 ota_y1 ota_x2 ota_y2
lassign [block_bounds wa_bias] bias_x1 bias_y1 bias_x2 bias_y2
set core [place_block wa_core xcore $input_margin $margin]
set core_right [expr {[lindex $core 0] + $core_x2}]
set core_top [expr {[lindex $core 1] + $core_y2}]

# Keep the OTA's channel below the core's port buses, so that no two stubs share a track
# The OTA's input pair then reaches into the bottom margin, under the TopMetal1 bars.
set core_buses [lindex [bus wa_core $core vss] 1]
lassign [port_box wa_ota vdd] - - - ota_channel_top
set channel_names {vss vdd pgate ib_ea enable disable ib_ota cp cn}
set channel_left [expr {$core_right + 3.0}]
set x [expr {$channel_left + $supply_width / 2.0}]
foreach name $channel_names {
    set line_x($name) $x
    set x [expr {$x + ($name in {vss vdd} ? $supply_width + 2.0 : $line_pitch)}]
}
set channel_right [expr {$x + 2.0}]
set ota_bottom [expr {$core_buses - 4.0 - $ota_channel_top + $ota_y1}]
set ota [place_block wa_ota xota $channel_right $ota_bottom]
set ota_top [expr {[lindex $ota 1] + $ota_y2}]
set ota_right [expr {[lindex $ota 0] + $ota_x2}]

# Put the feedback network above the OTA's left half and the bias cell above its right half
# The network's first bar lies 244.5 um left of the OTA's centre, so that its outer ends
# and the summing lines drop into the OTA through columns that hold no Metal4.
set network_x [expr {[lindex $ota 0] - 244.5}]
set network_y [expr {$ota_top + 9.0}]
# Keep the bias cell's buses above the core's stubs
set core_stubs_top [lindex [bus wa_core $core disable] 3]
set bias_bottom [expr {max($network_y + 5.0, $core_stubs_top + 3.0)}]
set bias [place_block wa_bias xbias [expr {[lindex $ota 0] - 40.0}] $bias_bottom]
set bias_top [expr {[lindex $bias 1] + $bias_y2}]

# Draw the feedback network
# R2 of each side alternates with the other's in ABBA order about R1 of both sides in the middle,
# so that both sides share one centroid. P holds R1 and R2 of the outp side, N those of outn.
puts "drawing the feedback network"
set segment [device_cell rsil [list w $bar_width l $r2_length bar 0 guard 0]]
set input [device_cell rsil [list w $bar_width l $r1_length bar 0 guard 0]]
set order {dummy}
for {set i 0} {$i < 2 * $r2_segments} {incr i} {
    if {$i == $r2_segments} {
        lappend order input_p input_n
    }
    set mirrored [expr {$i < $r2_segments ? $i : 2 * $r2_segments - 1 - $i}]
    lappend order [expr {$mirrored % 4 == 0 || $mirrored % 4 == 3 ? "p" : "n"}]
}
lappend order dummy

# Place the bars, bottoms aligned, and keep each role's pads in order
set x $network_x
foreach role $order {
    set length [expr {[string match input_* $role] ? $r1_length : $r2_length}]
    set cell [expr {[string match input_* $role] ? $input : $segment}]
    set center [expr {$network_y + $length / 2.0 + 0.2}]
    place $cell $x $center
    dict lappend pads $role [list $x $network_y [expr {$network_y + $length + 0.4}]]
    set x [expr {$x + $bar_pitch}]
}
set network_right [expr {$x - $bar_pitch}]
set segment_top [expr {$network_y + $r2_length + 0.4}]

# Join a chain's pads with a Metal3 jumper at a level below or above them
proc jumper {net x1 x2 y level} {
    set jump_y [expr {$y + $level}]
    foreach x [list $x1 $x2] {
        paint_box metal2 [expr {$x - 0.3}] [expr {min($y, $jump_y) - 0.3}] [expr {$x + 0.3}] [expr {max($y, $jump_y) + 0.3}]
        paint_vias via2 [expr {$x - 0.3}] [expr {$jump_y - 0.3}] [expr {$x + 0.3}] [expr {$jump_y + 0.3}]
    }
    wire metal3 $net [expr {$x1 - 0.3}] [expr {$jump_y - 0.3}] [expr {$x2 + 0.3}] [expr {$jump_y + 0.3}]
}

# Chain each side's R2 segments, alternately above and below
# N spans P's adjacent pairs below and P spans N's above, so the wider span sits further out.
foreach side {p n} {
    set chain [dict get $pads $side]
    for {set i 0} {$i < [llength $chain] - 1} {incr i} {
        lassign [lindex $chain $i] x1 bottom top
        set x2 [lindex $chain [expr {$i + 1}] 0]
        set span [expr {round(($x2 - $x1) / $bar_pitch)}]
        set level [expr {1.5 * (($span + 1) / 2)}]
        if {$i % 2 == 0} {
            jumper chain_$side$i $x1 $x2 $top $level
        } else {
            jumper chain_$side$i $x1 $x2 $bottom -$level
        }
    }
}

# Tie the dummies' pads together over the bar and to vss along the top
foreach dummy [dict get $pads dummy] {
    lassign $dummy pad_x bottom top
    foreach pad_y [list $bottom $top] {
        paint_vias {via2 via3} [expr {$pad_x - 0.5}] [expr {$pad_y - 0.3}] [expr {$pad_x + 0.5}] [expr {$pad_y + 0.3}]
    }
    line vss $pad_x [expr {$bottom - 0.3}] [expr {$top + 0.3}]
}
set dummy_top [lindex [dict get $pads dummy] 0 2]
set line_end(vss) [expr {$dummy_top + 0.3}]
wire metal3 vss [expr {$line_x(vss) - 0.5}] [expr {$dummy_top - 0.3}] [expr {$network_right + 0.5}] [expr {$dummy_top + 0.3}]
paint_vias via3 [expr {$line_x(vss) - 0.5}] [expr {$dummy_top - 0.2}] [expr {$line_x(vss) + 0.5}] [expr {$dummy_top + 0.2}]

# Take the summing nodes along the bottom and down into the OTA's inputs
# The network's inner R2 ends and R1 meet on a line each, run right to a free column of the OTA.
set sum_column(n) [expr {[lindex $ota 0] - 68.0}]
set sum_column(p) [expr {[lindex $ota 0] - 44.5}]
set sum_level(n) -4.5
set sum_level(p) -6.0
foreach side {p n} net {sum_n sum_p} port {inn inp} {
    set level $sum_level($side)
    set first [lindex [dict get $pads $side] 0 0]
    set inner [lindex [dict get $pads input_$side] 0 0]
    foreach pad_x [list $first $inner] {
        jumper $net $pad_x $pad_x $network_y $level
    }
    set line_y [expr {$network_y + $level}]
    wire metal3 $net [expr {$first - 0.3}] [expr {$line_y - 0.3}] [expr {$sum_column($side) + 0.5}] [expr {$line_y + 0.3}]
    lassign [bus wa_ota $ota $port] - bus_bottom - bus_top
    paint_vias via3 [expr {$sum_column($side) - 0.5}] [expr {$line_y - 0.2}] [expr {$sum_column($side) + 0.5}] [expr {$line_y + 0.2}]
    line $net $sum_column($side) [expr {$bus_bottom + 0.1}] [expr {$line_y + 0.3}]
    paint_vias via3 [expr {$sum_column($side) - 0.5}] [expr {$bus_bottom + 0.1}] [expr {$sum_column($side) + 0.5}] [expr {$bus_top - 0.1}]
}

# Drop the outer R2 ends straight into the OTA's outputs
foreach side {p n} port {outp outn} {
    lassign [lindex [dict get $pads $side] end] pad_x bottom top
    lassign [bus wa_ota $ota $port] - bus_bottom - bus_top
    paint_vias {via2 via3} [expr {$pad_x - 0.5}] [expr {$bottom - 0.3}] [expr {$pad_x + 0.5}] [expr {$bottom + 0.3}]
    line $port $pad_x [expr {$bus_bottom + 0.1}] [expr {$bottom + 0.3}]
    paint_vias via3 [expr {$pad_x - 0.5}] [expr {$bus_bottom + 0.1}] [expr {$pad_x + 0.5}] [expr {$bus_top - 0.1}]
}

# Leave room above R1 for its two lines and the TopMetal1 bars
set input_top [expr {$network_y + $r1_length + 0.4}]
set top_edge [expr {max($core_top + $margin, $input_top + 15.2, $bias_top + $margin)}]

# Take R1's outer ends down the channel and into the core's collector buses
# Each R1 top pad stacks up to a line on Metal3 to Metal5 above the network, which meets a
# TopMetal1 line that runs down the channel. cn's line runs above cp's at the top and left of it
# in the channel, so the two never cross. At the bottom each line turns into the core and taps
# its bus between the last two slot straps, from x = 447.65 to 466.35 um in the core, where the
# core has no Metal4 over its buses. There the pair's current splits about as far from the
# collectors as RL's feet at the core's left end, so the wiring on the two sides stays equal.
puts "drawing R1's lines"
set r1_bottom [expr {$input_top + 0.5}]
set r1_height 6.2
set r1_width 6.0
set r1_top [expr {$top_edge - 10.7}]
set landing [expr {$input_top - 4.8}]
set tap_left [expr {[lindex $core 0] + 447.65}]
set tap_right [expr {[lindex $core 0] + 466.35}]
set column(cn) [expr {$line_x(vdd) + $supply_width / 2.0 + 1.2}]
set column(cp) [expr {$column(cn) + $r1_width + 1.7}]
lassign [bus wa_core $core cp] - cp_y1 - cp_y2
lassign [bus wa_core $core cn] - cn_y1 - cn_y2

# Turn cn in above the channel's supply stacks, which stand level with its stub
set tap_y(cp) [list [expr {$cp_y1 - 1.2}] [expr {$cp_y1 + 4.0}]]
set turn_y(cp) [list [expr {$cp_y1 - 1.2}] [expr {$cp_y1 + 3.0}]]
set tap_y(cn) [list [expr {$cn_y1 - 0.3}] [expr {$cn_y2 + 8.5}]]
set turn_y(cn) [list [expr {$cn_y2 + 3.5}] [expr {$cn_y2 + 8.5}]]
foreach side {p n} net {cp cn} level {0 1} {
    set pad_x [lindex [dict get $pads input_$side] 0 0]
    set x1 $column($net)
    set x2 [expr {$x1 + $r1_width}]
    set y1 [expr {$r1_bottom + $level * ($r1_height + 0.3)}]
    set y2 [expr {$y1 + $r1_height}]

    # Stack the top pad up to its line
    paint_box metal1 [expr {$pad_x - 0.93}] [expr {$input_top - 0.1}] [expr {$pad_x + 0.93}] $r1_bottom
    paint_box metal2 [expr {$pad_x - 0.93}] [expr {$input_top - 0.15}] [expr {$pad_x + 0.93}] $r1_bottom
    foreach layer {metal1 metal2 metal3 metal4 metal5} {
        wire $layer $net [expr {$pad_x - 2.6}] $r1_bottom [expr {$pad_x + 2.6}] $y2
    }
    paint_vias {via1 via2} [expr {$pad_x - 2.5}] [expr {$r1_bottom + 0.1}] [expr {$pad_x + 2.5}] [expr {$y2 - 0.1}]
    paint_vias {via3 via4} [expr {$pad_x - 2.5}] [expr {$y1 + 0.1}] [expr {$pad_x + 2.5}] [expr {$y2 - 0.1}]

    # Run the line left to the channel and land it on the TopMetal1 line
    foreach layer {metal3 metal4 metal5} {
        wire $layer $net $x1 $y1 [expr {$pad_x + 2.6}] $y2
    }
    paint_vias {via3 via4} [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    wire metal5 $net $x1 $landing $x2 $y2
    paint_vias via5 [expr {$x1 + 0.4}] [expr {$landing + 0.4}] [expr {$x2 - 0.4}] [expr {$r1_top - 0.4}]

    # Turn the TopMetal1 line into the core and tap the bus
    lassign [bus wa_core $core $net] - stub_y1 - stub_y2
    lassign $tap_y($net) tap_y1 tap_y2
    lassign $turn_y($net) turn_y1 turn_y2
    wire metal6 $net $x1 $turn_y1 $x2 $r1_top
    wire metal6 $net $tap_left $turn_y1 $x2 $turn_y2
    wire metal5 $net $tap_left $tap_y1 $tap_right $tap_y2
    wire metal4 $net $tap_left $tap_y1 $tap_right $tap_y2
    paint_vias via3 [expr {$tap_left + 0.1}] [expr {$stub_y1 + 0.1}] [expr {$tap_right - 0.1}] [expr {$stub_y2 - 0.1}]
    paint_vias via4 [expr {$tap_left + 0.1}] [expr {$tap_y1 + 0.1}] [expr {$tap_right - 0.1}] [expr {$tap_y2 - 0.1}]
    paint_vias via5 [expr {$tap_left + 0.4}] [expr {$turn_y1 + 0.4}] [expr {$tap_right - 0.4}] [expr {$turn_y2 - 0.4}]
}

# Run the blocks' ports out to the channel
puts "wiring the channel"
foreach port {vss vdd cp cn ib_ea enable disable} {
    stub $port [bus wa_core $core $port] $line_x($port)
}
stub pgate [bus wa_core $core pgate] $line_x(pgate)
stub pgate [bus wa_core $core ea_out] $line_x(pgate)
foreach port {vss vdd ib_ota enable disable} {
    stub $port [bus wa_ota $ota $port] $line_x($port)
}
stub cp [bus wa_ota $ota refp] $line_x(cp)
stub cn [bus wa_ota $ota refn] $line_x(cn)
foreach port {vss vdd ib_ea ib_ota enable disable} {
    stub $port [bus wa_bias $bias $port] $line_x($port)
}

# Run each channel line over its stubs
set line_low [expr {[lindex $ota 1] - 2.0}]
set line_high [expr {$bias_top}]
foreach name $channel_names {
    set width [expr {$name in {vss vdd} ? $supply_width : 1.0}]
    set top [expr {[info exists line_end($name)] ? $line_end($name) : $line_high}]
    line $name $line_x($name) $line_low $top $width
}

# Join the outputs to their sense inputs beyond the OTA and run them to the edge
puts "drawing the pins"
set right [expr {$ota_right + 20.0}]
foreach port {outp outn} sense {sensep sensen} offset {2.0 4.5} {
    set x [expr {$ota_right + $offset}]
    set output_bus [bus wa_ota $ota $port]
    set sense_bus [bus wa_ota $ota $sense]
    stub $port $output_bus $x
    stub $port $sense_bus $x
    line $port $x [lindex $sense_bus 1] [lindex $output_bus 3]
    lassign $output_bus - y1 - y2
    wire metal3 $port $x $y1 $right $y2
    net_label $port metal3 [expr {$right - 1.0}] $y1 $right $y2 1
}

# Take the inputs to the left edge, both stubs of the same length
set input_end [expr {max([lindex [bus wa_core $core inp] 2], [lindex [bus wa_core $core inn] 2])}]
foreach port {inp inn} {
    lassign [bus wa_core $core $port] - y1 - y2
    wire metal3 $port 0 $y1 $input_end $y2
    net_label $port metal3 0 $y1 1.0 $y2 1
}

# Take en from the bias cell's left end straight up to the top edge, on Metal2
# The route reaches only the two small gates of the EN buffer, which the bias cell joins to
# its en bus on Metal4. Below Metal4 the route therefore charges no gate while it is etched,
# and it passes the kit's antenna rules without a diode, where a Metal4 line did not.
lassign [bus wa_bias $bias en] - en_y1 en_x2 en_y2
set en_x [expr {[lindex $bias 0] + $bias_x1 - 2.0}]
wire metal3 en [expr {$en_x - 0.4}] $en_y1 $en_x2 $en_y2
paint_vias via2 [expr {$en_x - 0.3}] [expr {$en_y1 + 0.1}] [expr {$en_x + 0.3}] [expr {$en_y2 - 0.1}]
wire metal2 en [expr {$en_x - 0.3}] $en_y1 [expr {$en_x + 0.3}] $top_edge
net_label en metal2 [expr {$en_x - 0.3}] [expr {$top_edge - 1.0}] [expr {$en_x + 0.3}] $top_edge 1

# Lay the supply grid
# Each stripe runs on TopMetal2 from the bottom edge to the top edge, where it is a pin, and
# TopMetal1 bars along both edges join the stripes of each net.
puts "drawing the supply grid"
set bar_y(vss) {1.0 [expr {$top_edge - 9.0}]}
set bar_y(vdd) {6.0 [expr {$top_edge - 4.0}]}
foreach net {vss vdd} {
    foreach y [subst $bar_y($net)] {
        wire metal6 $net 0 $y $right [expr {$y + 3.0}]
    }
}

proc stripe {net x width} {
    global top_edge bar_y right
    set half [expr {$width / 2.0}]
    paint_box metal7 [expr {$x - $half}] 0 [expr {$x + $half}] $top_edge
    foreach y [subst $bar_y($net)] {
        paint_vias via6 [expr {$x - $half}] [expr {$y + 0.2}] [expr {$x + $half}] [expr {$y + 2.8}]
    }
    net_label $net metal7 [expr {$x - $half}] 0 [expr {$x + $half}] 2.0 1
    net_label $net metal7 [expr {$x - $half}] [expr {$top_edge - 2.0}] [expr {$x + $half}] $top_edge 1
}

# Tie a block's supply bus up to the stripe above it, where the bus has no Metal4 over it
proc tap_bus {net extent x} {
    lassign $extent - y1 - y2
    set middle [expr {($y1 + $y2) / 2.0}]
    paint_vias via3 [expr {$x - 1.4}] [expr {$y1 + 0.1}] [expr {$x + 1.4}] [expr {$y2 - 0.1}]
    stack_up $net [expr {$x - 1.5}] [expr {$middle - 1.5}] [expr {$x + 1.5}] [expr {$middle + 1.5}]
}

# Tie the channel's supply lines to stripes above them
foreach net {vss vdd} {
    set x $line_x($net)
    for {set y [expr {$line_low + 10.0}]} {$y < $line_high - 10.0} {set y [expr {$y + 60.0}]} {
        stack_up $net [expr {$x - 1.5}] $y [expr {$x + 1.5}] [expr {$y + 3.0}]
    }
    stripe $net $x $supply_width
}

# Mesh the core's vss straps on Metal5 and tie the mesh to vss stripes over the array
lassign $core core_origin_x core_origin_y
set array_top 295.0
set slots 18
set mesh_rows {}
for {set y -9.0} {$y <= $array_top - 4.0} {set y [expr {$y + 20.0}]} {
    lappend mesh_rows $y
}
lappend mesh_rows [expr {$array_top - 4.0}]
foreach y $mesh_rows {
    set row_y [expr {$core_origin_y + $y}]
    wire metal5 vss [expr {$core_origin_x + 4.0}] $row_y [expr {$core_origin_x + 27.0 * ($slots - 1) + 19.0}] [expr {$row_y + 4.0}]
    for {set slot 0} {$slot < $slots} {incr slot} {
        set left [expr {$core_origin_x + 27.0 * $slot}]
        paint_vias via4 [expr {$left + 4.5}] [expr {$row_y + 0.5}] [expr {$left + 18.5}] [expr {$row_y + 3.5}]
    }
}
foreach slot {2 6 11 15} {
    set x [expr {$core_origin_x + 27.0 * $slot + 11.5}]
    stripe vss $x $stripe_width
    foreach y $mesh_rows {
        set row_y [expr {$core_origin_y + $y}]
        wire metal6 vss [expr {$x - 5.0}] $row_y [expr {$x + 5.0}] [expr {$row_y + 4.0}]
        paint_vias via5 [expr {$x - 4.5}] [expr {$row_y + 0.5}] [expr {$x + 4.5}] [expr {$row_y + 3.5}]
        paint_vias via6 [expr {$x - 4.5}] [expr {$row_y + 0.5}] [expr {$x + 4.5}] [expr {$row_y + 3.5}]
    }
}

# Return RE's vss end on a stripe of its own at the core's left edge
# The core stacks the heads of RE and its dummies up to a TopMetal1 plate under this stripe, at
# these corners in the core's coordinates. The stripe stays off the mesh, because ties to the mesh
# rows at the array's edge would lower QA's emitters more than the pair's.
set head_plate {-1.5 396.9 10.45 406.5}
lassign $head_plate x1 y1 x2 y2
set x [expr {$core_origin_x + 4.5}]
stripe vss $x $stripe_width
paint_vias via6 [expr {max($core_origin_x + $x1, $x - $stripe_width / 2.0)}] [expr {$core_origin_y + $y1}] \
    [expr {min($core_origin_x + $x2, $x + $stripe_width / 2.0)}] [expr {$core_origin_y + $y2}]

# Feed the core's vdd bus beside RL's drops, which carry the pair's current
set x [expr {$core_origin_x + 211.8}]
tap_bus vdd [bus wa_core $core vdd] $x
stripe vdd $x 6.0

# Feed the OTA's supply buses from stripes over the middle of the OTA, clear of its Miller capacitors
lassign $ota ota_origin_x ota_origin_y
set x [expr {$ota_origin_x - 70.7}]
tap_bus vss [bus wa_ota $ota vss] $x
stripe vss $x $supply_width
set x [expr {$ota_origin_x + 6.2}]
tap_bus vdd [bus wa_ota $ota vdd] $x
stripe vdd $x $supply_width

# Feed the OTA's supply buses at their right ends too, from stripes beyond the output lines
foreach net {vss vdd} offset {9.0 16.0} {
    set x [expr {$ota_right + $offset}]
    set extent [bus wa_ota $ota $net]
    lassign $extent x1 y1 - y2
    wire metal3 $net $x1 $y1 [expr {$x + 1.5}] $y2
    tap_bus $net $extent $x
    stripe $net $x $supply_width
}

# Give the pins their direction and use, and write the abstract with everything else hidden
puts "macro is $right by $top_edge um"
foreach {name class use} {inp input signal inn input signal en input signal
        outp output signal outn output signal vdd inout power vss inout ground} {
    port $name class $class
    port $name use $use
}
select top cell
puts "writing build/lef/wakeamp.lef"
lef write build/lef/wakeamp.lef -hide

write_gds $output
