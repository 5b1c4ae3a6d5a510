#!/usr/bin/env tclsh
# Static decision thresholds of the junction-split array

package require Tcl 8.6
lappend auto_path [file dirname [file normalize [info script]]]
package require ophel::fingers
package provide ophel::thresholds 1.0

namespace eval ::ophel::thresholds {
    namespace export unit_capacitance read_array threshold errors

    # Nominal cap_cmim of the kit: 1.5 fF/um^2 and 0.04 fF/um of edge
    variable mim_area 1.5e-15
    variable mim_edge 40e-18

    # Section tops in decision order, and the nodes that the references reach
    variable tops {top t1 t2 t3 t4 t5 t6 t7 t8 end}
    variable bottoms {bush b0 b1 b2 b3 b4 b5 b6 b7 b8 b9}
}

# Capacitance of one cap_cmim unit at the kit's nominal density, sizes in um
proc ::ophel::thresholds::unit_capacitance {width length} {
    variable mim_area
    variable mim_edge
    return [expr {$mim_area * $width * $length + $mim_edge * 2 * ($width + $length)}]
}

# Capacitance from every section top and bottom node to every other net of one
# subcircuit: the drawn units at the kit's nominal density and every capacitor.
# Returns a dict keyed by "node net", in both orders where both are tops or bottoms.
proc ::ophel::thresholds::read_array {path {cell jsdac}} {
    variable tops
    variable bottoms
    if {![file readable $path]} {
        error "thresholds: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set inside 0
    set found 0
    set capacitance [dict create]
    foreach line $lines {
        set line [string tolower [string trim $line]]
        if {[regexp "^\\.subckt\\s+[string tolower $cell]\\s" $line]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} continue
        if {[string match .ends* $line]} {
            set inside 0
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} continue
        lassign $fields name first second
        if {[string index $name 0] eq "x" && [lsearch -exact $fields cap_cmim] == 3} {
            if {![regexp {\mw\s*=\s*(\S+)} $line -> width] || ![regexp {\ml\s*=\s*(\S+)} $line -> length]} {
                error "thresholds: cannot read the size of: $line"
            }
            set value [unit_capacitance [expr {[::ophel::fingers::value $width] * 1e6}] \
                [expr {[::ophel::fingers::value $length] * 1e6}]]
        } elseif {[string index $name 0] eq "c"} {
            set value [::ophel::fingers::value [lindex $fields 3]]
        } else {
            continue
        }
        if {$first eq $second} continue
        foreach {node other} [list $first $second $second $first] {
            if {$node in $tops || $node in $bottoms} {
                dict set capacitance "$node $other" \
                    [expr {[dict exists $capacitance "$node $other"] ? [dict get $capacitance "$node $other"] + $value : $value}]
            }
        }
    }
    if {!$found} {
        error "thresholds: no subcircuit $cell in $path"
    }
    foreach top $tops {
        set reaches 0
        foreach bottom $bottoms {
            if {[dict exists $capacitance "$top $bottom"]} { set reaches 1 }
        }
        if {!$reaches} {
            error "thresholds: $cell has no capacitance from $top to a bottom node"
        }
    }
    return $capacitance
}

# Change of every floating node from the sampling instant, for an input level (a
# fraction of VREF) at decision k after the bits decided before it. The group of
# sections 0..k is one node, and every later section top and every undecided bottom
# node floats on its own. Each keeps the charge it had at the instant, when every top
# sat at VCM and every bottom at the input. BUSH then sits at VREF, BUSL and B0 at VSS
# and node B(9-i) at bit i. Every other net is taken as steady. Returns the group's
# change, which the comparator sees against the replica, whose tops stay.
proc ::ophel::thresholds::group_step {capacitance k bits input} {
    variable tops
    set levels [dict create bush 1.0 busl 0.0 b0 0.0]
    set undecided {}
    for {set i 0} {$i < 9} {incr i} {
        if {$i < [llength $bits]} {
            dict set levels b[expr {9 - $i}] [lindex $bits $i]
        } else {
            lappend undecided b[expr {9 - $i}]
        }
    }
    set group [lrange $tops 0 $k]
    set floating [concat [list group] [lrange $tops [expr {$k + 1}] end] $undecided]
    set size [llength $floating]

    # Build one charge balance a floating node: sum of C (dV_node - dV_other) = 0
    set matrix {}
    set right {}
    foreach node $floating {
        set members [expr {$node eq "group" ? $group : [list $node]}]
        set row [lrepeat $size 0.0]
        set constant 0.0
        foreach member $members {
            dict for {key value} [dict filter $capacitance key "$member *"] {
                set other [lindex $key 1]
                if {$other in $group} {
                    if {$node eq "group"} continue
                    set other group
                }
                set index [lsearch -exact $floating $node]
                lset row $index [expr {[lindex $row $index] + $value}]
                set column [lsearch -exact $floating $other]
                if {$column >= 0} {
                    lset row $column [expr {[lindex $row $column] - $value}]
                } elseif {[dict exists $levels $other]} {
                    set constant [expr {$constant + $value * ([dict get $levels $other] - $input)}]
                }
            }
        }
        lappend matrix $row
        lappend right $constant
    }
    return [lindex [solve $matrix $right] 0]
}

# Solve a small linear system by Gaussian elimination with partial pivoting.
proc ::ophel::thresholds::solve {matrix right} {
    set size [llength $right]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) == 0} {
            error "thresholds: a floating top has no capacitance at all"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $right $column]
        lset right $column [lindex $right $pivot]
        lset right $pivot $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set inner $column} {$inner < $size} {incr inner} {
                lset matrix $row $inner [expr {[lindex $matrix $row $inner] - $factor * [lindex $matrix $column $inner]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor * [lindex $right $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $right $row]
        for {set inner [expr {$row + 1}]} {$inner < $size} {incr inner} {
            set sum [expr {$sum - [lindex $matrix $row $inner] * [lindex $result $inner]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Input level, as a fraction of VREF, at which decision k flips after the bits
# decided before it. The group's step is linear in the input, so two levels fix it.
proc ::ophel::thresholds::threshold {capacitance k bits} {
    set low [group_step $capacitance $k $bits 0.0]
    set high [group_step $capacitance $k $bits 1.0]
    if {$low == $high} {
        error "thresholds: decision $k does not depend on the input"
    }
    return [expr {$low / ($low - $high)}]
}

# Threshold errors in LSB of every decision over every code path. Returns a list of
# ten entries, one a decision, each {error bits} of its largest error by magnitude.
proc ::ophel::thresholds::errors {capacitance {bits_total 10}} {
    set worst {}
    for {set k 0} {$k < $bits_total} {incr k} {
        set largest {0.0 {}}
        for {set prefix 0} {$prefix < (1 << $k)} {incr prefix} {
            set bits {}
            for {set i [expr {$k - 1}]} {$i >= 0} {incr i -1} {
                lappend bits [expr {($prefix >> $i) & 1}]
            }
            set ideal [expr {(2 * $prefix + 1) / double(1 << ($k + 1))}]
            set error [expr {([threshold $capacitance $k $bits] - $ideal) * (1 << $bits_total)}]
            if {abs($error) > abs([lindex $largest 0])} {
                set largest [list $error $bits]
            }
        }
        lappend worst $largest
    }
    return $worst
}

# Command line: print each decision's worst error and the figure.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: thresholds.tcl NETLIST ?CELL?"
        exit 2
    }
    if {[catch {
        set capacitance [::ophel::thresholds::read_array {*}$argv]
        puts "thresholds: reading [lindex $argv 0]"
        set worst [::ophel::thresholds::errors $capacitance]
    } message]} {
        puts stderr $message
        exit 1
    }
    set figure 0.0
    set k 0
    foreach entry $worst {
        lassign $entry error bits
        puts [format "decision %d: worst threshold error %+.3f LSB after bits {%s}" $k $error $bits]
        set figure [expr {max($figure, abs($error))}]
        incr k
    }
    puts [format "threshold_error_lsb = %.4f" $figure]
}
