#!/usr/bin/env tclsh
# Paired-code, level and ramp bench figures

lappend auto_path [file dirname [file normalize [info script]]]
package require ophel::table
package require ophel::codes
package require ophel::scores

proc fail {message} {
    puts stderr "codes_post: $message"
    exit 1
}

# Words for the input that came before a conversion
proc preceding {conversions index format} {
    if {$index == 0} {
        return "after reset"
    }
    return [format "after $format V" [lindex $conversions $index-1 1]]
}

if {[llength $argv] != 1} {
    fail "usage: codes_post.tcl BENCH (reads BENCH_plan.txt and BENCH_codes.txt)"
}
set bench [lindex $argv 0]
foreach name {SIGNOFF_DIR SIGNOFF_VREF} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set vref $env(SIGNOFF_VREF)
set lsb [expr {$vref / 1024.0}]

# Read the plan and the code record.
if {[catch {
    set plan [::ophel::scores::read_plan [file join $folder ${bench}_plan.txt]]
    set record [::ophel::table::read [file join $folder ${bench}_codes.txt]]
    set conversions [::ophel::codes::conversions $record -sample xcore.snd -input vin_source]
} message]} {
    fail $message
}
set count [dict get $plan count]
if {[llength $conversions] != $count} {
    fail "expected $count conversions, read [llength $conversions]"
}
puts "$bench: $count conversions, sampling instants at the fall of xcore.snd (Send)"

# Take the source and, where the record holds it, the pin for the ramp scores.
set times [::ophel::table::column $record time]
set source [::ophel::table::column $record vin_source]
set pin {}
if {[dict exists $record vin]} {
    set pin [::ophel::table::column $record vin]
}

# Score each group of the plan.
set errors [dict create]
set ramps {}
if {[catch {
    foreach group [dict get $plan groups] {
        lassign $group kind label indices
        switch -- $kind {
            transition {
                lassign [::ophel::scores::transition $conversions {*}$indices] below above error
                puts [format "transition %s: conversion %d (%.5f V) code %d, conversion %d (%.5f V) code %d, step error %+d LSB" \
                    $label [lindex $indices 0] [lindex $conversions [lindex $indices 0] 1] $below \
                    [lindex $indices 1] [lindex $conversions [lindex $indices 1] 1] $above $error]
                dict lappend errors step_error_lsb $error
            }
            history {
                set codes [::ophel::scores::history $conversions {*}$indices]
                set words {}
                foreach index $indices value [lrange $codes 0 1] {
                    set input [lindex $conversions $index 1]
                    lappend words [format "conversion %d (%.4f V %s) code %d" $index $input \
                        [preceding $conversions $index %.4f] $value]
                }
                puts [format "history %s: %s, difference %+d LSB" $label [join $words ", "] [lindex $codes 2]]
                dict lappend errors history_error_lsb [lindex $codes 2]
            }
            aperture {
                lassign $indices stepped held
                lassign [::ophel::scores::aperture $conversions $stepped $held $vref] first second difference
                lassign [lindex $conversions $stepped] time level
                set until [lindex $times end]
                if {$stepped + 1 < [llength $conversions]} {
                    set until [lindex $conversions $stepped+1 0]
                }
                lassign [::ophel::scores::excursion $times $source $time $until $level] target crossing
                puts [format "aperture %s: conversion %d (%.4f V, then %.4f V half way %.1f ns after the sampling instant) code %d, conversion %d (%.4f V held) code %d, difference %+d LSB" \
                    $label $stepped $level $target [expr {($crossing - $time) * 1e9}] $first \
                    $held [lindex $conversions $held 1] $second $difference]
                dict lappend errors aperture_error_lsb $difference
            }
            level {
                foreach index $indices {
                    lassign [::ophel::scores::ramp $conversions $index $vref] input code ideal error
                    puts [format "level %s: conversion %d (%.5f V %s) code %d, ideal %d, error %+d LSB" \
                        $label $index $input [preceding $conversions $index %.5f] $code $ideal $error]
                    dict lappend errors code_error_lsb $error
                }
            }
            ramp {
                foreach index $indices {
                    lassign [::ophel::scores::ramp $conversions $index $vref] input code ideal error
                    set time [lindex $conversions $index 0]
                    set slope [expr {([::ophel::codes::value_at $times $source [expr {$time + 5e-9}]]
                        - [::ophel::codes::value_at $times $source [expr {$time - 5e-9}]]) / 10e-9}]
                    set line [format "ramp %s: conversion %d sampled at %.4f us, source %.5f V at %+.4f V/us, code %d, ideal %d, error %+d LSB" \
                        $label $index [expr {$time * 1e6}] $input [expr {$slope * 1e-6}] $code $ideal $error]
                    if {$pin ne {}} {
                        set level [::ophel::codes::value_at $times $pin $time]
                        append line [format ", pin %+.1f LSB from the source, error against the pin %+d LSB" \
                            [expr {($level - $input) / $lsb}] [expr {$code - [::ophel::codes::ideal $level $vref]}]]
                    }
                    puts $line
                    dict lappend errors ramp_error_lsb $error
                    lappend ramps [list $index $code $input $slope]
                }
            }
        }
    }
} message]} {
    fail $message
}

# Refer the ramp codes to the source one common delay earlier. A delay that is
# the same for every level and slope is only a shift in time, so what remains
# after it is the error that a moving input adds.
if {[llength $ramps] > 0 && [catch {
    set delay [::ophel::scores::common_delay [lmap entry $ramps {lrange $entry 1 3}] $vref]
    foreach entry $ramps {
        lassign $entry index code
        set earlier [::ophel::codes::value_at $times $source [expr {[lindex $conversions $index 0] - $delay}]]
        set residual [expr {$code - [::ophel::codes::ideal $earlier $vref]}]
        puts [format "ramp: conversion %d against the source %.1f ns earlier, error %+d LSB" \
            $index [expr {$delay * 1e9}] $residual]
        dict lappend errors ramp_residual_lsb $residual
    }
} message]} {
    fail $message
}

dict for {name values} $errors {
    puts "$name = [::ophel::scores::largest $values]"
}
if {[info exists delay]} {
    puts [format "ramp_delay_ns = %.1f" [expr {$delay * 1e9}]]
}
