#!/usr/bin/env tclsh
# The sizer's predictions against ngspice on the schematic, at every grid point
#
#   signoff sim signoff/sdm.toml ota_ac ota_op ota_step ota_swing --schematic \
#       --at temp=-40,27,125 --at vdd=3.0,5.5
#   tclsh gomtra/proof.tcl build/proof/ota_schematic.csv \
#       build/signoff/sdm.sim.ota_ac+ota_op+ota_step+ota_swing/spec
#
#   tclsh gomtra/proof.tcl [--points FILE | --limits FILE] PREDICTIONS SPECDIR...
#
# The grid is every corner of signoff/sdm.limits.toml at each temperature and
# supply below. --limits reads the corners from another file, and --points
# takes a list of points, one a line, as the tests do. Any failure exits 1.

namespace eval proof {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits [file join $root signoff sdm.limits.toml]
    variable temperatures {-40 27 125}
    variable supplies {3.0 5.5}

    # prediction, bench, measured figure, log in the run folder, conversion,
    # limit. The step bench's settle_ns is its 1 V step. The predicted
    # settle_ns, the real step at the design current, has no bench and is
    # left out.
    variable figures {
        gain              ota_ac    gain_db           run.log  from_db 20 %
        ugf_mhz           ota_ac    ugf_mhz           run.log  as_is   20 %
        pm_deg            ota_ac    pm_deg            run.log  as_is    5 deg
        tail_margin       ota_op    tail_margin       post.log as_is   20 %
        pair_margin       ota_op    pair_margin       post.log as_is   20 %
        ncas_margin       ota_op    ncas_margin       post.log as_is   20 %
        pcas_margin       ota_op    pcas_margin       post.log as_is   20 %
        load_margin       ota_op    load_margin       post.log as_is   20 %
        ncas_swing_margin ota_op    ncas_swing_margin post.log as_is   20 %
        pcas_swing_margin ota_op    pcas_swing_margin post.log as_is   20 %
        vb1               ota_op    vb1_v             run.log  as_is   20 mV
        vb2               ota_op    vb2_v             run.log  as_is   20 mV
        vcmi              ota_op    vcmi_v            run.log  as_is   20 mV
        settle_1v_ns      ota_step  settle_ns         run.log  as_is   10 %
        settle_floor_ns   ota_step  settle_real_ns    run.log  as_is   10 %
        gain_swing        ota_swing gain_swing_db     run.log  from_db 20 %
    }

    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable point_form {^[A-Za-z0-9_]+ temp=-?[0-9]+\.[0-9] vdd=[0-9]+\.[0-9]$}

    # Lines that void a run, a few of those that sign-off looks for. A failed
    # measure is left out, because its figure is then missing anyway.
    variable run_errors {(?i)^\s*(error|fatal)\y(?!\s*=)|simulation\(s\) aborted|timestep too small|^Traceback}
    variable failed_measure {(?i)^\s*error: measure}
}

proc proof::fail {message} {
    return -code error -errorcode {PROOF} $message
}

# Grid

proc proof::corners {path} {
    if {[catch {open $path} channel]} {
        fail "can't read the corners: $channel"
    }
    set text [read $channel]
    close $channel
    set names {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq {[[corner]]}}]
            if {$inside} {
                lappend names {}
            }
        } elseif {$inside && [regexp {^name\s*=\s*"([^"]*)"} $line -> name]} {
            lset names end $name
        }
    }
    if {[llength $names] == 0} {
        fail "$path holds no \[\[corner\]\]"
    }
    foreach name $names {
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            fail "$path has a corner without a usable name ('$name')"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        fail "$path names a corner twice"
    }
    return $names
}

proc proof::grid {path} {
    variable temperatures
    variable supplies
    set points {}
    foreach corner [corners $path] {
        foreach temperature $temperatures {
            foreach supply $supplies {
                lappend points [format "%s temp=%.1f vdd=%.1f" $corner $temperature $supply]
            }
        }
    }
    return $points
}

