#!/usr/bin/env tclsh
# Planted faults of a cell without layout, on the schematic in patched copies
#
#   tclsh benches/integrator_faults.tcl [-j CORES] [--pending FILE] [--out FOLDER] [--signoff COMMAND] CONFIG [FAULT...]
#
# Only CONFIG's own [[fault]] entries are planted here. Those of the files it
# includes belong to signoff run, on extracted layouts.

source [file join [file dirname [file normalize [info script]]] schematic_rows.tcl]

namespace eval faults {
    variable fault_keys {name patch build fails}
    variable usage "usage: tclsh benches/integrator_faults.tcl \[-j CORES\] \[--pending FILE\] \[--out FOLDER\] \[--signoff COMMAND\] CONFIG \[FAULT...\]"
}

proc faults::fail {message} {
    return -code error -errorcode {FAULTS} $message
}

interp alias {} faults::read_file {} rows::read_file

proc faults::tail {path {count 8}} {
    if {[catch {read_file $path log} text]} {
        return "  (no log)"
    }
    set lines [lrange [split [string trimright $text \n] \n] end-[expr {$count - 1}] end]
    return [join [lmap line $lines {string cat "  " $line}] \n]
}

# Configuration

interp alias {} faults::unquote {} rows::unquote

proc faults::text {path keys key} {
    lassign [dict get $keys $key] value number
    unquote $path $number $value
}

interp alias {} faults::parse {} rows::parse

# The configuration's own faults and name, with the corners and rows of it
# and every file it includes
proc faults::configuration {root path} {
    set own_faults {}
    set corners {}
    set rows {}
    set waiting [list $path]
    set seen {}
    set name [file rootname [file tail $path]]
    while {[llength $waiting] > 0} {
        set waiting [lassign $waiting file]
        if {$file in $seen} {
            fail "$file is included twice"
        }
        lappend seen $file
        lassign [parse [file join $root $file]] top tables
        if {[dict exists $top include]} {
            lassign [dict get $top include] value number
            if {[regexp {^\[(.*)\]$} $value -> list]} {
                set includes [lmap item [split $list ,] {unquote $file $number [string trim $item]}]
            } else {
                set includes [list [unquote $file $number $value]]
            }
            lappend waiting {*}$includes
        }
        if {$file eq $path && [dict exists $top name]} {
            set name [text $file $top name]
        }
        foreach table $tables {
            lassign $table kind keys
            switch -- $kind {
                corner {
                    if {![dict exists $keys name]} {
                        fail "$file has a \[\[corner\]\] without a name"
                    }
                    lappend corners [text $file $keys name]
                }
                spec {
                    if {![dict exists $keys name]} {
                        fail "$file has a \[\[spec\]\] without a name"
                    }
                    set row [text $file $keys name]
                    if {[dict exists $rows $row]} {
                        fail "the row $row is given twice"
                    }
                    dict set rows $row [list $file $keys]
                }
                fault {
                    if {$file eq $path} {
                        lappend own_faults $keys
                    }
                }
            }
        }
    }
    if {[llength $corners] == 0} {
        fail "$path and its includes hold no \[\[corner\]\]"
    }
    if {[llength [lsort -unique $corners]] != [llength $corners]} {
        fail "$path and its includes name a corner twice"
    }
    list $name $corners $rows [fault_list $path $own_faults]
}

proc faults::fault_list {path entries} {
    variable fault_keys
    set list {}
    foreach keys $entries {
        set fault {}
        dict for {key entry} $keys {
            lassign $entry value number
            if {$key ni $fault_keys} {
                fail "$path:$number: this runner plants a fault with a patch, a build and a row to fail, not with $key"
            }
            dict set fault $key [unquote $path $number $value]
        }
        foreach key $fault_keys {
            if {![dict exists $fault $key]} {
                fail "$path: a \[\[fault\]\] has no $key"
            }
        }
        set name [dict get $fault name]
        if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
            fail "$path: a fault's name must be a plain word, not '$name'"
        }
        if {[dict exists $list $name]} {
            fail "$path: the fault $name is given twice"
        }
        dict set list $name $fault
    }
    return $list
}

