# Energy meter tests

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tools]
package require ophel::energy

# Run one case deck in a scratch folder and read its table.
proc run_case {name} {
    set folder [makeDirectory run_$name]
    set deck [file join $::here cases $name.sp]
    puts "  simulating $name"
    exec sh -c "cd '$folder' && ngspice -b '$deck' > ngspice.log 2>&1"
    return [::ophel::table::read [file join $folder energy.txt]]
}

# Energy of the redistribution steps in units of C*Vref^2 (C = 1 pF, Vref = 1 V).
proc steps_energy {table} {
    expr {[::ophel::energy::window_energy $table v(ref) i(vref) 1.5e-6 5.0e-6] / 1e-12}
}

foreach {name eighths} {
    conventional3_000 45
    conventional3_101 33
    junction3_000 7
    junction3_101 15
} {
    set table($name) [run_case $name]
    test energy-$name "hand energy of $name is $eighths/8 C*Vref^2" -body {
        expr {abs([steps_energy $table($name)] - $eighths / 8.0) < 0.005 * $eighths / 8.0}
    } -result 1
}

test energy-charge "reference charge equals energy over Vref at 1 V" -body {
    set charge [::ophel::energy::window_charge $table(junction3_101) i(vref) 1.5e-6 5.0e-6]
    expr {abs($charge / 1e-12 - 15 / 8.0) < 0.01}
} -result 1

test energy-ratio "junction split draws 7/45 of the conventional energy at 000" -body {
    set ratio [expr {[steps_energy $table(junction3_000)] / [steps_energy $table(conventional3_000)]}]
    expr {abs($ratio - 7 / 45.0) < 0.002}
} -result 1

test energy-sampling "no reference charge flows while sampling" -body {
    set charge [::ophel::energy::window_charge $table(junction3_000) i(vref) 0.1e-6 1.0e-6]
    expr {abs($charge) < 1e-16}
} -result 1

test energy-steps "each junction-split step of code 000 draws 1/2, 1/4, 1/8" -body {
    lmap {start stop} {1.5e-6 2.5e-6 2.5e-6 3.5e-6 3.5e-6 5.0e-6} {
        format %.3f [expr {[::ophel::energy::window_energy $table(junction3_000) v(ref) i(vref) $start $stop] / 1e-12}]
    }
} -result {0.500 0.250 0.125}

test energy-integral "trapezoid of a ramp over an inner window" -body {
    ::ophel::energy::integral {0 1 2 3} {0 1 2 3} 0.5 2.5
} -result 3.0

test energy-repeated "a repeated time point adds no area" -body {
    ::ophel::energy::integral {0 1 1 2} {0 1 3 3} 0 2
} -result 3.5

test energy-reversed "a reversed window fails" -body {
    ::ophel::energy::integral {0 1 2 3} {0 1 2 3} 2.5 0.5
} -returnCodes error -match glob -result {energy: empty window*}

test energy-outside "a window past the record fails" -body {
    ::ophel::energy::integral {0 1 2 3} {0 1 2 3} 0.5 3.5
} -returnCodes error -match glob -result {energy: window*outside*}

# Copy the first share of a case's table, cut inside a row or after a whole row.
proc cut_copy {name keep {whole_rows 0}} {
    set channel [open [file join [temporaryDirectory] run_$name energy.txt] r]
    set text [read $channel]
    close $channel
    set text [string range $text 0 [expr {int([string length $text] * $keep)}]]
    if {$whole_rows} {
        set text [string range $text 0 [string last \n $text]-1]
    }
    return [makeFile $text cut_$name.txt]
}

test energy-truncated-row "a table cut inside a row fails to read" -body {
    set path [cut_copy junction3_000 0.5]
    ::ophel::table::read $path
} -returnCodes error -match glob -result {table:*fields*}

test energy-truncated-window "a table that stops before the window ends fails" -body {
    set path [cut_copy junction3_000 0.6 1]
    ::ophel::energy::window_energy [::ophel::table::read $path] v(ref) i(vref) 1.5e-6 5.0e-6
} -returnCodes error -match glob -result {energy: window*outside*}

test energy-garbled "a garbled number fails" -body {
    set path [makeFile "time v(ref) i(vref)\n0 1 0\n1e-9 1 -1e-3x\n2e-9 1 0\n" garbled.txt]
    ::ophel::table::read $path
} -returnCodes error -match glob -result {table:*not a number}

test energy-missing "a missing column fails" -body {
    ::ophel::energy::window_charge $table(junction3_000) i(vdd) 1.5e-6 5.0e-6
} -returnCodes error -match glob -result {table: no column*}

test energy-missing-file "a missing file fails" -body {
    ::ophel::table::read [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {table: cannot read*}

cleanupTests
