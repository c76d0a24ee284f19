# Amplifier core layout

# Schematic devices: type, width and fingers of one instance, length,
# separate instances, dummy gates at each end of the row
array set device {
    MB    {nmos   2.0  1  0.5   1  0}
    M7    {nmos   4.0  1  0.5   1  0}
    M1    {nmos  24.0  4  0.25  1  1}
    M10   {nmos   6.7  1  0.5   1  0}
    M4    {nmos  80.0  8  0.5   1  0}
    M5    {nmos  64.0  8  0.25  1  0}
    M8    {pmos   4.0  1  0.5   1  0}
    M2    {pmos  24.0  4  0.25  1  1}
    M3    {pmos  48.0  8  0.25  1  1}
    M9    {pmos   4.0  1  0.25  1  0}
    M11   {pmos   2.0  1  0.25  1  0}
    M12   {pmos  96.0 12  0.25  1  0}
    M6    {pmos  48.0  6  0.5   1  0}
    MAGC  {pmos  40.0  8  0.13  1  0}
    MAGC2 {pmos  24.0  4  0.13  1  0}
}

# Schematic resistors, w = 0.5 um: total length, segments in series
set res_width 0.5
array set resistor {
    RB {100.0 10}
    R1 {30.0 4}
    RF {41.0 4}
}

# Sink filter capacitor, cmim side (um)
set cap_side 30.0

# Row and ring geometry (um)
set contact 0.16
set contact_gate 0.11
set rail_gap 0.70
set gate_gap 0.80
set side_gap 0.40
set band 0.36
set well_over 0.24

# Start from an empty folder, because Magic reads stale generated cells of the same name
set outdir [file join [pwd] build layout]
file delete -force $outdir
file mkdir $outdir
cd $outdir
load tia -force
box 0 0 0 0

# Snap to the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Measure heights in a row from its rail, which lies away from the channel
proc ry {name offset} {
    global row
    lassign $row($name) x y width flip
    if {$flip} {
        return [expr {$y + $width - $offset}]
    }
    return [expr {$y + $offset}]
}

proc rrect {name layer x1 dy1 x2 dy2} {
    rect $layer $x1 [ry $name $dy1] $x2 [ry $name $dy2]
}

# Read the device table
proc fingers {name} {
    global device
    lassign $device($name) type width fingers length count
    return [expr {$fingers * $count}]
}

proc finger_width {name} {
    global device
    lassign $device($name) type width fingers
    return [expr {$width / $fingers}]
}

proc gate_length {name} {
    global device
    return [lindex $device($name) 3]
}

# Spell a row as d for each dummy gate and a for each finger
proc pattern {name} {
    global device
    set dummies [string repeat d [lindex $device($name) 5]]
    return "$dummies[string repeat a [fingers $name]]$dummies"
}

