# refosc_tank layout

# Varactors: finger width and length in um, rows per slice, fingers per device and row
set varactor_width 10
set varactor_length 0.5
set varactor_rows 5
set varactor_fingers 44

# Capacitor arrays: unit side in um, columns, rows
# Units stay at or under 30 um, the largest side the kit's Magic generator
# draws, and the schematic gives each capacitor as its units with m.
set coupling_low {26.8 5 5}
set coupling_high {24 5 5}
set fixed_pair {19 2 2}
set settle {18.25 4 4}
set track_low {24.75 4 4}
set track_high {22.25 4 4}
set decoupling {17.5 2 4}
set bank_unit 17.57
set bank_bits {{2 2} {4 2} {4 4}}

# Bank switches: series and shunt widths in um for bits 0 to 2, finger widths
set series_widths {100 200 400}
set shunt_widths {24 48 96}
set series_finger 10
set shunt_finger 6
set switch_length 0.45

# Settle switches, and level shifter devices, in um
set settle_low 4
set settle_high 10
set shifter_nmos 2
set shifter_pmos 4

# Resistors: the bias chains' rhigh segments and count, the 85 um segment pairs
# that make the 170 um resistors, the segment pitch, and the rppd gate resistor
set rhigh_width 0.5
set bias_segment 170
set bias_segments 28
set pair_segment 85
set segment_pitch 1.4
set gate_width 1
set gate_length 19

# Floorplan, in um
set center_edge 48
set guard_gap 1.1
set gap_column 6
set output build/layout/refosc_tank.gds
set resistors build/layout/refosc_tank_resistors.gds

proc um {value} {
    format %.3fum [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Label an inner net on metal already drawn in the top cell
proc probe {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# Stack metals from level "from" to level "to" over a rectangle, with the vias between.
# TopVia1 needs 0.32 um of TopMetal1 around it, so it is drawn inset.
proc stack {x1 y1 x2 y2 from to} {
    set insets {0 0.05 0.05 0.05 0.05 0.35 0.0}
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        set inset [lindex $insets $level]
        rect via$level [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
            [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
    }
}

# Square via stack centred on a point
proc drop {x y from to {size 0.6}} {
    set half [expr {$size / 2.0}]
    stack [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $from $to
}

# Wire on one metal between two points, horizontal then vertical
proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    rect $layer [expr {$x2 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x2 + $half}] [expr {max($y1, $y2) + $half}]
}

# Generate a kit device with its origin at a point
# The generator puts the corner of the cell's FIXED_BBOX at the box, so the
# instance is moved on by that corner's offset from the origin.
proc device {name kind x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$args
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    select cell $name
    set bounds [box values]
    move to [um [expr {[lindex $bounds 0] + $x + [lindex $fixed 0]}]] [um [expr {[lindex $bounds 1] + $y + [lindex $fixed 1]}]]
    select clear
}

# Place one MOS row with its guard ring moved out from the gates, for room to tap them
# The gate pads stay on metal1 (viagate 0): below L = 0.72 um the
# generator's metal2 pad on each gate is under the minimum metal2 area. The
# ring stays within 1.1 um, so that ThickGateOx still closes over the gap.
proc mos {name kind width length fingers x y {gates 0} {top 1} {bottom 1}} {
    global guard_gap
    device $name $kind $x $y w $width l $length nf $fingers guard 1 conn_gates $gates \
        gate_ring 0 doports 0 viagate 0 viasrc 90 viadrn 90 topc $top botc $bottom set_y_to_guard $guard_gap
    set pitch [expr {$length + 0.38}]
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    return [dict create x $x y $y pitch $pitch fingers $fingers \
        ring_x [lindex $fixed 2] ring_y [lindex $fixed 3] \
        gate_y [expr {$width / 2.0 + 0.22}]]
}

proc strip_x {row strip} {
    expr {[dict get $row x] + ($strip - [dict get $row fingers] / 2.0) * [dict get $row pitch]}
}

proc finger_x {row finger} {
    expr {[dict get $row x] + ($finger - ([dict get $row fingers] - 1) / 2.0) * [dict get $row pitch]}
}

# Extend a gate's metal1 pad away from the channel, past the minimum metal1 area
proc gate_pad {x y side} {
    rect m1 [expr {$x - 0.23}] [expr {$y - $side * 0.08}] [expr {$x + 0.23}] [expr {$y + $side * 0.53}]
}

# Take a gate pad up to metal2 through an extension of its metal1 pad
proc gate_tap {x y side} {
    gate_pad $x $y $side
    rect via1 [expr {$x - 0.1}] [expr {$y + $side * 0.23}] [expr {$x + 0.1}] [expr {$y + $side * 0.43}]
    rect m2 [expr {$x - 0.15}] [expr {$y + $side * 0.18}] [expr {$x + 0.15}] [expr {$y + $side * 0.48}]
}

# Strips 0 to count of a row, all of them or only the even or odd ones
proc strips {count {parity all}} {
    set found {}
    for {set strip 0} {$strip <= $count} {incr strip} {
        if {$parity eq "all" || ($parity eq "odd") == ($strip % 2)} {lappend found $strip}
    }
    return $found
}

# Drop a list of strips onto a metal3 bus between y1 and y2
proc strips_to_bus {row strips y1 y2} {
    foreach strip $strips {
        set x [strip_x $row $strip]
        rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
    }
}

# Generate an array of cap_cmim units centred on a point
proc caps {name spec x y} {
    lassign $spec unit columns rows
    device $name cap_cmim $x $y w $unit l $unit nx $columns ny $rows doports 0
    set pitch [expr {$unit + 1.8}]
    return [dict create x $x y $y unit $unit pitch $pitch columns $columns rows $rows \
        left [expr {$x - $columns * $pitch / 2.0}] right [expr {$x + $columns * $pitch / 2.0}] \
        bottom [expr {$y - $rows * $pitch / 2.0}] top [expr {$y + $rows * $pitch / 2.0}]]
}

# Left and right edges of the TopMetal2 strip over one column of an array,
# centred on the column and leaving gap between neighbouring strips
proc strip_edges {array column gap} {
    set x [expr {[dict get $array left] + $column * [dict get $array pitch]}]
    list [expr {$x + $gap / 2.0}] [expr {$x + [dict get $array pitch] - $gap / 2.0}]
}

# TopVia2 on every top plate, 0.4 um inside its column's strip
proc plate_vias {array gap} {
    dict with array {
        for {set column 0} {$column < $columns} {incr column} {
            lassign [strip_edges $array $column $gap] x1 x2
            for {set row 0} {$row < $rows} {incr row} {
                set y1 [expr {$bottom + $row * $pitch + 1.5}]
                rect via6 [expr {$x1 + 0.4}] $y1 [expr {$x2 - 0.4}] [expr {$y1 + $unit - 1.2}]
            }
        }
    }
}

# Join the bottom plates of all columns with a metal5 strap on one edge
# The strap reaches 0.3 um into the array, onto the plates' edges, because
# a gap between strap and plates would be a metal5 notch under 0.6 um.
proc bottom_strap {array side {height 1.5}} {
    set edge [dict get $array [expr {$side > 0 ? "top" : "bottom"}]]
    set x1 [expr {[dict get $array left] + 0.3}]
    set x2 [expr {[dict get $array right] - 0.3}]
    set y1 [expr {$edge - $side * 0.3}]
    set y2 [expr {$edge + $side * $height}]
    rect m5 $x1 $y1 $x2 $y2
    return [list $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]]
}

# Lengthen the top plates' TopMetal1 tabs beyond an edge of the array
proc tabs {array side length} {
    set edge [dict get $array [expr {$side > 0 ? "top" : "bottom"}]]
    dict with array {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$left + ($column + 0.5) * $pitch}]
            rect m6 [expr {$x - 0.82}] $edge [expr {$x + 0.82}] [expr {$edge + $side * $length}]
        }
    }
}

