# SAR logic reset test in Icarus

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

test logic-reset "no output is unknown through reset, and reset opens every switch" -body {
    set image [file join [temporaryDirectory] reset.vvp]
    puts "  compiling the reset test"
    exec iverilog -g2012 -o $image \
        [file join $root rtl ophel_clock_gate.sv] [file join $root rtl ophel_dual_edge.sv] [file join $root rtl ophel_sar.sv] \
        [file join $root benches logic ophel_sar_reset_tb.sv]
    puts "  running the reset test"
    set log [exec vvp -n $image]
    file delete $image
    if {![regexp -line {^failures = (\d+)$} $log -> failures]} {
        error "reset test printed no failure count:\n$log"
    }
    set failures
} -result 0

cleanupTests