proc proof::listed_points {path} {
    variable point_form
    if {[catch {open $path} channel]} {
        fail "can't read the points: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel
    set points {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp $point_form $line]} {
            fail "$path line $number: '$line' is not a point like 'tt temp=27.0 vdd=3.0'"
        }
        if {$line in $points} {
            fail "$path line $number: $line is listed twice"
        }
        lappend points $line
    }
    if {[llength $points] == 0} {
        fail "$path lists no point"
    }
    return $points
}

# Predictions

# Returns a dict: point -> figure -> value, or {} where the line was garbled
# and has been reported already
proc proof::predictions {path points report} {
    variable figures
    variable number
    variable point_form
    upvar 1 $report failures
    if {[catch {open $path} channel]} {
        lappend failures "can't read the predictions: $channel"
        return {}
    }
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {![string match "# generated by *" [lindex $lines 0]]} {
        lappend failures "$path line 1: the first line does not name its generator ('# generated by ...')"
    }

    set used {}
    foreach {figure bench measured log conversion limit unit} $figures {
        lappend used $figure
    }
    set found {}
    set header 0
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        if {!$header} {
            set header 1
            if {$line eq "point,figure,value"} {
                continue
            }
            lappend failures "$path line $line_number: no header 'point,figure,value' before the first row"
        }
        set fields [split $line ,]
        lassign $fields point figure value
        if {[llength $fields] >= 2 && $figure ni $used} {
            if {[llength $fields] != 3} {
                lappend failures "$path line $line_number: [llength $fields] columns, not 3: '$line'"
            }
            continue
        }
        if {[llength $fields] != 3} {
            lappend failures "$path line $line_number: [llength $fields] columns, not 3: '$line'"
        } elseif {![regexp $point_form $point]} {
            lappend failures "$path line $line_number: '$point' is not a point like 'tt temp=27.0 vdd=3.0'"
        } elseif {![regexp $number $value]} {
            lappend failures "$path line $line_number: $figure at $point is '$value', not a number"
        } elseif {$point ni $points} {
            lappend failures "$path line $line_number: $figure at $point, which is not a grid point, has no run"
            continue
        } elseif {[dict exists $found $point $figure]} {
            lappend failures "$path line $line_number: a second $figure at $point"
            continue
        } else {
            dict set found $point $figure [scan $value %g]
            continue
        }
        if {[llength $fields] >= 2 && $point in $points} {
            dict set found $point $figure {}
        }
    }
    if {!$header} {
        lappend failures "$path: no rows"
    }
    return $found
}

# Runs

proc proof::benches {} {
    variable figures
    set names {}
    foreach {figure bench measured log conversion limit unit} $figures {
        if {$bench ni $names} {
            lappend names $bench
        }
    }
    return $names
}

# Returns a dict: bench -> point -> run folder. A folder that is missing or
# holds no bench is reported here alone.
proc proof::runs {folders points report unusable} {
    upvar 1 $report failures $unusable bad_folder
    set bad_folder 0
    set benches [benches]
    set runs {}
    foreach folder $folders {
        if {![file isdirectory $folder]} {
            lappend failures "$folder: no such folder"
            set bad_folder 1
            continue
        }
        set held 0
        foreach bench $benches {
            set place [file join $folder $bench]
            if {![file isdirectory $place]} {
                continue
            }
            set held 1
            foreach run [lsort [glob -nocomplain -directory $place -types d *]] {
                set name [file tail $run]
                if {![regexp {^([A-Za-z0-9_]+)_temp_(-?[0-9]+(?:\.[0-9]+)?)_vdd_([0-9]+(?:\.[0-9]+)?)$} \
                        $name -> corner temperature supply]} {
                    lappend failures "$run: not a run folder named CORNER_temp_T_vdd_V"
                    continue
                }
                set point "$corner temp=$temperature vdd=$supply"
                if {$point ni $points} {
                    lappend failures "$run: the run at $point has no prediction, as it is not a grid point"
                } elseif {[dict exists $runs $bench $point]} {
                    lappend failures "$run: a second $bench run at $point, beside [dict get $runs $bench $point]"
                } else {
                    dict set runs $bench $point $run
                }
            }
        }
        if {!$held} {
            lappend failures "$folder: no run folders of [join [lrange $benches 0 end-1] {, }] or [lindex $benches end]"
            set bad_folder 1
        }
    }
    return $runs
}

