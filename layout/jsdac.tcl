# jsdac array layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
file delete -force jsdac.mag jsdac.gds
puts "jsdac layout: reading spice/jsdac.spice"

# Grid (um)
set pitch_x 5.0
set pitch_y 6.2
set size 32
set track_pitch 0.8

proc um {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]]um }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Cut of a 0.2 um via with its two metal pads, each pad along x or y
proc via {level x y {upper_along y} {lower_along y}} {
    set half [expr {$level == 1 ? 0.15 : 0.1}]
    foreach layer [list m$level m[expr {$level + 1}]] along [list $lower_along $upper_along] {
        if {$along eq "x"} {
            rect $layer [expr {$x - 0.36}] [expr {$y - $half}] [expr {$x + 0.36}] [expr {$y + $half}]
        } else {
            rect $layer [expr {$x - $half}] [expr {$y - 0.36}] [expr {$x + $half}] [expr {$y + 0.36}]
        }
        set half 0.1
    }
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# TopVia1 with its TopMetal1 landing
proc topvia {x y} {
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} { topvia $x $y } else { via $level $x $y }
    }
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc label_port {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# Read the schematic
set units_wanted [dict create]
set devices {}
set netlist [open [file join $root spice jsdac.spice]]
while {[gets $netlist line] >= 0} {
    if {[regexp {^XC\S+ (\S+) (\S+) cap_cmim} $line -> top bottom]} {
        dict incr units_wanted "$top $bottom"
    } elseif {[regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) sg13_lv_(\S+) w=(\S+)u l=(\S+)u ng=(\d+)} \
            $line -> name drain gate source bulk type width length fingers]} {
        lappend devices [list $name $drain $gate $source $bulk $type $width $length $fingers]
    }
}
close $netlist

# Column tops, common centroid about the array's centre
# Pair k out from the centre takes END when odd, T8 at 2 mod 4, T7 at 4 mod 8, T6 at 8.
proc by_pair {k odd two four eight sixteen} {
    if {$k % 2} { return $odd }
    if {$k % 4 == 2} { return $two }
    if {$k % 8 == 4} { return $four }
    if {$k == 8} { return $eight }
    return $sixteen
}
# Column tops in blocks about the centre: END inside, then T8, T7, T6 and the mixed and T5
# columns at the edges. Each block is mirrored, so its centroid stays at the centre, and
# two section tops meet only at the few block edges, where a grounded line separates them.
proc by_block {k} {
    if {$k <= 8} { return END }
    if {$k <= 12} { return T8 }
    if {$k <= 14} { return T7 }
    if {$k == 15} { return T6 }
    return {}
}
array set column_top {}
array set row_bottom {}
for {set k 1} {$k <= $size / 2} {incr k} {
    set low [expr {$size / 2 - $k}]
    set high [expr {$size / 2 - 1 + $k}]
    set top [by_block $k]
    set bottom [by_pair $k B9 B8 B7 B6 {}]
    if {$top eq ""} {
        set column_top($low) MIX
        set column_top($high) T5
        set row_bottom($low) SMALL
        set row_bottom($high) B5ROW
    } else {
        set column_top($low) $top
        set column_top($high) $top
        set row_bottom($low) $bottom
        set row_bottom($high) $bottom
    }
}

# Rows B9..B6 are uniform; the outer rows hold B5 and the small nodes
set small_pool [dict create END {B4 B4 B4 B4 B4 B4 B4 B4 B3 B3 B3 B3 B2 B2 B1 B1} \
    T8 {B4 B4 B4 B4 B3 B3 B2 B2} T7 {B4 B4 B3 B3} T6 {B4 B4}]
array set unit_top {}
array set unit_bottom {}
for {set column 0} {$column < $size} {incr column} {
    set top $column_top($column)
    for {set row 0} {$row < $size} {incr row} {
        set bottom $row_bottom($row)
        if {$bottom eq "B5ROW"} {
            set bottom [expr {$top eq "MIX" ? "B0" : "B5"}]
        } elseif {$bottom eq "SMALL"} {
            if {$top eq "MIX"} {
                set bottom BUSH
            } elseif {$top eq "T5"} {
                set bottom B5
            } else {
                set pool [dict get $small_pool $top]
                set bottom [lindex $pool 0]
                dict set small_pool $top [lrange $pool 1 end]
            }
        }
        set unit_top($column,$row) $top
        set unit_bottom($column,$row) $bottom
    }
}

