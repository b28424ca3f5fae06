# refosc_gm layout

# Device sizes: finger width and length in um, fingers per device
set nmos_width 10
set nmos_length 2
set nmos_fingers 16
set pmos_width 10
set pmos_length 1
set pmos_fingers 24

# Wiring, in um
set tank_wire 3.0
set tank_x 2.5
set gate_wire 1.0
set gate_x 6.0
set stub_wire 1.0
set ring_gap 2.5
set output build/layout/refosc_gm.gds

proc um {value} {
    format %.3fum [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# Drain strips run A B B A, so each device of a pair shares one centroid
proc strip_owner {drain} {
    expr {($drain % 4 == 0 || $drain % 4 == 3) ? "a" : "b"}
}

# Place one pair and draw its local wiring
# The row is S DA S DB S DB S DA ... S with a dummy finger at each end. The
# finger and strip positions repeat the generator's own pitch, which is the
# gate length plus twice gate_to_diffcont.
proc draw_pair {name device width length fingers anchor_y side ring_vias} {
    if {$fingers % 4 != 0} {
        error "$name: fingers per device must be a multiple of 4, got $fingers"
    }
    # Refuse gates under 0.72 um, whose Metal2 pads from the generator miss the 0.144 um2 minimum area.
    if {$length < 0.72} {
        error "$name: gate length must be at least 0.72 um, got $length"
    }
    set rules $sg13g2::ruleset
    set count [expr {2 * $fingers + 2}]
    set pitch [expr {$length + 2 * [dict get $rules gate_to_diffcont]}]
    set gate_y [expr {$width / 2.0 + [dict get $rules gate_to_polycont]}]
    puts "refosc_gm: $name, $count fingers of $width/$length um at a pitch of $pitch um"

    # Generate the row with its guard ring, then move it onto the anchor
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name w $width l $length nf $count \
        guard 1 conn_gates 0 gate_ring 0 doports 0 viagl $ring_vias viagr $ring_vias
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    set ring_x [lindex $fixed 2]
    set ring_y [lindex $fixed 3]
    set center_y [expr {$side eq "below" ? $anchor_y - $ring_y : $anchor_y + $ring_y}]
    select cell $name
    set bounds [box values]
    set shift_x [expr {[lindex $bounds 0] - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set shift_y [expr {[lindex $bounds 1] - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0 + $center_y}]
    move to [um $shift_x] [um $shift_y]
    select clear

    # Tie each dummy gate to its outer strip
    # LVS drops a dummy only when gate, drain and source share one net, so
    # the gate goes to the source net rather than to the ring.
    foreach {finger toward} [list 0 -1 [expr {$count - 1}] 1] {
        set x [expr {($finger - ($count - 1) / 2.0) * $pitch}]
        set strip_x [expr {$x + $toward * $pitch / 2.0}]
        foreach sign {1 -1} {
            set y [expr {$center_y + $sign * $gate_y}]
            set inner [expr {$center_y + $sign * ($width / 2.0 - 0.5)}]
            rect m1 [expr {min($x, $strip_x - 0.15)}] [expr {$y - 0.105}] [expr {max($x, $strip_x + 0.15)}] [expr {$y + 0.105}]
            rect m1 [expr {$strip_x - 0.15}] [expr {min($y, $inner)}] [expr {$strip_x + 0.15}] [expr {max($y, $inner)}]
        }
    }

    # Lay the drain and source buses on metal3 over the row
    set edge [expr {$gate_y - 0.6}]
    set height [expr {(2 * $edge - 0.6) / 3.0}]
    set bus_a [list [expr {$center_y + $edge - $height}] [expr {$center_y + $edge}]]
    set bus_s [list [expr {$center_y - $height / 2.0}] [expr {$center_y + $height / 2.0}]]
    set bus_b [list [expr {$center_y - $edge}] [expr {$center_y - $edge + $height}]]
    set left [expr {-$count * $pitch / 2.0 - 0.3}]
    set right [expr {$count * $pitch / 2.0 + 0.3}]
    foreach bus [list $bus_a $bus_b] {
        rect m3 $left [lindex $bus 0] $right [lindex $bus 1]
    }
    if {$ring_vias} {
        set left [expr {-$ring_x - 0.3}]
        set right [expr {$ring_x + 0.3}]
        foreach x [list -$ring_x $ring_x] {
            rect via2 [expr {$x - 0.1}] [expr {[lindex $bus_s 0] + 0.05}] [expr {$x + 0.1}] [expr {[lindex $bus_s 1] - 0.05}]
        }
    }
    rect m3 $left [lindex $bus_s 0] $right [lindex $bus_s 1]

    # Drop each strip onto its bus
    for {set strip 0} {$strip <= $count} {incr strip} {
        set x [expr {($strip - $count / 2.0) * $pitch}]
        if {$strip == 0 || $strip == $count || $strip % 2 == 1} {
            set bus $bus_s
        } else {
            set bus [set bus_[strip_owner [expr {($strip - 2) / 2}]]]
        }
        rect via2 [expr {$x - 0.1}] [expr {[lindex $bus 0] + 0.05}] [expr {$x + 0.1}] [expr {[lindex $bus 1] - 0.05}]
    }

    # Join gates of A along the top and gates of B along the bottom
    foreach y [list $gate_y -$gate_y] {
        rect m3 -$ring_x [expr {$center_y + $y - 0.3}] $ring_x [expr {$center_y + $y + 0.3}]
    }
    set half [expr {($length - 0.32) / 2.0}]
    for {set finger 1} {$finger < $count - 1} {incr finger} {
        set x [expr {($finger - ($count - 1) / 2.0) * $pitch}]
        set y [expr {[strip_owner [expr {($finger - 1) / 2}]] eq "a" ? $gate_y : -$gate_y}]
        rect via2 [expr {$x - $half}] [expr {$center_y + $y - 0.1}] [expr {$x + $half}] [expr {$center_y + $y + 0.1}]
    }

    return [dict create center_y $center_y ring_x $ring_x ring_y $ring_y \
        gate_a [expr {$center_y + $gate_y}] gate_b [expr {$center_y - $gate_y}] \
        bus_a $bus_a bus_s $bus_s bus_b $bus_b]
}

# Stack vias from a metal3 bus up to a TopMetal1 line
proc tank_stack {x y1 y2 width} {
    set half [expr {$width / 2.0 - 0.4}]
    rect m4 [expr {$x - $half - 0.1}] [expr {$y1 - 0.1}] [expr {$x + $half + 0.1}] [expr {$y2 + 0.1}]
    rect m5 [expr {$x - $half - 0.1}] [expr {$y1 - 0.1}] [expr {$x + $half + 0.1}] [expr {$y2 + 0.1}]
    rect via3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect via4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect via5 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

drc off
cellname create refosc_gm
load refosc_gm

# Place the pairs on either side of the gap between their rings
set nmos [draw_pair nmos sg13_hv_nmos $nmos_width $nmos_length $nmos_fingers [expr {-$ring_gap / 2.0}] below 0]
set pmos [draw_pair pmos sg13_hv_pmos $pmos_width $pmos_length $pmos_fingers [expr {$ring_gap / 2.0}] above 100]
set bottom [expr {[dict get $nmos center_y] - [dict get $nmos ring_y]}]
set top [expr {[dict get $pmos center_y] + [dict get $pmos ring_y]}]

# Run the tank lines on TopMetal1, TANKP left and TANKN right
puts "refosc_gm: tank lines and gate lines"
set half [expr {$tank_wire / 2.0}]
rect m6 [expr {-$tank_x - $half}] $bottom [expr {-$tank_x + $half}] $top
rect m6 [expr {$tank_x - $half}] $bottom [expr {$tank_x + $half}] $top
foreach pair [list $nmos $pmos] {
    set bus [dict get $pair bus_a]
    tank_stack -$tank_x [expr {[lindex $bus 0] + 0.1}] [expr {[lindex $bus 1] - 0.1}] $tank_wire
    set bus [dict get $pair bus_b]
    tank_stack $tank_x [expr {[lindex $bus 0] + 0.1}] [expr {[lindex $bus 1] - 0.1}] $tank_wire
}

# Run the gate lines on metal4, each beside the tank line that drives it in the core
set half [expr {$gate_wire / 2.0}]
foreach {x side} [list $gate_x gate_a -$gate_x gate_b] {
    set y1 [dict get $nmos $side]
    set y2 [dict get $pmos $side]
    rect m4 [expr {$x - $half}] [expr {$y1 - 0.3}] [expr {$x + $half}] [expr {$y2 + 0.3}]
    foreach y [list $y1 $y2] {
        rect via3 [expr {$x - $half + 0.1}] [expr {$y - 0.15}] [expr {$x + $half - 0.1}] [expr {$y + 0.15}]
    }
}

# Bring TAIL out at the bottom and VDD out at the top on metal4
set half [expr {$stub_wire / 2.0}]
set bus [dict get $nmos bus_s]
rect m4 -$half [expr {$bottom - 1.0}] $half [lindex $bus 1]
rect via3 [expr {-$half + 0.1}] [expr {[lindex $bus 0] + 0.1}] [expr {$half - 0.1}] [expr {[lindex $bus 1] - 0.1}]
set bus [dict get $pmos bus_s]
rect m4 -$half [lindex $bus 0] $half [expr {$top + 1.0}]
rect via3 [expr {-$half + 0.1}] [expr {[lindex $bus 0] + 0.1}] [expr {$half - 0.1}] [expr {[lindex $bus 1] - 0.1}]

# Label the ports in the schematic's order
puts "refosc_gm: ports"
set half [expr {$tank_wire / 2.0}]
set middle [expr {($bottom + $top) / 2.0}]
pin TANKP 1 m6 [expr {-$tank_x - $half}] $middle [expr {-$tank_x + $half}] $middle
pin TANKN 2 m6 [expr {$tank_x - $half}] $middle [expr {$tank_x + $half}] $middle
set half [expr {$gate_wire / 2.0}]
pin GATEP 3 m4 [expr {$gate_x - $half}] $middle [expr {$gate_x + $half}] $middle
pin GATEN 4 m4 [expr {-$gate_x - $half}] $middle [expr {-$gate_x + $half}] $middle
set half [expr {$stub_wire / 2.0}]
pin TAIL 5 m4 -$half [expr {$bottom - 1.0}] $half [expr {$bottom - 0.5}]
pin VDD 6 m4 -$half [expr {$top + 0.5}] $half [expr {$top + 1.0}]
rect m1 -0.5 [expr {$bottom - 0.08}] 0.5 [expr {$bottom + 0.08}]
pin VSS 7 m1 -0.5 $bottom 0.5 $bottom

file mkdir [file dirname $output]
gds write $output
puts "refosc_gm: wrote $output"
quit -noprompt