# Reads a log once; returns a dict with state (read, missing or void) and
# lines, name -> list of {line_number value rest}
proc proof::log {path} {
    variable logs
    variable run_errors
    variable failed_measure
    if {[info exists logs($path)]} {
        return $logs($path)
    }
    if {![file exists $path]} {
        return [set logs($path) [dict create state missing]]
    }
    if {[catch {open $path} channel]} {
        return [set logs($path) [dict create state void message "can't read it: $channel"]]
    }
    set text [read $channel]
    close $channel
    set lines {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[regexp $run_errors $line] && ![regexp $failed_measure $line]} {
            return [set logs($path) [dict create state void \
                message "line $line_number: an error voids the run: [string trim $line]"]]
        }
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$} $line -> name value rest]} {
            dict lappend lines [string tolower $name] [list $line_number $value $rest]
        }
    }
    return [set logs($path) [dict create state read lines $lines]]
}

# Returns the measured value, or {} after adding its failure to the report.
# A missing or void log is reported once for its run.
proc proof::measured {bench run log name report} {
    variable number
    variable reported
    upvar 1 $report failures
    set path [file join $run $log]
    set read [log $path]
    switch [dict get $read state] {
        missing {
            if {![info exists reported($path)]} {
                set reported($path) 1
                lappend failures "$run: no $log, which [join [needing $bench $log] {, }] come from"
            }
            return {}
        }
        void {
            if {![info exists reported($path)]} {
                set reported($path) 1
                lappend failures "$path [dict get $read message]"
            }
            return {}
        }
    }
    set lines [dict get $read lines]
    if {![dict exists $lines $name]} {
        lappend failures "$path: no line '$name = VALUE'"
        return {}
    }
    set found [dict get $lines $name]
    if {[llength $found] > 1} {
        lappend failures "$path: $name is printed [llength $found] times (lines [join [lmap item $found {lindex $item 0}] {, }])"
        return {}
    }
    lassign [lindex $found 0] line_number value rest
    if {![regexp $number $value] || ![regexp {^(\s*|\s+\w+\s*=.*)$} $rest]} {
        lappend failures "$path line $line_number: $name = $value$rest is not a number"
        return {}
    }
    scan $value %g
}

proc proof::needing {bench log} {
    variable figures
    set names {}
    foreach {figure source measured file conversion limit unit} $figures {
        if {$source eq $bench && $file eq $log} {
            lappend names $measured
        }
    }
    return $names
}

# Comparison

proc proof::convert {conversion value} {
    switch $conversion {
        as_is {return $value}
        from_db {return [expr {10.0 ** ($value / 20.0)}]}
    }
    fail "unknown conversion '$conversion'"
}

# The error in the limit's unit: per cent of the measured value, mV or
# degrees
proc proof::deviation {predicted measured unit} {
    switch $unit {
        % {
            if {$measured == 0} {
                return [expr {$predicted == 0 ? 0.0 : Inf}]
            }
            return [expr {100.0 * ($predicted - $measured) / abs($measured)}]
        }
        mV {return [expr {1000.0 * ($predicted - $measured)}]}
        deg {return [expr {double($predicted - $measured)}]}
    }
    fail "unknown limit unit '$unit'"
}

proc proof::shown {value} {
    if {$value eq ""} {
        return missing
    }
    format %.6g $value
}