# Mixed column: sections 0..4 in pairs of adjacent rows
# A pair drops to its line from the gap between its two rows, so every unit has its own
# top over its plate edge on that gap and a bare edge on the other side. A grounded bar
# lies between every two pairs, so pairs of one section may sit side by side. TOP and T1
# take the bottom pairs, next to their switches. T2 takes the two pairs at the centre and
# T3 the four around them, each section one block about the centre. T4 takes the rest,
# which leaves its centroid 3.5 rows (22 um) up the column.
set mixed_column [lsearch -exact [lmap c [lsort -integer [array names column_top]] {set column_top($c)}] MIX]
set mixed_pairs [dict create TOP 0 T1 2 T2 {14 16} T3 {10 12 18 20} T4 {}]
for {set low 0} {$low < $size} {incr low 2} {
    if {$low ni [concat {*}[dict values $mixed_pairs]]} { dict lappend mixed_pairs T4 $low }
}
dict for {top lows} $mixed_pairs {
    foreach low $lows {
        set unit_top($mixed_column,$low) $top
        set unit_top($mixed_column,[expr {$low + 1}]) $top
    }
}

# Bottoms that the mixed column's rows do not give
foreach {row bottom} {1 B0 2 B9 26 B8 31 B9} {
    set unit_bottom($mixed_column,$row) $bottom
}

# Check the grid against the schematic
set units_drawn [dict create]
foreach key [array names unit_top] {
    dict incr units_drawn "$unit_top($key) $unit_bottom($key)"
}
foreach pair [dict keys $units_wanted] {
    if {![dict exists $units_drawn $pair] || [dict get $units_drawn $pair] != [dict get $units_wanted $pair]} {
        puts stderr "jsdac layout: grid holds [expr {[dict exists $units_drawn $pair] ? [dict get $units_drawn $pair] : 0}] units of $pair, schematic [dict get $units_wanted $pair]"
        exit 1
    }
}
puts "jsdac layout: grid matches the schematic's [array size unit_top] units"

# Start the cell
load jsdac
snap internal
box values 0 0 0 0
set unit [magic::gencell_makecell sg13g2::cap_cmim w 2.5 l 2.5]
load jsdac

# Widen the pitch at every block edge for a grounded TopMetal1 line between the two tops,
# and leave a lane left of the mixed column for its Metal2 lines. The lane keeps the
# outermost line's TopMetal1 pad 1.64 um from the dummy ring.
set edge_gap 2.4
set mixed_lane 9.5
array set column_x {}
set x [expr {-1 * $pitch_x}]
set shields {}
for {set column -1} {$column <= $size} {incr column} {
    set x [expr {$x + $pitch_x}]
    if {$column == $mixed_column} { set x [expr {$x + $mixed_lane}] }
    set column_x($column) $x
    if {$column >= 0 && $column < $size - 1 && $column_top($column) ne $column_top([expr {$column + 1}])} {
        set left [expr {$x + 1.05}]
        set x [expr {$x + $edge_gap}]
        lappend shields [expr {($left + $x + $pitch_x - 1.05) / 2.0}]
    }
}
proc cx {column} { return $::column_x($column) }
proc cy {row} { return [expr {($row + 1) * $::pitch_y}] }

# Pull the two units of every mixed pair towards their gap, which leaves room for a
# grounded TopMetal1 bar between two pairs. The tops of two pairs would otherwise face each
# other 4.1 um apart, 77 aF over the cells' own TopMetal1, and any coupling between
# sections 0 to 3 and a later top moves the early decisions. The arm over the gap keeps
# the 0.6 um to the MIM plates that MIM.e asks, which limits the pull to 0.43 um.
set pair_squeeze 0.43
proc unit_y {column row} {
    set y [cy $row]
    if {$column != $::mixed_column} { return $y }
    return [expr {$row % 2 == 0 ? $y + $::pair_squeeze : $y - $::pair_squeeze}]
}

# Mixed column's Metal2 lines in its lane, as offsets from the column
# Every top line has grounded neighbours. TOP is nearest, so it passes only its own plates,
# and keeps 1 um to its neighbours because its wiring divides the decision-0 signal.
set mixed_lines {VSS -2.9 TOP -4.1 VSS -5.3 T1 -6.1 VSS -6.9 T4 -7.7 VSS -8.5 T2 -9.3 VSS -10.1 T3 -10.9}

