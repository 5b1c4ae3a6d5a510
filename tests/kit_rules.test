# Kit rule check tests

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set deck [file join [file dirname $here] tools kit_rules.drc]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set folder [makeDirectory kit_rules]

# Run the deck on one file and collect its exit status and printed figures.
proc check_file {path} {
    set report [file join $::folder [file rootname [file tail $path]].lyrdb]
    set status 0
    if {[catch {exec klayout -b -r $::deck -rd input=$path -rd report=$report 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
    }
    set result [dict create exit $status]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\d+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Draw one case layout and check it.
proc check_case {name} {
    set gds [file join $::folder $name.gds]
    puts "  drawing $name"
    exec $::python [file join $::here cases kit_rules_layouts.py] $name $gds
    puts "  checking $name"
    return [check_file $gds]
}

# Pick the exit status and the named figures, marking any that are missing.
proc figures {result names} {
    set picked {}
    foreach name [list exit {*}$names] {
        lappend picked $name [expr {[dict exists $result $name] ? [dict get $result $name] : "missing"}]
    }
    return $picked
}

foreach {name title expected} {
    lu_far "an N+ area 25 um from the only tie fails LU.b"
        {exit 1 lu_b_violations 1 wide_space_violations 0}
    lu_near "an N+ area 15 um from the tie passes LU.b"
        {exit 0 lu_b_violations 0 wide_space_violations 0}
    lu_nwell "an N+ area inside NWell far from the tie passes LU.b"
        {exit 0 lu_b_violations 0 wide_space_violations 0}
    lu_partial "an N+ area running from 15 um to 30 um fails LU.b once"
        {exit 1 lu_b_violations 1 wide_space_violations 0}
    lu_diagonal "an N+ area 15 um off the tie in both axes fails LU.b"
        {exit 1 lu_b_violations 1 wide_space_violations 0}
    lu_two "two N+ areas 25 um either side of the tie fail LU.b twice"
        {exit 1 lu_b_violations 2 wide_space_violations 0}
    m1_wide_left "a 0.2 um gap right of a 0.5 um Metal1 line fails M1.e"
        {exit 1 m1_e_violations 1 wide_space_violations 1 lu_b_violations 0}
    m1_wide_right "a 0.2 um gap left of a 0.5 um Metal1 line fails M1.e"
        {exit 1 m1_e_violations 1 wide_space_violations 1 lu_b_violations 0}
    m1_spaced "a 0.23 um gap beside a 0.5 um Metal1 line passes"
        {exit 0 m1_e_violations 0 wide_space_violations 0}
    m1_narrow "a 0.2 um gap between 0.16 um Metal1 lines passes"
        {exit 0 m1_e_violations 0 wide_space_violations 0}
    m1_short_run "a 0.2 um gap over a run of exactly 1 um passes"
        {exit 0 m1_e_violations 0 wide_space_violations 0}
    m1_between "a narrow Metal1 line 0.2 um from wide lines on both sides fails M1.e twice"
        {exit 1 m1_e_violations 2 wide_space_violations 2}
    m1_shielded "a narrow Metal1 line shields the next one from a 12 um line"
        {exit 1 m1_e_violations 1 m1_f_violations 1 wide_space_violations 2}
    m2_close "a 0.5 um gap between 12 um Metal2 lines fails M2.f only"
        {exit 1 m2_e_violations 0 m2_f_violations 1 wide_space_violations 1}
    m2_spaced "a 0.65 um gap between 12 um Metal2 lines passes"
        {exit 0 m2_f_violations 0 wide_space_violations 0}
    upper_close "a 0.5 um gap between 12 um lines fails on Metal3, Metal4 and Metal5"
        {exit 1 m3_f_violations 1 m4_f_violations 1 m5_f_violations 1 wide_space_violations 3}
    tm2_close "a 4 um gap between 6 um TopMetal2 lines fails TM2.bR"
        {exit 1 tm2_br_violations 1 wide_space_violations 1}
    tm2_spaced "a 5.5 um gap between 6 um TopMetal2 lines passes"
        {exit 0 tm2_br_violations 0 wide_space_violations 0}
} {
    test kit-rules-$name $title -body {
        figures [check_case $name] [dict keys [dict remove $expected exit]]
    } -result $expected
}

test kit-rules-empty "a layout without a top cell fails and prints no figure" -body {
    check_case empty
} -result {exit 2}

test kit-rules-missing "a missing file fails and prints no figure" -body {
    puts "  checking a missing file"
    check_file [file join $folder absent.gds]
} -result {exit 2}

test kit-rules-garbled "a file that is not a layout fails and prints no figure" -body {
    puts "  checking a garbled file"
    check_file [makeFile "not a layout" garbled.gds]
} -result {exit 2}

cleanupTests
