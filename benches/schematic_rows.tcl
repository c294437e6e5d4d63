#!/usr/bin/env tclsh
# Rows of a cell that has no layout yet, held on the schematic over the grid
#
#   signoff sim signoff/integrator.toml BENCH... --schematic --at temp=-40,27,125 --at vdd=3.0,5.5
#   tclsh benches/schematic_rows.tcl signoff/integrator.toml build/signoff/integrator.sim.BENCHES/spec/values.csv
#
#   tclsh benches/schematic_rows.tcl [--points FILE | --limits FILE] [--pending FILE] ROWS.toml VALUES.csv
#
# Every [[spec]] row of ROWS.toml that is not included from another file
# must have a number at every grid point and meet its min and max there.
# A row that the pending file lists as NAME:spec:ROW (NAME the rows file's
# own name) may miss its limits and is printed as a listed miss; it must
# still have its numbers, and a listed row that is met fails, as signoff
# fails a pending row under which nothing fails. Any failure exits 1.

source [file join [file dirname [file dirname [file normalize [info script]]]] gomtra proof.tcl]

namespace eval rows {
    variable keys {name figure min max unit about at}
}

proc rows::fail {message} {
    return -code error -errorcode {ROWS} $message
}

proc rows::read_file {path what} {
    if {[catch {open $path} channel]} {
        fail "can't read $what: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc rows::unquote {path number value} {
    if {![regexp {^"([^"]*)"$} $value -> text]} {
        fail "$path:$number: expected a quoted string, not $value"
    }
    return $text
}

# A file's top-level keys and its tables, each table a list of {kind keys}
# where keys maps a key to its raw text and line number
proc rows::parse {path} {
    set top {}
    set tables {}
    set kind {}
    set number 0
    foreach line [split [read_file $path configuration] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> kind]} {
            lappend tables [list $kind {}]
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            if {$kind in {spec fault corner}} {
                fail "$path:$number: can't read '$line'"
            }
            continue
        }
        if {$kind eq ""} {
            dict set top $key [list $value $number]
            continue
        }
        set table [lindex $tables end]
        set keys [lindex $table 1]
        if {[dict exists $keys $key]} {
            fail "$path:$number: $key is given twice"
        }
        dict set keys $key [list $value $number]
        lset tables end 1 $keys
    }
    list $top $tables
}

# The rows a file adds itself, each a dict of name, figure, min and max
proc rows::rows {path} {
    variable keys
    lassign [parse $path] top tables
    set rows {}
    foreach table $tables {
        lassign $table kind entries
        if {$kind ne "spec"} {
            continue
        }
        set row {}
        dict for {key entry} $entries {
            lassign $entry value number
            if {$key ni $keys} {
                fail "$path:$number: a row key this check does not know: $key"
            }
            if {$key in {name figure}} {
                if {![regexp {^"([A-Za-z0-9_.]+)"$} $value -> value]} {
                    fail "$path:$number: $key must be a quoted name, not $value"
                }
            } elseif {$key in {min max}} {
                if {![regexp $proof::number $value]} {
                    fail "$path:$number: $key must be a number, not $value"
                }
            } else {
                continue
            }
            dict set row $key $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        fail "$path holds no \[\[spec\]\]"
    }
    foreach row $rows {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            fail "$path has a row without a name or a figure"
        }
        if {![dict exists $row min] && ![dict exists $row max]} {
            fail "$path: row [dict get $row name] has no limit"
        }
    }
    return $rows
}

# values by row and point from signoff's values.csv
proc rows::values {path} {
    set lines [split [string trimright [read_file $path values] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with signoff's header"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$path:$number: can't read '$line'"
        }
        lassign $fields row where value
        if {![regexp $proof::number $value]} {
            fail "$path:$number: $row at $where is not a number ('$value')"
        }
        if {[dict exists $values $row $where]} {
            fail "$path:$number: $row at $where is given twice"
        }
        dict set values $row $where $value
    }
    return $values
}

# the items that a pending file lists as NAME:KIND:ITEM, each with its reason
# and line number; every such row must give a reason
proc rows::pending_items {path name kind} {
    set listed {}
    set number 0
    set prefix $name:$kind:
    foreach line [split [read_file $path "the pending list"] \n] {
        incr number
        if {![regexp {^(\S+)\s*(.*)$} [string trim $line] -> key reason]
                || [string first $prefix $key] != 0} {
            continue
        }
        set item [string range $key [string length $prefix] end]
        if {$reason eq ""} {
            fail "$path:$number: $key gives no reason"
        }
        lappend listed [list $item $reason $number]
    }
    return $listed
}

