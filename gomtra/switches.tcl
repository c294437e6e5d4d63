# Switches and drivers of the integrator, sized from the switch tables
#
# A switch must move its capacitance within a share of the settling row at
# every grid point, over the whole voltage range of its node. Its on-resistance
# is read from the small-VDS conductance of one finger of each device, with
# the gate at the rail and the body at the other rail.

namespace eval gomtra {
    variable switch_columns {VGS VSB G_W CGG_W}
    variable switch_sheets
    array set switch_sheets {}
}

namespace eval gomtra::switches {
    variable required {block kit devices ota unit capacitors cmfb settle most switches drivers
        input_common_mode known_misses}
    variable levels {vss vdd vcmi vcmo vb3 vrefp vrefn rails summing}
    variable arrays {capacitors {cs cd ci} cmfb {cc cr}}

    # units that no switch moves, written to the sizes with the arrays
    variable held {capacitors {decouple} cmfb {}}

    # node voltages are sampled this finely over a range
    variable step 0.01

    # the summing node's level is worked out to within this, in V
    variable settled 1e-6

    # handles by table, and conductances and released charges by handle and
    # voltage, read once
    variable handles
    array set handles {}
    variable conductances
    array set conductances {}
    variable charges
    array set charges {}
}

# switch tables

proc gomtra::switch_table {device args} {
    variable kits
    variable devices
    variable root
    variable switch_sheets
    variable switch_columns
    set options [dict create -corner {} -temp {} -vdd {} -kit sky130A -dir [file join $root build tables]]
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            fail "switch_table: unknown option '$name', expected one of [join [dict keys $options] {, }]"
        }
        dict set options $name $value
    }
    dict with options {}
    if {$device ni $devices} {
        fail "switch_table: unknown device '$device', the tables hold [join $devices { and }]"
    }
    if {${-kit} ni $kits} {
        fail "switch_table: unknown kit '${-kit}', the tables are built for [join $kits { and }]"
    }
    foreach name {-temp -vdd} {
        if {![string is double -strict [dict get $options $name]]} {
            fail "switch_table: $name must be a number, not '[dict get $options $name]'"
        }
    }
    set name [format "switch_%s_%s_t%s_v%g" $device ${-corner} [format %g ${-temp}] ${-vdd}]
    set paths [lsort [glob -nocomplain -directory ${-dir} $name.tbl.xz $name.tbl]]
    if {![llength $paths]} {
        fail "switch_table: no switch table for $device at corner ${-corner}, ${-temp} C, ${-vdd} V in ${-dir} (make tables builds them)"
    }
    set path [lindex $paths 0]
    if {[info exists switch_sheets($path)]} {
        return $switch_sheets($path)
    }

    set lines [split [string trimright [read_table $path] \n] \n]
    foreach line [lrange $lines 0 3] {
        if {[string index $line 0] ne "#"} {
            fail "switch table $path: header ends early at '$line'"
        }
    }
    set expected [format "kit %s device %s corner %s temp %g vdd %g" ${-kit} $device ${-corner} ${-temp} ${-vdd}]
    set described [lindex $lines 1]
    if {![regexp {^# kit (\S+) device (\S+) corner (\S+) temp (\S+) vdd (\S+) length (\S+) width (\S+) vds (\S+)$} \
            $described -> kit file_device corner temp vdd length width drain]
        || ![string is double -strict $temp] || ![string is double -strict $vdd]
        || ![string is double -strict $length] || ![string is double -strict $width]
        || [format "kit %s device %s corner %s temp %g vdd %g" $kit $file_device $corner $temp $vdd] ne $expected} {
        fail "switch table $path: header '[string range $described 2 end]' does not match $expected"
    }
    if {[lindex $lines 3] ne "# [join $switch_columns { }]"} {
        fail "switch table $path: column line '[lindex $lines 3]' is not '# [join $switch_columns { }]'"
    }

    set rows {}
    set number 4
    foreach line [lrange $lines 4 end] {
        incr number
        numeric_row "switch table $path" $number $line 4
        dict lappend rows [lindex $line 1] $line
    }
    set bodies [lsort -real [dict keys $rows]]
    set handle [dict create kit $kit device $device corner $corner temp $temp vdd $vdd \
        length $length width $width path $path bodies $bodies]
    set gates {}
    dict for {body lines} $rows {
        set lines [lsort -real -index 0 $lines]
        set these [lmap row $lines {lindex $row 0}]
        if {$gates eq ""} {
            set gates $these
        } elseif {$these ne $gates} {
            fail "switch table $path is not a whole grid: VSB $body has [llength $these] VGS points, not [llength $gates]"
        }
        set index [lsearch -exact -real $bodies $body]
        dict set handle G_W $index [lmap row $lines {lindex $row 2}]
        dict set handle CGG_W $index [lmap row $lines {lindex $row 3}]
    }
    if {[llength $gates] < 2 || [llength $bodies] < 2 || [llength [lsort -unique -real $gates]] != [llength $gates]} {
        fail "switch table $path is not a whole grid of VGS and VSB"
    }
    dict set handle gates $gates
    set switch_sheets($path) $handle
}

