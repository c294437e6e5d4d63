#!/usr/bin/env tclsh
# Common-mode loop gain of the integrator's OTA with its switched-capacitor CMFB, held in phase 2

namespace eval cmfb_loop {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # integrator clocking, seconds
    variable period 78.125e-9
    variable edge 0.5e-9
    variable gap 2e-9
    variable early 1e-9

    # settling run: clocks in cycles 0 to cycles, held from phase 2 of the last
    variable cycles 32
    variable hold_settle 250e-9
    variable drift_window 100e-9
    variable drift_limit 1e-4
    variable cycle_limit 1e-3

    # common-mode step: equal charge into both outputs
    variable step_delay 10e-9
    variable step_current 10e-6
    variable step_width 1e-9
    variable step_run 150e-9
    variable step_least 2e-3
    variable fit_from 0.5
    variable fit_to 0.05
    variable fit_points 4

    # AC run: pins and sweep
    variable pin_inductance 1e9
    variable pin_current_limit 1e-9
    variable sweep_start 1e3
    variable sweep_stop 1e10
    variable sweep_points 40

    variable ports {vdd vss vinp vinn vrefp vrefn ph1 ph1e ph2 ph2e selp seln outp outn ibias vb1 vb2 vb3 vcmi vcmo}
    # the DAC's reference pins on the rails
    variable ties {vrefp vdd vrefn vss}
    variable gate_net cm_gate
    variable probe_cell integrator_cmprobe
    variable pins {outp outn inp inn cm}
}

source [file join $cmfb_loop::root tables common.tcl]

proc cmfb_loop::fail {message} {
    return -code error -errorcode CMFB_LOOP $message
}

# complex numbers as {re im}

proc cmfb_loop::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cmfb_loop::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        fail "division by zero in the loop-gain combination"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc cmfb_loop::complex_add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

# netlist: logical lines, subcircuits and instances

proc cmfb_loop::logical_lines {text} {
    set lines {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                fail "netlist starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc cmfb_loop::subcircuits {text} {
    set cells {}
    set name ""
    foreach line [logical_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            .subckt {
                if {$name ne ""} {
                    fail "subcircuit [lindex $fields 1] starts inside $name"
                }
                set name [lindex $fields 1]
                if {$name eq ""} {
                    fail "a .subckt line without a name"
                }
                if {[dict exists $cells $name]} {
                    fail "subcircuit $name is defined twice"
                }
                set ports {}
                foreach field [lrange $fields 2 end] {
                    if {[string first = $field] < 0} {
                        lappend ports $field
                    }
                }
                dict set cells $name [dict create ports $ports body {}]
            }
            .ends {
                if {$name eq ""} {
                    fail ".ends outside a subcircuit"
                }
                set closing [lindex $fields 1]
                if {$closing ne "" && $closing ne $name} {
                    fail "subcircuit $name closed as $closing"
                }
                set name ""
            }
            default {
                if {$name ne ""} {
                    dict with cells $name {
                        lappend body $line
                    }
                }
            }
        }
    }
    if {$name ne ""} {
        fail "subcircuit $name has no .ends"
    }
    return $cells
}

# an X line: {name nets cell}, parameters dropped
proc cmfb_loop::instance {line} {
    set fields {}
    foreach field [regexp -all -inline {\S+} $line] {
        if {[string first = $field] < 0} {
            lappend fields $field
        }
    }
    if {[llength $fields] < 3} {
        fail "instance line too short: $line"
    }
    list [lindex $fields 0] [lrange $fields 1 end-1] [lindex $fields end]
}

proc cmfb_loop::parameter {line name} {
    if {![regexp "(?:^|\\s)$name=(\\S+)" $line -> value] || ![string is double -strict $value]} {
        fail "no number for $name in: $line"
    }
    return $value
}

proc cmfb_loop::cell {cells name} {
    if {![dict exists $cells $name]} {
        fail "no subcircuit $name in the netlist"
    }
    dict get $cells $name
}