# Local tracks of sections 0 and 1 on Metal3
# TOP and the switch midpoints run between the dummy row and row 0, and T1 runs below
# the switches to keep it away from TOP.
set local_track [dict create Q1 1.3 M1 2.1 Q0 2.9 TOP 3.7 T1 -3.8]
set local_extent [dict create]
proc local_reach {net x} {
    if {[dict exists $::local_extent $net]} {
        lassign [dict get $::local_extent $net] a b
        dict set ::local_extent $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set ::local_extent $net [list $x $x]
    }
}
set bottom_via_x -2.2
proc bottom_via {column} {
    return [expr {[cx $column] + $::bottom_via_x}]
}

# Draw the units
puts "jsdac layout: drawing [expr {($size + 2) * ($size + 2)}] units"
for {set column -1} {$column <= $size} {incr column} {
    for {set row -1} {$row <= $size} {incr row} {
        set x [cx $column]
        set y [expr {$row >= 0 && $row < $size ? [unit_y $column $row] : [cy $row]}]
        place $unit $x $y
        rect m5 [expr {$x - 2.4}] [expr {$y - 1.85}] [expr {$x + 1.85}] [expr {$y + 1.85}]
    }
}

# Tie the dummy ring to its TopMetal1 ring
set gap_y 2.76
set low_x [cx -1]
set high_x [cx $size]
set low_y [cy -1]
set high_y [cy $size]
for {set i -1} {$i <= $size} {incr i} {
    foreach {x y dx dy} [list [cx $i] $low_y 0 -1 [cx $i] $high_y 0 1] {
        rect m5 [expr {$x - 2.4}] [expr {$y - 1.85 + min(0, $dy) * 1.25}] [expr {$x + 1.85}] [expr {$y + 1.85 + max(0, $dy) * 1.25}]
        topvia $x [expr {$y + $dy * $gap_y}]
    }
    if {$i < 0 || $i >= $size} continue
    foreach {x y dx} [list $low_x [cy $i] -1 $high_x [cy $i] 1] {
        rect m5 [expr {$x - 2.4 + min(0, $dx) * 0.7}] [expr {$y - 1.85}] [expr {$x + 1.85 + max(0, $dx) * 1.25}] [expr {$y + 1.85}]
        topvia [expr {$x + $dx * $gap_y}] $y
    }
}
rect m6 [expr {$low_x - 1.05}] [expr {$low_y - 3.39}] [expr {$high_x + 1.05}] [expr {$low_y + 1.05}]
rect m6 [expr {$low_x - 1.05}] [expr {$high_y - 1.05}] [expr {$high_x + 1.05}] [expr {$high_y + 3.39}]
rect m6 [expr {$low_x - 3.39}] [expr {$low_y - 1.05}] [expr {$low_x + 1.05}] [expr {$high_y + 1.05}]
rect m6 [expr {$high_x - 1.05}] [expr {$low_y - 1.05}] [expr {$high_x + 3.39}] [expr {$high_y + 1.05}]

# Ground the gap between rows 0 and 1 with a Metal5 strip, tied to the right dummy column
# BUSH and B0 have the tracks on either side of that gap. Without the strip every column
# strap reaches them through it, 28 aF to each, which sections 5 to 9 see as part of a unit
# on two nodes where they hold none. The strip starts at the next column's plates to stay
# off TOP's pair, and keeps 0.5 um to the plates: closer, it also takes the row 0 and row 1
# units' own fringe, and the thresholds come out no better.
set strip_low [expr {[cy 0] + 1.85 + 0.5}]
set strip_high [expr {[cy 1] - 1.85 - 0.5}]
rect m5 [expr {[cx [expr {$mixed_column + 1}]] - 2.4}] $strip_low $high_x $strip_high
rect m5 [expr {$high_x - 2.4}] [expr {[cy 0] + 1.85}] [expr {$high_x + 3.1}] [expr {[cy 1] - 1.85}]

# Ground the block edges with TopMetal1 lines from ring to ring
foreach shield_x $shields {
    rect m6 [expr {$shield_x - 0.82}] $low_y [expr {$shield_x + 0.82}] $high_y
}

# Record every connection to the channel as net, x, y and layer of the drop
set drops {}

# Bring the dummy ring down at its lower left corner
set dummy_tie_x [expr {$low_x + 1.2}]
stack $dummy_tie_x [expr {$low_y - $gap_y}] 2 5
lappend drops [list VSS $dummy_tie_x [expr {$low_y - $gap_y}] m2]

