# Painting helpers of the drawn cells

# Paint a box on the grid
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    paint $layer
}

# Stack vias on one area
proc paint_vias {layers x1 y1 x2 y2} {
    foreach layer $layers {
        paint_box $layer $x1 $y1 $x2 $y2
    }
}

# Label a net, as a port where asked
proc net_label {name layer x1 y1 x2 y2 {is_port 0}} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    label $name c $layer
    if {$is_port} {
        port make
    }
}

# Place a cell by its origin
proc place {cell x y} {
    return [getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um]
}

# Make a generated device and keep only its cell
proc device_cell {type params} {
    box values 0 0 0 0
    set instance [magic::gencell_create $type sg13g2 $params]
    set cell [instance list celldef $instance]
    select cell $instance
    delete
    select clear

    # Name the device after its block too
    # The generator gives the same name to unequal devices of different blocks,
    # and the top level reads all blocks into one library.
    set unique ${cell}_[cellname list self]
    cellname rename $cell $unique
    return $unique
}

# Stretch a bus to a connection
proc reach {net x1 x2} {
    global bus_left bus_right
    if {$x1 < $bus_left($net)} {set bus_left($net) $x1}
    if {$x2 > $bus_right($net)} {set bus_right($net) $x2}
}

# Paint a contacted strip of substrate or well tap
proc tap_strip {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    paint_box $diffusion $x1 $y1 $x2 $y2
    paint_box metal1 $x1 $y1 $x2 $y2
    paint_box $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# Ring a region with 1 um wide substrate or well taps
proc tap_ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        paint_box nwell [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 1.0}] \
            $x1 [expr {$y2 - 1.0}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 1.0}] $y2 \
            [expr {$x2 - 1.0}] $y1 $x2 $y2] {
        tap_strip $kind $a $b $c $d
    }
}

# Stack a pad up to Metal4
proc pad_via {x y width} {
    set half [expr {$width / 2.0}]
    paint_vias {via2 via3} [expr {$x - $half}] [expr {$y - 0.25}] [expr {$x + $half}] [expr {$y + 0.25}]
}

# Drop the lower pad straight down
proc drop_bottom {net x y width} {
    pad_via $x $y $width
    drop $net $x [expr {$y + 0.25}] $width
}

# Jog the upper pad to its lane
proc drop_top {net x y width bar_width} {
    pad_via $x $y $width
    set lane [expr {$x + $bar_width / 2.0 + 1.2}]
    paint_box metal4 [expr {$x - $width / 2.0}] [expr {$y - 0.3}] [expr {$lane + 0.3}] [expr {$y + 0.3}]
    drop $net $lane [expr {$y + 0.3}]
}

# Tie a generated device's outer gate to its outer strip
proc tie_gate {strip gate_x half active_top pad_bottom pad_top side} {
    if {$side eq "left"} {
        paint_box metal1 [expr {$strip - 0.15}] $pad_bottom [expr {$gate_x + $half}] $pad_top
    } else {
        paint_box metal1 [expr {$gate_x - $half}] $pad_bottom [expr {$strip + 0.15}] $pad_top
    }
    paint_box metal1 [expr {$strip - 0.15}] [expr {$active_top - 0.2}] [expr {$strip + 0.15}] $pad_top
}

# Ring a group with taps, tied at its lower left corner
proc well_ring {kind x1 y1 x2 y2 net} {
    tap_ring $kind $x1 $y1 $x2 $y2
    paint_vias {via1 via2 via3} [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x1 + 0.9}] [expr {$y1 + 0.9}]
    drop $net [expr {$x1 + 0.5}] [expr {$y1 + 0.9}]
}

# Paint and label the buses
proc paint_buses {} {
    global bus_names bus_left bus_right bus_y bus_width port_names
    foreach name $bus_names {
        if {$bus_left($name) > $bus_right($name)} {
            error "bus $name reaches nothing"
        }
        set left [expr {$bus_left($name) - 1.0}]
        paint_box metal3 $left $bus_y($name) [expr {$bus_right($name) + 1.0}] [expr {$bus_y($name) + $bus_width}]
        set is_port [expr {[lsearch $port_names $name] >= 0}]
        net_label $name metal3 $left $bus_y($name) [expr {$left + 1.0}] [expr {$bus_y($name) + $bus_width}] $is_port
    }
}

# Write the GDS and quit
proc write_gds {output} {
    select top cell
    puts "writing $output"
    gds write $output
    quit -noprompt
}

# Claim a wire, failing on one of another net within claim_gap on the same layer
# Magic would join such wires silently, and LVS would then report a short far from its cause.
set claims {}
proc claim {layer net x1 y1 x2 y2} {
    global claims claim_gap
    foreach other $claims {
        lassign $other other_layer other_net a1 b1 a2 b2
        if {$other_layer ne $layer || $other_net eq $net} {
            continue
        }
        if {$x1 < $a2 + $claim_gap && $a1 < $x2 + $claim_gap && $y1 < $b2 + $claim_gap && $b1 < $y2 + $claim_gap} {
            error "$layer of $net at ($x1 $y1 $x2 $y2) runs into $other_net at ($a1 $b1 $a2 $b2)"
        }
    }
    lappend claims [list $layer $net $x1 $y1 $x2 $y2]
}

# Paint a claimed wire
proc wire {layer net x1 y1 x2 y2} {
    claim $layer $net $x1 $y1 $x2 $y2
    paint_box $layer $x1 $y1 $x2 $y2
}
