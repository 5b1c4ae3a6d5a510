# Supply charge and energy meter

package require Tcl 8.6
package require ophel::table
package provide ophel::energy 1.0

namespace eval ::ophel::energy {
    namespace export integral window_charge window_energy
}

# Trapezoidal integral of samples over [start, stop], with both ends
# interpolated. A window that the samples do not cover is an error, so a
# truncated waveform can never read as a small charge.
proc ::ophel::energy::integral {times values start stop} {
    if {$stop <= $start} {
        error "energy: empty window $start to $stop"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "energy: time and value lists differ or are too short"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "energy: window $start to $stop lies outside the record\
            [lindex $times 0] to [lindex $times end]"
    }

    set sum 0.0
    set last_time {}
    set last_value {}
    foreach time $times value $values {
        # ngspice repeats a time point at breakpoints: such a step holds no area
        if {$last_time ne {} && $time > $last_time && $time > $start && $last_time < $stop} {
            set left [expr {max($last_time, $start)}]
            set right [expr {min($time, $stop)}]
            set slope [expr {($value - $last_value) / ($time - $last_time)}]
            set left_value [expr {$last_value + $slope * ($left - $last_time)}]
            set right_value [expr {$last_value + $slope * ($right - $last_time)}]
            set sum [expr {$sum + 0.5 * ($left_value + $right_value) * ($right - $left)}]
        }
        if {$time >= $stop} {
            break
        }
        set last_time $time
        set last_value $value
    }
    return $sum
}

# Charge delivered by a source over one window. ngspice gives a source's
# current from its plus node through the source, so delivered current is -i.
proc ::ophel::energy::window_charge {table current start stop} {
    set times [::ophel::table::column $table time]
    set delivered [lmap value [::ophel::table::column $table $current] {
        expr {-$value}
    }]
    return [integral $times $delivered $start $stop]
}

# Energy delivered by a source over one window, from its own voltage and current.
proc ::ophel::energy::window_energy {table voltage current start stop} {
    set times [::ophel::table::column $table time]
    set power [lmap v [::ophel::table::column $table $voltage] \
        i [::ophel::table::column $table $current] {
        expr {-$v * $i}
    }]
    return [integral $times $power $start $stop]
}