# G_W or CGG_W at a VGS and VSB (VSG and VBS for the PMOS): cubic along VGS
# on the four nearest rows of VSB, then across them. The conductance is
# interpolated as a logarithm, because it falls by decades below threshold.
proc gomtra::switch_look_up {handle quantity gate body} {
    set where "for [dict get $handle device] at [dict get $handle corner], [dict get $handle temp] C, [dict get $handle vdd] V"
    if {$quantity ni {G_W CGG_W}} {
        fail "switch_look_up: unknown output '$quantity', expected G_W or CGG_W"
    }
    set gates [dict get $handle gates]
    set bodies [dict get $handle bodies]
    foreach {name value axis} [list VGS $gate $gates VSB $body $bodies] {
        if {![string is double -strict $value]} {
            fail "switch_look_up: $name must be a number, not '$value'"
        }
        if {$value < [lindex $axis 0] - 1e-9 || $value > [lindex $axis end] + 1e-9} {
            fail "switch_look_up: $name [format %g $value] is outside the switch table's [format %g [lindex $axis 0]] to [format %g [lindex $axis end]] V $where"
        }
    }
    set logarithm [expr {$quantity eq "G_W"}]
    set columns [neighbours $gates $gate]
    set xs [lmap k $columns {lindex $gates $k}]
    set rows [neighbours $bodies $body]
    set values [lmap row $rows {
        set line [dict get $handle $quantity $row]
        switch_along $logarithm $xs [lmap k $columns {lindex $line $k}] $gate
    }]
    switch_along $logarithm [lmap row $rows {lindex $bodies $row}] $values $body
}

proc gomtra::switch_along {logarithm xs ys x} {
    if {$logarithm && [tcl::mathfunc::min {*}$ys] > 0} {
        return [expr {exp([cubic $xs [lmap y $ys {expr {log($y)}}] $x])}]
    }
    cubic $xs $ys $x
}

# the sizing input

proc gomtra::switches::fail {message} {
    return -code error -errorcode {GOMTRA INPUT} $message
}

proc gomtra::switches::read_input {path} {
    variable required
    set input [gomtra::sizer::read_script $path "sizing input" $required]
    check_input $path $input
    return $input
}

proc gomtra::switches::positive {path name value} {
    if {![string is double -strict $value] || $value <= 0} {
        fail "$path: $name must be a number above zero, not '$value'"
    }
}

proc gomtra::switches::whole {path name value} {
    if {![string is integer -strict $value] || $value < 1} {
        fail "$path: $name must be a positive whole number, not '$value'"
    }
}

proc gomtra::switches::entry {path input keys} {
    if {[catch {dict get $input {*}$keys} value]} {
        fail "$path: the sizing input has no [join $keys { }]"
    }
    return $value
}

