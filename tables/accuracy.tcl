#!/usr/bin/env tclsh
# The table reader against direct ngspice operating points off the grid
#   tclsh tables/accuracy.tcl TABLEDIR RUNDIR [COUNT]

set here [file dirname [file normalize [info script]]]
source [file join $here build.tcl]
lappend auto_path [file dirname $here]
package require gomtra

set parameters {id gm gds gmbs vth vdsat cgg cgs cgd cgso cgdo cgbo capbd cbd cdg cds css capbs isub}
set compared {ID_W GM_ID GDS_ID GMB_ID FT VDSAT VTH CGG_W CGS_W CGD_W CDB_W CDG_W CDS_W CSS_W ISUB_W GSUB_W}

# The drain step of the direct substrate slope, either side of the bias
set step 0.001

# One deck with three instances for every bias, each on sources of its own:
# one at the bias and two with VDS a step above and below it, whose
# substrate currents give the slope
proc op_deck {device process temp biases} {
    set type [string index $device 0]
    set sign [expr {$type eq "n" ? 1 : -1}]
    set lines [list "Operating points for the table accuracy check" {*}[model_lines $process] ""]
    set index 0
    foreach bias $biases {
        incr index
        lassign $bias length gate drain body
        lappend lines \
            "Vg$index g$index 0 [expr {$sign * $gate}]" \
            "Vb$index b$index 0 [expr {-$sign * $body}]"
        foreach suffix {{} u l} offset [list 0 $::step -$::step] {
            lappend lines \
                "Vd$index$suffix d$index$suffix 0 [expr {$sign * ($drain + $offset)}]" \
                [format "X%d%s d%d%s g%d 0 b%d sky130_fd_pr__%s W=%g L=%g nf=1 %s" \
                    $index $suffix $index $suffix $index $index $device $::width $length \
                    [diffusion $::width]]
        }
    }
    lappend lines "" ".control" "set numdgt = 10" "option temp=$temp" "op"
    for {set i 1} {$i <= $index} {incr i} {
        foreach parameter $::parameters {
            lappend lines "print @m.x$i.msky130_fd_pr__$device\[$parameter\]"
        }
        foreach suffix {u l} {
            lappend lines "print @m.x$i$suffix.msky130_fd_pr__$device\[isub\]"
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Runs the deck and returns, for each bias, the table's quantities as
# ngspice gives them
proc operating_points {device process temp biases folder} {
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] [spice_init]
    write_text [file join $folder op.sp] [op_deck $device $process $temp $biases]
    set start [pwd]
    cd $folder
    set status [catch {exec ngspice -b op.sp >& op.log << ""} message]
    cd $start
    set log [read_text [file join $folder op.log]]
    if {$status || [regexp -nocase -line {^\s*error.*$} $log line]} {
        error "accuracy: ngspice failed on $folder/op.sp: [expr {$status ? $message : $line}]"
    }
    parse_points $log [llength $biases] $folder/op.log
}

# The table's quantities at each bias, from the values the deck prints.
# A missing or unreadable value fails. Without slopes the deck has no
# instances either side of the bias and the points no GSUB_W.
proc parse_points {log count source {slopes 1}} {
    set raw {}
    foreach {- index suffix parameter value} [regexp -all -inline -line \
            {^@m\.x(\d+)([ul]?)\.\S+\[(\w+)\] = (\S+)$} $log] {
        dict set raw $index $parameter$suffix $value
    }
    set points {}
    for {set i 1} {$i <= $count} {incr i} {
        foreach parameter [list {*}$::parameters {*}[expr {$slopes ? {isubu isubl} : {}}]] {
            if {![dict exists $raw $i $parameter] || ![string is double -strict [dict get $raw $i $parameter]]} {
                error "accuracy: no $parameter for bias $i in $source"
            }
        }
        dict with raw $i {
            set id [expr {abs($id)}]
            set total [expr {$cgg + $cgso + $cgdo + $cgbo}]
            set point [dict create \
                ID_W [expr {$id / $::width}] GM_ID [expr {$gm / $id}] \
                GDS_ID [expr {$gds / $id}] GMB_ID [expr {$gmbs / $id}] \
                FT [expr {$gm / (2 * acos(-1) * $total)}] \
                VDSAT [expr {abs($vdsat)}] VTH [expr {abs($vth)}] \
                CGG_W [expr {$total / $::width}] CGS_W [expr {($cgso - $cgs) / $::width}] \
                CGD_W [expr {($cgdo - $cgd) / $::width}] CDB_W [expr {($capbd - $cbd) / $::width}] \
                CDG_W [expr {($cgdo - $cdg) / $::width}] CDS_W [expr {$cds / $::width}] \
                CSS_W [expr {($css + $cgso + $capbs) / $::width}] ISUB_W [expr {abs($isub) / $::width}] \
                GDS_W [expr {$gds / $::width}]]
            if {$slopes} {
                dict set point GSUB_W [expr {(abs($isubu) - abs($isubl)) / (2 * $::step * $::width)}]
            }
            lappend points $point
        }
    }
    return $points
}

# Relative error of every compared quantity, reader against ngspice, and
# of the gm/ID lookup: VGS in volts and ID/W at the operating point's
# own gm/ID. The lookup holds the branch above the gm/ID peak. Near the peak
# gm/ID hardly moves with VGS, so a tenth of a per cent in gm/ID moves VGS by
# tens of millivolts; the lookup is compared only where gm/ID falls by at
# least 2 % in the next 10 mV of VGS, and the points it is compared at are
# counted. The substrate current and its slope are held only where the
# slope is at least a fifth of gds, where it counts in the output
# conductance; elsewhere their errors are kept apart.
proc errors {handle bias point} {
    lassign $bias length gate drain body
    set result {}
    set substrate [expr {[dict get $point GSUB_W] >= [dict get $point GDS_W] / 5}]
    foreach quantity $::compared {
        set read [gomtra::look_up $handle $quantity VGS $gate L $length VDS $drain VSB $body]
        set error [expr {$read / [dict get $point $quantity] - 1}]
        if {$quantity in {ISUB_W GSUB_W} && !$substrate} {
            dict set result ${quantity}_ELSEWHERE $error
        } else {
            dict set result $quantity $error
        }
    }
    set ratio [dict get $point GM_ID]
    set here [gomtra::look_up $handle GM_ID VGS $gate L $length VDS $drain VSB $body]
    set above [gomtra::look_up $handle GM_ID VGS [expr {$gate + 0.01}] L $length VDS $drain VSB $body]
    if {$above > 0.98 * $here
            || [catch {gomtra::look_up $handle VGS GM_ID $ratio L $length VDS $drain VSB $body} read]} {
        return $result
    }
    dict set result VGS_AT_GM_ID [expr {$read - $gate}]
    set current [gomtra::look_up $handle ID_W GM_ID $ratio L $length VDS $drain VSB $body]
    dict set result ID_W_AT_GM_ID [expr {$current / [dict get $point ID_W] - 1}]
    return $result
}

# The larger in magnitude of each quantity's error so far and the new one
proc keep_largest {worst region errors} {
    dict for {quantity error} $errors {
        if {![dict exists $worst $region $quantity]
                || abs($error) > abs([dict get $worst $region $quantity])} {
            dict set worst $region $quantity $error
        }
    }
    return $worst
}

# Random biases off the grid: VGS from 0.6 to 2.0 V, VDS from 0.1 V to the
# supply, VSB from 0 to 1 V, at the table lengths
proc random_biases {count vdd seed} {
    expr {srand($seed)}
    set biases {}
    for {set i 0} {$i < $count} {incr i} {
        set length [lindex $::lengths [expr {int(rand() * [llength $::lengths])}]]
        lappend biases [list $length \
            [format %.4f [expr {0.6 + 1.4 * rand()}]] \
            [format %.4f [expr {0.1 + ($vdd - 0.1) * rand()}]] \
            [format %.4f [expr {rand()}]]]
    }
    return $biases
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] ni {2 3}} {
        puts stderr "usage: tclsh tables/accuracy.tcl TABLEDIR RUNDIR [COUNT]"
        exit 2
    }
    lassign $argv tables folder count
    if {$count eq ""} {
        set count 200
    }
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set cases {
        nfet_g5v0d10v5 ss 125 3 11
        nfet_g5v0d10v5 ff -40 5.5 12
        pfet_g5v0d10v5 fs -40 3 13
        pfet_g5v0d10v5 sf 125 5.5 14
    }
    set shown [list {*}$compared VGS_AT_GM_ID ID_W_AT_GM_ID]
    puts "Largest errors in per cent; VGS at the point's own gm/ID in mV; points (of which gm/ID lookups);"
    puts "ISUB_W and GSUB_W where gsub is at least gds / 5 (points compared)"
    puts ""
    puts "| Device | Corner | Points | Region | [join $shown { | }] |"
    puts "|[string repeat ---| [expr {[llength $shown] + 4}]]"
    set tally {}
    set lookups {}
    set slopes {}
    set notes {}
    foreach {device process temp vdd seed} $cases {
        set biases [random_biases $count $vdd $seed]
        set points [operating_points $device $process $temp $biases \
            [file join $folder ${device}_$process]]
        set handle [gomtra::load_tables $device -corner $process -temp $temp -vdd $vdd -dir $tables]
        set worst {}
        set worst_elsewhere {}
        set elsewhere {}
        foreach bias $biases point $points {
            lassign $bias length gate drain body
            set ratio [dict get $point GM_ID]
            if {$drain < [dict get $point VDSAT] + 0.05} {
                set region "triode"
            } elseif {$ratio > 25} {
                set region "weak inversion"
            } else {
                set region "saturation"
            }
            set error_set [errors $handle $bias $point]
            foreach quantity {ISUB_W GSUB_W} {
                if {[dict exists $error_set ${quantity}_ELSEWHERE]} {
                    set error [dict get $error_set ${quantity}_ELSEWHERE]
                    dict unset error_set ${quantity}_ELSEWHERE
                    if {![dict exists $worst_elsewhere $quantity]
                            || abs($error) > abs([dict get $worst_elsewhere $quantity])} {
                        dict set worst_elsewhere $quantity $error
                        dict set elsewhere $quantity [expr {[dict get $point ISUB_W] / [dict get $point ID_W]}]
                    }
                }
            }
            set worst [keep_largest $worst $region $error_set]
            dict incr tally $region
            if {[dict exists $error_set VGS_AT_GM_ID]} {
                dict incr lookups $region
            }
            if {[dict exists $error_set GSUB_W]} {
                dict incr slopes $region
            }
        }
        foreach region {saturation triode "weak inversion"} {
            if {![dict exists $worst $region]} {
                continue
            }
            set cells [lmap quantity $shown {
                if {![dict exists $worst $region $quantity]} {
                    string cat -
                } elseif {$quantity in {ISUB_W GSUB_W}} {
                    format "%.2f (%d)" [expr {100 * abs([dict get $worst $region $quantity])}] [dict get $slopes $region]
                } else {
                    format %.2f [expr {($quantity eq "VGS_AT_GM_ID" ? 1000 : 100) * abs([dict get $worst $region $quantity])}]
                }
            }]
            set looked [expr {[dict exists $lookups $region] ? [dict get $lookups $region] : 0}]
            puts "| $device | $process, $temp C, $vdd V | [dict get $tally $region] ($looked) | $region | [join $cells { | }] |"
        }
        foreach {quantity ratio} $elsewhere {
            lappend notes [format "%s, %s, %s: largest error where gsub is under gds / 5 %.1f %%, where isub is %.1e of ID" \
                $device $process $quantity [expr {100 * abs([dict get $worst_elsewhere $quantity])}] $ratio]
        }
        set tally {}
        set lookups {}
        set slopes {}
    }
    puts ""
    puts [join $notes \n]
}