# Draw a row of fingers inside its guard ring
# The diffusion starts at x, and its edge on the gate side lies at ygate.
proc finger_row {name type width length fingers x ygate} {
    global row column gate_strip contact contact_gate rail_gap gate_gap side_gap band well_over
    set pitch [expr {$length + $contact + 2 * $contact_gate}]
    set count [string length $fingers]
    set diff_width [expr {0.30 + $count * $pitch}]
    set flip [expr {$type eq "pmos"}]
    set y [expr {$flip ? $ygate : $ygate - $width}]
    set row($name) [list $x $y $width $flip $diff_width $pitch]
    if {$type eq "nmos"} {
        lassign {ndiff ndc psd psc} diff diff_contact tap tap_contact
    } else {
        lassign {pdiff pdc nsd nsc} diff diff_contact tap tap_contact
    }

    # Paint the well
    set ring_left [expr {$x - $side_gap - $band}]
    set ring_right [expr {$x + $diff_width + $side_gap + $band}]
    set ring_rail [expr {-$rail_gap - $band}]
    set ring_gate [expr {$width + $gate_gap + $band}]
    if {$flip} {
        rrect $name nwell [expr {$ring_left - $well_over}] [expr {$ring_rail - $well_over}] \
            [expr {$ring_right + $well_over}] [expr {$ring_gate + $well_over}]
    }

    # Paint diffusion, gates and contacts
    rrect $name $diff $x 0 [expr {$x + $diff_width}] $width
    set first_gate ""
    for {set i 0} {$i <= $count} {incr i} {
        set center [expr {$x + 0.15 + $i * $pitch}]
        set column($name,$i) $center
        rrect $name $diff_contact [expr {$center - 0.08}] 0.07 [expr {$center + 0.08}] [expr {$width - 0.07}]
        if {$i == $count} break
        set gate_left [expr {$center + 0.08 + $contact_gate}]
        set gate_right [expr {$gate_left + $length}]
        if {[string index $fingers $i] eq "d"} {
            set middle [expr {($gate_left + $gate_right) / 2}]
            rrect $name poly $gate_left -0.20 $gate_right [expr {$width + 0.18}]
            rrect $name poly [expr {$middle - 0.15}] -0.50 [expr {$middle + 0.15}] -0.20
            rrect $name pc [expr {$middle - 0.08}] -0.43 [expr {$middle + 0.08}] -0.27
        } else {
            rrect $name poly $gate_left -0.18 $gate_right [expr {$width + 0.20}]
            if {$first_gate eq ""} {set first_gate $gate_left}
            set last_gate $gate_right
        }
    }

    # Join the gates on a bar with its strap on metal 2
    set span [expr {$last_gate - $first_gate}]
    if {$span < 0.60} {
        set first_gate [expr {$first_gate - (0.60 - $span) / 2}]
        set last_gate [expr {$first_gate + 0.60}]
    }
    rrect $name poly $first_gate [expr {$width + 0.20}] $last_gate [expr {$width + 0.50}]
    rrect $name metal1 [expr {$first_gate + 0.02}] [expr {$width + 0.20}] [expr {$last_gate - 0.02}] [expr {$width + 0.50}]
    rrect $name metal2 [expr {$first_gate + 0.02}] [expr {$width + 0.20}] [expr {$last_gate - 0.02}] [expr {$width + 0.50}]
    rrect $name pc [expr {$first_gate + 0.07}] [expr {$width + 0.27}] [expr {$last_gate - 0.07}] [expr {$width + 0.43}]
    rrect $name via1 [expr {$first_gate + 0.07}] [expr {$width + 0.25}] [expr {$last_gate - 0.07}] [expr {$width + 0.45}]
    set gate_strip($name) [list [expr {$first_gate + 0.02}] [ry $name [expr {$width + 0.35}]] [expr {$last_gate - 0.02}]]

    # Cover the columns, and run the sources to the ring
    # Columns stay at the minimum width away from the vias to limit their coupling.
    set active 0
    for {set i 0} {$i <= $count} {incr i} {
        set center $column($name,$i)
        set left_finger [string index $fingers [expr {$i - 1}]]
        if {$left_finger ni {d ""}} {incr active}
        set is_drain [expr {$left_finger ni {d ""} && $active % 2 == 1}]
        if {$is_drain} {
            rrect $name metal1 [expr {$center - 0.08}] 0.02 [expr {$center + 0.08}] [expr {$width - 0.02}]
        } else {
            rrect $name metal1 [expr {$center - 0.08}] [expr {$ring_rail + $band / 2}] [expr {$center + 0.08}] [expr {$width - 0.02}]
        }
    }

    # Tie the dummy gates to the ring
    for {set i 0} {$i < $count} {incr i} {
        if {[string index $fingers $i] ne "d"} continue
        set outer [expr {$i == 0 ? 0 : $count}]
        set inner [expr {$i == 0 ? 1 : $count - 1}]
        rrect $name metal1 [expr {min($column($name,$outer), $column($name,$inner)) - 0.11}] \
            [expr {$ring_rail + $band / 2}] [expr {max($column($name,$outer), $column($name,$inner)) + 0.11}] -0.20
    }

    # Draw the guard ring
    set inset [expr {($band - $contact) / 2}]
    set metal_inset [expr {($band - 0.30) / 2}]
    foreach {x1 dy1 x2 dy2} [list \
        $ring_left $ring_rail $ring_right [expr {$ring_rail + $band}] \
        $ring_left [expr {$ring_gate - $band}] $ring_right $ring_gate \
        $ring_left $ring_rail [expr {$ring_left + $band}] $ring_gate \
        [expr {$ring_right - $band}] $ring_rail $ring_right $ring_gate] {
        rrect $name $tap $x1 $dy1 $x2 $dy2
        rrect $name metal1 [expr {$x1 + $metal_inset}] [expr {$dy1 + $metal_inset}] [expr {$x2 - $metal_inset}] [expr {$dy2 - $metal_inset}]
        rrect $name $tap_contact [expr {$x1 + $inset}] [expr {$dy1 + $inset}] [expr {$x2 - $inset}] [expr {$dy2 - $inset}]
    }
    return [list $ring_left $ring_right]
}