proc proof::compare {predictions_path folders points} {
    variable figures
    variable logs
    variable reported
    array unset logs
    array unset reported
    array set logs {}
    array set reported {}

    set failures {}
    set predicted [predictions $predictions_path $points failures]
    set unreadable [expr {![file isfile $predictions_path] || ![file readable $predictions_path]}]
    set runs [runs $folders $points failures bad_folder]
    foreach bench [benches] {
        if {![dict exists $runs $bench] && !$bad_folder} {
            lappend failures "no $bench runs in [join $folders {, }]"
        }
    }

    set layout "%-30s %-18s %12s %12s %11s %s"
    set rows [list [string trimright [format $layout point figure predicted measured error ""]]]
    set worst {}
    foreach point $points {
        if {![dict exists $predicted $point] && !$unreadable} {
            lappend failures "no predictions at $point"
        }
        foreach bench [benches] {
            if {[dict exists $runs $bench] && ![dict exists $runs $bench $point]} {
                lappend failures "no $bench run at $point"
            }
        }
        foreach {figure bench name log conversion limit unit} $figures {
            set prediction {}
            if {[dict exists $predicted $point $figure]} {
                set prediction [dict get $predicted $point $figure]
            } elseif {[dict exists $predicted $point]} {
                lappend failures "no prediction of $figure at $point"
            }
            set measurement {}
            if {[dict exists $runs $bench $point]} {
                set value [measured $bench [dict get $runs $bench $point] $log $name failures]
                if {$value ne ""} {
                    set measurement [convert $conversion $value]
                }
            }
            if {$prediction eq "" || $measurement eq ""} {
                lappend rows [string trimright [format $layout $point $figure \
                    [shown $prediction] [shown $measurement] - ""]]
                continue
            }

            set error [deviation $prediction $measurement $unit]
            set verdict ""
            if {abs($error) > $limit} {
                set verdict FAIL
                lappend failures [format "%s at %s: predicted %s, measured %s, %+.2f %s (limit %s %s)" \
                    $figure $point [shown $prediction] [shown $measurement] $error $unit $limit $unit]
            }
            lappend rows [string trimright [format $layout $point $figure \
                [shown $prediction] [shown $measurement] [format "%+.2f %-2s" $error $unit] $verdict]]
            if {![dict exists $worst $figure] || abs($error) > abs([lindex [dict get $worst $figure] 0])} {
                dict set worst $figure [list $error $point]
            }
        }
    }

    lappend rows "" "Worst error of each figure"
    foreach {figure bench name log conversion limit unit} $figures {
        if {[dict exists $worst $figure]} {
            lassign [dict get $worst $figure] error point
            lappend rows [format "%-18s %11s at %s (limit %s %s)" $figure [format "%+.2f %-2s" $error $unit] \
                $point $limit $unit]
        } else {
            lappend rows [format "%-18s %11s at no point" $figure -]
        }
    }
    list $rows $failures
}

proc proof::main {arguments} {
    variable limits
    variable figures
    set usage "usage: tclsh gomtra/proof.tcl \[--points FILE | --limits FILE\] PREDICTIONS SPECDIR..."
    set options {}
    while {[string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        if {$option ni {--points --limits} || $value eq "" || [dict exists $options $option]} {
            puts stderr $usage
            return 2
        }
        dict set options $option $value
    }
    if {[llength $arguments] < 2 || [dict size $options] > 1} {
        puts stderr $usage
        return 2
    }
    set folders [lassign $arguments predictions_path]

    if {[catch {
        if {[dict exists $options --points]} {
            set points [listed_points [dict get $options --points]]
        } elseif {[dict exists $options --limits]} {
            set points [grid [dict get $options --limits]]
        } else {
            set points [grid $limits]
        }
    } message]} {
        puts "FAIL: $message"
        puts "proof: failed, the grid can't be read"
        return 1
    }

    lassign [compare $predictions_path $folders $points] rows failures
    puts [join $rows \n]
    puts ""
    foreach failure $failures {
        puts "FAIL: $failure"
    }
    if {[llength $failures] > 0} {
        puts "proof: failed, [llength $failures] failures at [llength $points] points"
        return 1
    }
    puts "proof: passed, [expr {[llength $figures] / 7}] figures within their limits at [llength $points] points"
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    exit [proof::main $argv]
}
