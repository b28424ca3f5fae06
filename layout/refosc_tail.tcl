# refosc_tail layout

# Device sizes: finger width and length in um
set mirror_width 10
set mirror_length 4
set switch_width 10
set switch_length 0.45
set transconductor_width 10
set transconductor_length 1
set bias_width 5
set bias_length 2
set slice_width 5
set slice_length 1

# Resistor segments, width and length in um
set segment_width 1
set tail_segment 9.1
set reference_segment 7.6
set bias_segment 15.2
set low_slice_segment 11.4
set plate_width 0.5
set plate_segment 21.25
set plate_count 16
set filter_side 26.67

# Mirror array, bottom row first, one unit finger a slot: R and B are the levels
# of the reference and bias-sink stacks, T the tail and L0 to L2 the band legs.
# A dummy closes each row at both ends; X fills the one spare slot, with its
# gate and both strips on S4 so that LVS drops it.
set mirror_rows {
    {R0 T R0 T B0 R0 L2 R0 T T R0 L2 R0 B0 T R0 T R0}
    {R1 T R1 T B1 R1 T R1 L1 T R1 T R1 B1 T R1 T R1}
    {R2 T R2 T B2 R2 T R2 L0 X R2 T R2 B2 T R2 T R2}
    {R3 T R3 T B3 R3 T R3 T L1 R3 T R3 B3 T R3 T R3}
    {R4 T R4 T B4 R4 L2 R4 T T R4 L2 R4 B4 T R4 T R4}
}
set mirror_units {
    R0 {IREF M3A} R1 {M3A M3B} R2 {M3B M3C} R3 {M3C M3D} R4 {M3D S3}
    B0 {PB MBA} B1 {MBA MBB} B2 {MBB MBC} B3 {MBC MBD} B4 {MBD SB}
    T {TAIL S4} L0 {D0 SL0} L1 {D1 SL1} L2 {D2 SL2} X {S4 S4 tied}
}

# PMOS mirrors, each interdigitated with its reference
set bias_rows {{H H H B H H H H B H H H H B H H H H B H H H}}
set bias_units {B {PB VDD} H {VBH VDD}}
set slice_rows {
    {L H L H L H L L H L H L H L L H L T H L L H L H L H L L H L H L H L}
    {L H L H L H L L H L H L H L H L T T L H L H L H L L H L H L H L H L}
    {L H L H L H L L H L H L H L L H L T H L L H L H L H L L H L H L H L}
}
set slice_units {T {TD VDD} L {VBL VDD} H {VBH VDD}}

# Degeneration segments, top and bottom net of each
set tail_segments {}
foreach net {S4 S4 S4 S4 S4 S4 S4 S4 SL2} {lappend tail_segments [list $net VSS]}
lappend tail_segments {SL0 X0} {SL1 VSS} {VSS X0} {SL2 VSS}
foreach net {S4 S4 S4 S4 S4 S4 S4 S4} {lappend tail_segments [list $net VSS]}
set reference_segments {{S3 VSS} {S3 VSS} {SB VSS} {S3 VSS} {S3 VSS}}

# Series chains: XRT from ST to VSS, then the single segment of XRBH; XRM1 and XRM2 from VDD through VMID
proc chain {first last count prefix} {
    set nodes [list $first]
    for {set index 1} {$index < $count} {incr index} {lappend nodes $prefix$index}
    lappend nodes $last
    set segments {}
    for {set index 0} {$index < $count} {incr index} {
        set a [lindex $nodes $index]
        set b [lindex $nodes [expr {$index + 1}]]
        if {$index % 2} {
            lappend segments [list $b $a]
        } else {
            lappend segments [list $a $b]
        }
    }
    return $segments
}
set bias_segments [concat [chain ST VSS 25 RT] {{VBH VSS}}]
set half [expr {$plate_count / 2}]
set plate_segments [concat [chain VDD VMID $half RU] [chain VMID VSS $half RL]]

