#!/usr/bin/env tclsh
# Convert bench figures

lappend auto_path [file dirname [file normalize [info script]]]
package require ophel::energy
package require ophel::codes
package require ophel::logic_power
package require ophel::thresholds

proc fail {message} {
    puts stderr "convert_post: $message"
    exit 1
}

# Sum the drawn capacitance of the cap_cmim units inside one subcircuit.
proc drawn_capacitance {netlist cell} {
    set channel [open $netlist r]
    set inside 0
    set total 0.0
    set units 0
    while {[gets $channel line] >= 0} {
        set line [string tolower [string trim $line]]
        if {[regexp "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        } elseif {$inside && [string match .ends* $line]} {
            break
        } elseif {$inside && [regexp {^x\S*\s+vss\s+vss\s+cap_cmim\s} $line]} {
            # Skip the drawn array's dummy units, which have both plates on VSS
            continue
        } elseif {$inside && [regexp {^x\S*\s.*\scap_cmim\s+(.*)$} $line -> parameters]} {
            if {![regexp {\mw\s*=\s*([0-9.e+-]+)u} $parameters -> width]
                || ![regexp {\ml\s*=\s*([0-9.e+-]+)u} $parameters -> length]} {
                close $channel
                fail "cannot read the size of: $line"
            }
            set total [expr {$total + [::ophel::thresholds::unit_capacitance $width $length]}]
            incr units
        }
    }
    close $channel
    if {$units == 0} {
        fail "no cap_cmim unit found in $cell in $netlist"
    }
    return [list $total $units]
}

foreach name {SIGNOFF_DIR SIGNOFF_VREF} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set vref $env(SIGNOFF_VREF)

# Read the scored conversions that the deck lists.
if {[catch {
    set channel [open [file join $folder convert_plan.txt] r]
    set plan [split [string trim [read $channel]] \n]
    close $channel
} message]} {
    fail $message
}
foreach line $plan {
    switch -- [lindex $line 0] {
        conversions { set conversion_count [lindex $line 1] }
        fast { set fast_scored [lrange $line 1 end] }
        slow { set slow_scored [lrange $line 1 end] }
        default { fail "unknown line in convert_plan.txt: $line" }
    }
}
foreach name {conversion_count fast_scored slow_scored} {
    if {![info exists $name]} {
        fail "convert_plan.txt has no $name"
    }
}

if {[catch {
    set codes_table [::ophel::table::read [file join $folder convert_codes.txt]]
    set supply [::ophel::table::read [file join $folder convert_supply.txt]]
    set conversions [::ophel::codes::conversions $codes_table -sample xcore.snd -input vin_source]
    set starts [::ophel::codes::edges [::ophel::table::column $codes_table time] \
        [::ophel::table::column $codes_table xcore.snd] 0.6 rise]
} message]} {
    fail $message
}
if {[llength $conversions] != $conversion_count || [llength $starts] != $conversion_count + 1} {
    fail "expected $conversion_count conversions, read [llength $conversions] codes and [llength $starts] sampling starts"
}

# Score every conversion that follows its own input step.
set codes {}
set expected {}
foreach index [concat $fast_scored $slow_scored] {
    lassign [lindex $conversions $index] time input code
    if {$code eq {}} {
        fail "conversion $index has no ready edge"
    }
    set ideal [::ophel::codes::ideal $input $vref]
    lappend codes $code
    lappend expected $ideal
    puts [format "conversion %d: sampled at %.4f us, input %.4f V, code %d, ideal %d, error %+d LSB" \
        $index [expr {$time * 1e6}] $input $code $ideal [expr {$code - $ideal}]]
}
lassign [::ophel::codes::worst_error $codes $expected] worst where
puts "code_error_lsb = [expr {abs($worst)}]"

# Supply energy over whole conversions: sampling starts m and n bound conversions m..n-1.
proc supply_power {supply start stop} {
    set energy 0.0
    foreach {voltage current} {vdd_source i(vdd) vref_source i(vref)} {
        set energy [expr {$energy + [::ophel::energy::window_energy $supply $voltage $current $start $stop]}]
    }
    return [expr {$energy / ($stop - $start)}]
}

if {[catch {
    set fast_start [lindex $starts [lindex $fast_scored 0]]
    set fast_stop [lindex $starts [lindex $fast_scored end]+1]
    set slow_start [lindex $starts [lindex $slow_scored 0]]
    set slow_stop [lindex $starts [lindex $slow_scored end]+1]
    set power_fast [supply_power $supply $fast_start $fast_stop]
    set power_slow [supply_power $supply $slow_start $slow_stop]
    set charge [::ophel::energy::window_charge $supply i(vref) $fast_start $fast_stop]
} message]} {
    fail $message
}

lassign [drawn_capacitance [file join $folder cells.spice] jsdac] total units
set per_conversion [expr {$charge / [llength $fast_scored]}]
puts [format "array: %d units, Ctot %.3f pF" $units [expr {$total * 1e12}]]
puts [format "reference charge per conversion: %.4f pC" [expr {$per_conversion * 1e12}]]

# Logic power at typical Liberty, replaying each rate's decisions from the
# conversion before the first scored one.
if {[catch {
    # The warm-up conversion after reset has no code: replay mid-scale for it.
    set all_codes [lmap entry $conversions {
        expr {[lindex $entry 2] eq {} ? 512 : [lindex $entry 2]}
    }]
    set fast_codes [lrange $all_codes [lindex $fast_scored 0]-1 [lindex $fast_scored end]]
    set slow_codes [lrange $all_codes [lindex $slow_scored 0]-1 [lindex $slow_scored end]]
    set fast_period [expr {($fast_stop - $fast_start) / (16.0 * [llength $fast_scored])}]
    set slow_period [expr {($slow_stop - $slow_start) / (16.0 * [llength $slow_scored])}]
    set logic_fast [::ophel::logic_power::measure $fast_codes $fast_period [file join $folder logic_fast]]
    set logic_slow [::ophel::logic_power::measure $slow_codes $slow_period [file join $folder logic_slow]]
} message]} {
    fail $message
}

foreach {name value} [list analog_power_fast_uw $power_fast analog_power_slow_uw $power_slow \
        logic_power_fast_uw $logic_fast logic_power_slow_uw $logic_slow \
        power_fast_uw [expr {$power_fast + $logic_fast}] power_slow_uw [expr {$power_slow + $logic_slow}]] {
    puts "$name = [format %.4f [expr {$value * 1e6}]]"
}
puts "qref_ratio = [format %.4f [expr {$per_conversion / ($total * $vref)}]]"
