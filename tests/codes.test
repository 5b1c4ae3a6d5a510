# Code reader tests

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tools]
package require ophel::codes

# Write a record of conversions: each entry is {input code}, one conversion
# every 10 us with the sampling edge at 1 us and the ready line high from
# 5 us to 8 us, the code changing with the ready line's rise. A third element
# of 0 keeps the ready line low for that conversion.
proc record {conversions {drop_tail 0}} {
    set rows [list "time vin snd drdy [join [lmap bit {9 8 7 6 5 4 3 2 1 0} {set _ d$bit}]]"]
    set start 0.0
    set code 0
    foreach conversion $conversions {
        lassign $conversion input next_code flagged
        if {$flagged eq {}} {
            set flagged 1
        }
        foreach {offset snd ready} {0.0 1.2 0 0.9e-6 1.2 0 1.0e-6 0 0 4.9e-6 0 0 5.0e-6 0 1.2 7.9e-6 0 1.2 8.0e-6 0 0 9.9e-6 0 0} {
            if {$offset == 5.0e-6} {
                set code $next_code
            }
            set bits [lmap bit {9 8 7 6 5 4 3 2 1 0} {expr {(($code >> $bit) & 1) * 1.2}}]
            lappend rows "[expr {$start + $offset}] $input $snd [expr {$ready * $flagged}] $bits"
        }
        set start [expr {$start + 10e-6}]
    }
    if {$drop_tail} {
        set rows [lrange $rows 0 end-$drop_tail]
    }
    return [::ophel::table::read [makeFile [join $rows \n] record.txt]]
}

test codes-read "codes pair with the input at their own sampling edge" -body {
    lmap entry [::ophel::codes::conversions [record {{0.30 307} {0.70 718} {0.10 101}}]] {
        lassign $entry time input code
        list [format %.2f [expr {$time * 1e6}]] [format %.2f $input] $code
    }
} -result {{0.95 0.30 307} {10.95 0.70 718} {20.95 0.10 101}}

test codes-unflagged "a conversion with no ready rise before the next sample has no code" -body {
    lmap entry [::ophel::codes::conversions [record {{0.30 307 0} {0.70 718} {0.10 101}}]] {
        lindex $entry 2
    }
} -result {{} 718 101}

test codes-ideal "ideal codes take transitions at whole LSBs" -body {
    lmap input {0.0 0.0009765 0.0009766 0.30 0.5 0.98 1.0 1.2 -0.1} {
        ::ophel::codes::ideal $input 1.0
    }
} -result {0 0 1 307 512 1003 1023 1023 0}

test codes-ideal-reference "the reference scales the ideal code" -body {
    ::ophel::codes::ideal 0.30 0.5
} -result 614

test codes-worst "largest error keeps its sign, in both orders" -body {
    list [::ophel::codes::worst_error {307 718 101} {307 716 102}] \
        [::ophel::codes::worst_error {310 715} {307 716}] \
        [::ophel::codes::worst_error {715 310} {716 307}] \
        [::ophel::codes::worst_error {306 718} {307 716}]
} -result {{2 1} {3 0} {3 1} {2 1}}

test codes-count "a code list that does not match the inputs fails" -body {
    ::ophel::codes::worst_error {307 718} {307}
} -returnCodes error -match glob -result {codes: 2 codes against 1*}

test codes-edges "edges are found in each direction only" -body {
    set times {0 1 2 3 4}
    set values {0 1.2 1.2 0 1.2}
    list [::ophel::codes::edges $times $values 0.6 rise] [::ophel::codes::edges $times $values 0.6 fall]
} -result {{0.5 3.5} 2.5}

test codes-truncated "a conversion cut before its ready line rises is not scored" -body {
    llength [::ophel::codes::conversions [record {{0.30 307} {0.70 718}} 6]]
} -result 1

test codes-settle "a code is read only after its settling time" -body {
    set record [record {{0.30 307}} 2]
    list [llength [::ophel::codes::conversions $record]] \
        [catch {::ophel::codes::conversions $record -settle 5e-6}]
} -result {1 1}

test codes-empty "a record with no complete conversion fails" -body {
    ::ophel::codes::conversions [record {{0.30 307}} 6]
} -returnCodes error -match glob -result {codes: no complete conversion*}

test codes-missing-bit "a record without an output bit fails" -body {
    set path [makeFile "time vin snd drdy d9\n0 0.1 1.2 0 0\n1e-6 0.1 0 0 0\n" short.txt]
    ::ophel::codes::conversions [::ophel::table::read $path]
} -returnCodes error -match glob -result {table: no column 'd8'*}

test codes-garbled "a garbled record fails" -body {
    set path [makeFile "time vin snd drdy\n0 0.1 1.2 0\n1e-6 0.1 nan? 0\n" garbled.txt]
    ::ophel::table::read $path
} -returnCodes error -match glob -result {table:*not a number}

cleanupTests
