package ifneeded gomtra 0.1 [list apply {{dir} {
    source [file join $dir tables.tcl]
    package provide gomtra 0.1
}} $dir]
