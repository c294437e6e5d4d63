#!/usr/bin/env tclsh
# Device tables for one process corner, swept by tables/sweep.sp
#   tclsh tables/build.tcl CORNER OUTDIR
#   tclsh tables/build.tcl widths OUTDIR     tt, 27 C, at the second width

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]

# axes that the sweep walks; VGS and VDS steps are in tables/sweep.sp
set kit sky130A
set corners {tt ss ff sf fs}
set lengths {0.5 0.8 1 2 4}
set bodies {0 0.25 0.5 1.0}
set temps {-40 27 125}
set supplies {3 5.5}
set width 5
set second_width 1
set devices {n nfet_g5v0d10v5 p pfet_g5v0d10v5}
set columns {VGS VDS VSB ID_W GM_ID GDS_ID GMB_ID FT VDSAT VTH CGG_W CGS_W CGD_W CDB_W}

# A finger inside a folded unit shares its source and drain with the next
# finger, so each side gets half of a 0.29 um contacted diffusion, as Magic
# extracts it.
proc diffusion {w} {
    set area [expr {0.145 * $w}]
    set perimeter [expr {$w + 0.29}]
    format "ad=%g as=%g pd=%g ps=%g" $area $area $perimeter $perimeter
}

proc tag {value} {
    format %d [expr {round($value * 1000)}]
}

proc table_name {device corner temp vdd length {width {}}} {
    set name [format "%s_%s_t%s_v%g_l%s" $device $corner $temp $vdd [tag $length]]
    if {$width ne ""} {
        append name _w[tag $width]
    }
    return $name.tbl.xz
}

proc model_lines {process} {
    set kit [file join $::env(PDK_ROOT) $::kit libs.tech combined]
    set lines {
        ".param MC_MM_SWITCH=0"
        ".param MC_PR_SWITCH=0"
        ".param corner_factor=1"
        ".param process_mc_factor=1"
        ".param mismatch_factor=1"
    }
    foreach file [list parameters_fet_$process parameters_res_nom parameters_cap_nom \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include [file join $kit continuous $file.spice]"
    }
    foreach file [list corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice] {
        lappend lines ".include [file join $kit $file]"
    }
    return $lines
}

proc corner_deck {process temps width} {
    set lines [list "* $process models and devices for tables/sweep.sp, written by tables/build.tcl"]
    lappend lines {*}[model_lines $process]

    lappend lines "" "* NMOS bodies below ground, PMOS bodies above"
    foreach body $::bodies {
        set body_tag [tag $body]
        lappend lines "Vbn$body_tag bn$body_tag 0 [expr {-$body}]" "Vbp$body_tag bp$body_tag 0 $body"
    }

    lappend lines ""
    foreach {type device} $::devices {
        foreach length $::lengths {
            foreach body $::bodies {
                lappend lines [format "X%s%sb%s d%s g%s 0 b%s%s sky130_fd_pr__%s W=%g L=%g nf=1 %s" \
                    $type [tag $length] [tag $body] $type $type $type [tag $body] \
                    $device $width $length [diffusion $width]]
            }
        }
    }

    set length_tags [lmap length $::lengths {tag $length}]
    set body_tags [lmap body $::bodies {tag $body}]
    lappend lines "" ".control" \
        "set lengths = ( $length_tags )" \
        "set bodies = ( $body_tags )" \
        "set temps = ( $temps )" \
        "set width = $width" \
        ".endc"
    return "[join $lines \n]\n"
}

# Runs ngspice on the sweep in a folder of its own. An error line, a
# missing end mark or a non-zero exit stops the build.
proc run_sweep {folder process temps width} {
    run_deck $folder $process sweep.sp [corner_deck $process $temps $width]
}

# Runs a sweep deck of tables/ in a fresh folder with its corner file;
# returns the log
proc run_deck {folder label deck corner} {
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] [spice_init]
    write_text [file join $folder corner.spice] $corner
    file copy [file join $::here $deck] [file join $folder $deck]

    set start [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& sweep.log << ""} message]
    cd $start

    set log [read_text [file join $folder sweep.log]]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|no such vector|not available|failed|singular} $line]} {
            error "tables: $label: ngspice: [string trim $line] (see $folder/sweep.log)"
        }
    }
    if {![regexp -line {^sweep done$} $log]} {
        error "tables: $label: ngspice stopped before the end of the sweep (see $folder/sweep.log)"
    }
    if {$status} {
        error "tables: $label: ngspice failed: $message"
    }
    return $log
}

