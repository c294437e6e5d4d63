# Shared by the test files: paths and an ngspice runner

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# run a deck in batch mode; returns {figures errors}
proc run_deck {deck} {
    set folder [file join $::root build tests]
    file mkdir $folder
    set copy [file join $folder [file tail $deck]]
    set text [string map [list \$ROOT $::root] [read_file $deck]]
    write_file $copy $text
    set status [catch {exec ngspice -b $copy 2>@1} log]
    set figures {}
    set errors {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
        if {[regexp -nocase {^\s*error|no such vector|failed!} $line]} {
            lappend errors [string trim $line]
        }
    }
    list $figures $errors
}

source [file join $root tables common.tcl]
interp alias {} read_file {} read_text
interp alias {} write_file {} write_text

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}