# the one instance of a cell inside a subcircuit, with its nets by the cell's port names
proc cmfb_loop::only_instance {cells parent child} {
    set ports [dict get [cell $cells $child] ports]
    set found {}
    foreach line [dict get [cell $cells $parent] body] {
        if {[string index $line 0] ne "x"} {
            continue
        }
        lassign [instance $line] name nets model
        if {$model ne $child} {
            continue
        }
        if {[llength $nets] != [llength $ports]} {
            fail "$name in $parent has [llength $nets] nets for the [llength $ports] ports of $child"
        }
        set map {}
        foreach port $ports net $nets {
            dict set map $port $net
        }
        lappend found [dict create name $name line $line nets $map]
    }
    if {[llength $found] != 1} {
        fail "$parent holds [llength $found] instances of $child, not one"
    }
    lindex $found 0
}

# Cr over Cc from the CMFB's capacitors: Cc joins cm to an output, Cr joins
# two inner nets. One unit cell throughout, so the ratio is the ratio of counts.
proc cmfb_loop::refresh_ratio {cells} {
    set cmfb [cell $cells cmfb]
    set ports [dict get $cmfb ports]
    foreach port {cm outp outn} {
        if {$port ni $ports} {
            fail "cmfb has no port $port"
        }
    }
    set sensing 0.0
    set refresh 0.0
    set unit ""
    foreach line [dict get $cmfb body] {
        if {[string index $line 0] ne "x"} {
            continue
        }
        lassign [instance $line] name nets model
        if {![string match *cap* $model]} {
            continue
        }
        if {[llength $nets] != 2} {
            fail "capacitor $name in cmfb has [llength $nets] terminals"
        }
        set size [list [parameter $line w] [parameter $line l]]
        if {$unit eq ""} {
            set unit $size
        } elseif {$size ne $unit} {
            fail "capacitor $name in cmfb is $size, not the unit $unit"
        }
        set count 1
        if {[regexp {(?:^|\s)m=} $line]} {
            set count [parameter $line m]
        }
        set ends [lsort $nets]
        if {$ends in {{cm outp} {cm outn}}} {
            set sensing [expr {$sensing + $count}]
        } elseif {[lindex $nets 0] ni $ports && [lindex $nets 1] ni $ports} {
            set refresh [expr {$refresh + $count}]
        } else {
            fail "capacitor $name in cmfb on [join $nets { and }] is neither Cc nor Cr"
        }
    }
    if {$sensing <= 0 || $refresh <= 0} {
        fail "cmfb needs both Cc and Cr (found $sensing and $refresh units)"
    }
    expr {$refresh / $sensing}
}

# The integrator with the OTA's load gates moved to a net of their own, so
# that the probe can sit between them and the CMFB's cm output
proc cmfb_loop::probe_netlist {text} {
    variable ports
    variable gate_net
    variable probe_cell
    set cells [subcircuits $text]
    set integrator [cell $cells integrator]
    set have [dict get $integrator ports]
    if {[lsort $have] ne [lsort $ports]} {
        fail "integrator ports are {$have}, the bench drives {$ports}"
    }
    set ota [only_instance $cells integrator ota]
    set cmfb [only_instance $cells integrator cmfb]
    foreach port {inp inn outp outn cmfb} {
        if {![dict exists $ota nets $port]} {
            fail "ota has no port $port"
        }
    }
    set cm [dict get $ota nets cmfb]
    if {![dict exists $cmfb nets cm] || [dict get $cmfb nets cm] ne $cm} {
        fail "the OTA's load gates ($cm) are not on the CMFB's cm output"
    }
    foreach port {outp outn} {
        if {[dict get $cmfb nets $port] ne [dict get $ota nets $port]} {
            fail "the CMFB's $port is not on the OTA's $port"
        }
    }
    foreach line [dict get $integrator body] {
        if {$gate_net in [regexp -all -inline {\S+} $line]} {
            fail "integrator already has a net $gate_net"
        }
    }

    set lines [list ".subckt $probe_cell $have"]
    foreach line [dict get $integrator body] {
        if {$line eq [dict get $ota line]} {
            lassign [instance $line] name nets model
            set index [lsearch -exact [dict get [cell $cells ota] ports] cmfb]
            set fields [regexp -all -inline {\S+} $line]
            set line [join [lreplace $fields [expr {$index + 1}] [expr {$index + 1}] $gate_net]]
        }
        lappend lines $line
    }
    lappend lines ".ends $probe_cell"

    set nets [dict create cm $cm]
    foreach port {outp outn inp inn} {
        dict set nets $port [dict get $ota nets $port]
    }
    dict create copy "[join $lines \n]\n" nets $nets ports $have \
        ratio [refresh_ratio $cells]
}