# Column straps on TopMetal1, dropped to Metal2 below the first row
# The strap ends 1.64 um short of the ring at both ends, so the first and last rows see it
# beyond their plates as the others do. Its TopVia1 sits as low as the TopMetal1 enclosure
# allows, and the stack steps down from there to keep its Metal5 and Metal4 off the row.
for {set column 0} {$column < $size} {incr column} {
    set x [cx $column]
    if {$column == $mixed_column} continue
    set low [expr {[cy -1] + 1.05 + 1.64}]
    rect m6 [expr {$x - 1.05}] $low [expr {$x + 1.05}] [expr {[cy $size] - 1.05 - 1.64}]
    set y [expr {$low + 0.63}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    set y_stack [expr {[cy -1] + 1.85 + 0.24 + 0.36}]
    rect m5 [expr {$x - 0.1}] [expr {$y_stack - 0.36}] [expr {$x + 0.1}] $y
    stack $x $y_stack 2 5
    lappend drops [list $column_top($column) $x $y_stack m2]
}

# Mixed column: one TopMetal1 patch over each pair, a strap's width, from the lower cell's
# top plate to the upper one's, and an arm from the pair's gap to a drop onto its line
set x0 [cx $mixed_column]
array set line_x {}
foreach {name offset} $mixed_lines {
    lappend line_x($name) [expr {$x0 + $offset}]
}

# Each line reaches past the upper plate of its last pair, so that TOP's line passes its
# BUSH and B0 plates alike.
array set line_top {}
dict for {top lows} $mixed_pairs {
    set line_top($top) [expr {[cy [expr {[lindex $lows end] + 1}]] + 1.85}]
}

# Cover each pair and drop it onto its line
# Where an arm passes over another section's line, a grounded Metal3 plate under the arm
# takes the crossing.
dict for {top lows} $mixed_pairs {
    set x $line_x($top)
    foreach low $lows {
        set y [expr {[cy $low] + $pitch_y / 2.0}]
        rect m6 [expr {$x0 - 1.05}] [expr {[unit_y $mixed_column $low] - 1.05}] [expr {$x0 + 1.05}] \
            [expr {[unit_y $mixed_column [expr {$low + 1}]] + 1.05}]
        rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x0 - 1.05}] [expr {$y + 0.82}]
        stack $x $y 2 6
        set crossed 0
        foreach name [array names line_top] {
            if {$line_x($name) > $x && $line_top($name) > $y - 1.2} { set crossed 1 }
        }
        if {!$crossed} continue
        set plate_left [expr {$x + 0.35}]
        rect m3 $plate_left [expr {$y - 2.4}] [expr {$x0 - 2.4}] [expr {$y + 2.4}]
        foreach ground $line_x(VSS) {
            if {$ground > $plate_left + 0.4} { via 2 $ground $y x }
        }
    }
}

# Ground the gap between every two pairs with a TopMetal1 bar, centred in the gap, from the
# lane's left edge to the block edge's line
set edge_shield [lindex [lsort -real $shields] 0]
for {set low 0} {$low < $size - 2} {incr low 2} {
    set below [expr {[unit_y $mixed_column [expr {$low + 1}]] + 1.05 + 1.65}]
    set above [expr {[unit_y $mixed_column [expr {$low + 2}]] - 1.05 - 1.65}]
    rect m6 [expr {$low_x + 1.05 + 1.65}] $below $edge_shield $above
}

# Run the top lines down to their local tracks or the channel, the grounded ones to VSS
foreach name [array names line_x] {
    foreach x $line_x($name) {
        set high [expr {$name eq "VSS" ? [cy [expr {$size - 1}]] + 1.85 : $line_top($name)}]
        if {[dict exists $local_track $name]} {
            set low [expr {[dict get $local_track $name] - 0.15}]
            via 2 $x [dict get $local_track $name] y
            local_reach $name $x
        } else {
            set low [expr {[cy 0] - 4.0}]
            lappend drops [list $name $x $low m2]
        }
        rect m2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
    }
}

# Bottom tracks on Metal4 under each row, out to a Metal2 riser per node at the right
set bottom_nets {B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BUSH}
array set riser_x {}
set k 0
foreach net $bottom_nets {
    set riser_x($net) [expr {$high_x + 4.6 + $k * $track_pitch}]
    incr k
}
set track_offsets {-1.5 -0.9 -0.3 0.3 0.9 1.5}
set riser_top [dict create]