# Lay a metal 2 strap over the drains of one device in a row
# The strap ends at the outer drains, or at the points in reach, to keep its load small.
proc strap {name letter dy1 dy2 reach} {
    global row column strap_x
    set fingers $row($name,fingers)
    set count [string length $fingers]
    set active 0
    set ends $reach
    for {set i 1} {$i <= $count} {incr i} {
        set left_finger [string index $fingers [expr {$i - 1}]]
        if {$left_finger ne "d"} {incr active}
        if {$left_finger eq $letter && $active % 2 == 1} {
            set center $column($name,$i)
            rrect $name metal1 [expr {$center - 0.11}] $dy1 [expr {$center + 0.11}] $dy2
            rrect $name via1 [expr {$center - 0.10}] [expr {$dy1 + 0.05}] [expr {$center + 0.10}] [expr {$dy2 - 0.05}]
            lappend ends $center
        }
    }
    set ends [lsort -real $ends]
    set left [expr {[lindex $ends 0] - 0.15}]
    set right [expr {max([lindex $ends end] + 0.15, $left + 0.60)}]
    rrect $name metal2 $left $dy1 $right $dy2
    set strap_x($name) [list $left $right]
    return [list [ry $name $dy1] [ry $name $dy2]]
}

# Run metal 3 up or down, with a via 2 at each listed height range
proc riser {net x y1 y2 ranges {width 0.20}} {
    global risers
    set half [expr {$width / 2}]
    rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    lappend risers [list $net [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]]
    foreach range $ranges {
        lassign $range bottom top
        rect via2 [expr {$x - $half}] [expr {$bottom + 0.05}] [expr {$x + $half}] [expr {$top - 0.05}]
    }
}

# Order a height range
proc span {range} {
    lassign $range bottom top
    return [list [expr {min($bottom, $top)}] [expr {max($bottom, $top)}]]
}

# Locate a gate strap
proc gate_range {name} {
    global gate_strip
    lassign $gate_strip($name) x1 y x2
    return [list [expr {$y - 0.15}] [expr {$y + 0.15}]]
}

proc gate_x {name} {
    global gate_strip
    lassign $gate_strip($name) x1 y x2
    return [expr {($x1 + $x2) / 2}]
}

# Spread the M2 pairs (a) evenly among the M3 pairs (b) of the stage-2 mirror
proc mirror_pattern {} {
    global device
    if {[finger_width M2] != [finger_width M3] || [gate_length M2] != [gate_length M3]} {
        error "M2 and M3 need equal fingers to share a row"
    }
    if {[fingers M2] % 2 || [fingers M3] % 2} {
        error "M2 and M3 need even finger counts to form pairs"
    }
    set diode_pairs [expr {[fingers M2] / 2}]
    set output_pairs [expr {[fingers M3] / 2}]
    set pairs [expr {$diode_pairs + $output_pairs}]
    set order [lrepeat $pairs b]
    for {set i 0} {$i < $diode_pairs} {incr i} {
        lset order [expr {int(floor(($i + 0.5) * $pairs / double($diode_pairs)))}] a
    }
    set dummies [string repeat d [lindex $device(M2) 5]]
    set row $dummies
    foreach pair $order {append row $pair$pair}
    return $row$dummies
}