# a net of the integrator as the bench sees it
proc cmfb_loop::node {net ports} {
    if {$net in $ports} {
        return $net
    }
    return xdut.$net
}

# the bench's nets on the integrator's ports, in port order
proc cmfb_loop::pin_nets {ports} {
    variable ties
    lmap port $ports {
        expr {[dict exists $ties $port] ? [dict get $ties $port] : $port}
    }
}

# clocks: PWL pulses, the last phase 2 held high

proc cmfb_loop::pulse_train {node starts high vdd held} {
    variable edge
    set points {0 0}
    foreach start $starts {
        if {$start > 0} {
            lappend points $start 0
        }
        lappend points [expr {$start + $edge}] $vdd
        if {$held && $start == [lindex $starts end]} {
            break
        }
        lappend points [expr {$start + $edge + $high}] $vdd [expr {$start + 2 * $edge + $high}] 0
    }
    set text "V$node $node 0 pwl("
    foreach {time value} $points {
        append text " [format %.10g $time] $value"
    }
    return "$text)"
}

proc cmfb_loop::phase_width {} {
    variable period
    variable gap
    variable edge
    expr {$period / 2 - $gap - $edge}
}

proc cmfb_loop::hold_time {} {
    variable cycles
    variable period
    expr {$cycles * $period + $period / 2}
}

# the select line high in the held phase (the DAC alternates, selp first)
proc cmfb_loop::held_select {} {
    variable cycles
    expr {$cycles % 2 ? "seln" : "selp"}
}

proc cmfb_loop::clock_sources {vdd} {
    variable cycles
    variable period
    variable early
    set width [phase_width]
    set first {}
    set second {}
    set selp {}
    set seln {}
    for {set cycle 0} {$cycle <= $cycles} {incr cycle} {
        set start [expr {$cycle * $period}]
        lappend first $start
        lappend second [expr {$start + $period / 2}]
        if {$cycle % 2} {
            lappend seln [expr {$start + $period / 2}]
        } else {
            lappend selp [expr {$start + $period / 2}]
        }
    }
    set lines {}
    lappend lines [pulse_train ph1 $first $width $vdd 0]
    lappend lines [pulse_train ph1e $first [expr {$width - $early}] $vdd 0]
    lappend lines [pulse_train ph2 $second $width $vdd 1]
    lappend lines [pulse_train ph2e $second [expr {$width - $early}] $vdd 1]
    lappend lines [pulse_train selp $selp $width $vdd [expr {[held_select] eq "selp"}]]
    lappend lines [pulse_train seln $seln $width $vdd [expr {[held_select] eq "seln"}]]
    join $lines \n
}

# end of phase 2 in a cycle, while ph2e is still high
proc cmfb_loop::phase_end {cycle} {
    variable period
    variable early
    expr {$cycle * $period + $period / 2 + [phase_width] - $early}
}

proc cmfb_loop::pin_time {} {
    variable hold_settle
    expr {[hold_time] + $hold_settle}
}

proc cmfb_loop::step_time {} {
    variable step_delay
    expr {[pin_time] + $step_delay}
}