# The mixed column leaves each plate at its centre and steps to its track right of the
# plate, so that every mixed unit meets its node alike.
set jog_x [expr {[cx [expr {$mixed_column + 1}]] - 2.85}]
for {set row 0} {$row < $size} {incr row} {
    set nets {}
    for {set column 0} {$column < $size} {incr column} { lappend nets $unit_bottom($column,$row) }
    set nets [lsort -unique $nets]
    set nets [lsort -command {apply {{a b} {expr {[lsearch $::bottom_nets $a] - [lsearch $::bottom_nets $b]}}}} $nets]

    # Give the mixed column's own track the slot nearest its pair's gap (pairs start on even
    # rows), which puts the two tracks of TOP alike about that gap
    set mixed_net $unit_bottom($mixed_column,$row)
    if {[llength $nets] > 1} {
        set nets [lsearch -all -inline -exact -not $nets $mixed_net]
        set nets [expr {$row % 2 == 0 ? [concat $nets $mixed_net] : [concat $mixed_net $nets]}]
    }
    set track_y [dict create]
    foreach net $nets offset [lrange $track_offsets 0 [expr {[llength $nets] - 1}]] {
        if {[llength $nets] == 1} { set offset 0 }
        set y [expr {[cy $row] + $offset}]
        dict set track_y $net $y
        set first [lsearch -exact [lmap column [lsort -integer [array names column_top]] {set unit_bottom($column,$row)}] $net]
        set start [expr {[bottom_via $first] - 0.2}]
        set plate_y [unit_y $first $row]
        if {$first == $mixed_column && $y != $plate_y} {
            set start [expr {$jog_x - 0.15}]
            rect m4 [expr {[bottom_via $first] - 0.2}] [expr {$plate_y - 0.15}] [expr {$jog_x + 0.15}] [expr {$plate_y + 0.15}]
            rect m4 $start [expr {min($y, $plate_y) - 0.15}] [expr {$jog_x + 0.15}] [expr {max($y, $plate_y) + 0.15}]
        }
        rect m4 $start [expr {$y - 0.15}] [expr {$riser_x($net) + 0.15}] [expr {$y + 0.15}]
        via 3 $riser_x($net) $y x
        via 2 $riser_x($net) $y
        if {![dict exists $riser_top $net] || [dict get $riser_top $net] < $y} { dict set riser_top $net $y }
    }
    for {set column 0} {$column < $size} {incr column} {
        set y [expr {$column == $mixed_column ? [unit_y $column $row] : [dict get $track_y $unit_bottom($column,$row)]}]
        rect via4 [expr {[bottom_via $column] - 0.1}] [expr {$y - 0.1}] [expr {[bottom_via $column] + 0.1}] [expr {$y + 0.1}]
    }
}
set riser_low [expr {$low_y - 4.0}]
foreach net $bottom_nets {
    rect m2 [expr {$riser_x($net) - 0.1}] $riser_low [expr {$riser_x($net) + 0.1}] [expr {[dict get $riser_top $net] + 0.25}]
    lappend drops [list $net $riser_x($net) $riser_low m2]
}
puts "jsdac layout: array drawn"

# Switch placement
# Sections 0 and 1 sit left of the array's lower corner, right to left from the ring,
# and every other device in one row below the channel. The row starts with the switches
# of sections 3, 2 and 4, in the order of their lane lines, so that their channel tracks
# end short of every later section's switches. Each of the three groups ends in its NMOS:
# a PMOS ring sits on its section's top, and a grounded ring must stand between two.
set corner_order {XQN0 XQP0 XSN1 XSP1 XQP1 XQN1 XSN2}
set order {XQP3 XSP3 XSN4 XQP2 XSP2 XSN3 XQP4 XSP4 XSN5}
set by_name [dict create]
foreach device $devices {
    dict set by_name [lindex $device 0] $device
    if {[lindex $device 0] ni [concat $corner_order $order]} { lappend order [lindex $device 0] }
}

