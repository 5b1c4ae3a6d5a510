# ngspice wrdata tables

package require Tcl 8.6
package provide ophel::table 1.0

namespace eval ::ophel::table {
    namespace export read column
}

# Read a table written by wrdata with wr_singlescale and wr_vecnames set.
# Every row must hold one number per heading and time must never fall, so a
# cut-off or garbled file is an error, never a shorter record.
proc ::ophel::table::read {path} {
    if {![file readable $path]} {
        error "table: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] < 3} {
        error "table: $path holds fewer than two rows"
    }
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {[lindex $names 0] ne "time"} {
        error "table: $path has no time heading"
    }
    set width [llength $names]
    foreach name $names {
        dict set columns $name {}
    }

    set previous -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "table: $path line $number has [llength $fields] fields, expected $width"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "table: $path line $number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
        set time [lindex $fields 0]
        if {$time < $previous} {
            error "table: $path line $number: time runs backwards"
        }
        set previous $time
    }
    return $columns
}

# Return one column, failing on a name the table does not hold.
proc ::ophel::table::column {table name} {
    set name [string tolower $name]
    if {![dict exists $table $name]} {
        error "table: no column '$name' (have [dict keys $table])"
    }
    return [dict get $table $name]
}