# At the default reltol of 1e-3 the floating summing and CMFB nodes gather
# charge error, and the output common mode wanders by +/-40 mV over 120
# cycles at 5.5 V. At 1e-4 it holds within 0.5 mV. The trapezoidal rule then
# crawls at a clock edge at tt, 27 C, 3.0 V (over 19 CPU minutes for one
# edge), so the runs use Gear.
proc cmfb_loop::deck_head {title header netlist} {
    variable root
    set text "$title\n.include $header\n.include $netlist\n"
    append text ".include [file join $root benches ota_bias.inc]\n.options reltol=1e-4 method=gear\n"
}

proc cmfb_loop::tran_vectors {probe} {
    set ports [dict get $probe ports]
    set vectors {}
    foreach pin {outp outn inp inn cm} {
        lappend vectors "v([node [dict get $probe nets $pin] $ports])"
    }
    lappend vectors v(vcmo)
    return $vectors
}

proc cmfb_loop::tran_deck {header netlist vdd probe} {
    variable step_current
    variable step_width
    variable step_run
    set ports [dict get $probe ports]
    set nets [dict get $probe nets]
    set text [deck_head "cmfb_loop: clocked integrator held in phase 2, then a common-mode step" $header $netlist]
    append text "[clock_sources $vdd]\n"
    append text "Vinp vinp 0 {vdd/2}\nVinn vinn 0 {vdd/2}\n"
    append text "Xdut [pin_nets $ports] integrator\n"

    append text "\n* start from the operating levels\n"
    append text "Vstart start 0 pwl(0 1 2n 1 2.1n 0)\n"
    foreach {pin level} {outp vcmo outn vcmo inp vcmi inn vcmi cm vb3} {
        append text "Sstart_$pin [node [dict get $nets $pin] $ports] $level start 0 start_switch\n"
    }
    append text ".model start_switch sw vt=0.5 vh=0 ron=10 roff=1e13\n"

    append text "\n* equal charge into both outputs\n"
    set step [format %.10g [step_time]]
    foreach pin {outp outn} {
        append text "Istep_$pin 0 [node [dict get $nets $pin] $ports] pulse(0 $step_current $step 0.1n 0.1n $step_width)\n"
    }

    set stop [format %.10g [expr {[step_time] + $step_run}]]
    append text "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append text "tran 0.1n $stop 0 0.5n\n"
    append text "wrdata tran.txt [join [tran_vectors $probe]]\n"
    append text ".endc\n.end\n"
}

proc cmfb_loop::ac_deck {header netlist copy probe levels} {
    variable pin_inductance
    variable gate_net
    variable probe_cell
    variable pins
    set ports [dict get $probe ports]
    set nets [dict get $probe nets]
    set text [deck_head "cmfb_loop: common-mode loop gain by Tian's probe, phase 2 held" $header $netlist]
    append text ".include $copy\n"
    append text "Vph1 ph1 0 0\nVph1e ph1e 0 0\nVph2 ph2 0 {vdd}\nVph2e ph2e 0 {vdd}\n"
    foreach select {selp seln} {
        append text "V$select $select 0 [expr {$select eq [held_select] ? "{vdd}" : 0}]\n"
    }
    append text "Vinp vinp 0 {vdd/2}\nVinn vinn 0 {vdd/2}\n"
    append text "Xdut [pin_nets $ports] $probe_cell\n"

    # The inductors are shorts for the operating point and open at the
    # swept frequencies, so the loop is intact where it is measured
    append text "\n* floating nodes pinned at their settled levels, DC only\n"
    foreach pin $pins {
        append text "Lpin_$pin [node [dict get $nets $pin] $ports] pin_$pin $pin_inductance\n"
        append text "Vpin_$pin pin_$pin 0 [format %.10g [dict get $levels $pin]]\n"
    }

    append text "\n* probe between the CMFB's cm output and the load gates\n"
    set driver [node [dict get $nets cm] $ports]
    append text [probe_sources $driver xdut.$gate_net]

    set currents {}
    foreach pin $pins {
        lappend currents i(lpin_$pin)
    }
    append text "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append text "op\nprint [join $currents]\n"
    append text [probe_analyses $driver xdut.$gate_net]
    append text ".endc\n.end\n"
}