# Join the top plates of all columns with a TopMetal1 strap off one edge
# The strap keeps 1.64 um from the plates, which end 1.1 um inside the edge,
# and the tabs are lengthened to reach it.
proc top_strap {array side {offset 0.68} {height 1.64}} {
    set edge [dict get $array [expr {$side > 0 ? "top" : "bottom"}]]
    set x1 [expr {[dict get $array left] + 0.3}]
    set x2 [expr {[dict get $array right] - 0.3}]
    set y1 [expr {$edge + $side * $offset}]
    set y2 [expr {$edge + $side * ($offset + $height)}]
    rect m6 $x1 $y1 $x2 $y2
    tabs $array $side [expr {$offset + 0.1}]
    return [list $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]]
}

# Draw one varactor slice: rows of P and N fingers, A B B A along each row and
# swapped row by row, with a dummy at each end tied to the strips on its side.
# P gates meet on metal2 over each row and on a metal3 strap at the left, N gates
# under each row and at the right. Returns the strap and bus positions.
proc varactor_slice {name x y0} {
    global varactor_width varactor_length varactor_rows varactor_fingers guard_gap
    set count [expr {2 * $varactor_fingers + 2}]
    set ring_y [expr {$varactor_width / 2.0 + $guard_gap + 0.37}]
    set rows {}
    for {set index 0} {$index < $varactor_rows} {incr index} {
        set y [expr {$y0 + (2 * $index + 1) * $ring_y}]
        lappend rows [mos ${name}$index sg13_hv_pmos $varactor_width $varactor_length $count $x $y]
    }
    set first [lindex $rows 0]
    set pitch [dict get $first pitch]
    set ring_x [dict get $first ring_x]
    set gate_y [dict get $first gate_y]
    puts "refosc_tank: $name, $varactor_rows rows of $count fingers of $varactor_width/$varactor_length um"

    set strap_p [list [expr {$x - $ring_x - 2.3}] [expr {$x - $ring_x - 0.8}]]
    set strap_n [list [expr {$x + $ring_x + 0.8}] [expr {$x + $ring_x + 2.3}]]
    set end [expr {$count / 2.0 * $pitch}]
    set index 0
    foreach row $rows {
        set cy [dict get $row y]

        # Tap each finger's gate on the side of its device
        for {set finger 1} {$finger < $count - 1} {incr finger} {
            set block [expr {($finger - 1) % 4}]
            set owner [expr {(($block == 0 || $block == 3) ^ ($index % 2)) ? 1 : -1}]
            gate_tap [finger_x $row $finger] [expr {$cy + $owner * $gate_y}] $owner
            gate_pad [finger_x $row $finger] [expr {$cy - $owner * $gate_y}] [expr {-$owner}]
        }

        # Tie each dummy gate to its outer strip
        foreach {finger toward} [list 0 -1 [expr {$count - 1}] 1] {
            set fx [finger_x $row $finger]
            set sx [expr {$fx + $toward * $pitch / 2.0}]
            foreach sign {1 -1} {
                set gy [expr {$cy + $sign * $gate_y}]
                set inner [expr {$cy + $sign * ($varactor_width / 2.0 - 1.0)}]
                rect m1 [expr {min($fx, $sx - 0.15)}] [expr {$gy - 0.105}] [expr {max($fx, $sx + 0.15)}] [expr {$gy + 0.105}]
                rect m1 [expr {$sx - 0.15}] $inner [expr {$sx + 0.15}] $gy
            }
        }

        # Run the gate buses on metal2 and the strips' bus on metal3
        set top [expr {$cy + $gate_y}]
        set bottom [expr {$cy - $gate_y}]
        rect m2 [lindex $strap_p 0] [expr {$top + 0.18}] [expr {[finger_x $row [expr {$count - 2}]] + 0.3}] [expr {$top + 0.98}]
        rect m2 [expr {[finger_x $row 1] - 0.3}] [expr {$bottom - 0.98}] [lindex $strap_n 1] [expr {$bottom - 0.18}]
        rect via2 [expr {[lindex $strap_p 0] + 0.1}] [expr {$top + 0.28}] [expr {[lindex $strap_p 1] - 0.1}] [expr {$top + 0.88}]
        rect via2 [expr {[lindex $strap_n 0] + 0.1}] [expr {$bottom - 0.88}] [expr {[lindex $strap_n 1] - 0.1}] [expr {$bottom - 0.28}]
        rect m3 [expr {$x - $end - 0.3}] [expr {$cy - 1.5}] [expr {$x + $end + 0.3}] [expr {$cy + 1.5}]
        strips_to_bus $row [strips $count] [expr {$cy - 1.5}] [expr {$cy + 1.5}]
        incr index
    }

    # Join the gate buses on metal3 straps
    set last [lindex $rows end]
    set low [expr {[dict get $first y] - $gate_y - 0.98}]
    set high [expr {[dict get $last y] + $gate_y + 0.98}]
    rect m3 [lindex $strap_p 0] [expr {[dict get $first y] + $gate_y + 0.18}] [lindex $strap_p 1] $high
    rect m3 [lindex $strap_n 0] $low [lindex $strap_n 1] [expr {[dict get $last y] - $gate_y - 0.18}]

    return [dict create rows $rows strap_p $strap_p strap_n $strap_n low $low high $high \
        bottom $y0 top [expr {$y0 + 2 * $varactor_rows * $ring_y}] gate_y $gate_y \
        p_low [expr {[dict get $first y] + $gate_y + 0.18}] n_high [expr {[dict get $last y] - $gate_y - 0.18}]]
}