proc gomtra::switches::check_input {path input} {
    variable levels
    variable arrays
    variable held
    if {[dict get $input kit] ni $gomtra::kits} {
        fail "$path: kit '[dict get $input kit]' is not one the tables are built for ([join $gomtra::kits {, }])"
    }
    if {[catch {dict size [dict get $input devices]}] || ![dict exists $input devices n] \
            || ![dict exists $input devices p]} {
        fail "$path: devices must name an n and a p device"
    }
    foreach key {input sizes} {
        entry $path $input [list ota $key]
    }
    foreach key {w l} {
        positive $path "unit $key" [entry $path $input [list unit $key]]
    }
    dict for {array names} $arrays {
        positive $path "$array unit" [entry $path $input [list $array unit]]
        foreach name [concat $names [dict get $held $array]] {
            whole $path "$array $name" [entry $path $input [list $array $name]]
        }
    }
    foreach key {max_ns share} {
        positive $path "settle $key" [entry $path $input [list settle $key]]
    }
    whole $path most [dict get $input most]
    positive $path "drivers edge_ns" [entry $path $input {drivers edge_ns}]
    if {![llength [entry $path $input {drivers phases}]]} {
        fail "$path: drivers phases names no phase"
    }
    set common [dict get $input input_common_mode]
    if {[catch {dict keys $common} keys] || $keys ne "spread"} {
        fail "$path: input_common_mode must give exactly a spread, not '$common'"
    }
    set spread [dict get $common spread]
    if {![string is double -strict $spread] || $spread < 0} {
        fail "$path: input_common_mode spread must be a number not below zero, not '$spread'"
    }

    set switches [dict get $input switches]
    if {[catch {dict size $switches} count] || $count == 0} {
        fail "$path: switches must be pairs of a name and its entry"
    }
    if {[catch {dict size [dict get $input known_misses]}]} {
        fail "$path: known_misses must be pairs of a switch or driver and its reason"
    }
    foreach name [dict keys [dict get $input known_misses]] {
        if {![dict exists $switches $name] && $name ni [dict get $input drivers phases]} {
            fail "$path: known miss '$name' is not a switch or a driver"
        }
    }
    set movable [concat {*}[dict values $arrays]]
    dict for {name spec} $switches {
        if {[catch {dict size $spec}]} {
            fail "$path: switch $name: entry '$spec' is not pairs of a key and a value"
        }
        foreach key [dict keys $spec] {
            if {$key ni {phase moves node share}} {
                fail "$path: switch $name: unknown key '$key', expected phase, moves, node and share"
            }
        }
        if {[dict exists $spec share]} {
            set share [dict get $spec share]
            if {![string is double -strict $share] || $share <= 0 || $share > 1} {
                fail "$path: switch $name: share must be a number above 0 and at most 1, not '$share'"
            }
        }
        set phase [entry $path $spec phase]
        if {[llength $phase] ni {1 2}} {
            fail "$path: switch $name: phase must name one phase, or one for each side, not '$phase'"
        }
        set moves [entry $path $spec moves]
        if {![llength $moves]} {
            fail "$path: switch $name moves no capacitor"
        }
        foreach capacitor $moves {
            if {$capacitor ni $movable} {
                fail "$path: switch $name: '$capacitor' is not a capacitor ([join $movable {, }])"
            }
        }
        set node [entry $path $spec node]
        if {[catch {dict size $node}] || ![dict exists $node level]} {
            fail "$path: switch $name: node must give a level"
        }
        dict for {key value} $node {
            switch $key {
                level {
                    if {$value ni $levels} {
                        fail "$path: switch $name: level '$value' is not one of [join $levels {, }]"
                    }
                }
                spread - spread_vdd {
                    if {![string is double -strict $value] || $value < 0} {
                        fail "$path: switch $name: $key must be a number not below zero, not '$value'"
                    }
                }
                reset {}
                default {
                    fail "$path: switch $name: unknown node key '$key', expected level, spread, spread_vdd or reset"
                }
            }
        }
        if {([dict get $node level] eq "summing") != [dict exists $node reset]} {
            fail "$path: switch $name: a summing node, and only a summing node, names its reset switch"
        }
        if {[dict exists $node reset]} {
            set reset [dict get $node reset]
            if {![dict exists $switches $reset] || [catch {dict get $switches $reset node level} level]
                    || $level ne "vcmi"} {
                fail "$path: switch $name: reset '$reset' is not a switch to vcmi"
            }
        }
    }
}

# The OTA's design as gomtra::ota reads it, for vcmi, vcmo and vb3
proc gomtra::switches::ota_design {input tables} {
    set paths {}
    foreach key {input sizes} {
        set path [dict get $input ota $key]
        if {[file pathtype $path] eq "relative"} {
            set path [file join $gomtra::root $path]
        }
        dict set paths $key $path
    }
    set ota_input [gomtra::sizer::read_input [dict get $paths input]]
    lassign [gomtra::sizer::read_sizes [dict get $paths sizes]] sizes targets
    set design [gomtra::sizer::design $ota_input $tables]
    dict set design sizes $sizes
    dict set design targets $targets
    return $design
}

# Runs a script at a grid point; a table or input error names the point and
# what was being worked out
proc gomtra::switches::at {point what script} {
    if {[catch {uplevel 1 $script} result options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "GOMTRA"} {
            fail "at [dict get $point name], $what: $result"
        }
        return -options $options $result
    }
    return $result
}

proc gomtra::switches::handle {input tables point type} {
    variable handles
    set device [dict get $input devices $type]
    set key [list $tables [dict get $input kit] $device [dict get $point process] \
        [dict get $point temp] [dict get $point vdd]]
    if {![info exists handles($key)]} {
        set handle [gomtra::switch_table $device -corner [dict get $point process] \
            -temp [dict get $point temp] -vdd [dict get $point vdd] -kit [dict get $input kit] -dir $tables]
        foreach {key_name name} {w width l length} {
            if {[dict get $input unit $key_name] != [dict get $handle $name]} {
                fail "the unit's $key_name [dict get $input unit $key_name] is not the switch table's [dict get $handle $name] ([dict get $handle path])"
            }
        }
        set handles($key) $handle
    }
    return $handles($key)
}

