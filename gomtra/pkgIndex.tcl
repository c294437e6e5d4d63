package ifneeded gomtra 0.1 [list apply {{dir} {
    foreach file {tables.tcl capacitors.tcl grid.tcl settle.tcl ota.tcl sizer.tcl switches.tcl} {
        source [file join $dir $file]
    }
    package provide gomtra 0.1
}} $dir]