# Make the resistors from the kit's KLayout cells, which carry the EXTBlock
# and nSD layers that Magic leaves out of its GDS, and read them read-only.
proc make_resistors {path} {
    global rhigh_width bias_segment bias_segments pair_segment gate_width gate_length segment_pitch
    set script [string map [list @PATH@ $path @W@ $rhigh_width @BIAS@ $bias_segment @PITCH@ $segment_pitch \
        @COUNT@ $bias_segments @PAIR@ $pair_segment @GW@ $gate_width @GL@ $gate_length] {
import os, sys
tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(tech, "python"), os.path.join(tech, "python", "pycell4klayout-api", "source", "python")]
import pya
import sg13g2_pycell_lib
layout = pya.Layout()
layout.dbu = 0.001
cells = {
    "refosc_tank_rbias": ("rhigh", {"w": "@W@u", "l": "@BIAS@u", "b": 0, "NumberOfSegments": @COUNT@, "SegmentConnection": "Serial", "SegmentSpacing": "@PITCH@u"}),
    "refosc_tank_rpair": ("rhigh", {"w": "@W@u", "l": "@PAIR@u", "b": 0, "NumberOfSegments": 2, "SegmentConnection": "Serial", "SegmentSpacing": "@PITCH@u"}),
    "refosc_tank_rgate": ("rppd", {"w": "@GW@u", "l": "@GL@u", "b": 0}),
}
for name, (kind, params) in cells.items():
    pcell = layout.create_cell(kind, "SG13_dev", params)
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    cell.flatten(True)
for cell in list(layout.each_cell()):
    if cell.name not in cells:
        layout.delete_cell(cell.cell_index())
layout.write("@PATH@")
}]
    file mkdir [file dirname $path]
    exec $::env(PYTHON_EXE) << $script
}

drc off
puts "refosc_tank: resistors from the kit's cells"
make_resistors $resistors
gds readonly true
gds read $resistors
cellname create refosc_tank
load refosc_tank

# Floorplan: from the centre out, the varactors and switches, the tank capacitors
# under the tank lines, the gap for the gate resistors, the bias capacitors, then
# the bias resistors, settle switches and trunk lines. Channels of metal3 lines
# run across the whole cell below, between the slices and above.
set band_low 16.0
set band_high 176.0
set band_bank 322.0
set outer_edge [expr {$center_edge + 143.0 + $gap_column}]
set trunk {vtune 308 vss 311 vdd 314 settle 317}
set local_x 320
set chain_x 321.5
set chain_span [expr {($bias_segments - 1) * $segment_pitch + $rhigh_width}]
set pair_span [expr {$segment_pitch + $rhigh_width}]
set switch_x 335.5
set cell_edge [expr {$chain_x + $chain_span + 3.0}]
set channel_bottom {vbl 2 vtune 5 vss 8 vdd 11}
set channel_middle {vtune 164 vdd 168}
set channel_top {vss 490 vdd 493 vmid 496 settle 499 vbh 502 vddl 505}

proc span {spec} {
    lassign $spec unit columns rows
    list [expr {$columns * ($unit + 1.8)}] [expr {$rows * ($unit + 1.8)}]
}

# Place an array by its inner edge and its bottom
proc caps_at {name spec side inner bottom} {
    lassign [span $spec] width height
    set s [expr {$side eq "p" ? -1 : 1}]
    caps $name $spec [expr {$s * ($inner + $width / 2.0)}] [expr {$bottom + $height / 2.0}]
}

puts "refosc_tank: tank capacitors"
foreach side {p n} {
    set coupling_l($side) [caps_at cl$side $coupling_low $side $center_edge $band_low]
    set coupling_h($side) [caps_at ch$side $coupling_high $side $center_edge $band_high]
    set y $band_bank
    foreach bit {2 1 0} {
        set spec [concat $bank_unit [lindex $bank_bits $bit]]
        set bank($side$bit) [caps_at b$bit$side $spec $side $center_edge $y]
        set y [expr {[dict get $bank($side$bit) top] + 2.5}]
    }
}
foreach {side x} {p -22.8 n 22.8} {
    set fixed_cap($side) [caps cf$side $fixed_pair $x 128.8]
}

puts "refosc_tank: bias capacitors"
foreach side {p n} {
    set track_l($side) [caps_at ctl$side $track_low $side $outer_edge $band_low]
    set settle_l($side) [caps_at cxl$side $settle $side $outer_edge [expr {[dict get $track_l($side) top] + 3.0}]]
    set settle_h($side) [caps_at cxh$side $settle $side $outer_edge [expr {[dict get $settle_l($side) top] + 2.0}]]
    set track_h($side) [caps_at cth$side $track_high $side $outer_edge [expr {[dict get $settle_h($side) top] + 3.0}]]
    set decoupling_cap($side) [caps_at cvt$side $decoupling $side $outer_edge [expr {[dict get $track_h($side) top] + 5.0}]]
}

# Varactor slices
set slice_l [varactor_slice vl 0 18.0]
set slice_h [varactor_slice vh 0 178.0]

# Run a TopMetal2 strip over each column of top plates, between two heights
proc column_strips {array y1 y2 gap} {
    for {set column 0} {$column < [dict get $array columns]} {incr column} {
        lassign [strip_edges $array $column $gap] x1 x2
        rect m7 $x1 $y1 $x2 $y2
    }
}

# Tank lines: TopMetal2 strips over the columns of tank capacitors, joined by
# bars below and between the arrays. TopMetal2 wider than 30 um would need slits.
# The strips are over 5 um wide and run beside each other for over 100 um, so
# the kit's space for wide lines over long runs, 5.0 um, holds between them;
# 5.2 um keeps it after rounding to the 5 nm grid.
puts "refosc_tank: tank lines"
set line_gap 5.2
set bars [list 12.5 $band_low [expr {[dict get $coupling_l(p) top] + 1.0}] [expr {$band_high - 1.0}] \
    [expr {[dict get $coupling_h(p) top] + 1.0}] [expr {$band_bank - 1.0}]]