# A row as the runner judges it: bench, figure, limits, unit and the points
# of its grid at every corner
proc faults::target {fault rows corners} {
    set fails [dict get $fault fails]
    if {![regexp {^spec:([A-Za-z0-9_]+)$} $fails -> row]} {
        fail "fails = \"$fails\": this runner judges one spec row, spec:ROW"
    }
    if {![dict exists $rows $row]} {
        fail "fails = \"$fails\": the configuration has no row $row"
    }
    lassign [dict get $rows $row] file keys
    set target [dict create name $row unit {}]
    dict for {key entry} $keys {
        lassign $entry value number
        switch -- $key {
            name - about {}
            figure {
                set figure [unquote $file $number $value]
                if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)$} $figure -> bench]} {
                    fail "$file:$number: the figure of $row must be BENCH.NAME, not $figure"
                }
                dict set target bench $bench
            }
            unit {
                dict set target unit [unquote $file $number $value]
            }
            min - max {
                if {![regexp $proof::number $value]} {
                    fail "$file:$number: $key of $row must be a number, not $value"
                }
                dict set target $key $value
            }
            at {
                dict set target at [at_values $file $number $value]
            }
            default {
                fail "$file:$number: this runner can't judge $row, which has $key"
            }
        }
    }
    foreach key {bench at} {
        if {![dict exists $target $key]} {
            fail "the row $row has no [dict get {bench figure at at} $key]"
        }
    }
    if {![dict exists $target min] && ![dict exists $target max]} {
        fail "the row $row has no limit"
    }
    set at [dict get $target at]
    set points {}
    foreach corner $corners {
        foreach temperature [dict get $at temp] {
            foreach supply [dict get $at vdd] {
                lappend points [format "%s temp=%.1f vdd=%.1f" $corner $temperature $supply]
            }
        }
    }
    dict set target points $points
    return $target
}

# at = {temp = [-40, 27, 125], vdd = [3.0, 5.5]} as a dict of value lists
proc faults::at_values {file number text} {
    if {![regexp {^\{(.*)\}$} $text -> inside]} {
        fail "$file:$number: can't read at = $text"
    }
    set at {}
    set rest [string trim $inside]
    while {$rest ne ""} {
        if {![regexp {^([A-Za-z_]+)\s*=\s*(\[[^\]]*\]|[^,\s]+)\s*(?:,\s*|$)(.*)$} $rest -> key value rest]} {
            fail "$file:$number: can't read at = $text"
        }
        set values [split [string trim $value {[]}] ,]
        set values [lmap item $values {string trim $item}]
        foreach item $values {
            if {![regexp $proof::number $item]} {
                fail "$file:$number: $key takes numbers in this runner, not $item"
            }
        }
        dict set at $key $values
    }
    if {[lsort [dict keys $at]] ne {temp vdd}} {
        fail "$file:$number: this runner needs at to give temp and vdd and nothing else"
    }
    return $at
}

# signoff's pending rows of this configuration's faults, key and reason
proc faults::pending {path name} {
    rows::pending_items $path $name fault
}

# One fault

# exit status of a command run in folder, -1 where it could not start
proc faults::run {folder log command} {
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$command >& $log} message options]
    cd $here
    if {!$status} {
        return 0
    }
    lassign [dict get $options -errorcode] kind pid code
    if {$kind eq "CHILDSTATUS"} {
        return $code
    }
    set channel [open $log a]
    puts $channel $message
    close $channel
    return -1
}

proc faults::copy {root copy} {
    file delete -force $copy
    file mkdir $copy
    if {[catch {exec git -C $root ls-files -z} listing]} {
        fail "can't list the tracked files: $listing"
    }
    foreach name [split [string trimright $listing \0] \0] {
        set source [file join $root $name]

        # a tracked file deleted in the work tree stays out, as in the tree
        if {[catch {file lstat $source status}]} {
            continue
        }
        file mkdir [file dirname [file join $copy $name]]
        file copy $source [file join $copy $name]
    }

    # the shared tables are read and never written, so they are linked
    set tables [file join $root build tables]
    if {[file exists $tables]} {
        file mkdir [file join $copy build]
        file link -symbolic [file join $copy build tables] $tables
    }
}

# values of the row at its points; fails on a point without one
proc faults::judge {target values_path} {
    set values [rows::values $values_path]
    set name [dict get $target name]
    set missed 0
    set worst {}
    foreach point [dict get $target points] {
        if {![dict exists $values $name $point]} {
            fail "$values_path has no value of $name at $point"
        }
        set value [dict get $values $name $point]
        set margin [rows::margin $target $value]
        if {$margin < 0} {
            incr missed
        }
        if {$worst eq {} || $margin < [lindex $worst 0]} {
            set worst [list $margin $value $point]
        }
    }
    lassign $worst margin value point
    set limits {}
    foreach key {min max} {
        if {[dict exists $target $key]} {
            lappend limits "$key [dict get $target $key]"
        }
    }
    set unit [dict get $target unit]
    set count [llength [dict get $target points]]
    set figure [string trim "worst $value $unit at $point ([join $limits {, }])"]
    if {$missed > 0} {
        return [list 1 "$name missed at $missed of $count points, $figure"]
    }
    list 0 "$name met at all $count points, $figure"
}