# Tian's probe: a voltage source with its positive end on the load side (b)
# and its negative end on the driving side (a), and a current source into a
proc cmfb_loop::probe_sources {driver gate} {
    return "Vprobe $gate $driver dc 0 ac 1\nIprobe 0 $driver dc 0 ac 0\n"
}

# the voltage run, then the current run
proc cmfb_loop::probe_analyses {driver gate} {
    variable sweep_start
    variable sweep_stop
    variable sweep_points
    set analysis "ac dec $sweep_points $sweep_start $sweep_stop"
    set text "$analysis\nwrdata ac_voltage.txt v($driver) v($gate)\n"
    append text "alter @vprobe\[acmag\] = 0\nalter @iprobe\[acmag\] = 1\n"
    append text "$analysis\nwrdata ac_current.txt i(vprobe)\n"
}

# frequencies and complex loop gains from the two runs' files in a folder
proc cmfb_loop::probe_gain {folder driver gate} {
    set voltage [read_columns [file join $folder ac_voltage.txt] [list v($driver) v($gate)] 1]
    set current [read_columns [file join $folder ac_current.txt] {i(vprobe)} 1]
    set frequencies [dict get $voltage scale]
    if {$frequencies ne [dict get $current scale]} {
        fail "the two AC runs have different frequencies"
    }
    list $frequencies [loop_gain [dict get $voltage v($driver)] [dict get $voltage v($gate)] \
        [dict get $current i(vprobe)]]
}

# simulator output

proc cmfb_loop::read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# wrdata with one scale and vector names; complex vectors take two columns
proc cmfb_loop::read_columns {path names {complex 0}} {
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[string trim $line] ne ""} {
            lappend lines [regexp -all -inline {\S+} $line]
        }
    }
    if {![llength $lines]} {
        fail "$path is empty"
    }
    set header [lindex $lines 0]
    set expected {}
    foreach name $names {
        lappend expected [string tolower $name]
        if {$complex} {
            lappend expected [string tolower $name]
        }
    }
    if {[lrange $header 1 end] ne $expected} {
        fail "$path has columns {[lrange $header 1 end]}, not {$expected}"
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] < 2} {
        fail "$path has [llength $rows] data rows"
    }
    set scale {}
    set columns [dict create]
    set number 1
    foreach row $rows {
        incr number
        if {[llength $row] != [llength $header]} {
            fail "$path line $number has [llength $row] fields, not [llength $header]"
        }
        foreach field $row {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                fail "$path line $number: '$field' is not a number"
            }
        }
        set value [lindex $row 0]
        if {[llength $scale] && $value <= [lindex $scale end]} {
            fail "$path line $number: the scale does not rise ($value)"
        }
        lappend scale $value
        set column 1
        foreach name $names {
            if {$complex} {
                dict lappend columns $name [lrange $row $column [expr {$column + 1}]]
                incr column 2
            } else {
                dict lappend columns $name [lindex $row $column]
                incr column
            }
        }
    }
    dict set columns scale $scale
    return $columns
}

# checks a log for ngspice's complaints and for the compatibility mode
proc cmfb_loop::check_log {path} {
    set text [read_file $path]
    if {![regexp -line {^Note: Compatibility modes selected: hs a\s*$} $text]} {
        fail "$path: ngspice did not run with ngbehavior=hsa"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {error|singular|timestep too small|no such vector|not converge|abort|fatal|not available} $line]} {
            fail "$path: [string trim $line]"
        }
    }
    return $text
}

proc cmfb_loop::pin_currents {text} {
    variable pins
    variable pin_current_limit
    set currents {}
    foreach pin $pins {
        if {![regexp -line "^i\\(lpin_$pin\\) = (\\S+)\\s*$" $text -> value]
                || ![string is double -strict $value]} {
            fail "the operating point prints no current for the pin on $pin"
        }
        if {abs($value) > $pin_current_limit} {
            fail "the pin on $pin carries [format %.3g $value] A, over $pin_current_limit A: the operating point is not the settled one"
        }
        dict set currents $pin $value
    }
    return $currents
}