# Stack the metal 2 tracks of the channel between the NMOS and PMOS rows
set nmos_names {MB M7 M1 M10 M4 M5}
set pmos_names {M8 MIRROR M9 M11 M12 M6}
set nmos_height 0
foreach name $nmos_names {
    set height [expr {[finger_width $name] + $rail_gap + $band}]
    if {$height > $nmos_height} {set nmos_height $height}
}
set channel_bottom [expr {$nmos_height + $gate_gap + $band}]
# Channel tracks: net, width and space above
# Leave twice the space on both sides of out, to keep its coupling to n2 and boost small.
set track_list {ib 0.38 0.30 sink_gate 0.38 0.30 n1 0.38 0.30 n2 0.38 0.60 out 1.00 0.60 boost 0.38 0.30 pb 0.38 0.30}
set level [expr {$channel_bottom + 0.50}]
foreach {net width space} $track_list {
    set track($net) [list $level [expr {$level + $width}]]
    set level [expr {$level + $width + $space}]
}
set channel_top [expr {$level + 0.20}]
set nmos_gate [expr {$channel_bottom - $gate_gap - $band}]
set pmos_gate [expr {$channel_top + $gate_gap + $band}]
set res_top [expr {$channel_bottom - 0.30}]

# Place a resistor and join its segments at alternate ends
# Pad positions follow the kit's rppd cell, whose heads add 0.43 um at each end.
proc place_resistor {name left top} {
    global resistor res_width ends extblock
    lassign $resistor($name) total segments
    set length [expr {$total / $segments}]
    set height [expr {$length + 0.86}]
    box [snap $left]um [snap [expr {$top - $height}]]um [snap $left]um [snap [expr {$top - $height}]]um
    magic::gencell sg13g2::rppd $name w $res_width l $length nx $segments bar 0 guard 0 doports 0
    select cell $name
    lassign [box values] llx lly urx ury
    select clear
    set pitch [expr {$segments > 1 ? ($urx - $llx - $res_width) / ($segments - 1) : 0}]
    set pad_top [expr {$ury - 0.19}]
    set pad_bottom [expr {$lly + 0.19}]
    for {set k 0} {$k < $segments - 1} {incr k} {
        set pad_y [expr {$k % 2 == 0 ? $pad_bottom : $pad_top}]
        set left [expr {$llx + 0.25 + $k * $pitch}]
        rect metal2 [expr {$left - 0.18}] [expr {$pad_y - 0.185}] [expr {$left + $pitch + 0.18}] [expr {$pad_y + 0.185}]
    }
    set last_y [expr {($segments - 1) % 2 == 1 ? $pad_top : $pad_bottom}]
    set ends($name) [list [expr {$llx + 0.25}] $pad_top [expr {$llx + 0.25 + ($segments - 1) * $pitch}] $last_y]
    lappend extblock [snap [expr {$llx - 0.18}]] [snap [expr {$lly - 0.18}]] [snap [expr {$urx + 0.18}]] [snap [expr {$ury + 0.18}]]

    # Grow the end pads to the metal 2 minimum area
    foreach {x y} $ends($name) {
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.25}] [expr {$x + 0.18}] [expr {$y + 0.25}]
    }
    return $urx
}

# Find the height range of a resistor end pad
proc pad_range {y} {
    return [list [expr {$y - 0.25}] [expr {$y + 0.25}]]
}

# Place the sink filter capacitor at the left edge, with RB beside it
box 0um 0um 0um 0um
magic::gencell sg13g2::cap_cmim CB w $cap_side l $cap_side doports 0
select cell CB
lassign [box values] cap_left cap_bottom cap_right cap_top
select clear
set extblock {}
set rb_right [place_resistor RB [expr {$cap_right + 1.0}] $res_top]

# Place the NMOS row
set row_start [expr {$rb_right + 1.0 + $side_gap + $band}]
set cursor $row_start
foreach name $nmos_names {
    set row($name,fingers) [pattern $name]
    lassign [finger_row $name nmos [finger_width $name] [gate_length $name] $row($name,fingers) $cursor $nmos_gate] left right
    set ring_of($name) [list $left $right]
    set cursor [expr {$right + $side_gap}]
}
set nmos_right [expr {$cursor - $side_gap}]