foreach side {p n} {
    set s [expr {$side eq "p" ? -1 : 1}]
    bottom_strap $coupling_l($side) -1 1.5
    bottom_strap $coupling_h($side) -1 1.5
    foreach {y1 y2} $bars {
        rect m7 [expr {$s * ($center_edge + $line_gap / 2.0)}] $y1 [expr {$s * ($center_edge + 142.0)}] $y2
    }
    column_strips $coupling_l($side) [lindex $bars 0] [lindex $bars 3] $line_gap
    column_strips $coupling_h($side) [lindex $bars 2] [lindex $bars 5] $line_gap
    column_strips $bank(${side}1) [lindex $bars 4] [dict get $bank(${side}1) top] $line_gap
    column_strips $bank(${side}0) [lindex $bars 4] [dict get $bank(${side}0) top] $line_gap
    foreach array [list $coupling_l($side) $coupling_h($side) $bank(${side}0) $bank(${side}1) $bank(${side}2)] {
        plate_vias $array $line_gap
    }
}

# Fixed capacitors: each top plate under its own line's stub, each bottom
# plate reached from the other line through TopVia1 and TopVia2. The pair is
# point symmetric, so the two crossings pass above and below the pair. These
# strips run under 50 um, so they keep the plain 2.2 um gap.
set fixed_gap 2.2
column_strips $fixed_cap(p) 109.0 157.5 $fixed_gap
column_strips $fixed_cap(n) 100.0 148.5 $fixed_gap
set inner_strip [lindex [strip_edges $coupling_l(n) 0 $line_gap] 1]
rect m7 -$inner_strip 119.0 -3.1 139.0
rect m7 3.1 119.0 $inner_strip 139.0
rect m7 -3.1 151.5 26.5 157.5
rect m7 -26.5 100.0 21.7 106.5
plate_vias $fixed_cap(p) $fixed_gap
plate_vias $fixed_cap(n) $fixed_gap
foreach {side sign} {p -1 n 1} {
    set array $fixed_cap($side)
    set x [dict get $array x]
    bottom_strap $array $sign 3.5
    set edge [dict get $array [expr {$sign > 0 ? "top" : "bottom"}]]
    rect m6 [expr {$x - 3.2}] [expr {$edge + $sign * 0.7}] [expr {$x + 3.2}] [expr {$edge + $sign * 7.5}]
    rect via5 [expr {$x - 2.5}] [expr {$edge + $sign * 1.4}] [expr {$x + 2.5}] [expr {$edge + $sign * 3.2}]
    rect via6 [expr {$x - 2.7}] [expr {$edge + $sign * 4.6}] [expr {$x + 2.7}] [expr {$edge + $sign * 7.3}]
}

# Varactor gates to their coupling capacitors, and the slices' VTUNE and VDD
puts "refosc_tank: varactor wiring"
foreach slice [list $slice_l $slice_h] coupling {l h} channel [list $channel_bottom $channel_middle] {
    foreach {side strap y1 y2} [list p [dict get $slice strap_p] [dict get $slice p_low] [dict get $slice high] \
            n [dict get $slice strap_n] [dict get $slice low] [dict get $slice n_high]] {
        set s [expr {$side eq "p" ? -1 : 1}]
        lassign $strap x1 x2
        set outer [expr {$s * ($center_edge + 0.6)}]
        set inner [expr {$s > 0 ? $x1 : $x2}]
        rect m4 $outer $y1 $inner $y2
        rect m5 $outer $y1 $inner $y2
        rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        rect via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }

    # Join the rows' VTUNE buses with metal4 straps down to the channel below
    set vtune_y [dict get $channel vtune]
    foreach x {-30 0 30} {
        set top [expr {[dict get [lindex [dict get $slice rows] end] y] + 1.5}]
        rect m4 [expr {$x - 1.0}] [expr {$vtune_y - 1.0}] [expr {$x + 1.0}] $top
        rect via3 [expr {$x - 0.9}] [expr {$vtune_y - 0.9}] [expr {$x + 0.9}] [expr {$vtune_y + 0.9}]
        foreach row [dict get $slice rows] {
            set cy [dict get $row y]
            rect via3 [expr {$x - 0.9}] [expr {$cy - 1.4}] [expr {$x + 0.9}] [expr {$cy + 1.4}]
        }
    }

    # Tap the shared bottom ring to VDD, the landing kept below the first row's gate bus
    set vdd_y [dict get $channel vdd]
    set ring [dict get $slice bottom]
    foreach x {-15 15} {
        drop $x [expr {$ring - 0.24}] 1 4
        rect m4 [expr {$x - 0.5}] [expr {$vdd_y - 1.0}] [expr {$x + 0.5}] $ring
        rect via3 [expr {$x - 0.4}] [expr {$vdd_y - 0.9}] [expr {$x + 0.4}] [expr {$vdd_y + 0.9}]
    }
}
# Carry the upper slice's VTUNE down between the fixed capacitors
rect m4 -1.0 [dict get $channel_bottom vtune] 1.0 [dict get $slice_h low]