# linear interpolation in a rising scale
proc cmfb_loop::value_at {scale values at} {
    if {$at < [lindex $scale 0] || $at > [lindex $scale end]} {
        fail "[format %.4g $at] lies outside the data ([format %.4g [lindex $scale 0]] to [format %.4g [lindex $scale end]])"
    }
    set low 0
    set high [expr {[llength $scale] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $scale $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $scale $low]
    set x1 [lindex $scale $high]
    set y0 [lindex $values $low]
    set y1 [lindex $values $high]
    if {$x1 == $x0} {
        return $y0
    }
    expr {$y0 + ($y1 - $y0) * double($at - $x0) / ($x1 - $x0)}
}

proc cmfb_loop::common_mode {columns probe} {
    lassign [tran_vectors $probe] outp outn
    set values {}
    foreach p [dict get $columns $outp] n [dict get $columns $outn] {
        lappend values [expr {($p + $n) / 2}]
    }
    return $values
}

# settled levels of the pinned nets, with the checks that they are settled
proc cmfb_loop::settled_levels {columns probe} {
    variable pins
    variable drift_window
    variable drift_limit
    variable cycles
    variable cycle_limit
    set scale [dict get $columns scale]
    set levels {}
    foreach pin $pins vector [lrange [tran_vectors $probe] 0 4] {
        set values [dict get $columns $vector]
        set level [value_at $scale $values [pin_time]]
        set before [value_at $scale $values [expr {[pin_time] - $drift_window}]]
        if {abs($level - $before) > $drift_limit} {
            fail "$pin moves [format %.3g [expr {$level - $before}]] V in the last [format %g [expr {$drift_window * 1e9}]] ns of the held phase"
        }
        dict set levels $pin $level
    }
    set common [common_mode $columns $probe]
    set last [value_at $scale $common [phase_end [expr {$cycles - 2}]]]
    set earlier [value_at $scale $common [phase_end [expr {$cycles - 4}]]]
    if {abs($last - $earlier) > $cycle_limit} {
        fail "output common mode moves [format %.3g [expr {$last - $earlier}]] V over the last clocked cycles"
    }
    dict set levels vcmo [value_at $scale [dict get $columns v(vcmo)] [pin_time]]
    return $levels
}

# Recovery from the step: least squares on ln(deviation) from fit_from down
# to fit_to of the peak, the deviation taken from the level before the step
proc cmfb_loop::step_tau {scale values start} {
    variable step_least
    variable fit_from
    variable fit_to
    variable fit_points
    set base [value_at $scale $values $start]
    set peak 0.0
    set peak_index -1
    set index 0
    foreach time $scale value $values {
        if {$time > $start && $value - $base > $peak} {
            set peak [expr {$value - $base}]
            set peak_index $index
        }
        incr index
    }
    if {$peak < $step_least} {
        fail "the common-mode step peaks at [format %.3g $peak] V, under [format %g $step_least] V"
    }
    set times {}
    set logs {}
    set ended 0
    for {set index $peak_index} {$index < [llength $scale]} {incr index} {
        set deviation [expr {[lindex $values $index] - $base}]
        if {$deviation <= $fit_to * $peak} {
            set ended 1
            break
        }
        if {$deviation <= $fit_from * $peak} {
            lappend times [lindex $scale $index]
            lappend logs [expr {log($deviation)}]
        }
    }
    if {!$ended} {
        fail "the common mode never returns within [expr {$fit_to * 100}] % of the step"
    }
    if {[llength $times] < $fit_points} {
        fail "[llength $times] points between [expr {$fit_from * 100}] and [expr {$fit_to * 100}] % of the step, fewer than $fit_points"
    }
    set count [llength $times]
    set mean_time 0.0
    set mean_log 0.0
    foreach time $times log $logs {
        set mean_time [expr {$mean_time + $time / $count}]
        set mean_log [expr {$mean_log + $log / $count}]
    }
    set covariance 0.0
    set variance 0.0
    foreach time $times log $logs {
        set covariance [expr {$covariance + ($time - $mean_time) * ($log - $mean_log)}]
        set variance [expr {$variance + ($time - $mean_time) ** 2}]
    }
    set slope [expr {$covariance / $variance}]
    if {$slope >= 0} {
        fail "the common-mode deviation does not decay"
    }
    expr {-1.0 / $slope}
}

# Middlebrook's loop gain from Tian's two runs, with the probe of
# probe_sources (b the load gates, a the CMFB's output). The voltage run
# gives Tv = -va/vb. In the current run (1 A into a) the probe carries
# ip = -i(vprobe) from a to b, and Ti = (1 - ip)/ip.
# T = (Tv Ti - 1)/(Tv + Ti + 2).
proc cmfb_loop::loop_gain {driver gate probe} {
    if {[llength $driver] != [llength $gate] || [llength $driver] != [llength $probe]} {
        fail "the two AC runs have different lengths"
    }
    set gains {}
    foreach va $driver vb $gate current $probe {
        set ip [lmap part $current {expr {-$part}}]
        set tv [complex_divide [lmap part $va {expr {-$part}}] $vb]
        set ti [complex_divide [list [expr {1 - [lindex $ip 0]}] [expr {-[lindex $ip 1]}]] $ip]
        set numerator [complex_add [complex_multiply $tv $ti] {-1 0}]
        set denominator [complex_add [complex_add $tv $ti] {2 0}]
        lappend gains [complex_divide $numerator $denominator]
    }
    return $gains
}

# magnitude in dB and phase in degrees, unwrapped from the first point
proc cmfb_loop::bode {gains} {
    set decibels {}
    set phases {}
    set previous ""
    foreach gain $gains {
        lassign $gain re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            fail "the loop gain is zero"
        }
        lappend decibels [expr {20 * log10($magnitude)}]
        set phase [expr {atan2($im, $re) * 180 / acos(-1)}]
        if {$previous ne ""} {
            while {$phase - $previous > 180} {
                set phase [expr {$phase - 360}]
            }
            while {$phase - $previous < -180} {
                set phase [expr {$phase + 360}]
            }
        }
        lappend phases $phase
        set previous $phase
    }
    list $decibels $phases
}