# Generate each device and read its terminals
array set geometry {}
foreach name [concat $corner_order $order] {
    lassign [dict get $by_name $name] name drain gate source bulk type width length fingers
    set finger [expr {$width / $fingers}]

    # Fingers off the 10 nm grid come out of the generator without contacts; draw those as one finger
    if {abs($finger * 100 - round($finger * 100)) > 1e-6} {
        puts "jsdac layout: $name drawn as one finger of $width um"
        set fingers 1
        set finger $width
    }

    # The default ring leaves its implant within 0.3 um of the gate (pSD.i, pSD.j), and on
    # narrow fingers the gate contact crowds the source and drain pads (M1.b, V1.b).
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w [format %.3f $finger] l $length nf $fingers \
        guard 1 topc 1 botc 0 conn_gates 1 diff_gate_space 0.3 gate_to_polycont 0.4]
    load $cell
    lassign [property FIXED_BBOX] ring_x1 ring_y1 ring_x2 ring_y2
    set first [expr {$fingers == 1 ? "D" : "D0"}]
    set second [expr {$fingers == 1 ? "S" : "S1"}]
    findlabel $first
    lassign [box values] strip_x strip_y
    findlabel $second
    set strip_pitch [expr {[lindex [box values] 0] - $strip_x}]
    if {[catch {findlabel G}]} { findlabel G0 }
    lassign [box values] gate_x gate_y
    load jsdac
    set geometry($name) [list $cell $drain $gate $source $bulk $type $fingers \
        $ring_x1 $ring_y1 $ring_x2 $ring_y2 $strip_x $strip_y $strip_pitch $gate_x $gate_y]
}

# Corner group, right to left, its terminals clear of the local tracks above
set placed {}
set x_next [expr {$low_x - 4.8}]
set corner_y 100.0
foreach name $corner_order {
    lassign $geometry($name) cell drain gate source bulk type fingers ring_x1 ring_y1 ring_x2 ring_y2 \
        strip_x strip_y strip_pitch gate_x gate_y
    set x [expr {$x_next - $ring_x2}]
    set x_next [expr {$x + $ring_x1 - 3.0}]
    set corner_y [expr {min($corner_y, [dict get $local_track Q1] - 0.52 - max($ring_y2, $gate_y + 0.96))}]
    lappend placed [list $name corner $x]
}

# Check the corner group against T1's track below it
foreach entry $placed {
    set ring_y1 [lindex $geometry([lindex $entry 0]) 8]
    if {$corner_y + $ring_y1 - 0.8 < [dict get $local_track T1] + 0.36} {
        puts stderr "jsdac layout: [lindex $entry 0] reaches T1's local track"
        exit 1
    }
}

# Main row, left to right from the corner group's right edge
# A grounded riser runs up between the switches of sections 3, 2, 4 and 5, since two tops'
# risers side by side would couple over their whole height.
set x_next [expr {$low_x - 5.2}]
set row_y 0.0
set riser_shields {}
foreach name $order {
    lassign $geometry($name) cell drain gate source bulk type fingers ring_x1 ring_y1 ring_x2 ring_y2
    if {$name in {XQP2 XQP4 XSP5}} { lappend riser_shields [expr {$x_next - 0.3}] }
    set x [expr {$x_next - $ring_x1 + 1.2}]
    lappend placed [list $name row $x]
    set x_next [expr {$x + $ring_x2 + 1.8}]
    set row_y [expr {min($row_y, $ring_y1)}]
}

# Channel tracks, every net that leaves a device or the array
# The section tops take the tracks nearest the array, so that their drops from the array
# end above every bottom-node track and the drivers' risers end below every top track.
# END, T8, T7, T6 and T5 come in the order of their drops, which fall outside the span of
# every track above them. T4, T2 and T3 follow: their lane lines and their switches stand
# in the same order, T3's first, so each of their drops ends above the tracks that span it
# and each of their risers ends below them, and no top crosses the tracks of the three.
set channel_nets {VSS}
foreach net [concat {END T8 T7 T6 T5 T4 T2 T3 B9 BUSH BUSL} [lsort -dictionary [lmap d $devices {lindex $d 1}]] \
        [lsort -dictionary [lmap d $devices {lindex $d 2}]] [lsort -dictionary [lmap d $devices {lindex $d 3}]] \
        $bottom_nets VDD] {
    if {$net ni $channel_nets && ![dict exists $local_track $net]} { lappend channel_nets $net }
}

# Put a grounded track on each side of every section top in the channel
set shielded {}
set shield_count 0
foreach net $channel_nets {
    if {$net in {END T2 T3 T4 T5 T6 T7 T8}} {
        if {[lindex $shielded end] ne "VSS" && ![string match SHIELD* [lindex $shielded end]]} {
            lappend shielded SHIELD[incr shield_count]
        }
        lappend shielded $net SHIELD[incr shield_count]
    } else {
        lappend shielded $net
    }
}
set channel_nets $shielded
set channel_top [expr {$low_y - 6.0}]
set channel_bottom [expr {$channel_top - [llength $channel_nets] * $track_pitch}]
set device_y [expr {$channel_bottom - 4.0 + $row_y}]
proc track_y {index} { return [expr {$::channel_top - $index * $::track_pitch}] }
proc track_of {net} { return [lsearch -exact $::channel_nets $net] }

