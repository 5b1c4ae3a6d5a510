# Conversion plans and paired-code scores

package require Tcl 8.6
package require ophel::codes
package provide ophel::scores 1.0

namespace eval ::ophel::scores {
    namespace export read_plan code transition history aperture excursion ramp common_delay largest

    # Kinds of scored group and how many conversions each takes (0: one or more).
    variable arity {transition 2 history 2 aperture 2 ramp 0 level 0}
}

# Read a plan written by a deck: a line 'conversions N' and one line per scored
# group, 'KIND LABEL INDEX...'. Returns a dict with count and groups, each group
# a list {kind label indices}.
proc ::ophel::scores::read_plan {path} {
    variable arity
    if {![file readable $path]} {
        error "plan: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set groups {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set kind [lindex $fields 0]
        if {$kind eq "conversions"} {
            if {[info exists count]} {
                error "plan: $path gives the conversion count twice"
            }
            if {[llength $fields] != 2 || ![string is digit -strict [lindex $fields 1]]} {
                error "plan: $path has a bad count line: $line"
            }
            set count [scan [lindex $fields 1] %d]
            continue
        }
        if {![dict exists $arity $kind]} {
            error "plan: $path has an unknown line: $line"
        }
        set indices [lrange $fields 2 end]
        set wanted [dict get $arity $kind]
        if {[llength $fields] < 3 || ($wanted > 0 && [llength $indices] != $wanted)} {
            error "plan: $path line '$line' needs a label and [expr {$wanted ? $wanted : {at least one}}] conversion(s)"
        }
        foreach index $indices {
            if {![string is digit -strict $index]} {
                error "plan: $path line '$line': '$index' is not a conversion number"
            }
        }
        lappend groups [list $kind [lindex $fields 1] [lmap index $indices {scan $index %d}]]
    }

    if {![info exists count]} {
        error "plan: $path has no conversion count"
    }
    if {[llength $groups] == 0} {
        error "plan: $path scores no conversion"
    }
    foreach group $groups {
        foreach index [lindex $group 2] {
            if {$index >= $count} {
                error "plan: $path scores conversion $index of $count"
            }
        }
    }
    return [dict create count $count groups $groups]
}

# Code of one conversion from ::ophel::codes::conversions, failing where the
# logic did not flag it.
proc ::ophel::scores::code {conversions index} {
    if {$index < 0 || $index >= [llength $conversions]} {
        error "scores: no conversion $index in [llength $conversions]"
    }
    set code [lindex $conversions $index 2]
    if {$code eq {}} {
        error "scores: conversion $index has no ready edge"
    }
    return $code
}

# Codes either side of a transition and the step between them less one LSB.
# Returns {below above error}.
proc ::ophel::scores::transition {conversions below above} {
    set low [code $conversions $below]
    set high [code $conversions $above]
    return [list $low $high [expr {$high - $low - 1}]]
}

# Codes of one input after another and after itself, and their difference.
# Returns {after_step after_itself difference}.
proc ::ophel::scores::history {conversions stepped held} {
    set first [code $conversions $stepped]
    set second [code $conversions $held]
    return [list $first $second [expr {$first - $second}]]
}

# Codes of a conversion whose input steps just after its sampling instant and of
# one with the same level held, and their difference. The inputs at both sampling
# instants must agree within half an LSB: a step that lands before the instant
# would be scored against the wrong level. Returns {stepped held difference}.
proc ::ophel::scores::aperture {conversions stepped held reference {bits 10}} {
    set first [code $conversions $stepped]
    set second [code $conversions $held]
    set level [lindex $conversions $stepped 1]
    set steady [lindex $conversions $held 1]
    if {abs($level - $steady) >= $reference / double(1 << ($bits + 1))} {
        error [format "scores: conversion %d sampled %.4f V, not the %.4f V of conversion %d" \
            $stepped $level $steady $held]
    }
    return [list $first $second [expr {$first - $second}]]
}

# Value of a record farthest from a level between two times, and the first time
# after the start at which the record crosses half way to it. Returns {farthest time}.
proc ::ophel::scores::excursion {times values start end level} {
    set farthest $level
    foreach time $times value $values {
        if {$time > $start && $time < $end && abs($value - $level) > abs($farthest - $level)} {
            set farthest $value
        }
    }
    if {$farthest == $level} {
        error [format "scores: the input stays at %.4f V from %.4f us to %.4f us" \
            $level [expr {$start * 1e6}] [expr {$end * 1e6}]]
    }
    set direction [expr {$farthest > $level ? "rise" : "fall"}]
    foreach crossing [::ophel::codes::edges $times $values [expr {($level + $farthest) / 2.0}] $direction] {
        if {$crossing > $start} {
            return [list $farthest $crossing]
        }
    }
}

# Code against the ideal code of the input at its own sampling instant, which
# ::ophel::codes::conversions has already read. Returns {input code ideal error}.
proc ::ophel::scores::ramp {conversions index reference} {
    set value [code $conversions $index]
    set input [lindex $conversions $index 1]
    set ideal [::ophel::codes::ideal $input $reference]
    return [list $input $value $ideal [expr {$value - $ideal}]]
}

# One delay, in seconds, that best explains a set of ramp codes: each entry is
# {code input slope} with the input at the sampling instant and its slope in V/s.
# Codes are taken at their centres, and the delay is a least-squares fit.
proc ::ophel::scores::common_delay {entries reference {bits 10}} {
    set lsb [expr {$reference / double(1 << $bits)}]
    set moment 0.0
    set weight 0.0
    foreach entry $entries {
        lassign $entry code input slope
        set residual [expr {$code + 0.5 - $input / $lsb}]
        set moment [expr {$moment - $slope / $lsb * $residual}]
        set weight [expr {$weight + ($slope / $lsb) ** 2}]
    }
    if {$weight == 0} {
        error "scores: no moving input to fit a delay to"
    }
    return [expr {$moment / $weight}]
}

# Largest magnitude in a list of errors.
proc ::ophel::scores::largest {errors} {
    if {[llength $errors] == 0} {
        error "scores: no error to take the largest of"
    }
    return [tcl::mathfunc::max {*}[lmap error $errors {expr {abs($error)}}]]
}