# Unity-gain frequency (the first fall through 0 dB) and the phase margin,
# the least over every crossing of 0 dB, interpolated in log frequency
proc cmfb_loop::margins {frequencies decibels phases} {
    if {[llength $frequencies] < 2 || [llength $decibels] != [llength $frequencies]
            || [llength $phases] != [llength $frequencies]} {
        fail "loop gain needs two or more points of equal length"
    }
    if {[lindex $decibels 0] <= 0} {
        fail "the loop gain is [format %.3g [lindex $decibels 0]] dB at [format %.4g [lindex $frequencies 0]] Hz, the sweep's start"
    }
    if {abs([lindex $phases 0]) >= 90} {
        fail "the loop gain's phase is [format %.4g [lindex $phases 0]] deg at the sweep's start, not negative feedback"
    }
    set ugf ""
    set margin ""
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set g0 [lindex $decibels [expr {$index - 1}]]
        set g1 [lindex $decibels $index]
        if {($g0 > 0) == ($g1 > 0)} {
            continue
        }
        set f0 [expr {log10([lindex $frequencies [expr {$index - 1}]])}]
        set f1 [expr {log10([lindex $frequencies $index])}]
        set share [expr {double($g0) / ($g0 - $g1)}]
        set p0 [lindex $phases [expr {$index - 1}]]
        set p1 [lindex $phases $index]
        set crossing [expr {10 ** ($f0 + $share * ($f1 - $f0))}]
        set phase_margin [expr {180 + $p0 + $share * ($p1 - $p0)}]
        if {$g0 > 0 && $ugf eq ""} {
            set ugf $crossing
        }
        if {$margin eq "" || $phase_margin < $margin} {
            set margin $phase_margin
        }
    }
    if {$ugf eq ""} {
        fail "the loop gain never falls through 0 dB up to [format %.4g [lindex $frequencies end]] Hz"
    }
    dict create ugf $ugf margin $margin
}