# Spines on Metal4, left to right, with their widths in um
set spines {
    VTUNE 1 ST 1 TD 1 VBL 1 VBH 1 VMID 1 EN0 1 EN1 1 EN2 1 M3A 1 M3B 1 MBA 1 MBB 1
    D2 1 SL2 1 TAIL 3 IREF 1 S4 3 SL0 1 D0 1 S3 1 SB 1 D1 1 SL1 1 M3C 1 M3D 1
    MBC 1 MBD 1 PB 1
}
set spine_gap 1.5
set rail_x 53
set band_gap 3
set output build/layout/refosc_tail.gds
set markers build/layout/refosc_tail_markers.gds

proc um {value} {
    format %.3fum [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# Generate a device and centre it on a point; return half its ring size
proc place {name device cx cy args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set bounds [box values]
    set x [expr {$cx - ([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]
    set y [expr {$cy - ([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]
    move to [um $x] [um $y]
    select clear
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    if {$fixed eq ""} {
        return [list [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}] [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]]
    }
    return [list [lindex $fixed 2] [lindex $fixed 3]]
}

# Lay a Metal3 track and note it for the spines
proc track {net y half x1 x2} {
    global tracks
    rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    lappend tracks [list $net $y $half [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
}

# Spread a row's nets over the height between its gate contacts
proc row_tracks {nets y width x1 x2} {
    set zone [expr {$width - 0.5}]
    set pitch [expr {$zone / [llength $nets]}]
    set half [expr {min(0.5, ($pitch - 0.42) / 2.0)}]
    set places {}
    foreach net $nets {
        set ty [expr {$y - $zone / 2.0 + $pitch * ([dict size $places] + 0.5)}]
        track $net $ty $half $x1 $x2
        dict set places $net [list $ty $half]
    }
    return $places
}

proc drop {x place} {
    lassign $place y half
    rect via2 [expr {$x - 0.1}] [expr {$y - $half + 0.05}] [expr {$x + 0.1}] [expr {$y + $half - 0.05}]
}

# Tie a finger's gate to both of its strips on Metal1
proc tie_gate {x y width length} {
    set left [expr {$x - $length / 2.0 - 0.34}]
    set right [expr {$x + $length / 2.0 + 0.34}]
    foreach sign {1 -1} {
        set pad [expr {$y + $sign * ($width / 2.0 + 0.22)}]
        set inner [expr {$y + $sign * ($width / 2.0 - 0.5)}]
        rect m1 $left [expr {$pad - 0.105}] $right [expr {$pad + 0.105}]
        rect m1 $left $inner [expr {$left + 0.3}] $pad
        rect m1 [expr {$right - 0.3}] $inner $right $pad
    }
}

# Draw an array of unit fingers, each on its own diffusion, with dummies at both
# ends of every row and the gates of all other fingers joined on Metal3
proc unit_array {name device width length rows units gate cx cy} {
    set count [expr {[llength [lindex $rows 0]] + 2}]
    set pitch_x [expr {$length + 0.89}]
    set pitch_y [expr {$width + 0.94}]
    set levels [llength $rows]
    puts "refosc_tail: $name, $levels x $count fingers of $width/$length um"
    lassign [place $name $device $cx $cy w $width l $length nf $count m $levels doverlap 0 \
        guard 1 conn_gates 0 gate_ring 0 doports 0 viagl 100 viagr 100] ring_x ring_y

    set first [expr {$cx + (1 - ($count - 1) / 2.0) * $pitch_x - $length / 2.0 - 0.19}]
    set last [expr {$cx + ($count - 2 - ($count - 1) / 2.0) * $pitch_x + $length / 2.0 + 0.19}]
    set pad [expr {$width / 2.0 + 0.22}]
    for {set level 0} {$level < $levels} {incr level} {
        set y [expr {$cy + ($level - ($levels - 1) / 2.0) * $pitch_y}]
        set row [lindex $rows $level]

        # Lay one track for each net of the row
        set nets {}
        foreach label $row {
            foreach net [lrange [dict get $units $label] 0 1] {
                if {$net ni $nets} {lappend nets $net}
            }
        }
        set places [row_tracks $nets $y $width [expr {$first - 0.3}] [expr {$last + 0.3}]]
        if {[dict exists $places VDD]} {
            lassign [dict get $places VDD] ty th
            set ring_right [expr {$cx + $ring_x}]
            track VDD $ty $th $last $ring_right
            drop $ring_right [list $ty $th]
        }

        # Drop each strip onto its track, drains alternately left and right
        for {set column 0} {$column < $count} {incr column} {
            set x [expr {$cx + ($column - ($count - 1) / 2.0) * $pitch_x}]
            set left [expr {$x - $length / 2.0 - 0.19}]
            set right [expr {$x + $length / 2.0 + 0.19}]
            if {$column == 0 || $column == $count - 1} {
                tie_gate $x $y $width $length
                set outer [expr {$column == 0 ? $cx - $ring_x : $cx + $ring_x}]
                set strip [expr {$column == 0 ? $left : $right}]
                rect m1 $outer [expr {$y - $width / 2.0 + 0.5}] $strip [expr {$y + $width / 2.0 - 0.5}]
                continue
            }
            lassign [dict get $units [lindex $row [expr {$column - 1}]]] drain source tied
            if {$column % 2} {lassign [list $right $left] left right}
            drop $left [dict get $places $drain]
            drop $right [dict get $places $source]
            if {$tied eq "tied"} {
                tie_gate $x $y $width $length
                continue
            }
            set half [expr {($length - 0.32) / 2.0}]
            foreach sign {1 -1} {
                set py [expr {$y + $sign * $pad}]
                rect via2 [expr {$x - $half}] [expr {$py - 0.1}] [expr {$x + $half}] [expr {$py + 0.1}]
            }
        }
    }

    # Join the gate contacts of neighbouring rows into one Metal3 line each
    set x1 [expr {$first + 0.2}]
    set x2 [expr {$last - 0.2}]
    set bottom [expr {$cy - ($levels - 1) / 2.0 * $pitch_y - $pad}]
    track $gate [expr {$bottom - 0.15}] 0.3 $x1 $x2
    for {set level 0} {$level < $levels - 1} {incr level} {
        set y [expr {$bottom + $level * $pitch_y + 2 * $pad}]
        track $gate [expr {$y + ($pitch_y - 2 * $pad) / 2.0}] [expr {($pitch_y - 2 * $pad) / 2.0 + 0.15}] $x1 $x2
    }
    set top [expr {$bottom + ($levels - 1) * $pitch_y + 2 * $pad}]
    track $gate [expr {$top + 0.15}] 0.3 $x1 $x2
    return [list $ring_x $ring_y]
}

# Draw a row of fingers that share their strips, with Metal1 gates brought out
# over the top of the guard ring, which carries no contacts there
proc strip_row {name device width length strips gates cx cy} {
    set count [llength $gates]
    set pitch [expr {$length + 0.38}]
    puts "refosc_tail: $name, $count fingers of $width/$length um"
    lassign [place $name $device $cx $cy w $width l $length nf $count guard 1 conn_gates 0 \
        gate_ring 0 doports 0 viagate 0 full_metal 0 gtc 0] ring_x ring_y

    # Drop each strip onto its track
    set nets [lsort -unique $strips]
    set x1 [expr {$cx - $count / 2.0 * $pitch}]
    set x2 [expr {$cx + $count / 2.0 * $pitch}]
    set places [row_tracks $nets $cy $width [expr {$x1 - 0.3}] [expr {$x2 + 0.3}]]
    for {set strip 0} {$strip <= $count} {incr strip} {
        drop [expr {$cx + ($strip - $count / 2.0) * $pitch}] [dict get $places [lindex $strips $strip]]
    }

    # Join each run of gates on one net and lift it to its track above the ring
    set pad [expr {$cy + $width / 2.0 + 0.22}]
    set lift [expr {$cy + $ring_y + 0.7}]
    set level 0
    set start 0
    for {set finger 1} {$finger <= $count} {incr finger} {
        set net [lindex $gates $start]
        if {$finger < $count && [lindex $gates $finger] eq $net} {continue}
        set a [expr {$cx + ($start - ($count - 1) / 2.0) * $pitch - $length / 2.0 + 0.02}]
        set b [expr {$cx + ($finger - 1 - ($count - 1) / 2.0) * $pitch + $length / 2.0 - 0.02}]
        set x [expr {($a + $b) / 2.0}]
        set ty [expr {$lift + 0.9 + 1.2 * $level}]
        rect m1 $a [expr {$pad - 0.08}] $b [expr {$pad + 0.08}]
        set bottom [expr {2 * $cy - $pad}]
        set half [expr {max(0.3, ($b - $a) / 2.0)}]
        rect m1 [expr {$x - $half}] [expr {$bottom - 0.08}] [expr {$x + $half}] [expr {$bottom + 0.08}]
        rect m1 [expr {$x - 0.15}] $pad [expr {$x + 0.15}] $lift
        rect m1 [expr {$x - 0.2}] [expr {$lift - 0.2}] [expr {$x + 0.2}] [expr {$lift + 0.2}]
        rect via1 [expr {$x - 0.1}] [expr {$lift - 0.1}] [expr {$x + 0.1}] [expr {$lift + 0.1}]
        rect m2 [expr {$x - 0.2}] [expr {$lift - 0.2}] [expr {$x + 0.2}] $ty
        track $net $ty 0.35 [expr {$x - 0.6}] [expr {$x + 0.6}]
        drop $x [list $ty 0.35]
        incr level
        set start $finger
    }

    # Tie the ring to VSS from below
    set ring_bottom [expr {$cy - $ring_y}]
    set tap [expr {$ring_bottom - 0.7}]
    rect m1 [expr {$cx - 0.3}] [expr {$tap - 0.3}] [expr {$cx + 0.3}] $ring_bottom
    rect via1 [expr {$cx - 0.15}] [expr {$tap - 0.15}] [expr {$cx + 0.15}] [expr {$tap + 0.15}]
    rect m2 [expr {$cx - 0.3}] [expr {$tap - 0.3}] [expr {$cx + 0.3}] [expr {$tap + 0.3}]
    drop $cx [list $tap 0.35]
    track VSS $tap 0.35 $cx -$::rail_x
    return [list $ring_x [expr {$ring_y + 1.5 + 1.2 * $level}]]
}

# Run Metal3 from a guard ring's side to its rail at the edge of the cell
proc rail_jog {net x y} {
    global rail_x
    set rail [expr {$net eq "VSS" ? -$rail_x : $rail_x}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.25}] [expr {$x + 0.1}] [expr {$y + 0.25}]
    track $net $y 0.35 $x $rail
}

# Draw a row of resistor segments and wire their ends: VSS to the guard ring,
# pairs of ends on one inner net bridged, and the rest lifted to tracks above
proc resistor_row {name device width length segments places cx cy ring} {
    global markers_list
    set count [llength $segments]
    set pitch [expr {$width + 0.48}]
    puts "refosc_tail: $name, $count segments of $width/$length um"
    lassign [place $name $device $cx $cy w $width l $length nx $count bar 0 guard $ring \
        viagl 100 doports 0] ring_x ring_y

    # Mark the body for EXTBlock, and rhigh for nSD as well
    set body_x [expr {($count * $pitch - 0.48) / 2.0 + 0.18}]
    set body_y [expr {$length / 2.0 + 0.43 + 0.18}]
    set box [list [expr {$cx - $body_x}] [expr {$cy - $body_y}] [expr {$cx + $body_x}] [expr {$cy + $body_y}]]
    lappend markers_list [list 111 0 {*}$box]
    if {$device eq "rhigh"} {lappend markers_list [list 7 0 {*}$box]}

    set pad_half [expr {min(0.43, $width / 2.0 - 0.07)}]
    foreach side {0 1} sign {1 -1} {
        set py [expr {$cy + $sign * ($length / 2.0 + 0.24)}]
        set ends {}
        for {set index 0} {$index < $count} {incr index} {
            dict lappend ends [lindex $segments $index $side] $index
        }
        dict for {net indices} $ends {
            if {$net eq "VSS" && $ring} {
                foreach index $indices {
                    set x [expr {$cx + ($index - ($count - 1) / 2.0) * $pitch}]
                    rect m1 [expr {$x - 0.2}] $py [expr {$x + 0.2}] [expr {$cy + $sign * $ring_y}]
                }
            } elseif {[dict exists $places $net]} {
                foreach index $indices {
                    set x [expr {$cx + ($index - ($count - 1) / 2.0) * $pitch}]
                    set half [expr {min(0.2, $pad_half)}]
                    lassign [dict get $places $net] ty th
                    rect m2 [expr {$x - $half}] $py [expr {$x + $half}] $ty
                    track $net $ty $th [expr {$x - 0.5}] [expr {$x + 0.5}]
                    drop $x [list $ty $th]
                }
            } else {
                set a [expr {$cx + ([lindex $indices 0] - ($count - 1) / 2.0) * $pitch}]
                set b [expr {$cx + ([lindex $indices end] - ($count - 1) / 2.0) * $pitch}]
                if {[lindex $indices end] - [lindex $indices 0] == [llength $indices] - 1} {
                    rect m2 [expr {$a - $pad_half}] [expr {$py - 0.185}] [expr {$b + $pad_half}] [expr {$py + 0.185}]
                } else {
                    rect m3 [expr {$a - $pad_half}] [expr {$py - 0.185}] [expr {$b + $pad_half}] [expr {$py + 0.185}]
                    foreach index $indices {
                        drop [expr {$cx + ($index - ($count - 1) / 2.0) * $pitch}] [list $py 0.185]
                    }
                }
            }
        }
    }
    if {$ring} {rail_jog VSS [expr {$cx - $ring_x}] $cy}
}

# Give each net of a resistor band its track above the segments
proc band_places {nets y} {
    set places {}
    foreach net $nets {
        dict set places $net [list [expr {$y + 0.6 + 1.2 * [dict size $places]}] 0.4]
    }
    return $places
}

# Write a GDS library of marker rectangles, which Magic copies unread
# Magic writes rppd and rhigh without EXTBlock and rhigh without nSD, and then
# reads them back as plain poly, so the markers come from this cell instead.
proc record {code {data ""}} {
    binary format SSa* [expr {4 + [string length $data]}] $code $data
}

proc write_markers {path name rects} {
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set text [expr {[string length $name] % 2 ? "$name\0" : $name}]
    set data [record 0x0002 [binary format S 600]]
    append data [record 0x0102 $stamp] [record 0x0206 $text]
    append data [record 0x0305 [binary format H16H16 3e4189374bc6a7ef 3944b82fa09b5a54]]
    append data [record 0x0502 $stamp] [record 0x0606 $text]
    foreach item $rects {
        lassign $item layer datatype x1 y1 x2 y2
        set points [lmap value [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {expr {round($value * 1000)}}]
        append data [record 0x0800] [record 0x0D02 [binary format S $layer]] [record 0x0E02 [binary format S $datatype]]
        append data [record 0x1003 [binary format I* $points]] [record 0x1100]
    }
    append data [record 0x0700] [record 0x0400]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

drc off
cellname create refosc_tail
load refosc_tail
set tracks {}
set markers_list {}

# Place the degeneration segments at the bottom
set places [band_places {S4 SL0 SL1 SL2 S3 SB} [expr {$tail_segment / 2.0 + 1.8}]]
resistor_row tail_resistor rppd $segment_width $tail_segment $tail_segments $places -8 0 1
resistor_row reference_resistor rppd $segment_width $reference_segment $reference_segments $places 20 0 1
set y [expr {[lindex [dict get $places SB] 0] + 0.4 + $band_gap}]

# Place the mirror array above them, its rows in three abutting guard rings
# No finger may sit more than 20 um from a substrate tie (LU.b), so the rings
# share their sides between rows 1 and 2 and between rows 2 and 3.
set pitch_y [expr {$mirror_width + 0.94}]
set y [expr {$y + 0.6}]
foreach name {mirror_low mirror_middle mirror_high} rows [list \
        [lrange $mirror_rows 0 1] [lrange $mirror_rows 2 2] [lrange $mirror_rows 3 4]] {
    set ring_y [expr {[llength $rows] * $pitch_y / 2.0 + 0.12}]
    set mirror [unit_array $name sg13_hv_nmos $mirror_width $mirror_length $rows $mirror_units IREF 0 [expr {$y + $ring_y}]]
    if {$name eq "mirror_low"} {
        rail_jog VSS [expr {-[lindex $mirror 0]}] [expr {$y + $ring_y}]
    } else {
        # Bridge the side metal of two rings where they share a corner
        foreach x [list [expr {-[lindex $mirror 0]}] [lindex $mirror 0]] {
            rect m1 [expr {$x - 0.105}] [expr {$y - 0.6}] [expr {$x + 0.105}] [expr {$y + 0.6}]
            rect m2 [expr {$x - 0.145}] [expr {$y - 0.6}] [expr {$x + 0.145}] [expr {$y + 0.6}]
        }
    }
    set y [expr {$y + 2 * $ring_y}]
}
set y [expr {$y + 0.6 + $band_gap}]

# Place the band switches and the VTUNE transconductor
set half_y [expr {$switch_width / 2.0 + 0.6}]
set switches [strip_row switches sg13_hv_nmos $switch_width $switch_length \
    {D0 TAIL D1 TAIL D2 TAIL D2 TAIL} {EN0 EN1 EN1 EN2 EN2 EN2 EN2} 0 [expr {$y + $half_y}]]
set y [expr {$y + $half_y + [lindex $switches 1] + $band_gap}]
set half_y [expr {$transconductor_width / 2.0 + 0.6}]
set transconductor [strip_row transconductor sg13_hv_nmos $transconductor_width $transconductor_length \
    {ST TD ST TD ST TD ST TD ST TD ST} {VTUNE VTUNE VTUNE VTUNE VTUNE VTUNE VTUNE VTUNE VTUNE VTUNE} 0 [expr {$y + $half_y}]]
set y [expr {$y + $half_y + [lindex $transconductor 1] + $band_gap + 0.8}]

# Place the PMOS mirrors in their wells
foreach {name width length rows units gate} [list \
        bias $bias_width $bias_length $bias_rows $bias_units PB \
        slice $slice_width $slice_length $slice_rows $slice_units TD] {
    set half_y [expr {[llength $rows] * ($width + 0.94) / 2.0 + 1.4}]
    set array [unit_array $name sg13_hv_pmos $width $length $rows $units $gate 0 [expr {$y + $half_y}]]
    set y [expr {$y + $half_y + [lindex $array 1] + 0.8 + $band_gap}]
}

# Place the long bias resistors and the plate bias divider
set cy [expr {$y + $bias_segment / 2.0 + 1.0}]
set places [band_places {ST VBH VBL} [expr {$cy + $bias_segment / 2.0 + 1.8}]]
resistor_row bias_resistor rppd $segment_width $bias_segment $bias_segments $places -6 $cy 1
resistor_row low_resistor rppd $segment_width $low_slice_segment {{VBL VSS}} $places 22 $cy 1
set y [expr {[lindex [dict get $places VBL] 0] + 0.4 + $band_gap}]
set cy [expr {$y + $plate_segment / 2.0 + 0.8}]
set places [band_places {VDD VMID VSS} [expr {$cy + $plate_segment / 2.0 + 1.4}]]
resistor_row plate_resistor rhigh $plate_width $plate_segment $plate_segments $places 0 $cy 0
set y [expr {[lindex [dict get $places VSS] 0] + 0.4 + $band_gap}]

# Place the reference filter, nine plates joined in columns by the generator
puts "refosc_tail: filter, 3 x 3 plates of $filter_side um"
set pitch [expr {$filter_side + 1.8}]
set half [expr {1.5 * $pitch - 0.3}]
set filter_y [expr {$y + 2.5 + $half}]
place filter cap_cmim 0 $filter_y w $filter_side l $filter_side nx 3 ny 3 guard 0 doports 0

# Join the bottom plates across the columns and to the VSS rail
foreach x [list [expr {-$pitch / 2.0}] [expr {$pitch / 2.0}]] {
    rect m5 [expr {$x - 0.4}] [expr {$filter_y - $half}] [expr {$x + 0.4}] [expr {$filter_y + $half}]
}
rect m5 -$rail_x [expr {$filter_y - 3}] [expr {-$half + 1}] [expr {$filter_y + 3}]
rect via4 [expr {-$rail_x - 1.2}] [expr {$filter_y - 2.8}] [expr {-$rail_x + 1.2}] [expr {$filter_y + 2.8}]

# Join the top plates below the array and bring them down to IREF
set bar_y [expr {$filter_y - $half - 2.5}]
foreach column {-1 0 1} {
    set x [expr {$column * $pitch}]
    rect m6 [expr {$x - 0.82}] $bar_y [expr {$x + 0.82}] [expr {$filter_y - $half + 1.9}]
}
rect m6 [expr {-$pitch - 0.82}] [expr {$bar_y - 0.82}] [expr {$pitch + 0.82}] [expr {$bar_y + 0.82}]

# Draw the spines, dropping onto every track of their net
puts "refosc_tail: spines"
set total 0
foreach {net width} $spines {set total [expr {$total + $width + $spine_gap}]}
set x [expr {-$total / 2.0}]
set spine_x {}
foreach {net width} $spines {
    dict set spine_x $net [list [expr {$x + $width / 2.0}] $width]
    set x [expr {$x + $width + $spine_gap}]
}
dict set spine_x VSS [list -$rail_x 3]
dict set spine_x VDD [list $rail_x 3]
set reach {}
dict for {net place} $spine_x {
    lassign $place x width
    set half [expr {$width / 2.0}]
    set low {}
    set high {}
    foreach item $tracks {
        lassign $item name ty th x1 x2
        if {$name ne $net} continue
        if {$x - $half < $x1} {rect m3 [expr {$x - $half}] [expr {$ty - $th}] $x1 [expr {$ty + $th}]}
        if {$x + $half > $x2} {rect m3 $x2 [expr {$ty - $th}] [expr {$x + $half}] [expr {$ty + $th}]}
        set vh [expr {max(0.15, $th - 0.1)}]
        rect via3 [expr {$x - $half + 0.1}] [expr {$ty - $vh}] [expr {$x + $half - 0.1}] [expr {$ty + $vh}]
        set low [expr {$low eq "" ? $ty - $th : min($low, $ty - $th)}]
        set high [expr {$high eq "" ? $ty + $th : max($high, $ty + $th)}]
    }
    if {$net eq "IREF"} {set high [expr {$bar_y + 0.5}]}
    if {$net eq "VSS"} {set high [expr {$filter_y + 3}]}
    dict set reach $net [list $low $high]
    rect m4 [expr {$x - $half}] [expr {$low - 0.2}] [expr {$x + $half}] [expr {$high + 0.2}]
}

# Drop the top plates onto the IREF spine
lassign [dict get $spine_x IREF] x
rect m5 [expr {$x - 0.8}] [expr {$bar_y - 0.8}] [expr {$x + 0.8}] [expr {$bar_y + 0.8}]
rect via5 [expr {$x - 0.7}] [expr {$bar_y - 0.7}] [expr {$x + 0.7}] [expr {$bar_y + 0.7}]
rect via4 [expr {$x - 0.4}] [expr {$bar_y - 0.6}] [expr {$x + 0.4}] [expr {$bar_y + 0.6}]

# Label the ports in the schematic's order on their spines
puts "refosc_tail: ports"
set index 0
foreach net {IREF TAIL VBL VBH VMID VTUNE EN0 EN1 EN2 VDD VSS} {
    lassign [dict get $spine_x $net] x width
    lassign [dict get $reach $net] low high
    set y [expr {($low + $high) / 2.0}]
    pin $net [incr index] m4 [expr {$x - $width / 2.0}] $y [expr {$x + $width / 2.0}] $y
}

# Add the resistor markers as a cell that Magic writes unchanged
file mkdir [file dirname $output]
write_markers $markers refosc_tail_markers $markers_list
gds readonly true
gds read $markers
load refosc_tail
box values 0 0 0 0
getcell refosc_tail_markers
puts "refosc_tail: [llength $markers_list] resistor markers"

gds write $output
puts "refosc_tail: wrote $output"
quit -noprompt
