# Finger merge tests

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tools]
package require ophel::fingers

set pair {.subckt cell A B G VSS
X1 A G B VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.3u pre_layout=0
X2 B G A VSS sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=1u l=0.3u pre_layout=0
C1 A VSS 1.5f
.ends cell}

test fingers-pair "two fingers in either orientation become one device of ng=2, each area kept on its own net" -body {
    puts "  merging two fingers"
    set lines [split [::ophel::fingers::merge $pair] \n]
    lsearch -all -inline -regexp $lines {^X}
} -result {{XF1 A G B VSS sg13_lv_nmos w=2u l=0.3u ng=2 as=0.4p ad=0.6p ps=4u pd=6u pre_layout=0}}

test fingers-copy "capacitors and subcircuit lines pass unchanged" -body {
    set lines [split [::ophel::fingers::merge $pair] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines end]
} -result {{.subckt cell A B G VSS} {C1 A VSS 1.5f} {.ends cell}}

test fingers-gates "fingers on different gates stay apart" -body {
    set text [string map {"X2 B G A" "X2 B H A"} $pair]
    llength [lsearch -all -regexp [split [::ophel::fingers::merge $text] \n] {^XF}]
} -result 2

test fingers-garbled "a finger without its source area fails" -body {
    ::ophel::fingers::merge [string map {"as=0.1p " ""} $pair]
} -returnCodes error -match glob -result {no as in*}

test fingers-number "an unreadable size fails" -body {
    ::ophel::fingers::merge [string map {"w=1u l=0.3u pre" "w=1x l=0.3u pre"} $pair]
} -returnCodes error -match glob -result {cannot read the number*}

test fingers-empty "a netlist with no transistor fails" -body {
    ::ophel::fingers::merge ".subckt cell A\nC1 A 0 1f\n.ends cell"
} -returnCodes error -result {no kit transistor found}

test fingers-missing "the script fails on a missing file" -body {
    exec tclsh [file join [file dirname $here] tools merge_fingers.tcl] [file join [temporaryDirectory] none.spice]
} -returnCodes error -match glob -result {merge_fingers: couldn't open*}

cleanupTests