# Gate resistors, bias chains and settle switches
puts "refosc_tank: bias networks"
foreach side {p n} {
    set s [expr {$side eq "p" ? -1 : 1}]
    set gate_x [expr {$s * ($outer_edge - $gap_column / 2.0)}]
    set local [expr {$s * $local_x}]

    # Top plate straps of the bias capacitors: XL between the low pair, XH between the high pair
    set strap_l [top_strap $track_l($side) 1]
    set strap_h [top_strap $track_h($side) -1]
    tabs $settle_l($side) -1 0.78
    tabs $settle_h($side) 1 0.78
    foreach strap [list $strap_l $strap_h] {
        lassign $strap x1 y1 x2 y2
        rect m6 [expr {$s * ($outer_edge - 4.0)}] $y1 [expr {$local - $s * 1.0}] $y2
        stack [expr {$local - 1.25}] [expr {$y1 - 0.25}] [expr {$local + 1.25}] [expr {$y2 + 0.25}] 4 6
    }

    # VSS strap between the settle capacitors, out to the VSS trunk
    set vss_x [expr {$s * [dict get $trunk vss]}]
    set top [dict get $settle_l($side) top]
    set bottom [dict get $settle_h($side) bottom]
    rect m5 [expr {$s * ($outer_edge + 0.3)}] [expr {$top - 0.3}] [expr {$vss_x - $s * 1.0}] [expr {$bottom + 0.3}]
    stack [expr {$vss_x - 1.0}] $top [expr {$vss_x + 1.0}] $bottom 4 5

    # VTUNE: the low tracking capacitor's bottom plates down to the channel
    set vtune_low [dict get $channel_bottom vtune]
    lassign [bottom_strap $track_l($side) -1 1.5] x1 y1 x2 y2
    set x [expr {$s * ($outer_edge + 3.0)}]
    stack [expr {$x - 1.0}] $y1 [expr {$x + 1.0}] $y2 4 5
    rect m4 [expr {$x - 1.0}] [expr {$vtune_low - 1.0}] [expr {$x + 1.0}] $y1
    rect via3 [expr {$x - 0.9}] [expr {$vtune_low - 0.9}] [expr {$x + 0.9}] [expr {$vtune_low + 0.9}]

    # VTUNE: the high tracking capacitor's bottom plates and the decoupling
    # capacitor's top plates, in the gap between them, to the VTUNE trunk
    set vtune_x [expr {$s * [dict get $trunk vtune]}]
    lassign [bottom_strap $track_h($side) 1 1.5] x1 y1 x2 y2
    lassign [top_strap $decoupling_cap($side) -1 1.4 1.7] u1 v1 u2 v2
    rect m5 [expr {$s * ($outer_edge + 0.3)}] $y1 [expr {$vtune_x - $s * 1.0}] $y2
    rect m6 [expr {$s * ($outer_edge + 0.3)}] $v1 [expr {$vtune_x - $s * 1.0}] $v2
    stack [expr {$vtune_x - 1.0}] $y1 [expr {$vtune_x + 1.0}] $v2 4 6

    # VSS: the decoupling capacitor's bottom plates to the VSS trunk
    lassign [bottom_strap $decoupling_cap($side) 1 1.5] x1 y1 x2 y2
    rect m5 [expr {$s * ($outer_edge + 0.3)}] $y1 [expr {$vss_x - $s * 1.0}] $y2
    stack [expr {$vss_x - 1.0}] $y1 [expr {$vss_x + 1.0}] $y2 4 5

    # Gate resistors in the gap, each between its coupling capacitor's
    # bottom plates and its XL or XH strap
    foreach coupling [list $coupling_l($side) $coupling_h($side)] strap [list $strap_l $strap_h] {
        set strap_y [expr {[lindex $strap 1]}]
        set y [expr {$strap_y - 1.2 - $gate_length}]
        set origin [expr {$gate_x - 0.5}]
        getcell refosc_tank_rgate child 0 0 parent [um $origin] [um $y]
        set top_y [expr {$y + $gate_length + 0.28}]
        set bottom_y [expr {$y - 0.28}]
        rect m1 [expr {$origin + 0.02}] [expr {$top_y - 0.13}] [expr {$origin + 0.98}] [expr {$strap_y + 0.5}]
        stack [expr {$gate_x - 1.5}] [expr {$strap_y - 0.25}] [expr {$gate_x + 1.5}] [expr {$strap_y + 2.25}] 1 6
        rect m1 [expr {$origin + 0.02}] [expr {$bottom_y - 1.3}] [expr {$origin + 0.98}] [expr {$bottom_y + 0.13}]
        drop $gate_x [expr {$bottom_y - 1.0}] 1 4
        set plate [dict get $coupling [expr {$s < 0 ? "left" : "right"}]]
        wire m4 $gate_x [expr {$bottom_y - 1.0}] [expr {$plate + $s * 2.2}] [expr {$bottom_y - 1.0}] 0.8
        stack [expr {$plate + $s * 3.2}] [expr {$bottom_y - 1.6}] [expr {$plate + $s * 1.0}] [expr {$bottom_y - 0.4}] 4 5
        rect m5 [expr {$plate + $s * 1.2}] [expr {$bottom_y - 2.0}] [expr {$plate - $s * 0.5}] [expr {$bottom_y + 0.2}]
    }
}

# Metal3 to metal4 via on a line, for a metal4 line crossing it
proc tie {x y {half 0.4} {height 0.9}} {
    rect via3 [expr {$x - $half}] [expr {$y - $height}] [expr {$x + $half}] [expr {$y + $height}]
}

# Bias chains, settle switches and trunk lines in the outer columns
foreach side {p n} {
    set s [expr {$side eq "p" ? -1 : 1}]
    set local [expr {$s * $local_x}]
    set inner_end [expr {$s * ($chain_x + 0.25)}]
    set outer_end [expr {$s * ($chain_x + $chain_span - 0.25)}]
    foreach {name value} $trunk {
        set line($name) [expr {$s * $value}]
    }

    # Place the low chain upright: the kit cell's serial segments end at its bottom
    set origin [expr {$side eq "p" ? -$chain_x - $chain_span : $chain_x}]
    getcell refosc_tank_rbias child 0 0 parent [um $origin] [um 45.2]
    set end_y [expr {45.2 - 0.28}]
    foreach x [list $inner_end $outer_end] {
        rect m1 [expr {$x - 0.23}] [expr {$end_y - 1.6}] [expr {$x + 0.23}] [expr {$end_y + 0.13}]
        drop $x [expr {$end_y - 1.3}] 1 4
    }
    wire m4 $inner_end [expr {$end_y - 1.3}] $local [expr {$end_y - 1.3}] 0.6
    rect m4 [expr {$outer_end - 0.5}] [expr {[dict get $channel_bottom vbl] - 1.0}] [expr {$outer_end + 0.5}] [expr {$end_y - 1.3}]
    tie $outer_end [dict get $channel_bottom vbl]

    # Place the high chain upside down, with both ends towards the top channel
    set origin [expr {$side eq "p" ? -$chain_x : $chain_x + $chain_span}]
    getcell refosc_tank_rbias 180 child 0 0 parent [um $origin] [um 460.0]
    set end_y [expr {460.0 + 0.28}]
    foreach x [list $inner_end $outer_end] {
        rect m1 [expr {$x - 0.23}] [expr {$end_y - 0.13}] [expr {$x + 0.23}] [expr {$end_y + 1.6}]
        drop $x [expr {$end_y + 1.3}] 1 4
    }
    wire m4 $inner_end [expr {$end_y + 1.3}] $local [expr {$end_y + 1.3}] 0.6
    rect m4 [expr {$outer_end - 0.5}] [expr {$end_y + 1.3}] [expr {$outer_end + 0.5}] [expr {[dict get $channel_top vbh] + 1.0}]
    tie $outer_end [dict get $channel_top vbh]

    # Settle switches: drain to XL or XH, source to VBL or VBH, gate to SETTLE_H
    foreach {name width y bias xline} [list l $settle_low 30.0 $outer_end {30.5 124.45} h $settle_high 474.0 $outer_end {286.35 474.5}] {
        set x [expr {$s * $switch_x}]
        set row [mos ms$name$side sg13_hv_nmos $width $switch_length 1 $x $y]
        set inner [expr {$x - $s * [dict get $row pitch] / 2.0}]
        set outer [expr {$x + $s * [dict get $row pitch] / 2.0}]
        rect via2 [expr {$inner - 0.1}] [expr {$y + 0.2}] [expr {$inner + 0.1}] [expr {$y + 0.8}]
        rect m3 [expr {$inner + $s * 0.3}] [expr {$y + 0.2}] $local [expr {$y + 0.8}]
        tie $local [expr {$y + 0.5}]
        rect m4 [expr {$local - 0.5}] [lindex $xline 0] [expr {$local + 0.5}] [lindex $xline 1]
        rect via2 [expr {$outer - 0.1}] [expr {$y - 1.0}] [expr {$outer + 0.1}] [expr {$y - 0.4}]
        rect m3 [expr {$outer - $s * 0.3}] [expr {$y - 1.0}] $bias [expr {$y - 0.4}]
        tie $bias [expr {$y - 0.7}]
        set gate_y [expr {$y + [dict get $row gate_y]}]
        gate_tap $x $gate_y 1
        gate_pad $x [expr {$y - [dict get $row gate_y]}] -1
        set above [expr {$y + [dict get $row ring_y] + 2.7}]
        rect m2 [expr {$x - 0.15}] [expr {$gate_y + 0.18}] [expr {$x + 0.15}] [expr {$above + 0.3}]
        drop $x $above 2 3
        rect m3 $x [expr {$above - 0.3}] $line(settle) [expr {$above + 0.3}]
        tie $line(settle) $above
        set ring [expr {$y - [dict get $row ring_y]}]
        drop $x $ring 1 3
        rect m3 $x [expr {$ring - 0.3}] $line(vss) [expr {$ring + 0.3}]
        tie $line(vss) $ring
    }

    # Trunk lines from the bottom channel to the top channel
    rect m4 [expr {$line(vtune) - 1.0}] [expr {[dict get $channel_bottom vtune] - 1.0}] [expr {$line(vtune) + 1.0}] 388.8
    rect m4 [expr {$line(vss) - 1.0}] [expr {[dict get $channel_bottom vss] - 1.0}] [expr {$line(vss) + 1.0}] [expr {[dict get $channel_top vss] + 1.0}]
    rect m4 [expr {$line(vdd) - 1.0}] [expr {[dict get $channel_bottom vdd] - 1.0}] [expr {$line(vdd) + 1.0}] [expr {[dict get $channel_top vdd] + 1.0}]
    rect m4 [expr {$line(settle) - 1.0}] 35.0 [expr {$line(settle) + 1.0}] [expr {[dict get $channel_top settle] + 1.0}]
    foreach {name channel} [list vtune $channel_bottom vss $channel_bottom vdd $channel_bottom vdd $channel_middle \
            vss $channel_top vdd $channel_top settle $channel_top] {
        tie $line($name) [dict get $channel $name] 0.9
    }
}