proc cmfb_loop::gain_at {frequencies decibels at} {
    set logs [lmap frequency $frequencies {expr {log10($frequency)}}]
    value_at $logs $decibels [expr {log10($at)}]
}

# runs a deck in its folder, where the .spiceinit is; returns the log
proc cmfb_loop::run {folder deck} {
    set log [file join $folder [file rootname $deck].log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set text [check_log $log]
    if {$status} {
        fail "ngspice failed on $deck: $message"
    }
    return $text
}

# the held outputs' common mode less vcmo, in mV and as a share of VDD
proc cmfb_loop::offset {levels vdd} {
    foreach name {outp outn vcmo} {
        if {![dict exists $levels $name] || ![string is double -strict [dict get $levels $name]]} {
            fail "no level of $name to take the common-mode offset from"
        }
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        fail "the supply '$vdd' is not a positive number"
    }
    set volts [expr {([dict get $levels outp] + [dict get $levels outn]) / 2 - [dict get $levels vcmo]}]
    list [expr {$volts * 1e3}] [expr {$volts / $vdd}]
}

proc cmfb_loop::main {} {
    variable root
    variable period
    variable probe_cell
    variable gate_net
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd]} {
        fail "SIGNOFF_VDD is '$vdd'"
    }

    set probe [probe_netlist [read_file $netlist]]
    set copy [file join $folder $probe_cell.spice]
    write_text $copy [dict get $probe copy]
    # ngspice reads its start-up lines from the folder it runs in
    write_text [file join $folder .spiceinit] [spice_init]

    # settling run, then the step
    write_text [file join $folder tran.sp] [tran_deck $header $netlist $vdd $probe]
    run $folder tran.sp
    set columns [read_columns [file join $folder tran.txt] [tran_vectors $probe]]
    set levels [settled_levels $columns $probe]
    set tau [step_tau [dict get $columns scale] [common_mode $columns $probe] [step_time]]

    # loop gain about the settled levels
    write_text [file join $folder ac.sp] [ac_deck $header $netlist $copy $probe $levels]
    set currents [pin_currents [run $folder ac.sp]]
    set driver [node [dict get $probe nets cm] [dict get $probe ports]]
    lassign [probe_gain $folder $driver xdut.$gate_net] frequencies gains
    lassign [bode $gains] decibels phases
    set figures [margins $frequencies $decibels $phases]

    # The gain is read at the refresh corner, fs ln(1 + Cr/Cc) / 2 pi. Each
    # period the refresh leaves Cc/(Cc + Cr) of a common-mode error on Cc,
    # and the held network has no such path. Below the corner the refresh
    # sets the level and the model reads low. Above it the held phase-2
    # network is the circuit.
    set corner [expr {log(1 + [dict get $probe ratio]) / $period / (2 * acos(-1))}]
    set gain [gain_at $frequencies $decibels $corner]

    set ugf [dict get $figures ugf]
    lassign [offset $levels $vdd] offset share
    set summary {}
    foreach {name value} [dict merge $levels [dict create refresh_corner_hz $corner]] {
        lappend summary "$name [format %.10g $value]"
    }
    foreach {name value} $currents {
        lappend summary "pin_current_$name [format %.4g $value]"
    }
    write_text [file join $folder summary.txt] "[join $summary \n]\n"

    puts "cm_gain_db = [format %.2f $gain]"
    puts "cm_ugf_mhz = [format %.3f [expr {$ugf / 1e6}]]"
    puts "cm_pm_deg = [format %.2f [dict get $figures margin]]"
    puts "cm_step_tau_ns = [format %.3f [expr {$tau * 1e9}]]"
    puts "cm_tau_ratio = [format %.3f [expr {$tau * 2 * acos(-1) * $ugf}]]"
    puts "cm_offset_mv = [format %.2f $offset]"
    puts "cm_offset_share = [format %.5f $share]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {cmfb_loop::main} message]} {
        puts stderr "cmfb_loop: $message"
        exit 1
    }
}
