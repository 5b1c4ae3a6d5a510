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

# Mixed column: sections 0..4, innermost row pairs to the smallest sections
set mixed_column [lsearch -exact [lmap c [lsort -integer [array names column_top]] {set column_top($c)}] MIX]
set unit_top($mixed_column,[expr {$size - 1}]) TOP
set unit_top($mixed_column,0) TOP
foreach {bottom order} {B9 {T1 T2 T3 T3 T4 T4 T4 T4} B8 {T2 T3 T4 T4} B7 {T3 T4} B6 {T4}} {
    set pairs {}
    for {set k 1} {$k <= $size / 2} {incr k} {
        if {$row_bottom([expr {$size / 2 - $k}]) eq $bottom} { lappend pairs $k }
    }
    foreach k $pairs top $order {
        set unit_top($mixed_column,[expr {$size / 2 - $k}]) $top
        set unit_top($mixed_column,[expr {$size / 2 - 1 + $k}]) $top
    }
}

# Sections 0 and 1 to the bottom rows, next to their switches
# TOP and T1 then leave the column within four rows. The T4 units they displace go to
# rows 15, 16 and 31, which moves T4's centroid 3.5 rows (22 um) up the column.
foreach {row top bottom} {1 TOP B0 2 T1 B9 3 T1 B9 15 T4 B8 16 T4 B9 31 T4 B9} {
    set unit_top($mixed_column,$row) $top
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

# Widen the pitch at every block edge for a grounded TopMetal1 line between the two tops.
# The mixed column's lines and patches reach 3.6 um right of its centre, so its edge is wider.
set edge_gap 2.4
set mixed_gap 4.8
array set column_x {}
set x [expr {-1 * $pitch_x}]
set shields {}
for {set column -1} {$column <= $size} {incr column} {
    set x [expr {$x + $pitch_x}]
    set column_x($column) $x
    if {$column >= 0 && $column < $size - 1 && $column_top($column) ne $column_top([expr {$column + 1}])} {
        set gap [expr {$column == $mixed_column || $column + 1 == $mixed_column ? $mixed_gap : $edge_gap}]
        set left [expr {$x + ($column == $mixed_column ? 3.57 : 1.05)}]
        set x [expr {$x + $gap}]
        lappend shields [expr {($left + $x + $pitch_x - 1.05) / 2.0}]
    }
}
proc cx {column} { return $::column_x($column) }
proc cy {row} { return [expr {($row + 1) * $::pitch_y}] }

# Offsets of the mixed column's vertical Metal2 lines
# TOP and T1 keep a wide space to every other line, and T2, T3 and T4 have grounded
# lines between them.
set mixed_offset [dict create TOP -1.47 T1 -0.6 T2 0.35 T3 1.55 T4 2.75]
set mixed_shields {0.95 2.15}

# TOP and T1 lines get grounded neighbours too, tied down into the dummy row's plate
set mixed_low_shields {-1.035 -0.125}
set gap_y 2.76
set drop_y 2.65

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

# The mixed column takes its bottom vias at the right of each plate, so that no bottom
# track crosses the TOP and T1 lines.
proc bottom_via {column} {
    return [expr {[cx $column] + ($column == $::mixed_column ? 1.6 : $::bottom_via_x)}]
}

# Draw the units
puts "jsdac layout: drawing [expr {($size + 2) * ($size + 2)}] units"
for {set column -1} {$column <= $size} {incr column} {
    for {set row -1} {$row <= $size} {incr row} {
        set x [cx $column]
        set y [cy $row]
        place $unit $x $y
        rect m5 [expr {$x - 2.4}] [expr {$y - 1.85}] [expr {$x + 1.85}] [expr {$y + 1.85}]
    }
}

# Tie the dummy ring to its TopMetal1 ring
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
# The drop sits 2.65 um from the row so that its TopMetal1 pad keeps 1.64 um to the ring.
for {set column 0} {$column < $size} {incr column} {
    set x [cx $column]
    if {$column == $mixed_column} continue
    rect m6 [expr {$x - 1.05}] [expr {[cy 0] - $drop_y - 0.82}] [expr {$x + 1.05}] [expr {[cy [expr {$size - 1}]] + 1.05}]
    stack $x [expr {[cy 0] - $drop_y}] 2 6
    lappend drops [list $column_top($column) $x [expr {[cy 0] - $drop_y}] m2]
}

# Mixed column: each unit dropped beside its row to its own Metal2 line
set x0 [cx $mixed_column]
# TOP and T1 each take one drop between their two units, clear of their neighbours' plates.
array set line_top {}
for {set row 0} {$row < $size} {incr row} {
    set top $unit_top($mixed_column,$row)
    set x [expr {$x0 + [dict get $mixed_offset $top]}]
    set above [expr {$row + 1 < $size ? $unit_top($mixed_column,[expr {$row + 1}]) : ""}]
    if {$top in {TOP T1} && $row > 0 && $unit_top($mixed_column,[expr {$row - 1}]) eq $top} continue
    if {$top in {TOP T1} && $above eq $top} {
        set y [expr {([cy $row] + [cy [expr {$row + 1}]]) / 2.0}]
        set patch_top [cy [expr {$row + 1}]]
    } else {
        set y [expr {[cy $row] + $drop_y}]
        set patch_top $y
    }
    rect m6 [expr {min($x - 0.82, $x0 - 1.05)}] [cy $row] [expr {max($x + 0.82, $x0 + 1.05)}] $patch_top
    stack $x $y 2 6
    set line_top($top) [expr {$y + 0.36}]
}
foreach offset $mixed_low_shields {
    set x [expr {$x0 + $offset}]
    rect m2 [expr {$x - 0.1}] [cy -1] [expr {$x + 0.1}] [expr {[cy [expr {$size - 1}]] + 1.0}]
    stack $x [cy -1] 2 5
}
foreach offset $mixed_shields {
    set x [expr {$x0 + $offset}]
    set low [expr {[cy 0] - 4.0}]
    rect m2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] [expr {[cy [expr {$size - 1}]] + 1.0}]
    lappend drops [list VSS $x $low m2]
}
dict for {name offset} $mixed_offset {
    set x [expr {$x0 + $offset}]
    if {[dict exists $local_track $name]} {
        set low [expr {[dict get $local_track $name] - 0.15}]
        via 2 $x [dict get $local_track $name] x
        local_reach $name $x
    } else {
        set low [expr {[cy 0] - 4.0}]
        lappend drops [list $name $x $low m2]
    }
    rect m2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $line_top($name)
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
for {set row 0} {$row < $size} {incr row} {
    set nets {}
    for {set column 0} {$column < $size} {incr column} { lappend nets $unit_bottom($column,$row) }
    set nets [lsort -unique $nets]
    set nets [lsort -command {apply {{a b} {expr {[lsearch $::bottom_nets $a] - [lsearch $::bottom_nets $b]}}}} $nets]
    set track_y [dict create]
    foreach net $nets offset [lrange $track_offsets 0 [expr {[llength $nets] - 1}]] {
        if {[llength $nets] == 1} { set offset 0 }
        set y [expr {[cy $row] + $offset}]
        dict set track_y $net $y
        set first [lsearch -exact [lmap column [lsort -integer [array names column_top]] {set unit_bottom($column,$row)}] $net]
        rect m4 [expr {[bottom_via $first] - 0.2}] [expr {$y - 0.15}] [expr {$riser_x($net) + 0.15}] [expr {$y + 0.15}]
        via 3 $riser_x($net) $y x
        via 2 $riser_x($net) $y
        if {![dict exists $riser_top $net] || [dict get $riser_top $net] < $y} { dict set riser_top $net $y }
    }
    for {set column 0} {$column < $size} {incr column} {
        set y [dict get $track_y $unit_bottom($column,$row)]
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
# and every other device in one row below the channel.
set corner_order {XQN0 XQP0 XSN1 XSP1 XQP1 XQN1 XSN2}
set order {}
set by_name [dict create]
foreach device $devices {
    dict set by_name [lindex $device 0] $device
    if {[lindex $device 0] ni $corner_order} { lappend order [lindex $device 0] }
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
set x_next [expr {$low_x - 5.2}]
set row_y 0.0
foreach name $order {
    lassign $geometry($name) cell drain gate source bulk type fingers ring_x1 ring_y1 ring_x2 ring_y2
    set x [expr {$x_next - $ring_x1 + 1.2}]
    lappend placed [list $name row $x]
    set x_next [expr {$x + $ring_x2 + 1.8}]
    set row_y [expr {min($row_y, $ring_y1)}]
}

# Channel tracks, every net that leaves a device or the array
set channel_nets {VSS}
foreach net [concat {B9 BUSH BUSL} [lsort -dictionary [lmap d $devices {lindex $d 1}]] \
        [lsort -dictionary [lmap d $devices {lindex $d 2}]] [lsort -dictionary [lmap d $devices {lindex $d 3}]] \
        $bottom_nets {END T2 T3 T4 T5 T6 T7 T8 VDD}] {
    if {$net ni $channel_nets && ![dict exists $local_track $net]} { lappend channel_nets $net }
}

# Put a grounded track on each side of every section top in the channel
set shielded {}
set shield_count 0
foreach net $channel_nets {
    if {$net in {END T2 T3 T4 T5 T6 T7 T8}} {
        if {![string match SHIELD* [lindex $shielded end]]} { lappend shielded SHIELD[incr shield_count] }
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

dict for {net span} $local_extent {
    lassign $span a b
    set y [dict get $local_track $net]
    rect m3 [expr {$a - 0.25}] [expr {$y - 0.15}] [expr {$b + 0.25}] [expr {$y + 0.15}]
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