# Channel lines across the cell
puts "refosc_tank: channels"
foreach {name y} $channel_bottom {
    rect m3 -$cell_edge [expr {$y - 1.0}] $cell_edge [expr {$y + 1.0}]
}
rect m3 -31.0 [expr {[dict get $channel_middle vtune] - 1.0}] 31.0 [expr {[dict get $channel_middle vtune] + 1.0}]
rect m3 -315.0 [expr {[dict get $channel_middle vdd] - 1.0}] 315.0 [expr {[dict get $channel_middle vdd] + 1.0}]
foreach {name y} $channel_top {
    if {$name eq "vddl"} {
        rect m3 -5.0 [expr {$y - 1.0}] 5.0 [expr {$y + 1.0}]
    } else {
        rect m3 -$cell_edge [expr {$y - 1.0}] $cell_edge [expr {$y + 1.0}]
    }
}

# Band switches: for each bit a row of shunt, series switch and shunt, the
# plates' straps coming in at the sides and the enable line above the row
puts "refosc_tank: band switches"
set row_y {367.0 349.0 331.0}
set plate_line {-45.0 -43.0 -41.0}
set resistor_line {379.0 381.0 383.0}
set enable_x {-2.5 0.0 2.5}
set vss_x 38.5
foreach bit {0 1 2} {
    set y [lindex $row_y $bit]
    set series [expr {[lindex $series_widths $bit] / $series_finger}]
    set shunt [expr {[lindex $shunt_widths $bit] / $shunt_finger}]
    set switch [mos sw$bit sg13_hv_nmos $series_finger $switch_length $series 0 $y 1]
    set offset [expr {[dict get $switch ring_x] + 2.0 + ($shunt * ($switch_length + 0.38) / 2.0 + 0.51)}]
    set shunt_p [mos gp$bit sg13_hv_nmos $shunt_finger $switch_length $shunt -$offset $y 1]
    set shunt_n [mos gn$bit sg13_hv_nmos $shunt_finger $switch_length $shunt $offset $y 1]
    set upper [list [expr {$y + 0.25}] [expr {$y + 2.35}]]
    set lower [list [expr {$y - 2.35}] [expr {$y - 0.25}]]

    # Sort the strips onto the buses: BP above, BN below, VSS on each shunt's outer half
    strips_to_bus $switch [strips $series even] {*}$upper
    strips_to_bus $switch [strips $series odd] {*}$lower
    strips_to_bus $shunt_p [strips $shunt even] {*}$upper
    strips_to_bus $shunt_p [strips $shunt odd] {*}$lower
    strips_to_bus $shunt_n [strips $shunt even] {*}$lower
    strips_to_bus $shunt_n [strips $shunt odd] {*}$upper
    set plate_p [lindex $plate_line $bit]
    set switch_right [expr {[strip_x $switch $series] + 0.3}]
    set switch_left [expr {[strip_x $switch 0] - 0.3}]
    rect m3 [expr {$plate_p - 0.6}] [lindex $upper 0] $switch_right [lindex $upper 1]
    rect m3 $switch_left [lindex $lower 0] [expr {-$plate_p + 0.6}] [lindex $lower 1]
    set ring_p [expr {-$offset - [dict get $shunt_p ring_x]}]
    set ring_n [expr {$offset + [dict get $shunt_n ring_x]}]
    rect m3 [expr {$ring_p - 0.52}] [lindex $lower 0] [expr {[strip_x $shunt_p $shunt] + 0.3}] [lindex $lower 1]
    rect m3 [expr {[strip_x $shunt_n 0] - 0.3}] [lindex $upper 0] [expr {$ring_n + 0.52}] [lindex $upper 1]
    drop [expr {$ring_p - 0.22}] [expr {$y - 1.3}] 1 3
    drop [expr {$ring_n + 0.22}] [expr {$y + 1.3}] 1 3

    # Tie each ring to the row's VSS line below it
    set vss_y [expr {$y - 8.5}]
    rect m3 -$vss_x [expr {$vss_y - 0.4}] $vss_x [expr {$vss_y + 0.4}]
    foreach row [list $shunt_p $switch $shunt_n] {
        set x [dict get $row x]
        set ring [expr {$y - [dict get $row ring_y]}]
        drop $x $ring 1 3
        rect m3 [expr {$x - 0.3}] $vss_y [expr {$x + 0.3}] $ring
    }
    foreach x [list -$vss_x $vss_x] {
        tie $x $vss_y 0.4 0.3
    }

    # Enable taps on each device's top gate bar, up to the enable line
    set enable_y [expr {$y + 8.1}]
    rect m3 [expr {$ring_p - 0.3}] [expr {$enable_y - 0.4}] [expr {$ring_n + 0.3}] [expr {$enable_y + 0.4}]
    foreach {row fingers} [list $shunt_p $shunt $switch $series $shunt_n $shunt] {
        set x [finger_x $row [expr {$fingers / 2}]]
        set gate_y [expr {$y + [dict get $row gate_y]}]
        gate_tap $x $gate_y 1
        rect m2 [expr {$x - 0.15}] [expr {$gate_y + 0.18}] [expr {$x + 0.15}] [expr {$enable_y + 0.4}]
        rect via2 [expr {$x - 0.1}] [expr {$enable_y - 0.3}] [expr {$x + 0.1}] [expr {$enable_y + 0.3}]
    }
    set enable [lindex $enable_x $bit]
    tie $enable $enable_y 0.4 0.3
    rect m4 [expr {$enable - 0.5}] [expr {$enable_y - 0.9}] [expr {$enable + 0.5}] [expr {$bit == 1 ? 486.6 : 485.0}]

    # Plate straps in from the bank capacitors, up to the off-state resistors
    foreach side {p n} {
        set s [expr {$side eq "p" ? -1 : 1}]
        set x [expr {$s * -$plate_p}]
        lassign [bottom_strap $bank($side$bit) -1 1.5] x1 y1 x2 y2
        set edge [expr {$s > 0 ? $x1 : $x2}]
        rect m5 $edge $y1 [expr {$x - $s * 0.6}] $y2
        stack [expr {$x - 0.6}] $y1 [expr {$x + 0.6}] $y2 4 5
        set bus_y [expr {$y + $s * -1.3}]
        set line_y [lindex $resistor_line $bit]
        rect m4 [expr {$x - 0.6}] [expr {min($y1, $bus_y, $line_y) - 0.6}] [expr {$x + 0.6}] [expr {max($y2, $bus_y, $line_y) + 0.6}]
        tie $x $bus_y 0.5
        tie $x $line_y 0.5 0.3
    }
}
foreach x [list -$vss_x $vss_x] {
    rect m4 [expr {$x - 0.5}] [expr {[lindex $row_y 2] - 9.4}] [expr {$x + 0.5}] [expr {[dict get $channel_top vss] + 1.0}]
    tie $x [dict get $channel_top vss]
}

