#!/usr/bin/env tclsh
# Predicted worst on-resistance of switches against an ngspice operating point
#   tclsh gomtra/switch_proof.tcl ?-sizes FILE? ?-predictions FILE? ?-out DIR? ?-switches {s3 s1 s2}?

namespace eval switch_proof {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limit 0.2
    variable across 0.025
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

lappend auto_path $switch_proof::root
package require gomtra
source [file join $switch_proof::root tables build.tcl]

proc switch_proof::fail {message} {
    return -code error -errorcode {PROOF} $message
}

# The counts of each switch from a sizes file: {name {n N p P}}
proc switch_proof::sizes {path} {
    if {[catch {gomtra::sizer::read_script $path "sizes file" {unit switches}} values]} {
        fail $values
    }
    set switches [dict get $values switches]
    dict for {name entry} $switches {
        foreach key {n p} {
            if {![dict exists $entry $key] || ![string is integer -strict [dict get $entry $key]]
                    || [dict get $entry $key] < 0} {
                fail "$path: switch $name needs a whole count for $key, not '$entry'"
            }
        }
    }
    list [dict get $values unit] $switches
}

# The point of a switch's greatest predicted on-resistance, with the
# resistance and its node voltage: {point resistance voltage}
proc switch_proof::worst {path name} {
    variable number
    if {[catch {open $path} channel]} {
        fail "can't read the predictions: $channel"
    }
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 1] ne "point,figure,value"} {
        fail "$path: line 2 is not 'point,figure,value'"
    }
    set resistances {}
    set voltages {}
    set row 2
    foreach line [lrange $lines 2 end] {
        incr row
        set fields [split $line ,]
        if {[llength $fields] != 3 || ![regexp $number [lindex $fields 2]]} {
            fail "$path line $row: '$line' is not point,figure,value"
        }
        lassign $fields point figure value
        switch $figure "$name.r_ohm" {
            lappend resistances $point $value
        } "$name.node_v" {
            dict set voltages $point $value
        }
    }
    if {![llength $resistances]} {
        fail "$path has no $name.r_ohm"
    }
    lassign [gomtra::switches::greatest $resistances] point resistance
    if {![dict exists $voltages $point]} {
        fail "$path has no $name.node_v at $point"
    }
    list $point $resistance [dict get $voltages $point]
}

# The switch between the node and 25 mV above it, each gate at its rail.
# A PMOS alone gets the 25 mV below the node instead, so that its source
# sits at the node as in the switch tables; in a transmission gate the
# PMOS source is the upper terminal and the PMOS reads slightly stronger.
proc switch_proof::deck {name unit counts point voltage} {
    set across $switch_proof::across
    if {[dict get $counts n] == 0} {
        set across [expr {-$across}]
    }
    set grid_point {}
    foreach candidate [gomtra::grid] {
        if {[dict get $candidate name] eq $point} {
            set grid_point $candidate
        }
    }
    if {$grid_point eq ""} {
        fail "no grid point '$point'"
    }
    set vdd [dict get $grid_point vdd]
    set lines [list "* $name on-resistance at $point, node $voltage V, written by gomtra/switch_proof.tcl"]
    lappend lines {*}[model_lines [dict get $grid_point process]] \
        ".temp [dict get $grid_point temp]" \
        "Vnode a 0 $voltage" \
        "Vacross b a $across" \
        "Vhigh high 0 $vdd"
    set w [dict get $unit w]
    set l [dict get $unit l]
    if {[dict get $counts n] > 0} {
        lappend lines [format "XN b high a 0 sky130_fd_pr__nfet_g5v0d10v5 W=%g L=%g nf=1 m=%d %s" \
            $w $l [dict get $counts n] [diffusion $w]]
    }
    if {[dict get $counts p] > 0} {
        lappend lines [format "XP a 0 b high sky130_fd_pr__pfet_g5v0d10v5 W=%g L=%g nf=1 m=%d %s" \
            $w $l [dict get $counts p] [diffusion $w]]
    }
    lappend lines ".control" "op" "let r_ohm = [expr {abs($across)}] / abs(i(vacross))" "print r_ohm" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Runs a deck in its own folder; returns r_ohm
proc switch_proof::measure {deck folder} {
    variable number
    file mkdir $folder
    write_text [file join $folder .spiceinit] [spice_init]
    set copy [file join $folder deck.sp]
    if {[file normalize $deck] ne [file normalize $copy]} {
        file copy -force $deck $copy
    }
    set start [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} log]
    cd $start
    write_text [file join $folder run.log] $log
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|no such vector|singular|failed} $line]} {
            fail "$folder/run.log: ngspice: [string trim $line]"
        }
    }
    if {![regexp -line {^\s*r_ohm\s*=\s*(\S+)\s*$} $log -> value] || ![regexp $number $value]} {
        fail "$folder/run.log has no r_ohm"
    }
    if {$status} {
        fail "ngspice failed on $folder/deck.sp"
    }
    return $value
}

# The relative error of the prediction, and whether it is within the limit
proc switch_proof::compare {predicted measured} {
    variable limit
    if {$measured <= 0} {
        fail "measured on-resistance $measured is not above zero"
    }
    set error [expr {($predicted - $measured) / double($measured)}]
    list $error [expr {abs($error) <= $limit}]
}

proc switch_proof::run {sizes predictions out names} {
    lassign [sizes $sizes] unit switches
    set failed 0
    foreach name $names {
        if {![dict exists $switches $name]} {
            fail "$sizes has no switch $name"
        }
        lassign [worst $predictions $name] point predicted voltage
        set folder [file join $out $name]
        file mkdir $folder
        write_text [file join $folder deck.sp] [deck $name $unit [dict get $switches $name] $point $voltage]
        set measured [measure [file join $folder deck.sp] $folder]
        lassign [compare $predicted $measured] error within
        puts [format "%s n %d p %d at %s, %s V: predicted %.4g ohm, ngspice %.4g ohm, error %+.1f %%%s" \
            $name [dict get $switches $name n] [dict get $switches $name p] $point $voltage \
            $predicted $measured [expr {$error * 100}] [expr {$within ? "" : " FAIL"}]]
        if {!$within} {
            set failed 1
        }
    }
    return $failed
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set options [dict create -sizes [file join $switch_proof::root cells integrator_sizes.tcl] \
        -predictions [file join $switch_proof::root cells integrator_predictions.csv] \
        -out [file join $switch_proof::root build switch_proof] -switches {s3 s1 s2}]
    if {[llength $argv] % 2} {
        puts stderr "usage: tclsh gomtra/switch_proof.tcl ?-sizes FILE? ?-predictions FILE? ?-out DIR? ?-switches {s3 s1 s2}?"
        exit 2
    }
    foreach {name value} $argv {
        if {![dict exists $options $name]} {
            puts stderr "switch_proof: unknown option '$name'"
            exit 2
        }
        dict set options $name $value
    }
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    if {[catch {
        switch_proof::run [dict get $options -sizes] [dict get $options -predictions] \
            [dict get $options -out] [dict get $options -switches]
    } failed options]} {
        if {[lindex [dict get $options -errorcode] 0] in {PROOF GOMTRA}} {
            puts stderr "switch_proof: [lindex [split $failed \n] 0]"
            exit 1
        }
        puts stderr [dict get $options -errorinfo]
        exit 3
    }
    exit $failed
}