# Place the PMOS row
set cursor $row_start
foreach name $pmos_names {
    set source [expr {$name eq "MIRROR" ? "M2" : $name}]
    set row($name,fingers) [expr {$name eq "MIRROR" ? [mirror_pattern] : [pattern $name]}]
    lassign [finger_row $name pmos [finger_width $source] [gate_length $source] $row($name,fingers) $cursor $pmos_gate] left right
    set cursor [expr {$right + $side_gap}]
}
set pmos_right [expr {$cursor - $side_gap}]

# Place the gain-control PMOS in a well of their own on out
set cursor [expr {$pmos_right + 1.5 + $side_gap + $band}]
foreach name {MAGC2 MAGC} {
    set row($name,fingers) [pattern $name]
    lassign [finger_row $name pmos [finger_width $name] [gate_length $name] $row($name,fingers) $cursor $pmos_gate] left right
    set cursor [expr {$right + $side_gap}]
}

# Find a point along a row
proc middle {name fraction} {
    global row
    lassign $row($name) x y width flip diff_width
    return [expr {$x + $fraction * $diff_width}]
}

# Lay straps at the given heights
proc strap_set {name letter width centers {reach {}}} {
    set ranges {}
    foreach center $centers {
        lappend ranges [span [strap $name $letter [expr {$center - $width / 2}] [expr {$center + $width / 2}] $reach]]
    }
    return $ranges
}

# Strap the drains
foreach name {MB M8 M11} {
    set strap_of($name) [strap_set $name a 0.40 [list [expr {[finger_width $name] / 2}]] [gate_x $name]]
}
foreach name {M7 M1 M10 M4 M9 MAGC} {
    set strap_of($name) [strap_set $name a 0.40 [list [expr {[finger_width $name] / 2}]]]
}
set strap_of(MAGC2) [strap_set MAGC2 a 0.40 [list [expr {[finger_width MAGC2] / 2}]] [middle MAGC2 0.15]]
foreach name {M5 M6 M12} {
    set w [finger_width $name]
    set strap_of($name) [strap_set $name a 0.80 [list [expr {0.3 * $w}] [expr {0.7 * $w}]]]
}
set mirror_width [finger_width M2]
set strap_of(M3) [strap_set MIRROR b 0.60 [list [expr {0.3 * $mirror_width}]]]
set strap_of(M2) [strap_set MIRROR a 0.60 [list [expr {0.65 * $mirror_width}]]]

# Connect straps to a channel track
proc link {net x ranges {width 0.20}} {
    global track taps
    lappend ranges $track($net)
    set bottom [lindex $ranges 0 0]
    set top [lindex $ranges 0 1]
    foreach range $ranges {
        set bottom [expr {min($bottom, [lindex $range 0])}]
        set top [expr {max($top, [lindex $range 1])}]
    }
    riser $net $x $bottom $top $ranges $width
    lappend taps($net) $x
}

# Wire the bias
link ib [gate_x MB] [concat $strap_of(MB) [list [gate_range MB]]]
link sink_gate [gate_x M7] [list [gate_range M7]]
link pb $column(M7,1) $strap_of(M7)
link pb [gate_x M8] [concat $strap_of(M8) [list [gate_range M8]]]
link sink_gate [gate_x M10] [list [gate_range M10]]
link sink_gate [middle M4 0.3] [list [gate_range M4]]
link pb [middle M6 0.5] [list [gate_range M6]]

# Wire the input stage and the mirror
link n1 [middle M1 0.5] $strap_of(M1)
link n1 [middle MIRROR 0.4] $strap_of(M2)
link n1 [middle MIRROR 0.5] [list [gate_range MIRROR]]
link n2 [middle MIRROR 0.7] $strap_of(M3)
link n2 [middle M4 0.7] $strap_of(M4)

# Wire the boost mirror
# The M9 drain riser sits off the drain column to clear the gate riser.
link n1 [gate_x M9] [list [gate_range M9]]
link boost [expr {$column(M9,1) + 0.25}] $strap_of(M9)
link boost $column(M10,1) $strap_of(M10)
link boost [gate_x M11] [concat $strap_of(M11) [list [gate_range M11]]]
link boost [middle M12 0.5] [list [gate_range M12]]

