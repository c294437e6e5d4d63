#!/usr/bin/env tclsh
# Per-width quantities of the second width against the unit width, tt, 27 C
#   tclsh tables/width_error.tcl TABLEDIR

set here [file dirname [file normalize [info script]]]
source [file join $here build.tcl]
lappend auto_path [file dirname $here]
package require gomtra

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tables/width_error.tcl TABLEDIR"
        exit 2
    }
    set tables [lindex $argv 0]
    puts "W = $second_width um against W = $width um, tt, 27 C, 3 V, VDS 1 V, VSB 0, at equal gm/ID;"
    puts "a gm/ID beyond the peak of either width is left out"
    puts ""
    puts "| Device | L (um) | gm/ID (1/V) | ID/W | VGS (mV) | gds/ID | fT | CGG/W | CDB/W |"
    puts "|---|---|---|---|---|---|---|---|---|"
    foreach {type device} $devices {
        set unit [gomtra::load_tables $device -corner tt -temp 27 -vdd 3 -dir $tables]
        set narrow [gomtra::load_tables $device -corner tt -temp 27 -vdd 3 -dir $tables -width $second_width]
        foreach length {0.5 1 4} {
            foreach ratio {5 10 15 20} {
                set cells {}
                foreach quantity {ID_W VGS GDS_ID FT CGG_W CDB_W} {
                    if {[catch {gomtra::look_up $unit $quantity GM_ID $ratio L $length VDS 1.0} wide]
                            || [catch {gomtra::look_up $narrow $quantity GM_ID $ratio L $length VDS 1.0} thin]} {
                        set cells {}
                        break
                    }
                    if {$quantity eq "VGS"} {
                        lappend cells [format %+.1f [expr {1000 * ($thin - $wide)}]]
                    } else {
                        lappend cells [format %+.1f%% [expr {100 * ($thin / $wide - 1)}]]
                    }
                }
                if {[llength $cells]} {
                    puts "| $device | $length | $ratio | [join $cells { | }] |"
                }
            }
        }
    }
}