proc faults::plant {root config fault target folder cores signoff} {
    file delete -force $folder
    file mkdir $folder
    set copy [file join $folder copy]
    copy $root $copy

    set patch [file join $root [dict get $fault patch]]
    set head [lrange [split [read_file $patch patch] \n] 0 9]
    if {![regexp -nocase deliberate [join $head]]} {
        fail "[dict get $fault patch] must say in its first lines that it is a deliberate test bug"
    }
    set log [file join $folder patch.log]
    if {[run $copy $log [list patch -p1 --batch --forward -i $patch]]} {
        fail "[dict get $fault patch] does not apply:\n[tail $log]"
    }

    # The copy's make must not join the jobserver of a make that runs us.
    set log [file join $folder build.log]
    set saved [array get ::env]
    foreach variable {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain ::env($variable)
    }
    set status [run $copy $log [list sh -c [dict get $fault build]]]
    array set ::env $saved
    if {$status} {
        fail "the build '[dict get $fault build]' failed:\n[tail $log]"
    }

    set at [dict get $target at]
    set out [file join $folder sim]
    set log [file join $folder sim.log]
    set command [list {*}$signoff sim $config [dict get $target bench] --schematic \
        --at temp=[join [dict get $at temp] ,] --at vdd=[join [dict get $at vdd] ,] \
        -j $cores --out $out]

    # signoff sim exits 1 when a row misses, as it does when a run fails,
    # and a failed run leaves its rows without values
    set status [run $copy $log $command]
    set last [lindex [split [string trimright [read_file $log "signoff's log"] \n] \n] end]
    if {$status ni {0 1} || ![string match "Not a sign-off.*" $last]} {
        fail "signoff sim failed (exit $status):\n[tail $log]"
    }
    judge $target [file join $out spec values.csv]
}

# Main

proc faults::main {arguments} {
    variable usage
    set root [pwd]
    set cores 2
    set pending_path signoff/pending
    set out build/faults
    set signoff signoff
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -j {
                if {![string is integer -strict $value] || $value < 1} {
                    puts $usage
                    return 2
                }
                set cores $value
            }
            --pending {set pending_path $value}
            --out {set out $value}
            --signoff {set signoff $value}
            default {
                puts $usage
                return 2
            }
        }
    }
    if {[llength $arguments] < 1} {
        puts $usage
        return 2
    }
    set arguments [lassign $arguments config]
    set out [file normalize $out]

    if {[catch {
        lassign [configuration $root $config] name corners rows faults
        set listed [pending [file join $root $pending_path] $name]
        foreach wanted $arguments {
            if {![dict exists $faults $wanted]} {
                fail "$config has no fault $wanted"
            }
        }
        foreach row $listed {
            lassign $row pattern reason number
            if {[llength [dict keys $faults $pattern]] == 0} {
                fail "$pending_path:$number: $name:fault:$pattern names no fault of $config"
            }
        }
        if {[dict size $faults] == 0} {
            fail "$config holds no \[\[fault\]\]"
        }
    } message]} {
        puts "FAIL: $message"
        puts "faults: failed, the input can't be read"
        return 1
    }
    if {[llength $arguments] == 0} {
        set arguments [dict keys $faults]
    }

    set counts {caught 0 listed 0 missed 0 errors 0}
    set results {}
    foreach fault_name $arguments {
        set fault [dict get $faults $fault_name]
        set folder [file join $out $fault_name]
        set shown [string map [list $root/ {}] $folder]
        if {[catch {
            set target [target $fault $rows $corners]
            plant $root $config $fault $target $folder $cores $signoff
        } result]} {
            puts "FAIL: $fault_name: $result"
            dict incr counts errors
            continue
        }
        lassign $result caught text
        dict set results $fault_name $caught
        set reasons [lmap row $listed {
            if {![string match [lindex $row 0] $fault_name]} continue
            lindex $row 1
        }]
        if {$caught} {
            puts "caught: $fault_name, $text"
            dict incr counts caught
        } elseif {[llength $reasons] > 0} {
            puts "listed miss: $fault_name, $text ([lindex $reasons 0]); runs in $shown"
            dict incr counts listed
        } else {
            puts "MISS: $fault_name, $text; runs in $shown"
            dict incr counts missed
        }
    }

    # A pending row under which every fault it names was caught must go.
    foreach row $listed {
        lassign $row pattern reason number
        set run [dict keys $results $pattern]
        set missed [lmap fault $run {
            if {[dict get $results $fault]} continue
            set fault
        }]
        if {[llength $run] > 0 && [llength $missed] == 0} {
            puts "FAIL: $pending_path:$number lists $name:fault:$pattern, but [join $run {, }] [expr {[llength $run] == 1 ? "was" : "were"}] caught; remove the row"
            dict incr counts errors
        }
    }

    dict with counts {}
    set summary "$caught caught, $listed listed misses, $missed misses, $errors errors"
    if {$missed > 0 || $errors > 0} {
        puts "faults: failed, $summary"
        return 1
    }
    puts "faults: $summary"
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    exit [faults::main $argv]
}
