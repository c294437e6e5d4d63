#!/usr/bin/env tclsh
# Switch tables for one process corner, swept by tables/switch.sp
#   tclsh tables/switch.tcl CORNER OUTDIR

set here [file dirname [file normalize [info script]]]
source [file join $here build.tcl]

set switch_length 0.5
set switch_step 0.05
set switch_vds 0.025
set switch_columns {VGS VSB G_W CGG_W}

proc switch_name {device corner temp vdd} {
    format "switch_%s_%s_t%s_v%g.tbl.xz" $device $corner $temp $vdd
}

proc switch_deck {process} {
    set lines [list "* $process models and devices for tables/switch.sp, written by tables/switch.tcl"]
    lappend lines {*}[model_lines $process] ""
    foreach {type device} $::devices {
        lappend lines [format "X%s d%s g%s 0 b%s sky130_fd_pr__%s W=%g L=%g nf=1 %s" \
            $type $type $type $type $device $::width $::switch_length [diffusion $::width]]
    }
    lappend lines "" ".control" \
        "set temps = ( $::temps )" \
        "set width = $::width" \
        "set top = [tcl::mathfunc::max {*}$::supplies]" \
        "set step = $::switch_step" \
        ".endc"
    return "[join $lines \n]\n"
}

proc run_switch_sweep {folder process} {
    set log [run_deck $folder "$process switches" switch.sp [switch_deck $process]]
    set counts [lmap {- count} [regexp -all -inline {No\. of Data Rows : (\d+)} $log] {set count}]
    if {[llength $counts] != [llength $::temps]} {
        error "tables: $folder/sweep.log reports [llength $counts] sweeps, expected [llength $::temps]"
    }
    return $counts
}

# The rows of the lower supply are those of the higher one with VGS and VSB
# inside it
proc switch_rows {text vdd} {
    set kept {}
    foreach line [split [string trimright $text \n] \n] {
        lassign $line gate body
        if {$gate <= $vdd + 1e-6 && $body <= $vdd + 1e-6} {
            lappend kept $line
        }
    }
    return $kept
}

proc write_switch_table {rows source path device process temp vdd} {
    set points [expr {round($vdd / $::switch_step) + 1}]
    set expected [expr {$points * $points}]
    if {[llength $rows] != $expected} {
        error "tables: $source has [llength $rows] rows up to $vdd V, expected $expected"
    }
    set text "[join $rows \n]\n"
    foreach word {nan NaN inf Inf} {
        if {[string first $word $text] >= 0} {
            error "tables: $source has a value ngspice could not compute ($word)"
        }
    }
    set header [list \
        "# switch table written by tables/switch.sp through tables/switch.tcl" \
        "# kit $::kit device $device corner $process temp $temp vdd $vdd length $::switch_length width $::width vds $::switch_vds" \
        "# units V, S/um, F/um" \
        "# [join $::switch_columns { }]"]
    set channel [open "|[list xz -0 -T1 -c > $path]" w]
    puts -nonewline $channel "[join $header \n]\n$text"
    close $channel
}

proc build_switches {process outdir} {
    set folder [file join $outdir run switch_$process]
    set counts [run_switch_sweep $folder $process]
    set written 0
    foreach {type device} $::devices {
        foreach temp $::temps count $counts {
            set source [file join $folder ${type}_t$temp.rows]
            if {![file exists $source]} {
                error "tables: ngspice wrote no switch rows for $device at $process, $temp C"
            }
            set text [read_text $source]
            set total [llength [split [string trimright $text \n] \n]]
            if {$total != $count} {
                error "tables: $source has $total rows, ngspice swept $count points"
            }
            foreach vdd $::supplies {
                write_switch_table [switch_rows $text $vdd] $source \
                    [file join $outdir [switch_name $device $process $temp $vdd]] $device $process $temp $vdd
                incr written
            }
            file delete $source
        }
    }
    return $written
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tables/switch.tcl CORNER OUTDIR"
        exit 2
    }
    lassign $argv process outdir
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    file mkdir $outdir
    if {[catch {
        if {$process ni $corners} {
            error "tables: unknown corner '$process', expected one of $corners"
        }
        set count [build_switches $process $outdir]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "tables: $process: $count switch tables in $outdir"
}
