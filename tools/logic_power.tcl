# SAR logic power from OpenSTA

package require Tcl 8.6
package provide ophel::logic_power 1.0

namespace eval ::ophel::logic_power {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Power of the synthesised logic at typical Liberty while it converts the
# given codes, with activity from a gate-level replay of their decisions.
# The first code is a warm-up conversion outside the measured window.
proc ::ophel::logic_power::measure {codes period folder} {
    variable root
    set netlist [file join $root build logic ophel_sar.v]
    set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
    set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    if {![file exists $netlist]} {
        error "logic_power: $netlist is missing (make all builds it)"
    }
    set folder [file normalize $folder]
    file mkdir $folder

    # Write the codes, plus one more conversion to present the last.
    set channel [open [file join $folder codes.mem] w]
    foreach code [concat $codes [lindex $codes end]] {
        puts $channel [format %010b $code]
    }
    close $channel

    set image [file join $folder activity.vvp]
    # The kit's models draw 'sorry' notes about ifnone paths from Icarus.
    exec iverilog 2> [file join $folder iverilog.log] -g2012 -o $image -P ophel_sar_activity_tb.PERIOD=[expr {$period * 1e9}] \
        $cells/verilog/sg13g2_udp.v $cells/verilog/sg13g2_stdcell.v $netlist \
        [file join $root benches logic ophel_sar_activity_tb.sv]
    set log [exec sh -c "cd '$folder' && vvp -n '$image' +codes=codes.mem +count=[expr {[llength $codes] + 1}]"]
    if {[string match *mismatch* $log] || ![string match *activity:* $log]} {
        error "logic_power: replay failed:\n$log"
    }

    set script [file join $folder power.tcl]
    set channel [open $script w]
    puts $channel "read_liberty $liberty"
    puts $channel "read_verilog $netlist"
    puts $channel "link_design ophel_sar"
    puts $channel "create_clock -name clk -period [expr {$period * 1e9}] \[get_ports clk\]"
    puts $channel "read_vcd -scope ophel_sar_activity_tb/dut [file join $folder activity.vcd]"
    puts $channel "report_power -digits 6"
    puts $channel "exit"
    close $channel
    set report [exec sta -no_init -no_splash -exit $script 2>@1]
    if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $report -> internal switching leakage total]} {
        error "logic_power: no Total line in the power report:\n$report"
    }
    return $total
}