# Off-state and level shifter resistors: pairs of 85 um rhigh segments in series,
# placed upside down so that both ends are at the top
puts "refosc_tank: level shifters"
set pair_y [expr {385.6 + $pair_segment}]
set end_y [expr {$pair_y + 0.28}]
set land_y [expr {$end_y + 0.9}]
proc pair_ends {x} {
    global end_y land_y pair_span
    set ends {}
    foreach offset [list 0.25 [expr {$pair_span - 0.25}]] {
        set end [expr {$x + $offset}]
        rect m1 [expr {$end - 0.23}] [expr {$end_y - 0.13}] [expr {$end + 0.23}] [expr {$land_y + 0.3}]
        lappend ends $end
    }
    return $ends
}
foreach bit {0 1 2} x {-9.0 -12.5 -16.0} {
    foreach side {p n} {
        set s [expr {$side eq "p" ? -1 : 1}]
        set origin [expr {$side eq "p" ? $x : -$x - $pair_span}]
        getcell refosc_tank_rpair 180 child 0 0 parent [um [expr {$origin + $pair_span}]] [um $pair_y]
        lassign [pair_ends $origin] plate mid
        if {$side eq "n"} {
            lassign [list $mid $plate] plate mid
        }
        set line_y [lindex $resistor_line $bit]
        drop $plate $land_y 1 4
        rect m4 [expr {$plate - 0.3}] [expr {$line_y - 0.4}] [expr {$plate + 0.3}] $land_y
        rect m3 [expr {$s * -[lindex $plate_line $bit]}] [expr {$line_y - 0.4}] $plate [expr {$line_y + 0.4}]
        tie $plate $line_y 0.2 0.3
        drop $mid $land_y 1 4
        rect m4 [expr {$mid - 0.3}] $land_y [expr {$mid + 0.3}] [expr {[dict get $channel_top vmid] + 1.0}]
        tie $mid [dict get $channel_top vmid] 0.2
    }
}