# What the switches see at one grid point: the tables, the levels and the
# capacitance of one unit of each array at the point's capacitor corner
proc gomtra::switches::context {input ota tables point} {
    set vdd [dict get $point vdd]
    set context [dict create vdd $vdd]
    at $point "the switch tables" {
        dict set context n [handle $input $tables $point n]
        dict set context p [handle $input $tables $point p]
    }
    at $point "the OTA's vcmi and vb3" {
        dict set context vcmi [dict get [gomtra::ota::replicas $ota $point] vcmi]
        dict set context vb3 [gomtra::ota::load_gate $ota $point]
    }
    dict set context vcmo [gomtra::ota::output_common_mode $ota $vdd]
    dict set context vss 0.0
    dict set context vdd $vdd
    dict set context vrefp $vdd
    dict set context vrefn 0.0
    at $point "the capacitors" {
        foreach array {capacitors cmfb} {
            set side [gomtra::mim_side [dict get $input $array unit] [dict get $input kit]]
            dict set context unit_$array [gomtra::mim $side [dict get $point cap] [dict get $input kit]]
        }
    }
    return $context
}

# The capacitance a switch moves at a point, in F
proc gomtra::switches::moved {input context spec} {
    variable arrays
    set total 0.0
    foreach capacitor [dict get $spec moves] {
        dict for {array names} $arrays {
            if {$capacitor in $names} {
                set total [expr {$total + [dict get $input $array $capacitor] * [dict get $context unit_$array]}]
            }
        }
    }
    return $total
}

# The node's lowest and highest voltage at a point. A summing node's ends
# come from the charge balance, worked out beforehand and given as ends.
proc gomtra::switches::node_range {context spec {ends {}}} {
    set node [dict get $spec node]
    set vdd [dict get $context vdd]
    switch [dict get $node level] {
        rails {
            set low 0.0
            set high $vdd
        }
        summing {
            lassign $ends low high
        }
        default {
            set low [set high [dict get $context [dict get $node level]]]
        }
    }
    set spread 0.0
    if {[dict exists $node spread]} {
        set spread [dict get $node spread]
    }
    if {[dict exists $node spread_vdd]} {
        set spread [expr {$spread + [dict get $node spread_vdd] * $vdd}]
    }
    set low [expr {$low - $spread}]
    set high [expr {$high + $spread}]
    if {$low < -1e-9 || $high > $vdd + 1e-9} {
        fail "node range [format %.4g $low] to [format %.4g $high] V is outside the rails, 0 to $vdd V"
    }
    list [expr {max(0.0, $low)}] [expr {min($vdd, $high)}]
}

# The charge in C that one finger leaves on each side when it opens with
# its node at a voltage: half the gate charge, CGG integrated over the part
# of the gate's swing where the gate is past the source. The rest of the
# swing couples through the overlaps alone, and the sign check against a
# transient (doc/switch_sizing.md) fits without it.
proc gomtra::switches::released {input context type voltage} {
    variable charges
    set vdd [dict get $context vdd]
    set handle [dict get $context $type]
    if {$type eq "n"} {
        set top [expr {$vdd - $voltage}]
        set body $voltage
    } else {
        set top $voltage
        set body [expr {$vdd - $voltage}]
    }
    set key [list [dict get $handle path] [format %.6f $voltage]]
    if {[info exists charges($key)]} {
        return $charges($key)
    }
    set top [expr {max(0.0, min($vdd, $top))}]
    set body [expr {max(0.0, min($vdd, $body))}]

    # trapezoids on the table's own gate voltages, the last one cut at top
    set gates [list 0.0]
    foreach gate [dict get $handle gates] {
        if {$gate > 1e-9 && $gate < $top - 1e-9} {
            lappend gates $gate
        }
    }
    lappend gates $top
    set integral 0.0
    set previous {}
    foreach gate $gates {
        set value [gomtra::switch_look_up $handle CGG_W $gate $body]
        if {$previous ne ""} {
            lassign $previous last_gate last_value
            set integral [expr {$integral + ($gate - $last_gate) * ($value + $last_value) / 2}]
        }
        set previous [list $gate $value]
    }
    set charges($key) [expr {[dict get $input unit w] * $integral / 2}]
}

# The released charge between voltages sampled every step, so the levels
# of every candidate share the integrals
proc gomtra::switches::released_near {input context type voltage} {
    variable step
    set below [expr {floor($voltage / $step + 1e-9) * $step}]
    set share [expr {($voltage - $below) / $step}]
    set low [released $input $context $type $below]
    if {$share < 1e-9} {
        return $low
    }
    set high [released $input $context $type [expr {$below + $step}]]
    expr {$low + $share * ($high - $low)}
}