# the rows a pending file lists for the rows file named name
proc rows::pending {path name} {
    set listed {}
    foreach entry [pending_items $path $name spec] {
        lassign $entry row reason number
        if {![regexp {^[A-Za-z0-9_]+$} $row]} {
            fail "$path:$number: can't read the row in '$name:spec:$row'"
        }
        lappend listed $row
    }
    return $listed
}

# how far a value lies inside a row's limits, negative past them
proc rows::margin {row value} {
    set margin Inf
    if {[dict exists $row min]} {
        set margin [expr {min($margin, $value - [dict get $row min])}]
    }
    if {[dict exists $row max]} {
        set margin [expr {min($margin, [dict get $row max] - $value)}]
    }
    return $margin
}

# each row's worst point and its failures; misses of listed rows are notes
proc rows::judge {rows values points {listed {}}} {
    set lines {}
    set failures {}
    set notes {}
    foreach row $rows {
        set name [dict get $row name]
        set missed 0
        set worst {}
        foreach point $points {
            if {![dict exists $values $name $point]} {
                lappend failures "$name has no value at $point"
                continue
            }
            set value [dict get $values $name $point]
            set margin [margin $row $value]
            if {$margin < 0} {
                set missed 1
                if {$name in $listed} {
                    lappend notes "$name is $value at $point, past its limit (listed in pending)"
                } else {
                    lappend failures "$name is $value at $point, past its limit"
                }
            }
            if {$worst eq {} || $margin < [lindex $worst 0]} {
                set worst [list $margin $value $point]
            }
        }
        if {$worst ne {}} {
            lassign $worst margin value point
            set limits {}
            foreach key {min max} {
                if {[dict exists $row $key]} {
                    lappend limits "$key [dict get $row $key]"
                }
            }
            lappend lines [format "%-16s worst %-10s at %-36s (%s)" $name $value $point [join $limits ", "]]
        }
        if {$name in $listed && !$missed && $worst ne {}} {
            lappend failures "$name is listed in pending but met at every point: remove its pending row"
        }
    }
    list $lines $failures $notes
}

proc rows::main {arguments} {
    set options {}
    while {[string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        if {$option ni {--points --limits --pending}} {
            puts "usage: tclsh benches/schematic_rows.tcl \[--points FILE | --limits FILE\] \[--pending FILE\] ROWS.toml VALUES.csv"
            return 2
        }
        dict set options $option $value
    }
    if {[llength $arguments] != 2} {
        puts "usage: tclsh benches/schematic_rows.tcl \[--points FILE | --limits FILE\] \[--pending FILE\] ROWS.toml VALUES.csv"
        return 2
    }
    lassign $arguments rows_path values_path
    if {[catch {
        if {[dict exists $options --points]} {
            set points [proof::listed_points [dict get $options --points]]
        } elseif {[dict exists $options --limits]} {
            set points [proof::grid [dict get $options --limits]]
        } else {
            set points [proof::grid $proof::limits]
        }
        set rows [rows $rows_path]
        set values [values $values_path]
        set listed {}
        if {[dict exists $options --pending]} {
            set listed [pending [dict get $options --pending] [file rootname [file tail $rows_path]]]
        }
    } message]} {
        puts "FAIL: $message"
        puts "rows: failed, the input can't be read"
        return 1
    }
    lassign [judge $rows $values $points $listed] lines failures notes
    puts [join $lines \n]
    foreach note $notes {
        puts "listed miss: $note"
    }
    foreach failure $failures {
        puts "FAIL: $failure"
    }
    if {[llength $failures] > 0} {
        puts "rows: failed, [llength $failures] failures at [llength $points] points"
        return 1
    }
    set missed [llength [lsort -unique [lmap note $notes {lindex $note 0}]]]
    if {$missed} {
        puts "rows: [expr {[llength $rows] - $missed}] rows met and $missed listed in pending, on the schematic at [llength $points] points"
    } else {
        puts "rows: [llength $rows] rows met on the schematic at [llength $points] points"
    }
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    exit [rows::main $argv]
}