# Draw each device and its risers on Metal4
# Section 0 and 1 nets rise to their local tracks, every other net runs to the channel.
foreach entry $placed {
    lassign $entry name group x
    lassign $geometry($name) cell drain gate source bulk type fingers \
        ring_x1 ring_y1 ring_x2 ring_y2 strip_x strip_y strip_pitch gate_x gate_y
    set y [expr {$group eq "corner" ? $corner_y : $device_y}]
    place $cell $x $y
    set ys [expr {$y + $strip_y}]
    set yb [expr {$y + $ring_y1}]
    set left [expr {$x + $ring_x1}]
    set right [expr {$x + $ring_x2}]

    # Drain strips on Metal3, source strips on Metal2 below the ring
    # Narrow fingers get contact pads below the minimum Metal1 and Metal2 areas, so each
    # strip gets a patch on both layers.
    set source_y [expr {$yb - 0.7}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set xs [expr {$x + $strip_x + $i * $strip_pitch}]
        rect m1 [expr {$xs - 0.15}] [expr {$ys - 0.16}] [expr {$xs + 0.15}] [expr {$ys + 0.16}]
        if {$i % 2 == 0} {
            rect m2 [expr {$xs - 0.1}] [expr {$ys - 0.6}] [expr {$xs + 0.1}] [expr {$ys + 0.145}]
            rect via2 [expr {$xs - 0.1}] [expr {$ys - 0.1}] [expr {$xs + 0.1}] [expr {$ys + 0.1}]
        } else {
            rect m2 [expr {$xs - 0.1}] [expr {$source_y - 0.15}] [expr {$xs + 0.1}] $ys
        }
    }
    set last [expr {$x + $strip_x + $fingers * $strip_pitch}]
    rect m3 [expr {$left - 0.75}] [expr {$ys - 0.15}] [expr {$last + 0.15}] [expr {$ys + 0.15}]
    rect m2 [expr {$x + $strip_x + $strip_pitch - 0.1}] [expr {$source_y - 0.15}] [expr {$right + 0.75}] [expr {$source_y + 0.15}]

    # Gate taken up on Metal2 from its first contact
    set xg [expr {$x + $gate_x}]
    set yg [expr {$y + $gate_y + 0.6}]
    rect m2 [expr {$xg - 0.1}] [expr {$y + $gate_y}] [expr {$xg + 0.1}] $yg

    # Guard ring tie at its lower left corner
    via 1 $left $yb
    via 2 $left $yb x
    if {$bulk eq $drain} {
        rect m3 [expr {$left - 0.1}] $yb [expr {$left + 0.1}] $ys
        set risers [list $drain [expr {$left - 0.6}] $ys $source [expr {$right + 0.6}] $source_y $gate $xg $yg]
    } else {
        set risers [list $drain [expr {$left - 0.6}] $ys $source [expr {$right + 0.6}] $source_y $gate $xg $yg $bulk $left $yb]
    }
    foreach {net rx ry} $risers {
        if {$net ne $drain || $rx != $left - 0.6} {
            if {$net eq $source && $ry == $source_y} { via 2 $rx $ry x }
            if {$net eq $gate && $ry == $yg} { via 2 $rx $ry x }
        }
        via 3 $rx $ry y x
        if {[dict exists $local_track $net]} {
            set ty [dict get $local_track $net]
            local_reach $net $rx
        } else {
            set ty [track_y [track_of $net]]
            lappend drops [list $net $rx $ty m4]
        }
        rect m4 [expr {$rx - 0.1}] [expr {min($ry, $ty)}] [expr {$rx + 0.1}] [expr {max($ry, $ty)}]
        via 3 $rx $ty y x
    }
}

# Ground the risers' shields on the VSS track
foreach x $riser_shields {
    set ty [track_y [track_of VSS]]
    rect m4 [expr {$x - 0.1}] [expr {$device_y + $row_y}] [expr {$x + 0.1}] $ty
    via 3 $x $ty y x
    lappend drops [list VSS $x $ty m4]
}