# Level shifters: a ratioed nmos against its rhigh load, then an inverter
set shifter_y 478.0
foreach name {0 1 2 s} lx {-44.0 -31.0 21.0 34.0} {
    set origin [expr {$lx - 0.665}]
    getcell refosc_tank_rpair 180 child 0 0 parent [um [expr {$origin + $pair_span}]] [um $pair_y]
    lassign [pair_ends $origin] load supply
    set n1 [mos ln1$name sg13_hv_nmos $shifter_nmos $switch_length 1 $lx $shifter_y]
    set n2 [mos ln2$name sg13_hv_nmos $shifter_nmos $switch_length 1 [expr {$lx + 3.5}] $shifter_y]
    set p2 [mos lp2$name sg13_hv_pmos $shifter_pmos $switch_length 1 [expr {$lx + 8.0}] $shifter_y]
    set half [expr {[dict get $n1 pitch] / 2.0}]

    # Sources down to the rings on metal2, past the bottom gate pads; rings to the supplies
    foreach row [list $n1 $n2 $p2] {
        gate_pad [dict get $row x] [expr {$shifter_y - [dict get $row gate_y]}] -1
        set x [expr {[dict get $row x] + $half}]
        set ring [expr {$shifter_y - [dict get $row ring_y]}]
        rect m2 [expr {$x - 0.1}] $ring [expr {$x + 0.1}] $shifter_y
        drop [expr {$x + 0.2}] $ring 1 2
    }
    set ring_y [expr {$shifter_y - [dict get $n1 ring_y]}]
    rect m1 [expr {$lx + 0.9}] [expr {$ring_y - 0.08}] [expr {$lx + 2.6}] [expr {$ring_y + 0.08}]
    foreach {row offset supply_name} [list $n2 -0.7 vss $p2 -0.7 vdd] {
        set x [expr {[dict get $row x] + $offset}]
        set y [expr {$shifter_y + [dict get $row ring_y]}]
        drop $x $y 1 4
        rect m4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {[dict get $channel_top $supply_name] + 1.0}]
        tie $x [dict get $channel_top $supply_name] 0.2
    }
    drop $supply $land_y 1 4
    rect m4 [expr {$supply - 0.3}] $land_y [expr {$supply + 0.3}] [expr {[dict get $channel_top vdd] + 1.0}]
    tie $supply [dict get $channel_top vdd] 0.2

    # Load node: drain of the first nmos, the resistor and the inverter's gates
    set drain [expr {$lx - $half}]
    set bar_y [expr {$shifter_y + 4.9}]
    drop $load $land_y 1 3
    rect via2 [expr {$drain - 0.1}] [expr {$shifter_y - 0.3}] [expr {$drain + 0.1}] [expr {$shifter_y + 0.3}]
    rect m3 [expr {$drain - 0.3}] $land_y [expr {$drain + 0.3}] [expr {$bar_y + 0.3}]
    rect m3 [expr {$drain - 0.3}] [expr {$bar_y - 0.3}] [expr {$lx + 8.15}] [expr {$bar_y + 0.3}]
    foreach row [list $n2 $p2] {
        set x [dict get $row x]
        set gate_y [expr {$shifter_y + [dict get $row gate_y]}]
        gate_tap $x $gate_y 1
        rect m2 [expr {$x - 0.15}] [expr {$gate_y + 0.18}] [expr {$x + 0.15}] [expr {$bar_y + 0.3}]
        rect via2 [expr {$x - 0.1}] [expr {$bar_y - 0.2}] [expr {$x + 0.1}] [expr {$bar_y + 0.2}]
    }

    # Output: drains of the inverter, out to the right
    set out_x [expr {$lx + 10.2}]
    foreach row [list $n2 $p2] {
        set x [expr {[dict get $row x] - $half}]
        rect via2 [expr {$x - 0.1}] [expr {$shifter_y - 0.25}] [expr {$x + 0.1}] [expr {$shifter_y + 0.25}]
    }
    rect m3 [expr {$lx + 3.5 - $half - 0.3}] [expr {$shifter_y - 0.3}] [expr {$out_x + 0.3}] [expr {$shifter_y + 0.3}]
    drop $out_x $shifter_y 3 4
    set input_y [expr {$shifter_y + [dict get $n1 gate_y]}]
    gate_tap $lx $input_y 1
    rect m2 [expr {$lx - 0.15}] [expr {$input_y + 0.18}] [expr {$lx + 0.15}] [expr {$shifter_y + 4.0}]
    set shifter($name) [dict create out $out_x input $lx]
}

# Enables to the band switches, SETTLE_H to the trunks
foreach bit {0 1 2} name {0 1 2} {
    set out [dict get $shifter($name) out]
    set y [expr {$bit == 1 ? 486.6 : 485.0}]
    set enable [lindex $enable_x $bit]
    rect m4 [expr {$out - 0.3}] $shifter_y [expr {$out + 0.3}] [expr {$y + 0.4}]
    rect m3 $out [expr {$y - 0.4}] $enable [expr {$y + 0.4}]
    tie $out $y 0.2 0.3
    tie $enable $y 0.4 0.3
}
set out [dict get $shifter(s) out]
rect m4 [expr {$out - 0.3}] $shifter_y [expr {$out + 0.3}] [expr {[dict get $channel_top settle] + 1.0}]
tie $out [dict get $channel_top settle] 0.2

# Label the ports in the schematic's order, and the varactor gate nets
puts "refosc_tank: ports"
set middle [expr {([lindex $bars 2] + [lindex $bars 3]) / 2.0}]
pin TANKP 1 m7 -125.0 [expr {$middle - 1.0}] -115.0 [expr {$middle + 1.0}]
pin TANKN 2 m7 115.0 [expr {$middle - 1.0}] 125.0 [expr {$middle + 1.0}]
set y [dict get $channel_bottom vtune]
pin VTUNE 3 m3 -5.0 [expr {$y - 1.0}] 5.0 [expr {$y + 1.0}]
set y [dict get $channel_bottom vbl]
pin VBL 4 m3 -5.0 [expr {$y - 1.0}] 5.0 [expr {$y + 1.0}]
set y [dict get $channel_top vbh]
pin VBH 5 m3 -5.0 [expr {$y - 1.0}] 5.0 [expr {$y + 1.0}]
set y [dict get $channel_top vmid]
pin VMID 6 m3 -5.0 [expr {$y - 1.0}] 5.0 [expr {$y + 1.0}]
foreach name {BAND0 BAND1 BAND2 SETTLE} index {7 8 9 10} key {0 1 2 s} {
    set x [dict get $shifter($key) input]
    pin $name $index m2 [expr {$x - 0.15}] [expr {$shifter_y + 3.4}] [expr {$x + 0.15}] [expr {$shifter_y + 4.0}]
}
foreach name {EN0 EN1 EN2} index {11 12 13} x $enable_x {
    pin $name $index m4 [expr {$x - 0.5}] 430.0 [expr {$x + 0.5}] 432.0
}
set y [dict get $channel_bottom vdd]
pin VDD 14 m3 -5.0 [expr {$y - 1.0}] 5.0 [expr {$y + 1.0}]
set y [dict get $channel_top vddl]
pin VDDL 15 m3 -5.0 [expr {$y - 1.0}] 5.0 [expr {$y + 1.0}]
set y [dict get $channel_bottom vss]
pin VSS 16 m3 -5.0 [expr {$y - 1.0}] 5.0 [expr {$y + 1.0}]
foreach slice [list $slice_l $slice_h] names {{GLP GLN} {GHP GHN}} {
    lassign [dict get $slice strap_p] x1 x2
    set y [expr {[dict get $slice p_low] + 10.0}]
    probe [lindex $names 0] m3 $x1 $y $x2 [expr {$y + 1.0}]
    lassign [dict get $slice strap_n] x1 x2
    set y [expr {[dict get $slice n_high] - 10.0}]
    probe [lindex $names 1] m3 $x1 [expr {$y - 1.0}] $x2 $y
}

file mkdir [file dirname $output]
gds write $output
puts "refosc_tank: wrote $output"
quit -noprompt
