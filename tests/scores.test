# Plan and paired-code score tests

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set tools [file join [file dirname $here] tools]
lappend auto_path $tools
package require ophel::scores

# Text of a code record like the ones the decks write: one conversion every
# 10 us, xcore.snd falling at 0.95 us, the ready line high from 5 us to 8 us
# and the code changing with its rise. Each entry is {start end code flagged shape}:
# the source runs from start to end over the first 1.9 us, so at the sampling
# instant it sits half way, and the pin stays 5 mV below the source. A flagged
# value of 0 keeps the ready line low. The shape step holds the source at start
# until 1.0 us and ramps it to end by 1.9 us, so that it is sampled at start and
# crosses half way at 1.45 us.
proc record_text {conversions {drop_tail 0}} {
    set rows [list "time vin_source vin xcore.snd drdy [join [lmap bit {9 8 7 6 5 4 3 2 1 0} {set _ d$bit}]]"]
    set base 0.0
    set code 0
    foreach conversion $conversions {
        lassign $conversion start end next_code flagged shape
        if {$flagged eq {}} {
            set flagged 1
        }
        set hold [expr {$shape eq "step" ? 1.0e-6 : 0.0}]
        foreach {offset sample ready} {0.0 1.2 0 0.9e-6 1.2 0 1.0e-6 0 0 1.9e-6 0 0 4.9e-6 0 0
                5.0e-6 0 1.2 7.9e-6 0 1.2 8.0e-6 0 0 9.9e-6 0 0} {
            if {$offset == 5.0e-6} {
                set code $next_code
            }
            set source [expr {$start + ($end - $start) * min(max($offset - $hold, 0.0), 1.9e-6 - $hold) / (1.9e-6 - $hold)}]
            set bits [lmap bit {9 8 7 6 5 4 3 2 1 0} {expr {(($code >> $bit) & 1) * 1.2}}]
            lappend rows "[expr {$base + $offset}] $source [expr {$source - 0.005}] $sample [expr {$ready * $flagged}] $bits"
        }
        set base [expr {$base + 10e-6}]
    }
    return [join [lrange $rows 0 end-$drop_tail] \n]
}

proc conversions {entries} {
    ::ophel::codes::conversions [::ophel::table::read [makeFile [record_text $entries] record.txt]] \
        -sample xcore.snd -input vin_source
}

# Run the post script on a plan and a record in a folder of its own.
proc post {bench plan record} {
    set folder [makeDirectory post_$bench]
    foreach {name text} [list ${bench}_plan.txt $plan ${bench}_codes.txt $record] {
        set channel [open [file join $folder $name] w]
        puts $channel $text
        close $channel
    }
    exec env SIGNOFF_DIR=$folder SIGNOFF_VREF=1.0 [info nameofexecutable] \
        [file join $::tools codes_post.tcl] $bench 2>@1
}

proc figures {output} {
    lmap line [split $output \n] {
        if {![regexp {^\w+ = \S+$} $line]} continue
        set line
    }
}

puts "  plans"

test scores-plan "a plan gives its count and groups in order" -body {
    ::ophel::scores::read_plan [makeFile "conversions 7\ntransition 0.25 1 2\n\nramp 0.50 3 4 5\nhistory fast 5 6" plan.txt]
} -result {count 7 groups {{transition 0.25 {1 2}} {ramp 0.50 {3 4 5}} {history fast {5 6}}}}

foreach {name text pattern} {
    no-count "transition 0.25 1 2" "*has no conversion count"
    twice "conversions 3\nconversions 4\nramp a 1" "*count twice"
    bad-count "conversions 3.5\nramp a 1" "*bad count line*"
    unknown "conversions 3\nsteps a 1 2" "*unknown line*"
    arity "conversions 3\ntransition a 1" "*needs a label and 2*"
    no-index "conversions 3\nramp a" "*needs a label and at least one*"
    garbled "conversions 3\nramp a 1 2x" "*'2x' is not a conversion number"
    range "conversions 3\nhistory a 1 3" "*scores conversion 3 of 3"
    aperture-arity "conversions 3\naperture rising 2" "*needs a label and 2*"
    aperture-three "conversions 4\naperture rising 2 1 3" "*needs a label and 2*"
    empty "conversions 3" "*scores no conversion"
} {
    test scores-plan-$name "a plan with a fault ($name) fails" -body {
        ::ophel::scores::read_plan [makeFile [subst -nocommands -novariables $text] plan.txt]
    } -returnCodes error -match glob -result "plan: $pattern"
}

test scores-plan-missing "a missing plan fails" -body {
    ::ophel::scores::read_plan [file join [temporaryDirectory] nowhere.txt]
} -returnCodes error -match glob -result {plan: cannot read*}

puts "  pairs and ramps"

test scores-transition "a transition scores the step less one, with its sign" -body {
    set entries {{0.5 0.5 512 0} {0.2495 0.2495 255} {0.2505 0.2505 256} {0.4995 0.4995 510} {0.5005 0.5005 513}}
    set record [conversions $entries]
    list [::ophel::scores::transition $record 1 2] [::ophel::scores::transition $record 3 4] \
        [::ophel::scores::transition $record 2 1]
} -result {{255 256 0} {510 513 2} {256 255 -2}}