# Land the array's Metal2 drops on their tracks
set extent [dict create]
foreach drop $drops {
    lassign $drop net x y layer
    set index [track_of $net]
    set ty [track_y $index]
    if {$layer eq "m2"} {
        rect m2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] $y
        via 2 $x $ty x
    }
    if {[dict exists $extent $index]} {
        lassign [dict get $extent $index] a b
        dict set extent $index [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set extent $index [list $x $x]
    }
}
dict for {index span} $extent {
    lassign $span a b
    set y [track_y $index]
    rect m3 [expr {$a - 0.25}] [expr {$y - 0.15}] [expr {$b + 0.25}] [expr {$y + 0.15}]
}

# Carry the lane's grounded lines between T2, T3 and T4 down beside them to the upper of
# their two tracks, where the shorter of the two lines ends
foreach x $line_x(VSS) {
    set beside {}
    foreach name {T2 T3 T4} {
        if {abs($line_x($name) - $x) < 1.0} { lappend beside [track_y [track_of $name]] }
    }
    if {[llength $beside] == 2} {
        rect m2 [expr {$x - 0.1}] [expr {[tcl::mathfunc::max {*}$beside] - 0.15}] [expr {$x + 0.1}] [track_y [track_of VSS]]
    }
}

# Tie the channel shields to the VSS track with a Metal2 comb left of every drop
set channel_left [tcl::mathfunc::min {*}[lmap {index span} $extent {lindex $span 0}]]
set channel_right [tcl::mathfunc::max {*}[lmap {index span} $extent {lindex $span 1}]]
set comb_x [expr {$channel_left - 1.5}]
set lowest [track_y 0]
foreach net [concat VSS [lsearch -all -inline $channel_nets SHIELD*]] {
    set y [track_y [track_of $net]]
    set right [expr {$net eq "VSS" ? $channel_left : $channel_right}]
    rect m3 [expr {$comb_x - 0.25}] [expr {$y - 0.15}] [expr {$right + 0.25}] [expr {$y + 0.15}]
    via 2 $comb_x $y x
    set lowest [expr {min($lowest, $y)}]
}
rect m2 [expr {$comb_x - 0.1}] [expr {$lowest - 0.36}] [expr {$comb_x + 0.1}] [expr {[track_y 0] + 0.36}]

# Local tracks, TOP and T1 over the lane on Metal4
# Where TOP and T1 cross the lines of T2, T3 and T4, a grounded Metal3 plate lies between
# them. It reaches 1.2 um past the outer line and 2.6 um either side of the track, as the
# track's fringe reaches round a narrower plate, and the track steps down to Metal3 only
# beyond it and at its own line. T1's plate runs into the channel's VSS track below it.
set via_left [expr {$x0 + [tcl::mathfunc::min {*}[lmap {name offset} $mixed_lines {set offset}]] - 1.8}]
dict for {net span} $local_extent {
    lassign $span a b
    set y [dict get $local_track $net]
    if {$net ni {TOP T1}} {
        rect m3 [expr {$a - 0.25}] [expr {$y - 0.15}] [expr {$b + 0.25}] [expr {$y + 0.15}]
        continue
    }
    set x $line_x($net)
    rect m3 [expr {$a - 0.25}] [expr {$y - 0.15}] $via_left [expr {$y + 0.15}]
    via 3 $via_left $y x x
    rect m4 $via_left [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    via 3 $x $y y y
    set plate_left [expr {$via_left + 0.61}]
    set plate_right [expr {$x - 0.35}]
    rect m3 $plate_left [expr {$y - 2.6}] $plate_right [expr {$y + 2.6}]
    foreach ground $line_x(VSS) {
        if {$ground > $plate_left + 0.4 && $ground < $plate_right - 0.4} { via 2 $ground $y x }
    }
}

# Ports, TOP on its local track and the rest on the channel
lassign [dict get $local_extent TOP] a b
label_port TOP m3 [expr {$a - 0.2}] [dict get $local_track TOP]
set ports {END BUSH BUSL}
for {set i 0} {$i < 10} {incr i} { lappend ports DP$i }
for {set i 0} {$i < 10} {incr i} { lappend ports DN$i }
for {set m 1} {$m < 10} {incr m} { lappend ports SP$m }
for {set m 1} {$m < 10} {incr m} { lappend ports SPB$m }
lappend ports VCM SND SNDB VDD VSS
foreach net $ports {
    set index [track_of $net]
    lassign [dict get $extent $index] a b
    label_port $net m3 [expr {$a - 0.2}] [track_y $index]
}

# Write the views
select top cell
puts "jsdac layout: [box width] x [box height] (internal units), writing GDS"
save jsdac
gds write jsdac.gds
puts "jsdac layout: done"
quit -noprompt