# Wire the output stage
# Wide risers share the output current, and where M12 lies over M5 one riser serves both rows.
foreach fraction {0.15 0.3 0.7 0.85} {
    set x [middle M12 $fraction]
    lassign $strap_x(M5) left right
    set ranges $strap_of(M12)
    if {$x > $left + 0.2 && $x < $right - 0.2} {
        set ranges [concat $ranges $strap_of(M5)]
    }
    link out $x $ranges 0.40
}
link out [middle M5 0.8] $strap_of(M5) 0.40
link n2 [middle M5 0.65] [list [gate_range M5]]
foreach fraction {0.2 0.35 0.65 0.8} {
    link out [middle M6 $fraction] $strap_of(M6) 0.40
}
link n2 [middle MAGC2 0.15] $strap_of(MAGC2)

# Join the gain-control gates
lassign $gate_strip(MAGC2) x1 y x2
lassign $gate_strip(MAGC) x3 y x4
rect metal2 $x2 [expr {$y - 0.15}] $x3 [expr {$y + 0.15}]

# Tie the gain-control ring to out at its corner
lassign $row(MAGC2) x y width
set ring_edge [expr {$channel_top + $band / 2}]
set ring_x [expr {$x - $side_gap - $band / 2}]
rect via1 [expr {$ring_x - 0.10}] [expr {$ring_edge - 0.10}] [expr {$ring_x + 0.10}] [expr {$ring_edge + 0.10}]
rect metal2 [expr {$ring_x - 0.30}] [expr {$ring_edge - 0.15}] [expr {$ring_x + 0.30}] [expr {$ring_edge + 0.15}]
link out $ring_x [list [list [expr {$ring_edge - 0.15}] [expr {$ring_edge + 0.15}]]]

# Place R_F under the drains of MAGC, with R1 to its left
# The kit's rppd cell steps its segments by 0.98 um at w = 0.5 um.
set rf_left [expr {$column(MAGC,1) - 0.25}]
lassign $resistor(R1) total segments
set r1_left [expr {$rf_left - 1.0 - $res_width - ($segments - 1) * 0.98}]
if {$r1_left < $nmos_right + 1.0} {
    error "R1 overlaps the NMOS row"
}
place_resistor R1 $r1_left $res_top
place_resistor RF $rf_left $res_top

# Magic writes rppd without EXTBlock, so it goes in as a mask hint
property MASKHINTS_EXTBLOCK $extblock

# Wire the resistors
lassign $ends(RF) fb_x fb_y out_x out_y
lassign $strap_of(MAGC) fb_strap
riser fb $fb_x [lindex [pad_range $fb_y] 0] [lindex $fb_strap 1] [list [pad_range $fb_y] $fb_strap]
link out $out_x [list [pad_range $out_y]]
lassign $ends(R1) n2_x n2_y r1_out_x r1_out_y
link n2 $n2_x [list [pad_range $n2_y]]
link out $r1_out_x [list [pad_range $r1_out_y]]
lassign $ends(RB) gate_end_x gate_end_y ib_end_x ib_end_y
link sink_gate $gate_end_x [list [pad_range $gate_end_y]]
link ib $ib_end_x [list [pad_range $ib_end_y]]

# Bring the top plate of CB down to the sink_gate track
# The stack lies outside the bottom plate, which needs 0.6 um of metal 5 space.
lassign $track(sink_gate) bottom top
set stack_y [expr {($bottom + $top) / 2}]
set stack_x [expr {$cap_right + 1.2}]
rect metal6 [expr {$cap_right - 2.5}] [expr {$stack_y - 0.82}] [expr {$stack_x + 0.82}] [expr {$stack_y + 0.82}]
rect via5 [expr {$stack_x - 0.31}] [expr {$stack_y - 0.31}] [expr {$stack_x + 0.31}] [expr {$stack_y + 0.31}]
rect via4 [expr {$stack_x - 0.25}] [expr {$stack_y - 0.25}] [expr {$stack_x + 0.25}] [expr {$stack_y + 0.25}]
rect via3 [expr {$stack_x - 0.25}] [expr {$stack_y - 0.25}] [expr {$stack_x + 0.25}] [expr {$stack_y + 0.25}]
rect via2 [expr {$stack_x - 0.15}] [expr {$stack_y - 0.15}] [expr {$stack_x + 0.15}] [expr {$stack_y + 0.15}]
foreach layer {metal3 metal4} {
    rect $layer [expr {$stack_x - 0.35}] [expr {$stack_y - 0.35}] [expr {$stack_x + 0.35}] [expr {$stack_y + 0.35}]
}
lappend taps(sink_gate) $stack_x