# The summing node's level late in phase 2 with the input's common mode at
# common. Besides the charge balance of Cs and Cd, the reset switch leaves
# electrons (NMOS) or holes (PMOS) on the bottom plate when it opens at
# vcmi, and the summing node's own switch leaves half its charge on the
# plate side, which the next reset takes away. That charge depends on the
# level, so the level is iterated.
proc gomtra::switches::summing_level {input context common counts reset_counts} {
    variable settled
    set vdd [dict get $context vdd]
    set unit [dict get $context unit_capacitors]
    set cs [expr {[dict get $input capacitors cs] * $unit}]
    set cd [expr {[dict get $input capacitors cd] * $unit}]
    set total [expr {$cs + $cd}]
    set vcmi [dict get $context vcmi]
    set vcmo [dict get $context vcmo]

    lassign $reset_counts reset_n reset_p
    set reset [expr {$reset_p * [released $input $context p $vcmi] - $reset_n * [released $input $context n $vcmi]}]
    set base [expr {$vcmi + ($cs * ($vcmo - $common) + $cd * ($vdd / 2.0 - $vcmo) + $reset) / $total}]

    lassign $counts n p
    set level $base
    for {set round 0} {$round < 200} {incr round} {
        set clamped [expr {max(0.0, min($vdd, $level))}]
        set own 0.0
        if {$n} {
            set own [expr {$own + $n * [released_near $input $context n $clamped]}]
        }
        if {$p} {
            set own [expr {$own - $p * [released_near $input $context p $clamped]}]
        }
        set next [expr {$base + $own / $total}]
        if {abs($next - $level) < $settled} {
            return $next
        }
        set level $next
    }
    fail "the summing node's level does not settle with n $n p $p (last [format %.4f $level] V)"
}

# The summing node's lowest and highest level over the input's common-mode
# range, VDD/2 +/- spread
proc gomtra::switches::summing_ends {input context counts reset_counts} {
    set vdd [dict get $context vdd]
    set spread [dict get $input input_common_mode spread]
    set lowest [expr {$vdd / 2.0 - $spread}]
    set highest [expr {$vdd / 2.0 + $spread}]
    if {$lowest < -1e-9 || $highest > $vdd + 1e-9} {
        fail "input common mode [format %.4g $lowest] to [format %.4g $highest] V is outside the rails, 0 to $vdd V"
    }
    list [summing_level $input $context $highest $counts $reset_counts] \
        [summing_level $input $context $lowest $counts $reset_counts]
}

# Conductance in S of one NMOS and one PMOS finger at a node voltage, with
# the NMOS gate at vdd and the PMOS gate at ground
proc gomtra::switches::conductance {input context voltage} {
    variable conductances
    set vdd [dict get $context vdd]
    set width [dict get $input unit w]
    set result {}
    foreach {type gate body} [list n [expr {$vdd - $voltage}] $voltage p $voltage [expr {$vdd - $voltage}]] {
        set handle [dict get $context $type]
        set key [list [dict get $handle path] [format %.6f $voltage]]
        if {![info exists conductances($key)]} {
            set conductances($key) [expr {$width * [gomtra::switch_look_up $handle G_W \
                [expr {max(0.0, min($vdd, $gate))}] [expr {max(0.0, min($vdd, $body))}]]}]
        }
        lappend result $conductances($key)
    }
    return $result
}

# A switch at every point: its capacitance, the finger conductances at each
# sampled node voltage and the node's range, as
# {point {capacitance {voltage gn gp ...} low high}}. A summing node's range
# depends on its own fingers, counts, and those of its reset switch.
proc gomtra::switches::profile {input contexts points name spec {counts {0 0}} {reset_counts {0 0}}} {
    variable step
    set profile {}
    set summing [expr {[dict get $spec node level] eq "summing"}]
    foreach point $points {
        set context [dict get $contexts [dict get $point name]]
        at $point $name {
            set ends {}
            if {$summing} {
                set ends [summing_ends $input $context $counts $reset_counts]
            }
            lassign [node_range $context $spec $ends] low high
            set count [expr {max(1, int(ceil(($high - $low) / $step - 1e-9)))}]
            set samples {}
            for {set k 0} {$k <= $count} {incr k} {
                set voltage [expr {$low + ($high - $low) * $k / double($count)}]
                lappend samples $voltage {*}[conductance $input $context $voltage]
                if {$high == $low} {
                    break
                }
            }
            dict set profile [dict get $point name] [list [moved $input $context $spec] $samples $low $high]
        }
    }
    return $profile
}

