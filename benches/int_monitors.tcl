#!/usr/bin/env tclsh
# Writes int_edges' copies of the integrator's switches from the switch sizes.
#   tclsh benches/int_monitors.tcl cells/integrator_sizes.tcl benches/int_monitors.inc

source [file join [file dirname [file normalize [info script]]] .. cells integrator_netlist.tcl]

# Each switch with its plate, its phase (or the phases of sides p and n)
# and the level of the node it connects. An NMOS turns on latest and off
# earliest at the top of its node's range and a PMOS at the bottom. The
# leads take a bottom-plate switch's latest edges and the gap the others'
# latest turn-off too, so every range is judged at both ends. A
# transmission gate is weakest inside its range, so its middle is judged
# as well. The summing node sits at vcmi +/- 0.15 V over the input common
# mode, and c3 takes the spread the sizer uses. c4 is left out: its one
# PMOS finger stays above 20 kohm at 3.0 V, cold, it only joins Cr to the
# load gates, whose 3 pF hold their level, and its gate ph2b is judged
# through s4.
set monitored {
    s1 {plate bottom phase ph1e level vcmi}
    s2 {plate bottom phase ph2e level vcmi spread 0.15}
    s3 {plate top phase ph1 level rails}
    s4 {plate top phase ph2 level vcmo}
    s5 {plate top phase ph1 level vcmo}
    s6 {plate top phase {selp seln} level vdd}
    s7 {plate top phase {seln selp} level vss}
    c1 {plate top phase ph1 level vcmo}
    c2 {plate top phase ph1 level vb3}
    c3 {plate top phase ph2 level vcmo spread_vdd 0.1705}
}

# Volts between a monitor's two terminals. A monitor is read by its
# channel current [id], not at a terminal, because a 0.5 ns gate edge
# couples tens of uA into the terminals against the 0.5 uA that 20 kohm
# passes at 10 mV, and a twin monitor at 0 V leaves too much of it.
set apart 0.01

set pins {ph1 ph1e ph2 ph2e selp seln}
set groups {ph1 phase1 ph1e phase1 ph2 phase2 ph2e phase2 selp selp seln seln}
set bases {vcmi v(monitor_vcmi) vb3 v(monitor_vb3) vcmo v(vcmo) vdd v(vdd) vss v(vss)}

# {tag expression} for each level a switch is judged at
proc levels {entry has_both} {
    set level [dict get $entry level]
    if {$level eq "rails"} {
        set ends {low v(vss) high v(vdd)}
        set middle "(v(vdd) + v(vss)) / 2"
    } else {
        set base [dict get $::bases $level]
        if {[dict exists $entry spread]} {
            set spread [dict get $entry spread]
        } elseif {[dict exists $entry spread_vdd]} {
            set spread "[dict get $entry spread_vdd] * (v(vdd) - v(vss))"
        } else {
            return [list {} $base]
        }
        set ends [list low "$base - $spread" high "$base + $spread"]
        set middle $base
    }
    if {$has_both} {
        return [list low [dict get $ends low] mid $middle high [dict get $ends high]]
    }
    return $ends
}

proc gate_source {net} {
    expr {$net in $::pins ? $net : "xdut.$net"}
}

proc monitors {unit switches drivers input} {
    check_unit $unit
    set gates {}
    set devices {}
    set saves {}
    set vectors {}
    set members {}
    foreach name [dict keys $::monitored] {
        set entry [dict get $::monitored $name]
        lassign [fingers $switches $name] n p
        set phases [dict get $entry phase]
        if {$p > 0} {
            foreach phase $phases {
                if {![dict exists $drivers $phase]} {
                    error "$name has a PMOS part but the sizes have no driver for $phase"
                }
            }
        }
        set sides [expr {[llength $phases] > 1 ? {p n} : {{}}}]
        foreach phase $phases side $sides {
            foreach {tag expression} [levels $entry [expr {$n > 0 && $p > 0}]] {
                set monitor [join [concat $name$side $tag] _]
                set label MON_[string toupper $monitor]
                set level level_$monitor
                set other apart_$monitor
                # at vdd the second terminal goes below it, so no junction is forward-biased
                set sign [expr {[string match "*v(vdd)" $expression] ? "-" : "+"}]
                lappend devices "" "* $monitor" \
                    "Blevel_$monitor $level 0 v = $expression" \
                    "Bapart_$monitor $other 0 v = v($level) $sign $::apart"
                set parts {}
                foreach type {n p} count [list $n $p] gate [list $phase ${phase}b] {
                    if {$count == 0} {
                        continue
                    }
                    dict set gates mon_$gate [gate_source $gate]
                    lappend devices [mos $label[string toupper $type] $type $other mon_$gate $level $unit $count]
                    set current "@m.x[string tolower $label$type].m[model $type]\[id\]"
                    lappend saves $current
                    lappend parts "abs($current) / $::apart"
                }
                set first [expr {$n > 0 ? $phase : "${phase}b"}]
                lappend vectors "let g_$monitor = [join $parts { + }]" \
                    "let gate_$monitor = v(mon_$first)"
                dict lappend members [dict get $::groups $phase]_[dict get $entry plate] $monitor
            }
        }
    }

    set lines [list "* generated by benches/int_monitors.tcl from $input" \
        "" "* gate copies, so that the monitors do not load the drivers"]
    foreach net [lsort [dict keys $gates]] {
        set source [dict get $gates $net]
        lappend lines "E$net $net 0 $source 0 1"
    }
    # The replicas sag for tens of ns under the plates' charge, and the
    # switches are judged at the levels that the bias will hold.
    lappend lines "" "* vcmi and vb3 at the operating point, kept on bench capacitors" \
        "Vmonitor_keep monitor_keep 0 pwl(0 1 10p 1 20p 0)"
    foreach level {vcmi vb3} {
        set label [string toupper $level]
        lappend lines "Emonitor_${level}_live monitor_${level}_live 0 $level 0 1" \
            "SMONITOR_$label monitor_${level}_live monitor_$level monitor_keep 0 monitor_hold" \
            "CMONITOR_$label monitor_$level 0 1n"
    }
    lappend lines ".model monitor_hold sw vt=0.5 vh=0 ron=10 roff=1e13"
    lappend lines {*}$devices
    lappend lines "" ".save all"
    foreach current $saves {
        lappend lines ".save $current"
    }
    lappend lines "" "* conductances (S) and gate voltages" ".control" {*}$vectors
    foreach group {phase1_bottom phase1_top phase2_bottom phase2_top selp_top seln_top} {
        if {![dict exists $members $group]} {
            error "no switch in $group"
        }
        lappend lines "set $group = ( [dict get $members $group] )"
    }
    lappend lines ".endc"
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/int_monitors.tcl SIZES.tcl MONITORS.inc"
        exit 2
    }
    lassign $argv input output
    set sizes [interp create -safe]
    if {[catch {
        set channel [open $input]
        set text [read $channel]
        close $channel
        $sizes eval $text
        foreach name {unit switches drivers} {
            if {![$sizes eval [list info exists $name]]} {
                error "sets no $name"
            }
            set $name [$sizes eval [list set $name]]
        }
        set text [monitors $unit $switches $drivers $input]
    } message]} {
        puts stderr "$input: $message"
        exit 1
    }
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}
