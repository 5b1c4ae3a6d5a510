# Output code reader and code error

package require Tcl 8.6
package require ophel::table
package provide ophel::codes 1.0

namespace eval ::ophel::codes {
    namespace export edges conversions ideal worst_error
}

# Times where a signal crosses a threshold in one direction (rise or fall).
proc ::ophel::codes::edges {times values threshold direction} {
    if {$direction ni {rise fall}} {
        error "codes: direction must be rise or fall, not '$direction'"
    }
    set found {}
    set last_time {}
    set last_value {}
    foreach time $times value $values {
        if {$last_time ne {}} {
            set rising [expr {$last_value < $threshold && $value >= $threshold}]
            set falling [expr {$last_value >= $threshold && $value < $threshold}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                set share [expr {($threshold - $last_value) / double($value - $last_value)}]
                lappend found [expr {$last_time + $share * ($time - $last_time)}]
            }
        }
        set last_time $time
        set last_value $value
    }
    return $found
}

# Value of a sampled signal at one time, linearly interpolated.
proc ::ophel::codes::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "codes: time $time lies outside the record"
    }
    set last_time {}
    set last_value {}
    foreach t $times v $values {
        if {$t >= $time} {
            if {$last_time eq {} || $t == $last_time} {
                return $v
            }
            return [expr {$last_value + ($v - $last_value) * ($time - $last_time) / ($t - $last_time)}]
        }
        set last_time $t
        set last_value $v
    }
}

# Pair every sampling instant (fall of the sampling line) with the code that
# the first rise of the ready line after it presents, read a settling time
# after that rise. A conversion whose ready rise does not come before the next
# sampling instant was not flagged by the logic and gets an empty code.
# Returns a list of {sample_time input code}.
proc ::ophel::codes::conversions {table args} {
    set options [dict merge {-sample snd -ready drdy -input vin -prefix d -bits 10
        -threshold 0.6 -settle 20e-9} $args]
    set times [::ophel::table::column $table time]
    set threshold [dict get $options -threshold]
    set samples [edges $times [::ophel::table::column $table [dict get $options -sample]] $threshold fall]
    set rises [edges $times [::ophel::table::column $table [dict get $options -ready]] $threshold rise]
    set input [::ophel::table::column $table [dict get $options -input]]

    set bits {}
    for {set bit [expr {[dict get $options -bits] - 1}]} {$bit >= 0} {incr bit -1} {
        lappend bits [::ophel::table::column $table [dict get $options -prefix]$bit]
    }

    set result {}
    foreach sample $samples next [lrange $samples 1 end] {
        set index [lsearch -real -sorted -bisect $rises $sample]
        if {$index + 1 >= [llength $rises]} {
            break
        }
        set rise [lindex $rises [expr {$index + 1}]]
        set entry [list $sample [value_at $times $input $sample]]
        if {$next ne {} && $rise > $next} {
            lappend result [lappend entry {}]
            continue
        }
        set read_time [expr {$rise + [dict get $options -settle]}]
        if {$read_time > [lindex $times end]} {
            break
        }
        set code 0
        foreach column $bits {
            set level [value_at $times $column $read_time]
            set code [expr {2 * $code + ($level >= $threshold)}]
        }
        lappend result [lappend entry $code]
    }
    if {[llength [lsearch -all -not -exact -index 2 $result {}]] == 0} {
        error "codes: no complete conversion in the record"
    }
    return $result
}

# Ideal code of a DC input: transitions at whole LSBs, clipped to the range.
proc ::ophel::codes::ideal {input reference {bits 10}} {
    if {$reference <= 0} {
        error "codes: reference must be positive"
    }
    set full [expr {1 << $bits}]
    set code [expr {int(floor($input / double($reference) * $full))}]
    return [expr {min(max($code, 0), $full - 1)}]
}

# Largest code error in LSB, offset and gain included, and where it is.
# Returns {error index}; the error keeps its sign.
proc ::ophel::codes::worst_error {codes expected} {
    if {[llength $codes] != [llength $expected] || [llength $codes] == 0} {
        error "codes: [llength $codes] codes against [llength $expected] expected"
    }
    set worst 0
    set where -1
    set index 0
    foreach code $codes target $expected {
        set difference [expr {$code - $target}]
        if {$where < 0 || abs($difference) > abs($worst)} {
            set worst $difference
            set where $index
        }
        incr index
    }
    return [list $worst $where]
}
