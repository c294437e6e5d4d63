#!/usr/bin/env tclsh
# Gomtra's command line:
#   tclsh gomtra/gomtra.tcl size design/ota.tcl ?-out cells? ?-tables build/tables?
#       ?-points {NAME ...}? ?-pending signoff/pending?
#   tclsh gomtra/gomtra.tcl predict design/ota.tcl SIZES.tcl OUT.csv ?-tables build/tables?
#       ?-view layout|schematic?
#   tclsh gomtra/gomtra.tcl switches design/integrator.tcl ?-out cells? ?-tables build/tables?
#       ?-points {NAME ...}? ?-pending signoff/pending?
# predict writes the figures of sizes chosen elsewhere, by hand for example;
# with -view schematic it leaves out the layout's wiring, as the schematic
# does.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require gomtra
source [file join $root tables common.tcl]

proc usage {} {
    puts stderr "usage: tclsh gomtra/gomtra.tcl size INPUT ?-out DIR? ?-tables DIR? ?-points {NAME ...}? ?-pending FILE?"
    puts stderr "       tclsh gomtra/gomtra.tcl predict INPUT SIZES OUT ?-tables DIR? ?-view layout|schematic?"
    puts stderr "       tclsh gomtra/gomtra.tcl switches INPUT ?-out DIR? ?-tables DIR? ?-points {NAME ...}? ?-pending FILE?"
    exit 2
}

# INPUT and the options of size and switches: {input options}
proc sizing_options {arguments} {
    global root
    if {![llength $arguments] || [llength $arguments] % 2 == 0} {
        usage
    }
    set options [dict create -out [file join $root cells] -tables [file join $root build tables] \
        -points {} -pending [file join $root signoff pending]]
    set input_path [lindex $arguments 0]
    foreach {name value} [lrange $arguments 1 end] {
        if {![dict exists $options $name]} {
            puts stderr "gomtra: unknown option '$name'"
            usage
        }
        dict set options $name $value
    }
    list $input_path $options
}

# the grid, or the points that -points names
proc chosen_points {options} {
    set points [gomtra::grid]
    if {[dict get $options -points] ne ""} {
        set points [lmap name [dict get $options -points] {
            gomtra::sizer::find_point $points $name
        }]
    }
    return $points
}

# Paths in the first lines are the project's, wherever the run writes
proc generator {input_path} {
    global root
    return "gomtra/gomtra.tcl from [string map [list $root/ {}] [file normalize $input_path]]"
}

proc write_outputs {options block sizes predictions} {
    set out [dict get $options -out]
    file mkdir $out
    write_text [file join $out ${block}_sizes.tcl] $sizes
    write_text [file join $out ${block}_predictions.csv] $predictions
}

proc since {started} {
    format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]
}

# Misses that the sizing input and signoff/pending do not explain, one line
# each on stderr; the exit status
proc unexplained {input misses options} {
    set left [gomtra::sizer::unexplained $input $misses [dict get $options -pending]]
    foreach line $left {
        puts stderr "gomtra: $line"
    }
    expr {[llength $left] ? 1 : 0}
}

proc size_command {arguments} {
    lassign [sizing_options $arguments] input_path options

    set started [clock milliseconds]
    set input [gomtra::sizer::read_input $input_path]
    set points [chosen_points $options]
    lassign [gomtra::sizer::size $input [dict get $options -tables] $points] design results misses

    set generator [generator $input_path]
    set block [dict get $input block]
    write_outputs $options $block [gomtra::sizer::sizes_text $design $input $generator] \
        [gomtra::sizer::predictions_text $results $misses $generator]
    gomtra::sizer::report $design $results $misses stdout
    puts "gomtra: sized $block at [llength $points] grid points in [since $started] s"
    unexplained $input $misses $options
}

proc predict_command {arguments} {
    global root
    if {[llength $arguments] < 3 || [llength $arguments] % 2 == 0} {
        usage
    }
    lassign $arguments input_path sizes_path out_path
    set options [dict create -tables [file join $root build tables] -view layout]
    foreach {name value} [lrange $arguments 3 end] {
        if {![dict exists $options $name]} {
            puts stderr "gomtra: unknown option '$name'"
            usage
        }
        dict set options $name $value
    }
    if {[dict get $options -view] ni {layout schematic}} {
        puts stderr "gomtra: -view must be layout or schematic, not '[dict get $options -view]'"
        usage
    }
    set input [gomtra::sizer::read_input $input_path]
    lassign [gomtra::sizer::read_sizes $sizes_path] sizes targets
    set design [gomtra::sizer::design $input [dict get $options -tables] [dict get $options -view]]
    dict set design sizes $sizes
    dict set design targets $targets
    set results [gomtra::sizer::evaluate_all $design [gomtra::grid]]
    set shown [string map [list $root/ {}] [file normalize $sizes_path]]
    write_text $out_path [gomtra::sizer::predictions_text $results {} \
        "gomtra/gomtra.tcl predict from $shown, [dict get $options -view] view"]
    return 0
}

proc switches_command {arguments} {
    lassign [sizing_options $arguments] input_path options

    set started [clock milliseconds]
    set input [gomtra::switches::read_input $input_path]
    set points [chosen_points $options]
    lassign [gomtra::switches::size $input [dict get $options -tables] $points] levels switches drivers

    set generator [generator $input_path]
    set block [dict get $input block]
    write_outputs $options $block [gomtra::switches::sizes_text $input $switches $drivers $generator] \
        [gomtra::switches::predictions_text $points $levels $switches $drivers $generator]
    set misses [gomtra::switches::report $input $switches $drivers stdout]
    puts "gomtra: sized the switches of $block at [llength $points] grid points in [since $started] s"
    unexplained $input $misses $options
}

set commands {size size_command predict predict_command switches switches_command}
if {![dict exists $commands [lindex $argv 0]]} {
    usage
}
if {[catch {[dict get $commands [lindex $argv 0]] [lrange $argv 1 end]} status options]} {
    if {[lindex [dict get $options -errorcode] 0] eq "GOMTRA"} {
        # errors at a grid point name the sizing input too; the readers'
        # errors start with their own file
        if {[string match "at *" $status]} {
            set status "[lindex $argv 1]: $status"
        }
        puts stderr "gomtra: [lindex [split $status \n] 0]"
        exit 2
    }
    puts stderr [dict get $options -errorinfo]
    exit 3
}
exit $status
