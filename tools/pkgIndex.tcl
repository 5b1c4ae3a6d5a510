package ifneeded ophel::table 1.0 [list source [file join $dir table.tcl]]
package ifneeded ophel::energy 1.0 [list source [file join $dir energy.tcl]]
package ifneeded ophel::codes 1.0 [list source [file join $dir codes.tcl]]
package ifneeded ophel::logic_power 1.0 [list source [file join $dir logic_power.tcl]]