# The worst on-resistance of n NMOS and p PMOS fingers at one point of a
# profile: {resistance tau voltage}
proc gomtra::switches::at_point {entry n p} {
    lassign $entry capacitance samples
    set least {}
    foreach {voltage gn gp} $samples {
        set conductance [expr {$n * $gn + $p * $gp}]
        if {$least eq "" || $conductance < $least} {
            set least $conductance
            set where $voltage
        }
    }
    if {$least <= 0} {
        return [list Inf Inf $where]
    }
    list [expr {1.0 / $least}] [expr {$capacitance / $least}] $where
}

# The greatest value of a list of {key value ...}; ties keep the first
proc gomtra::switches::greatest {pairs} {
    set best {}
    foreach {key value} $pairs {
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $key $value]
        }
    }
    return $best
}

# Worst over the points: {point resistance tau voltage}
proc gomtra::switches::worst {profile n p} {
    set figures {}
    set taus {}
    dict for {name entry} $profile {
        dict set figures $name [at_point $entry $n $p]
        lappend taus $name [lindex [dict get $figures $name] 1]
    }
    set name [lindex [greatest $taus] 0]
    list $name {*}[dict get $figures $name]
}

# A switch may carry its own share, where its capacitor need not settle with
# the integrating phase
proc gomtra::switches::limit {input {spec {}}} {
    set share [dict get $input settle share]
    if {[dict exists $spec share]} {
        set share [dict get $spec share]
    }
    expr {[dict get $input settle max_ns] * $share * 1e-9}
}

# Whether the PMOS may be used: every phase of the switch has a driver
# that makes its complement
proc gomtra::switches::complemented {input spec} {
    foreach phase [dict get $spec phase] {
        if {$phase ni [dict get $input drivers phases]} {
            return 0
        }
    }
    return 1
}

# Candidates of a total finger count, cheapest first: one device before
# two, NMOS before PMOS and then fewer PMOS fingers, because a PMOS gate
# loads a driver
proc gomtra::switches::candidates {total most pmos} {
    set result {}
    if {$total <= $most} {
        lappend result [list $total 0]
        if {$pmos} {
            lappend result [list 0 $total]
        }
    }
    if {$pmos} {
        for {set p 1} {$p < $total} {incr p} {
            set n [expr {$total - $p}]
            if {$n <= $most && $p <= $most} {
                lappend result [list $n $p]
            }
        }
    }
    return $result
}

# Whether n and p fingers meet the rule at every point
proc gomtra::switches::meets {profile n p limit} {
    dict for {name entry} $profile {
        if {[lindex [at_point $entry $n $p] 1] > $limit} {
            return 0
        }
    }
    return 1
}

# The cheapest switch that meets the rule: {n p missed}. With none up to
# the most fingers, the largest allowed switch of least worst time constant
# stands as a miss. Where the node's range depends on the candidate, remake
# is a command that gives the candidate's profile from its n and p.
proc gomtra::switches::choose {input profile spec {remake {}}} {
    set most [dict get $input most]
    set pmos [complemented $input $spec]
    set limit [limit $input $spec]
    for {set total 1} {$total <= 2 * $most} {incr total} {
        foreach candidate [candidates $total $most $pmos] {
            lassign $candidate n p
            if {$remake ne ""} {
                set profile [{*}$remake $n $p]
            }
            if {[meets $profile $n $p $limit]} {
                return [list $n $p 0]
            }
        }
    }
    set options [list [list $most 0]]
    if {$pmos} {
        lappend options [list 0 $most] [list $most $most]
    }
    set best {}
    foreach option $options {
        if {$remake ne ""} {
            set profile [{*}$remake {*}$option]
        }
        set tau [lindex [worst $profile {*}$option] 2]
        if {$best eq "" || $tau < [lindex $best 1]} {
            set best [list $option $tau]
        }
    }
    list {*}[lindex $best 0] 1
}

proc gomtra::switches::kind {n p} {
    if {$n && $p} {
        return "transmission gate"
    }
    expr {$n ? "NMOS" : "PMOS"}
}

# The phase of each side of a switch
proc gomtra::switches::sides {spec} {
    set phase [dict get $spec phase]
    if {[llength $phase] == 1} {
        return [list $phase $phase]
    }
    return $phase
}

# The least fingers whose on-resistance drives a load within the edge
# time: {count point tau}, the count past most when none does
proc gomtra::switches::least_driver {resistances loads edge most} {
    set need 1
    dict for {name resistance} $resistances {
        set count [expr {max(1, int(ceil($resistance * [dict get $loads $name] / $edge - 1e-9)))}]
        set need [expr {max($need, $count)}]
    }
    set count [expr {min($need, $most)}]
    set taus {}
    dict for {name resistance} $resistances {
        lappend taus $name [expr {$resistance * [dict get $loads $name] / $count}]
    }
    list $count {*}[greatest $taus] [expr {$need > $most}]
}

