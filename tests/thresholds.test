# Static threshold tests

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tools]
package require ophel::thresholds

# The array's schematic with extra capacitors placed before its .ends line
proc array_with {lines} {
    set channel [open [file join $::root spice jsdac.spice] r]
    set text [read $channel]
    close $channel
    set text [string map [list ".ends jsdac" "[join $lines \n]\n.ends jsdac"] $text]
    return [makeFile $text array.spice]
}

proc rounded {worst} {
    lmap entry $worst {list [format %.3f [lindex $entry 0]] [lindex $entry 1]}
}

# One 2.5 um unit at the nominal density, and the decision-0 error that one
# extra femtofarad on either of section 0's nodes gives
set unit [expr {1.5e-15 * 6.25 + 40e-18 * 10}]
set shift_value [expr {(($unit + 1e-15) / (2 * $unit + 1e-15) - 0.5) * 1024}]
set shift [format %.3f $shift_value]

puts "  thresholds"

test thresholds-ideal-zero "the schematic array's largest error is below 1e-9 LSB" -body {
    set worst [::ophel::thresholds::errors [::ophel::thresholds::read_array [file join $root spice jsdac.spice]]]
    expr {[tcl::mathfunc::max {*}[lmap entry $worst {expr {abs([lindex $entry 0])}}]] < 1e-9}
} -result 1

test thresholds-high "a femtofarad from TOP to BUSH raises decision 0 and no later threshold by as much" -body {
    set worst [::ophel::thresholds::errors [::ophel::thresholds::read_array [array_with {"Cextra TOP BUSH 1f"}]]]
    list [lindex [rounded $worst] 0] [expr {abs([lindex $worst 1 0]) < abs([lindex $worst 0 0])}]
} -result [list [list $shift {}] 1]

test thresholds-low "the same femtofarad to B0 lowers decision 0 by as much" -body {
    lindex [rounded [::ophel::thresholds::errors [::ophel::thresholds::read_array [array_with {"Cextra B0 TOP 1e-15"}]]]] 0
} -result [list -$shift {}]

test thresholds-suffix "values with and without a scale suffix read alike" -body {
    set first [::ophel::thresholds::errors [::ophel::thresholds::read_array [array_with {"Cextra TOP BUSH 0.001p"}]]]
    string equal [rounded $first] [rounded [::ophel::thresholds::errors [::ophel::thresholds::read_array [array_with {"Cextra TOP BUSH 1e-15"}]]]]
} -result 1

# Extra capacitance from T1 to B9 lifts decision 1's threshold when B9 went to VREF
# and lowers it when B9 went to VSS. A larger coupling of TOP to BUSH adds a rise on
# both paths, so the worst path is the first one in one case and the second in the other.
test thresholds-worst-path-one "the worst path of decision 1 is taken by magnitude, B9 at VREF" -body {
    set worst [::ophel::thresholds::errors [::ophel::thresholds::read_array [array_with {"Cextra T1 B9 4f" "Cmore TOP BUSH 1f"}]]]
    set entry [lindex $worst 1]
    list [expr {[lindex $entry 0] > 0}] [lindex $entry 1]
} -result {1 1}

test thresholds-worst-path-zero "the worst path of decision 1 is taken by magnitude, B9 at VSS" -body {
    set worst [::ophel::thresholds::errors [::ophel::thresholds::read_array [array_with {"Cextra T1 B9 4f" "Cmore TOP B0 1f"}]]]
    set entry [lindex $worst 1]
    list [expr {[lindex $entry 0] < 0}] [lindex $entry 1]
} -result {1 0}

# A femtofarad from TOP to T4, which floats until decision 4 and follows B9, moves
# decision 1 up when B9 went to VREF and down by as much when it went to VSS, and
# twice the coupling moves it twice as far.
proc decision_one {coupling bits} {
    set capacitance [::ophel::thresholds::read_array [array_with [list "Cextra TOP T4 $coupling"]]]
    expr {([::ophel::thresholds::threshold $capacitance 1 $bits] - (1 + 2 * [lindex $bits 0]) / 4.0) * 1024}
}

test thresholds-floating "a coupling to a floating later top moves decision 1 with the sign of bit 9" -body {
    set up [decision_one 1f 1]
    set down [decision_one 1f 0]
    list [expr {$up > 0.05}] [expr {abs($up + $down) < 1e-6}]
} -result {1 1}

test thresholds-floating-scale "twice the coupling to a floating top moves the threshold twice as far" -body {
    expr {abs([decision_one 0.2f 1] / [decision_one 0.1f 1] - 2) < 0.01}
} -result 1

test thresholds-missing "a missing netlist fails" -body {
    ::ophel::thresholds::read_array [file join [temporaryDirectory] none.spice]
} -returnCodes error -match glob -result {thresholds: cannot read*}

test thresholds-garbled "a garbled capacitor value fails" -body {
    ::ophel::thresholds::read_array [array_with {"Cextra TOP BUSH 1q"}]
} -returnCodes error -result {cannot read the number 1q}

test thresholds-size "a unit without its size fails" -body {
    ::ophel::thresholds::read_array [array_with {"Xextra T1 B9 cap_cmim l=2.5u"}]
} -returnCodes error -match glob -result {thresholds: cannot read the size of*}

test thresholds-cell "a netlist without the subcircuit fails" -body {
    ::ophel::thresholds::read_array [array_with {}] other
} -returnCodes error -match glob -result {thresholds: no subcircuit other in*}

test thresholds-top "an array that lost a section top fails" -body {
    set text [makeFile ".subckt jsdac TOP B0 BUSH\nX1 TOP B0 cap_cmim w=2.5u l=2.5u\nX2 TOP BUSH cap_cmim w=2.5u l=2.5u\n.ends jsdac" small.spice]
    ::ophel::thresholds::read_array $text
} -returnCodes error -result {thresholds: jsdac has no capacitance from t1 to a bottom node}

test thresholds-command "the script prints each decision and the figure, and fails on a missing file" -body {
    set output [exec tclsh [file join $root tools thresholds.tcl] [array_with {"Cextra TOP BUSH 1f"}]]
    set missing [catch {exec tclsh [file join $root tools thresholds.tcl] [file join [temporaryDirectory] none.spice]}]
    list [llength [lsearch -all [split $output \n] "decision *"]] [lindex [split $output \n] end] $missing
} -result [list 10 "threshold_error_lsb = [format %.4f $shift_value]" 1]

cleanupTests
