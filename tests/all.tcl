# Product test suites

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ophel-tests-[pid]]
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -verbose {pass error} -singleproc 1 {*}$argv

# Keep the totals of the last summary, which covers every file.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total_passed $numTests(Passed)
    set ::total_failed $numTests(Failed)
}
set total_passed 0
set total_failed 0
runAllTests
file delete -force $scratch
puts "$total_passed passed, $total_failed failed"
exit [expr {$total_failed > 0}]