test scores-history "a history pair scores the code difference" -body {
    set record [conversions {{0.5 0.5 512 0} {0.41 0.41 420} {0.59 0.59 601} {0.59 0.59 604}}]
    ::ophel::scores::history $record 2 3
} -result {601 604 -3}

test scores-aperture "an aperture pair scores the stepped code against the held one" -body {
    set record [conversions {{0.5 0.5 512 0} {0.25 0.25 256} {0.25 0.95 258 1 step}
        {0.75 0.75 768} {0.75 0.05 767 1 step}}]
    list [::ophel::scores::aperture $record 2 1 1.0] [::ophel::scores::aperture $record 4 3 1.0]
} -result {{258 256 2} {767 768 -1}}

test scores-aperture-missing "an aperture pair with a conversion missing fails" -body {
    ::ophel::scores::aperture [conversions {{0.5 0.5 512 0} {0.25 0.25 256} {0.25 0.95 258 1 step}}] 3 1 1.0
} -returnCodes error -result {scores: no conversion 3 in 3}

test scores-aperture-early "a step that lands before the sampling instant fails" -body {
    # A ramp shape is half way to 0.95 V at the sampling instant.
    ::ophel::scores::aperture [conversions {{0.5 0.5 512 0} {0.25 0.25 256} {0.25 0.95 614}}] 2 1 1.0
} -returnCodes error -result {scores: conversion 2 sampled 0.6000 V, not the 0.2500 V of conversion 1}

test scores-excursion "a step is found by its far level and its half-way crossing" -body {
    set record [::ophel::table::read [makeFile [record_text {{0.5 0.5 512 0} {0.25 0.95 256 1 step} {0.75 0.75 768}}] record.txt]]
    set times [::ophel::table::column $record time]
    lassign [::ophel::scores::excursion $times [::ophel::table::column $record vin_source] 10.95e-6 20.95e-6 0.25] level time
    list $level [format %.3f [expr {$time * 1e6}]]
} -result {0.95 11.450}

test scores-excursion-still "an input that never moves has no step" -body {
    set record [::ophel::table::read [makeFile [record_text {{0.5 0.5 512 0} {0.25 0.25 256}}] record.txt]]
    ::ophel::scores::excursion [::ophel::table::column $record time] [::ophel::table::column $record vin_source] 10.95e-6 19.9e-6 0.25
} -returnCodes error -result {scores: the input stays at 0.2500 V from 10.9500 us to 19.9000 us}

test scores-ramp "a ramp code is scored against the source at the fall of the sampling line" -body {
    # The source is 0.40 V at the start and 0.60 V from 1.9 us, 0.50 V at the sampling instant.
    set record [conversions {{0.5 0.5 512 0} {0.40 0.60 514} {0.60 0.40 509}}]
    lmap index {1 2} {
        lassign [::ophel::scores::ramp $record $index 1.0] input code ideal error
        list [format %.4f $input] $code $ideal $error
    }
} -result {{0.5000 514 512 2} {0.5000 509 512 -3}}

test scores-unflagged "scoring the conversion after reset fails" -body {
    ::ophel::scores::transition [conversions {{0.5 0.5 512 0} {0.3 0.3 307}}] 0 1
} -returnCodes error -result {scores: conversion 0 has no ready edge}

test scores-delay "a rising and a falling ramp give back their delay within half an LSB of time" -body {
    # 0.2 V/us ramps through 0.5003 V, coded as the input 150 ns earlier: half an LSB is 2.4 ns
    set entries {}
    foreach slope {0.2e6 -0.2e6} {
        set earlier [expr {0.5003 - $slope * 150e-9}]
        lappend entries [list [::ophel::codes::ideal $earlier 1.0] 0.5003 $slope]
    }
    expr {abs([::ophel::scores::common_delay $entries 1.0] * 1e9 - 150) < 2.4}
} -result 1

test scores-delay-still "a delay cannot be fitted to inputs that do not move" -body {
    ::ophel::scores::common_delay {{512 0.5003 0.0} {300 0.2930 0}} 1.0
} -returnCodes error -result {scores: no moving input to fit a delay to}

test scores-largest "the largest error is taken by magnitude" -body {
    list [::ophel::scores::largest {0 -3 2}] [::ophel::scores::largest {1}]
} -result {3 1}

test scores-largest-empty "no error at all fails" -body {
    ::ophel::scores::largest {}
} -returnCodes error -match glob -result {scores: no error*}

puts "  post script"

# The codes of conversions 1 and 2 are those of the source 100 ns before the sampling instant.
set ramp_record [record_text {{0.5 0.5 512 0} {0.4003 0.6003 501} {0.6003 0.4003 523} {0.5 0.5 512}}]

test scores-post-ramp "the post script scores ramps at the sampling instant and after one delay" -body {
    figures [post ramp "conversions 4\nramp 0.50 1\nramp 0.25 2" $ramp_record]
} -result {{ramp_error_lsb = 11} {ramp_residual_lsb = 0} {ramp_delay_ns = 102.1}}