# Tie the bottom plate of CB to the guard ring of MB
lassign $ring_of(MB) ring_left
set tie_x [expr {$ring_left + $band / 2}]
set tie_y [expr {$nmos_gate - 1.0}]
rect metal5 [expr {$cap_right - 0.5}] [expr {$tie_y - 0.50}] [expr {$tie_x + 0.25}] [expr {$tie_y + 0.50}]
foreach via {via1 via2 via3 via4} {
    rect $via [expr {$tie_x - 0.13}] [expr {$tie_y - 0.40}] [expr {$tie_x + 0.13}] [expr {$tie_y + 0.40}]
}
foreach layer {metal2 metal3 metal4} {
    rect $layer [expr {$tie_x - 0.18}] [expr {$tie_y - 0.45}] [expr {$tie_x + 0.18}] [expr {$tie_y + 0.45}]
}

# Draw the channel tracks
foreach {net width space} $track_list {
    set xs [lsort -real $taps($net)]
    lassign $track($net) bottom top
    rect metal2 [expr {[lindex $xs 0] - 0.20}] $bottom [expr {[lindex $xs end] + 0.20}] $top
}

# Check that no two risers come closer than the metal 3 space, unless they are one net and touch
set count [llength $risers]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $risers $i] net1 left1 bottom1 right1 top1
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $risers $j] net2 left2 bottom2 right2 top2
        set near [expr {$left2 < $right1 + 0.21 && $left1 < $right2 + 0.21 && $bottom2 < $top1 + 0.21 && $bottom1 < $top2 + 0.21}]
        set touch [expr {$left2 <= $right1 && $left1 <= $right2 && $bottom2 <= $top1 && $bottom1 <= $top2}]
        if {$near && ($net1 ne $net2 || !$touch)} {
            error "risers of $net1 and $net2 clash: [lindex $risers $i] [lindex $risers $j]"
        }
    }
}

# Label the ports
proc pin {name layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    port make
}
lassign $row(M5) x y width flip diff_width
pin vss metal1 [expr {$x + $diff_width / 2}] [expr {$y - $rail_gap - $band / 2}]
lassign $row(M6) x y width flip diff_width
pin vdd metal1 [expr {$x + $diff_width / 2}] [expr {$y + $width + $rail_gap + $band / 2}]
lassign $gate_strip(M1) x1 y x2
pin in metal2 [expr {($x1 + $x2) / 2}] $y
lassign $gate_strip(MAGC) x1 y x2
pin vagc metal2 [expr {($x1 + $x2) / 2}] $y
lassign $track(ib) bottom top
pin ib metal2 [expr {[lindex [lsort -real $taps(ib)] 0]}] [expr {($bottom + $top) / 2}]
lassign $track(out) bottom top
pin out metal2 [expr {[lindex [lsort -real $taps(out)] end]}] [expr {($bottom + $top) / 2}]
pin fb metal3 $fb_x [expr {($channel_bottom + $channel_top) / 2}]

# Check and write the cell
select top cell
drc check
drc catchup
set errors [drc listall count total]
puts "tia: [box width] x [box height], Magic DRC count: $errors"
writeall force
gds write tia.gds

# Put the EXTBlock hint back into tia.mag, because this Magic writes it there without its values
set hints {}
foreach value $extblock {lappend hints [expr {round($value * 200)}]}
set file [open tia.mag r]
set text [read $file]
close $file
set file [open tia.mag w]
puts -nonewline $file [string map [list "string MASKHINTS_EXTBLOCK\n" "string MASKHINTS_EXTBLOCK $hints\n"] $text]
close $file
quit -noprompt