# Drivers: one inverter per complemented phase, loaded by the PMOS gates of
# both sides, each gate at its on-state cgg. A phase whose switches took no
# PMOS gets none.
proc gomtra::switches::drivers {input contexts points chosen} {
    set edge [expr {[dict get $input drivers edge_ns] * 1e-9}]
    set most [dict get $input most]
    set width [dict get $input unit w]
    set result {}
    foreach phase [dict get $input drivers phases] {
        set fingers 0
        dict for {name spec} [dict get $input switches] {
            foreach side [sides $spec] {
                if {$side eq $phase} {
                    incr fingers [lindex [dict get $chosen $name] 1]
                }
            }
        }
        if {!$fingers} {
            continue
        }
        set loads {}
        set pull_down {}
        set pull_up {}
        foreach point $points {
            set name [dict get $point name]
            set context [dict get $contexts $name]
            set vdd [dict get $context vdd]
            at $point "the $phase driver" {
                dict set loads $name [expr {$fingers * $width \
                    * [gomtra::switch_look_up [dict get $context p] CGG_W $vdd 0]}]
                dict set pull_down $name [expr {1.0 / ($width * [gomtra::switch_look_up [dict get $context n] G_W $vdd 0])}]
                dict set pull_up $name [expr {1.0 / ($width * [gomtra::switch_look_up [dict get $context p] G_W $vdd 0])}]
            }
        }
        lassign [least_driver $pull_down $loads $edge $most] n fall_point fall_tau n_missed
        lassign [least_driver $pull_up $loads $edge $most] p rise_point rise_tau p_missed
        dict set result $phase [dict create n $n p $p fingers $fingers loads $loads \
            pull_down $pull_down pull_up $pull_up fall [list $fall_point $fall_tau $n_missed] \
            rise [list $rise_point $rise_tau $p_missed]]
    }
    return $result
}

# The whole sizing: {levels switches drivers}, where switches holds each
# switch's counts, miss flag, worst figures and per-point figures. Summing
# nodes come last, because their range takes their reset switch's fingers.
proc gomtra::switches::size {input tables points} {
    set ota [ota_design $input $tables]
    set contexts {}
    set levels {}
    foreach point $points {
        set name [dict get $point name]
        dict set contexts $name [context $input $ota $tables $point]
        foreach level {vcmi vcmo vb3} {
            dict set levels $name $level [dict get $contexts $name $level]
        }
    }
    set ordered {}
    set later {}
    dict for {name spec} [dict get $input switches] {
        if {[dict get $spec node level] eq "summing"} {
            lappend later $name
        } else {
            lappend ordered $name
        }
    }
    set found {}
    set chosen {}
    foreach name [concat $ordered $later] {
        set spec [dict get $input switches $name]
        set remake {}
        if {[dict get $spec node level] eq "summing"} {
            set reset [dict get $chosen [dict get $spec node reset]]
            set remake [list apply {{input contexts points name spec reset n p} {
                gomtra::switches::profile $input $contexts $points $name $spec [list $n $p] $reset
            }} $input $contexts $points $name $spec $reset]
            set profile {}
        } else {
            set profile [profile $input $contexts $points $name $spec]
        }
        lassign [choose $input $profile $spec $remake] n p missed
        if {$remake ne ""} {
            set profile [{*}$remake $n $p]
        }
        set figures {}
        set ranges {}
        dict for {point entry} $profile {
            dict set figures $point [at_point $entry $n $p]
            dict set ranges $point [lrange $entry 2 3]
        }
        dict set found $name [dict create n $n p $p missed $missed \
            worst [worst $profile $n $p] figures $figures ranges $ranges \
            summing [expr {$remake ne ""}]]
        dict set chosen $name [list $n $p]
    }
    set switches {}
    foreach name [dict keys [dict get $input switches]] {
        dict set switches $name [dict get $found $name]
    }
    list $levels $switches [drivers $input $contexts $points $chosen]
}

# outputs

proc gomtra::switches::sizes_text {input switches drivers generator} {
    variable arrays
    variable held
    set kit [dict get $input kit]
    set lines [list "# generated by $generator" "set unit \{w [dict get $input unit w] l [dict get $input unit l]\}" "set switches \{"]
    dict for {name entry} $switches {
        lappend lines [format "    %-3s \{n %d p %d\}" $name [dict get $entry n] [dict get $entry p]]
    }
    lappend lines "\}" "set drivers \{"
    dict for {phase entry} $drivers {
        lappend lines [format "    %-4s \{n %d p %d\}" $phase [dict get $entry n] [dict get $entry p]]
    }
    lappend lines "\}"
    dict for {array names} $arrays {
        set unit [dict get $input $array unit]
        set text "unit [format %g $unit] side [gomtra::mim_side $unit $kit]"
        foreach name [concat $names [dict get $held $array]] {
            append text " $name [dict get $input $array $name]"
        }
        lappend lines "set $array \{$text\}"
    }
    return "[join $lines \n]\n"
}