# Writes one table: a header that names the generator, the axes and the
# columns, then the rows ngspice wrote, compressed by xz. The row count must
# be what ngspice reported for the sweeps behind the table, and a value that
# ngspice could not compute stops the build.
proc write_table {text source table_path device process temp vdd length width expected} {
    set count [llength [split [string trimright $text \n] \n]]
    if {$count != $expected} {
        error "tables: $source has $count rows, ngspice swept $expected points"
    }
    foreach word {nan NaN inf Inf} {
        if {[string first $word $text] >= 0} {
            error "tables: $source has a value ngspice could not compute ($word)"
        }
    }
    set header [list \
        "# device table written by tables/sweep.sp through tables/build.tcl" \
        "# kit $::kit device $device corner $process temp $temp vdd $vdd length $length width $width" \
        "# units V, A/um, 1/V, Hz, F/um" \
        "# [join $::columns { }]"]
    set channel [open "|[list xz -0 -T1 -c > $table_path]" w]
    puts -nonewline $channel "[join $header \n]\n$text"
    close $channel
}

# Points of each dc sweep, in the order the sweep runs them: eight parts at
# each temperature, of which the first four lie inside the lower supply.
proc swept_points {folder temps} {
    set counts [regexp -all -inline {No\. of Data Rows : (\d+)} [read_text [file join $folder sweep.log]]]
    set counts [lmap {- count} $counts {set count}]
    if {[llength $counts] != 8 * [llength $temps]} {
        error "tables: $folder/sweep.log reports [llength $counts] sweeps, expected [expr {8 * [llength $temps]}]"
    }
    set result {}
    foreach temp $temps {
        set parts [lrange $counts 0 7]
        set counts [lrange $counts 8 end]
        dict set result $temp low [tcl::mathop::+ {*}[lrange $parts 0 3]]
        dict set result $temp high [tcl::mathop::+ {*}[lrange $parts 4 7]]
    }
    return $result
}

proc build {process outdir temps width {second 0}} {
    set folder [file join $outdir run [expr {$second ? "${process}_w[tag $width]" : $process}]]
    run_sweep $folder $process $temps $width
    set points [swept_points $folder $temps]
    set written 0
    foreach {type device} $::devices {
        foreach temp $temps {
            foreach length $::lengths {
                set text {}
                set expected 0
                foreach vdd $::supplies rows {low high} {
                    set path [file join $folder [format "%s_t%s_%s_l%s.rows" $type $temp $rows [tag $length]]]
                    if {![file exists $path]} {
                        error "tables: ngspice wrote no $rows rows for $device at $process, $temp C, L $length"
                    }
                    append text [read_text $path]
                    incr expected [expr {[dict get $points $temp $rows] * [llength $::bodies]}]
                    set name [table_name $device $process $temp $vdd $length [expr {$second ? $width : ""}]]
                    write_table $text $path [file join $outdir $name] $device $process $temp $vdd $length $width $expected
                    incr written
                }
                foreach rows {low high} {
                    file delete [file join $folder [format "%s_t%s_%s_l%s.rows" $type $temp $rows [tag $length]]]
                }
            }
        }
    }
    return $written
}

# A few rows of one table, for the reader's and the sizer's tests: the
# points of a small VGS x VDS x VSB grid, in the table's own format
proc sample {tables outdir device process temp vdd length gates drains bodies} {
    set name [table_name $device $process $temp $vdd $length]
    set text [exec xz -dc [file join $tables $name]]
    set lines [split [string trimright $text \n] \n]
    set kept [list "# device table written by tables/sweep.sp through tables/build.tcl, cut to a few rows by tables/build.tcl sample"]
    lappend kept {*}[lrange $lines 1 3]
    foreach line [lrange $lines 4 end] {
        lassign $line gate drain body
        if {[lsearch -exact -real $gates $gate] >= 0 && [lsearch -exact -real $drains $drain] >= 0
                && [lsearch -exact -real $bodies $body] >= 0} {
            lappend kept $line
        }
    }
    set expected [expr {4 + [llength $gates] * [llength $drains] * [llength $bodies]}]
    if {[llength $kept] != $expected} {
        error "tables: $name gave [expr {[llength $kept] - 4}] sample rows, expected [expr {$expected - 4}]"
    }
    write_text [file join $outdir [file rootname $name]] "[join $kept \n]\n"
}

proc samples {tables outdir} {
    set gates {}
    for {set i 14} {$i <= 24} {incr i} {
        lappend gates [format %.2f [expr {$i * 0.05}]]
    }
    foreach device {nfet_g5v0d10v5 pfet_g5v0d10v5} {
        sample $tables $outdir $device ss 125 3 1 $gates {0.2 0.225 0.25 0.275 0.3} $::bodies
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] == 3 && [lindex $argv 0] eq "sample"} {
        if {[catch {samples [lindex $argv 1] [lindex $argv 2]} message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tables/build.tcl CORNER|widths OUTDIR"
        puts stderr "       tclsh tables/build.tcl sample TABLEDIR OUTDIR"
        exit 2
    }
    lassign $argv what outdir
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    file mkdir $outdir
    if {[catch {
        if {$what eq "widths"} {
            set count [build tt $outdir 27 $second_width 1]
        } elseif {$what in $corners} {
            set count [build $what $outdir $temps $width]
        } else {
            error "tables: unknown corner '$what', expected one of $corners or widths"
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "tables: $what: $count tables in $outdir"
}