test scores-post-pairs "the post script prints the transition and history figures" -body {
    set record [record_text {{0.5 0.5 512 0} {0.2495 0.2495 255} {0.2505 0.2505 257}
        {0.41 0.41 420} {0.59 0.59 603} {0.59 0.59 604} {0.5 0.5 512}}]
    figures [post pairs "conversions 7\ntransition 0.25 1 2\nhistory fast 4 5" $record]
} -result {{step_error_lsb = 1} {history_error_lsb = 1}}

set aperture_record [record_text {{0.5 0.5 512 0} {0.25 0.25 256} {0.25 0.95 257 1 step}
    {0.75 0.75 768} {0.75 0.05 766 1 step} {0.5 0.5 512}}]

test scores-post-aperture "the post script prints a line for each aperture pair and the largest difference" -body {
    set output [post aperture "conversions 6\naperture rising 2 1\naperture falling 4 3" $aperture_record]
    list [lsearch -inline -glob [split $output \n] "aperture rising:*"] [figures $output]
} -result {{aperture rising: conversion 2 (0.2500 V, then 0.9500 V half way 500.0 ns after the sampling instant) code 257, conversion 1 (0.2500 V held) code 256, difference +1 LSB} {{aperture_error_lsb = 2}}}

test scores-post-aperture-arity "an aperture line with one conversion fails" -body {
    post aperture_arity "conversions 6\naperture rising 2" $aperture_record
} -returnCodes error -match glob -result {codes_post: plan:*'aperture rising 2' needs a label and 2 conversion(s)*}

test scores-post-aperture-missing "an aperture pair whose stepped conversion has no code fails" -body {
    post aperture_missing "conversions 6\naperture falling 4 3" [record_text {{0.5 0.5 512 0} {0.25 0.25 256}
        {0.25 0.95 257 1 step} {0.75 0.75 768} {0.75 0.05 766 0 step} {0.5 0.5 512}}]
} -returnCodes error -match glob -result {*codes_post: scores: conversion 4 has no ready edge*}

set level_record [record_text {{0.5 0.5 512 0} {0.2522 0.2522 255} {0.5024 0.5024 516} {0.5024 0.5024 514}
    {0.2522 0.2522 258} {0.5 0.5 512}}]

test scores-post-level "the post script scores each level against its input, the worst by magnitude" -body {
    set output [post level "conversions 6\nlevel quarter 1 4\nlevel half 2 3" $level_record]
    list [lsearch -inline -all -glob [split $output \n] "level *"] [figures $output]
} -result {{{level quarter: conversion 1 (0.25220 V after 0.50000 V) code 255, ideal 258, error -3 LSB} {level quarter: conversion 4 (0.25220 V after 0.50240 V) code 258, ideal 258, error +0 LSB} {level half: conversion 2 (0.50240 V after 0.25220 V) code 516, ideal 514, error +2 LSB} {level half: conversion 3 (0.50240 V after 0.50240 V) code 514, ideal 514, error +0 LSB}} {{code_error_lsb = 3}}}

test scores-post-level-order "the worst level error is found whichever group holds it" -body {
    figures [post level_order "conversions 6\nlevel half 2 3\nlevel quarter 4" $level_record]
} -result {{code_error_lsb = 2}}

test scores-post-level-unflagged "a level plan that scores the conversion after reset fails" -body {
    post level_reset "conversions 6\nlevel half 0 2" $level_record
} -returnCodes error -match glob -result {*codes_post: scores: conversion 0 has no ready edge*}

test scores-post-truncated "a record cut short of the plan fails" -body {
    post cut "conversions 4\nramp 0.50 1 2 3" [record_text {{0.5 0.5 512 0} {0.4003 0.6003 501} {0.6003 0.4003 523} {0.5 0.5 512}} 6]
} -returnCodes error -match glob -result {codes_post: expected 4 conversions, read 3*}

test scores-post-garbled-record "a record with a garbled number fails" -body {
    set lines [split $ramp_record \n]
    post garbled "conversions 4\nramp 0.50 1" [join [lreplace $lines 12 12 "[lindex $lines 12]?"] \n]
} -returnCodes error -match glob -result {codes_post: table:*line 13: '0.0?' is not a number*}

test scores-post-short-row "a record with a row cut short fails" -body {
    post short "conversions 4\nramp 0.50 1" "$ramp_record\n4e-05 0.5 0.495 1.2"
} -returnCodes error -match glob -result {codes_post: table:*has 4 fields, expected 15*}

test scores-post-garbled-plan "a garbled plan fails" -body {
    post plan "conversions 4\nramp 0.50 1 two" $ramp_record
} -returnCodes error -match glob -result {codes_post: plan:*'two' is not a conversion number*}

test scores-post-unflagged "a plan that scores the conversion after reset fails" -body {
    post reset "conversions 4\nramp 0.50 0 1" $ramp_record
} -returnCodes error -match glob -result {*codes_post: scores: conversion 0 has no ready edge*}

cleanupTests