proc gomtra::switches::predictions_text {points levels switches drivers generator} {
    set lines [list "# generated by $generator" "point,figure,value"]
    foreach point $points {
        set name [dict get $point name]
        foreach level {vcmi vcmo vb3} {
            lappend lines "$name,$level,[format %.6g [dict get $levels $name $level]]"
        }
        dict for {switch entry} $switches {
            lassign [dict get $entry figures $name] resistance tau voltage
            lappend lines "$name,$switch.r_ohm,[format %.6g $resistance]" \
                "$name,$switch.tau_ns,[format %.6g [expr {$tau * 1e9}]]" \
                "$name,$switch.node_v,[format %.6g $voltage]"
            if {[dict get $entry summing]} {
                lassign [dict get $entry ranges $name] low high
                lappend lines "$name,$switch.node_low_v,[format %.6g $low]" \
                    "$name,$switch.node_high_v,[format %.6g $high]"
            }
        }
        dict for {phase entry} $drivers {
            set load [dict get $entry loads $name]
            lappend lines "$name,$phase.load_ff,[format %.6g [expr {$load * 1e15}]]" \
                "$name,$phase.fall_ns,[format %.6g [expr {[dict get $entry pull_down $name] * $load / [dict get $entry n] * 1e9}]]" \
                "$name,$phase.rise_ns,[format %.6g [expr {[dict get $entry pull_up $name] * $load / [dict get $entry p] * 1e9}]]"
        }
    }
    dict for {switch entry} $switches {
        lassign [dict get $entry worst] point resistance tau voltage
        lappend lines "$point,bound.$switch.node_v,[format %.6g $voltage]"
        if {[dict get $entry missed]} {
            lappend lines "$point,miss.$switch.tau_ns,[format %.6g [expr {$tau * 1e9}]]"
        }
    }
    dict for {phase entry} $drivers {
        foreach edge {fall rise} {
            lassign [dict get $entry $edge] point tau missed
            lappend lines "$point,bound.$phase.${edge}_ns,[format %.6g [expr {$tau * 1e9}]]"
            if {$missed} {
                lappend lines "$point,miss.$phase.${edge}_ns,[format %.6g [expr {$tau * 1e9}]]"
            }
        }
    }
    return "[join $lines \n]\n"
}

# Prints each choice with the point that bound it; returns the misses as
# {name text}
proc gomtra::switches::report {input switches drivers log} {
    set misses {}
    dict for {name entry} $switches {
        set limit [expr {[limit $input [dict get $input switches $name]] * 1e9}]
        lassign [dict get $entry worst] point resistance tau voltage
        set text [format "%s n %d p %d (%s): worst %.4g ohm, %.3f ns at %.3f V" $name \
            [dict get $entry n] [dict get $entry p] [kind [dict get $entry n] [dict get $entry p]] \
            $resistance [expr {$tau * 1e9}] $voltage]
        puts $log "gomtra: $text, bound at $point"
        if {[dict get $entry missed]} {
            lappend misses [list $name [format "MISS %s: %.3f ns at %s, %.3f V, limit %.3f ns with %d fingers at most" \
                $name [expr {$tau * 1e9}] $point $voltage $limit [dict get $input most]]]
        }
    }
    set edge [dict get $input drivers edge_ns]
    foreach phase [dict get $input drivers phases] {
        if {![dict exists $drivers $phase]} {
            puts $log "gomtra: $phase needs no driver, its switches took no PMOS"
        }
    }
    dict for {phase entry} $drivers {
        foreach {edge_name type} {fall n rise p} {
            lassign [dict get $entry $edge_name] point tau missed
            puts $log [format "gomtra: %s driver %s %d for %d PMOS fingers: %s %.3f ns, bound at %s" \
                $phase $type [dict get $entry $type] [dict get $entry fingers] $edge_name [expr {$tau * 1e9}] $point]
            if {$missed} {
                lappend misses [list $phase [format "MISS %s driver %s: %.3f ns at %s, limit %.3f ns with %d fingers at most" \
                    $phase $edge_name [expr {$tau * 1e9}] $point $edge [dict get $input most]]]
            }
        }
    }
    foreach miss $misses {
        puts $log "gomtra: [lindex $miss 1]"
    }
    return $misses
}
