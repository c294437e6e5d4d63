# Sizing of the telescopic OTA against the worst point of the grid
#
# The sizer chooses lengths, unit counts, the tail current and the node
# targets that the replicas hold (vtail, vpair, vload), in this order: unit
# counts from the VDS budget, the tail current and pair from settling at
# the bias generator's floor where it is slowest, and longer devices where
# gain is lowest. It repeats until no choice moves, on the grid points
# where some figure is worst, and checks the result at every point.

namespace eval gomtra::sizer {
    variable required {block topology kit devices gain settle phase_margin drive capacitors
        wiring swing vcmo margins ibias tail_resolution lengths layout known_misses}
    variable roles {pair ncas pcas load tail mirror}
    variable figure_order {gain gain_db gain_swing gain_swing_db ugf_mhz pm_deg
        settle_ns settle_floor_ns settle_1v_ns tail_margin pair_margin ncas_margin pcas_margin load_margin
        ncas_swing_margin pcas_swing_margin least_margin cascode_margin
        vcmi vb1 vb2 vcmo tail_v itail}
    # printed choices: name -> {text point figure sense}
    variable bound {}
    # figures by design and point name
    variable evaluated
    array set evaluated {}
}

proc gomtra::sizer::fail {message} {
    return -code error -errorcode {GOMTRA INPUT} $message
}

# Sizing inputs and sizes files are Tcl scripts of set commands, read in a
# safe interpreter so that they can't run anything else. Returns a dict of
# the variables named.
proc gomtra::sizer::read_script {path kind names} {
    if {![file readable $path]} {
        fail "$path: no such $kind"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set reader [interp create -safe]
    set values {}
    set status [catch {
        $reader eval $text
        foreach name $names {
            if {![$reader eval [list info exists $name]]} {
                fail "the $kind sets no '$name'"
            }
            dict set values $name [$reader eval [list set $name]]
        }
    } message]
    interp delete $reader
    if {$status} {
        fail "$path: [lindex [split $message \n] 0]"
    }
    return $values
}

proc gomtra::sizer::read_input {path} {
    variable required
    set input [read_script $path "sizing input" $required]
    check_input $path $input
    return $input
}

proc gomtra::sizer::need {path input keys} {
    foreach key $keys {
        set parts [split $key .]
        if {![dict exists $input {*}$parts]} {
            fail "$path: the sizing input has no [join $parts { }]"
        }
        set value [dict get $input {*}$parts]
        if {![string is double -strict $value] || $value < 0} {
            fail "$path: [join $parts { }] must be a number not below zero, not '$value'"
        }
    }
}

proc gomtra::sizer::check_input {path input} {
    variable roles
    if {[dict get $input kit] ni $gomtra::kits} {
        fail "$path: kit '[dict get $input kit]' is not one the tables are built for ([join $gomtra::kits {, }])"
    }
    if {[dict get $input topology] ne "telescopic"} {
        fail "$path: topology '[dict get $input topology]' is not one the sizer knows (telescopic)"
    }
    if {[catch {dict size [dict get $input devices]}] || ![dict exists $input devices n] \
            || ![dict exists $input devices p]} {
        fail "$path: devices must name an n and a p device"
    }
    need $path $input {gain.min_db gain.margin_db settle.max_ns settle.margin settle.step_vdd
        settle.error settle.tail_floor phase_margin.min_deg phase_margin.margin_deg
        drive.edge_ns drive.switch_ohm
        capacitors.ci capacitors.cs capacitors.cd capacitors.cl swing
        vcmo.at_3v0 vcmo.slope margins.tail margins.pair margins.load margins.ncas
        margins.pcas ibias tail_resolution layout.finger layout.fingers layout.pair_group layout.most}
    foreach name {cascode_source pair_gate_drain input output} {
        if {![dict exists $input wiring $name] || [catch {llength [dict get $input wiring $name]} count]
                || $count != 2} {
            fail "$path: wiring $name must be a fixed part and a part per unit"
        }
        foreach value [dict get $input wiring $name] {
            if {![string is double -strict $value] || $value < 0} {
                fail "$path: wiring $name must be numbers not below zero, not '$value'"
            }
        }
    }
    foreach name {ci cs cd} {
        if {[dict get $input capacitors $name] <= 0} {
            fail "$path: capacitors $name must be above zero"
        }
    }
    foreach role {pair ncas pcas load tail} {
        if {![dict exists $input lengths $role] || ![llength [dict get $input lengths $role]]} {
            fail "$path: lengths has none for $role"
        }
        foreach length [dict get $input lengths $role] {
            if {![string is double -strict $length] || $length <= 0} {
                fail "$path: lengths of $role must be positive numbers, not '$length'"
            }
        }
    }
    foreach key {fingers pair_group most} {
        set value [dict get $input layout $key]
        if {![string is integer -strict $value] || $value < 1} {
            fail "$path: layout $key must be a positive whole number, not '$value'"
        }
    }
    if {[catch {dict size [dict get $input known_misses]}]} {
        fail "$path: known_misses must be pairs of a requirement and its reason"
    }
    foreach name [dict keys [dict get $input known_misses]] {
        if {$name ni {gain settle phase headroom}} {
            fail "$path: known miss '$name' is not a requirement (gain, settle, phase or headroom)"
        }
    }
}

# The design dict that gomtra::ota::evaluate reads. The schematic has none
# of the layout's wiring, so its predictions leave it out.
proc gomtra::sizer::design {input tables {view layout}} {
    set loads {}
    dict for {name capacitance} [dict get $input capacitors] {
        dict set loads $name [gomtra::mim_side $capacitance [dict get $input kit]]
    }
    set settle [dict get $input settle]
    dict set settle edge_ns [dict get $input drive edge_ns]
    dict set settle switch_ohm [dict get $input drive switch_ohm]
    set wiring [dict get $input wiring]
    if {$view eq "schematic"} {
        set wiring [dict map {name value} $wiring {list 0.0 0.0}]
    }
    dict create kit [dict get $input kit] tables $tables devices [dict get $input devices] \
        loads $loads nominal_caps [dict get $input capacitors] settle $settle wiring $wiring \
        swing [dict get $input swing] vcmo [dict get $input vcmo] sizes {} targets {}
}

# evaluation with the grid point and figure in every error
# The search comes back to the same sizes at the same points, so each
# design and point is worked out once.
proc gomtra::sizer::evaluate {design point} {
    variable evaluated
    set key [list $design [dict get $point name]]
    if {[info exists evaluated($key)]} {
        return $evaluated($key)
    }
    if {[catch {gomtra::ota::evaluate $design $point} figures options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "GOMTRA"} {
            fail "at [dict get $point name], [gomtra::ota::stage]: $figures"
        }
        return -options $options $figures
    }
    dict set figures least_margin [expr {min([dict get $figures tail_margin], \
        [dict get $figures pair_margin], [dict get $figures load_margin])}]
    dict set figures cascode_margin [expr {min([dict get $figures ncas_swing_margin], \
        [dict get $figures pcas_swing_margin])}]
    dict set figures least_gain_db [expr {min([dict get $figures gain_db], [dict get $figures gain_swing_db])}]
    set evaluated($key) $figures
    return $figures
}

proc gomtra::sizer::evaluate_all {design points} {
    set results {}
    foreach point $points {
        dict set results [dict get $point name] [evaluate $design $point]
    }
    return $results
}

# The worst point of a figure over results, the least or the greatest as
# sense says. Ties keep the earlier point in grid order.
proc gomtra::sizer::worst {results figure {sense least}} {
    set best {}
    dict for {name figures} $results {
        set value [dict get $figures $figure]
        if {$best eq "" || ($sense eq "least" ? $value < $best : $value > $best)} {
            set best $value
            set where $name
        }
    }
    list $where $best
}

proc gomtra::sizer::find_point {points name} {
    foreach point $points {
        if {[dict get $point name] eq $name} {
            return $point
        }
    }
    fail "no grid point '$name'"
}

# A choice, its text and the point that bound it. A choice made for a
# figure moves, once the whole grid is checked, to where that figure is
# worst, so that it names the point of any miss it leads to.
proc gomtra::sizer::bind {choice text point {figure {}} {sense least}} {
    variable bound
    dict set bound $choice [list $text $point $figure $sense]
}

proc gomtra::sizer::rebind {results} {
    variable bound
    dict for {choice entry} $bound {
        lassign $entry text point figure sense
        if {$figure ne ""} {
            dict set bound $choice [list $text [lindex [worst $results $figure $sense] 0] $figure $sense]
        }
    }
}

# the sizes and targets being chosen

proc gomtra::sizer::unit {input type length count} {
    dict create type $type w [dict get $input layout finger] l $length \
        nf [dict get $input layout fingers] m $count
}

proc gomtra::sizer::realize {design input state} {
    dict with state {}
    set sizes [dict create \
        pair [unit $input n [dict get $lengths pair] [dict get $counts pair]] \
        ncas [unit $input n [dict get $lengths ncas] [dict get $counts ncas]] \
        pcas [unit $input p [dict get $lengths pcas] [dict get $counts pcas]] \
        load [unit $input p [dict get $lengths load] [dict get $counts load]] \
        tail [unit $input n [dict get $lengths tail] [dict get $counts tail]] \
        mirror [unit $input n [dict get $lengths tail] [dict get $counts mirror]]]
    set ibias [dict get $input ibias]
    set itail [expr {$ibias * [dict get $counts tail] / double([dict get $counts mirror])}]
    dict set design sizes $sizes
    dict set design targets [dict create ibias $ibias itail $itail \
        vtail [dict get $nodes vtail] vpair [dict get $nodes vpair] vload [dict get $nodes vload]]
    return $design
}

# VDS budget. Each device's Vdsat is read alone at its own current density,
# with the node targets as its VDS and VSB; the targets then split what is
# left between the devices that share a side of the stack. The NMOS side
# must fit under the low output, the PMOS side above the high one.
proc gomtra::sizer::vdsats {design input state points} {
    dict with state {}
    set design [realize $design $input $state]
    set sizes [dict get $design sizes]
    set itail [dict get $design targets itail]
    set half [expr {$itail / 2.0}]
    set ibias [dict get $input ibias]
    set result {}
    foreach point $points {
        set tables [gomtra::ota::tables $design $point]
        foreach {role type current drain body} [list \
                tail n $ibias diode 0 \
                pair n $half 0.4 [dict get $nodes vtail] \
                ncas n $half 0.6 [dict get $nodes vpair] \
                pcas p $half 0.6 [dict get $nodes vload] \
                load p $half 0.4 0] {
            set size [dict get $sizes [expr {$role eq "tail" ? "mirror" : $role}]]
            set handle [dict get $tables $type]
            set length [dict get $size l]
            set density [expr {$current / [gomtra::ota::width $size]}]
            if {[catch {
                set gate [gomtra::ota::gate $handle $length $density $drain $body]
                if {$drain eq "diode"} {
                    set drain 0.4
                }
                gomtra::ota::bias $handle $length $gate $drain $body
            } values options]} {
                if {[lindex [dict get $options -errorcode] 0] eq "GOMTRA"} {
                    fail "at [dict get $point name], the ${role}'s Vdsat in the VDS budget: $values"
                }
                return -options $options $values
            }
            dict set result [dict get $point name] $role [dict get $values VDSAT]
        }
    }
    return $result
}

# Node targets from the Vdsats, and the slack of each side at its worst point
proc gomtra::sizer::targets {input vdsats points} {
    set margins [dict get $input margins]
    dict with margins {}
    set half_swing [expr {[dict get $input swing] / 2.0}]
    set tail_low 0
    foreach point $points {
        set values [dict get $vdsats [dict get $point name]]
        set tail_low [expr {max($tail_low, [dict get $values tail] + $tail)}]
    }
    set vtail [expr {ceil($tail_low / 0.005) * 0.005}]
    set pair_low 0
    set pair_high 1e9
    set load_low 0
    set load_high 1e9
    foreach point $points {
        set values [dict get $vdsats [dict get $point name]]
        set vdd [dict get $point vdd]
        set vcmo [gomtra::ota::output_common_mode $input $vdd]
        set low_output [expr {$vcmo - $half_swing * $vdd}]
        set high_output [expr {$vcmo + $half_swing * $vdd}]
        set pair_low [expr {max($pair_low, $vtail + [dict get $values pair] + $pair)}]
        set pair_high [expr {min($pair_high, $low_output - [dict get $values ncas] - $ncas)}]
        set load_low [expr {max($load_low, [dict get $values load] + $load)}]
        set load_high [expr {min($load_high, $vdd - $high_output - [dict get $values pcas] - $pcas)}]
    }
    # The cascodes' sources sit at vpair and vdd - vload, so their VSB must
    # stay inside the tables, with 50 mV for the nodes to settle around
    # their targets.
    set ceiling [expr {[dict get $input body_limit] - 0.05}]
    dict create vtail [expr {min($vtail, $ceiling)}] \
        vpair [expr {min($ceiling, round(($pair_low + $pair_high) / 2 / 0.005) * 0.005)}] \
        vload [expr {min($ceiling, round(($load_low + $load_high) / 2 / 0.005) * 0.005)}] \
        slack_n [expr {$pair_high - $pair_low}] slack_p [expr {$load_high - $load_low}]
}

# Unit counts that fit the budget: while a side has no slack, the device
# on it with the largest Vdsat over the points gets more units
proc gomtra::sizer::fit_budget {design input state points} {
    set most [dict get $input layout most]
    set group [dict get $input layout pair_group]
    for {set round 0} {$round < 200} {incr round} {
        set vdsats [vdsats $design $input $state $points]
        set nodes [targets $input $vdsats $points]
        dict set state nodes vtail [dict get $nodes vtail]
        dict set state nodes vpair [dict get $nodes vpair]
        dict set state nodes vload [dict get $nodes vload]
        set short {}
        if {[dict get $nodes slack_n] < 0} {
            lappend short n {tail pair ncas}
        }
        if {[dict get $nodes slack_p] < 0} {
            lappend short p {pcas load}
        }
        if {![llength $short]} {
            return $state
        }
        set grown 0
        foreach {side candidates} $short {
            set largest {}
            foreach role $candidates {
                set value 0
                foreach point $points {
                    set value [expr {max($value, [dict get $vdsats [dict get $point name] $role])}]
                }
                set count [dict get $state counts [expr {$role eq "tail" ? "mirror" : $role}]]
                if {$count >= $most || ($role eq "pair" && $count + $group > $most)} {
                    continue
                }
                if {$largest eq "" || $value > $largest_value} {
                    set largest $role
                    set largest_value $value
                }
            }
            if {$largest eq ""} {
                continue
            }
            set grown 1
            switch $largest {
                pair {
                    dict set state counts pair [expr {[dict get $state counts pair] + $group}]
                }
                tail {
                    # the tail keeps its current: it grows with the mirror
                    set ratio [expr {[dict get $state counts tail] / double([dict get $state counts mirror])}]
                    dict set state counts mirror [expr {[dict get $state counts mirror] + 1}]
                    dict set state counts tail [expr {max(1, round($ratio * [dict get $state counts mirror]))}]
                }
                default {
                    set count [dict get $state counts $largest]
                    dict set state counts $largest [expr {min($most, $count + max(1, $count / 4))}]
                }
            }
        }
        if {!$grown} {
            return $state
        }
    }
    return $state
}

# After the full evaluation: a target moves by what its device's margin
# misses at the worst point. vpair and vload each sit between two devices,
# so they move by half the difference of the two shortfalls.
proc gomtra::sizer::correct_targets {input state results} {
    set margins [dict get $input margins]
    set limit [expr {[dict get $input body_limit] - 0.05}]
    set moved 0
    lassign [worst $results tail_margin] where value
    set short [expr {[dict get $margins tail] - $value}]
    if {$short > 1e-9} {
        dict set state nodes vtail [expr {min($limit, [dict get $state nodes vtail] + ceil($short / 0.005) * 0.005)}]
        set moved 1
    }
    foreach {node below above} {vpair pair ncas vload load pcas} {
        set below_short [expr {[dict get $margins $below] - [lindex [worst $results ${below}_margin] 1]}]
        set above_short [expr {[dict get $margins $above] - [lindex [worst $results ${above}_swing_margin] 1]}]
        if {$below_short <= 1e-9 && $above_short <= 1e-9} {
            continue
        }
        # at least one 5 mV step toward the device that is short
        set half [expr {($below_short - $above_short) / 2.0}]
        set shift [expr {($half > 0 ? 1 : -1) * max(1, round(abs($half) / 0.005)) * 0.005}]
        if {$below_short > 1e-9 && $above_short > 1e-9} {
            set shift 0
        }
        if {$shift != 0} {
            dict set state nodes $node [expr {min($limit, [dict get $state nodes $node] + $shift)}]
            set moved 1
        }
    }
    list $state $moved
}

# The least tail units that settle in time at a point, for a pair count;
# empty when even the most units do not
proc gomtra::sizer::least_tail {design input state point goal} {
    set most [dict get $input layout most]
    set mirror [dict get $state counts mirror]
    set settles [list apply {{design input state point count} {
        dict set state counts tail $count
        dict get [gomtra::sizer::evaluate [gomtra::sizer::realize $design $input $state] $point] settle_floor_ns
    }} $design $input $state $point]
    set high $most
    if {[{*}$settles $high] > $goal} {
        return {}
    }
    set low 0
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {$middle < 1 || [{*}$settles $middle] > $goal} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

proc gomtra::sizer::settle_goal {input} {
    expr {[dict get $input settle max_ns] / (1 + [dict get $input settle margin])}
}

proc gomtra::sizer::gain_goal {input} {
    expr {[dict get $input gain min_db] + [dict get $input gain margin_db]}
}

proc gomtra::sizer::phase_goal {input} {
    expr {[dict get $input phase_margin min_deg] + [dict get $input phase_margin margin_deg]}
}

proc gomtra::sizer::shorter {input role length} {
    set allowed [lsort -real -decreasing [dict get $input lengths $role]]
    set index [lsearch -exact -real $allowed $length]
    if {$index < 0 || $index + 1 >= [llength $allowed]} {
        return {}
    }
    lindex $allowed $index+1
}

# Tail current and pair size at the slowest point: for each pair size, the
# least tail units. A pair that keeps the phase margin at the point where
# it is least wins over one that does not, then the one that needs the
# least current, then the smaller one.
proc gomtra::sizer::size_settling {design input state point phase_point} {
    set group [dict get $input layout pair_group]
    set most [dict get $input layout most]
    set goal [settle_goal $input]
    set best {}
    for {set pair $group} {$pair <= $most} {incr pair $group} {
        set trial $state
        dict set trial counts pair $pair
        set tail [least_tail $design $input $trial $point $goal]
        if {$tail eq ""} {
            continue
        }
        dict set trial counts tail $tail
        set phase [dict get [evaluate [realize $design $input $trial] $phase_point] pm_deg]
        set keeps [expr {$phase >= [phase_goal $input]}]
        if {$best eq "" || $keeps > [lindex $best 2] || ($keeps == [lindex $best 2] && $tail < [lindex $best 1])} {
            set best [list $pair $tail $keeps]
        } elseif {$keeps == [lindex $best 2] && $tail > [lindex $best 1] + 1} {
            # past the best pair, a larger one only loads the summing node
            break
        }
    }
    if {$best ne ""} {
        return [lrange $best 0 1]
    }

    # Nothing meets the goal: the most tail units, and the pair that
    # settles fastest with them, keeping the phase margin where one can
    set fastest {}
    for {set pair $group} {$pair <= $most} {incr pair $group} {
        set trial $state
        dict set trial counts pair $pair
        dict set trial counts tail $most
        set trial_design [realize $design $input $trial]
        set value [dict get [evaluate $trial_design $point] settle_floor_ns]
        set keeps [expr {[dict get [evaluate $trial_design $phase_point] pm_deg] >= [phase_goal $input]}]
        if {$fastest eq "" || $keeps > [lindex $fastest 3] || ($keeps == [lindex $fastest 3] && $value < [lindex $fastest 2])} {
            set fastest [list $pair $most $value $keeps]
        }
    }
    lrange $fastest 0 1
}

proc gomtra::sizer::longer {input role length} {
    set allowed [lsort -real [dict get $input lengths $role]]
    set index [lsearch -exact -real $allowed $length]
    if {$index < 0 || $index + 1 >= [llength $allowed]} {
        return {}
    }
    lindex $allowed $index+1
}

proc gomtra::sizer::describe {state} {
    set text {}
    foreach role {pair ncas pcas load tail mirror} {
        set length [dict get $state lengths [expr {$role eq "mirror" ? "tail" : $role}]]
        lappend text "$role [dict get $state counts $role]x L$length"
    }
    join $text ", "
}

# The figures that the requirements read: figure, sense of its worst, the
# goal sized to, the requirement, the goal as the requirement states it,
# its unit and the design margin between the two
proc gomtra::sizer::checks {input} {
    set gain [dict get $input gain]
    set settle [dict get $input settle]
    set phase [dict get $input phase_margin]
    set rows [list \
        gain gain_db least [gain_goal $input] gain [dict get $gain min_db] dB "[dict get $gain margin_db] dB" \
        swing_gain gain_swing_db least [gain_goal $input] gain [dict get $gain min_db] dB "[dict get $gain margin_db] dB" \
        settle settle_floor_ns greatest [settle_goal $input] settle [dict get $settle max_ns] ns \
            "[format %g [expr {100 * [dict get $settle margin]}]] %" \
        phase pm_deg least [phase_goal $input] phase [dict get $phase min_deg] deg "[dict get $phase margin_deg] deg"]
    foreach {name figure} {tail tail_margin pair pair_margin load load_margin
            ncas ncas_swing_margin pcas pcas_swing_margin} {
        set value [dict get $input margins $name]
        lappend rows $name $figure least $value headroom $value V {}
    }
    return $rows
}

# A figure against its goal, in the requirement's unit, with the goal bare
# and with its margin
proc gomtra::sizer::against {value goal bare unit margin} {
    set text "[format %.4g $value] $unit; goal [format %g $bare] $unit"
    if {$margin ne ""} {
        append text ", [format %.4g $goal] $unit with its $margin margin"
    }
    return $text
}

# The points where each requirement's figure is worst
proc gomtra::sizer::binding {input results} {
    set names {}
    foreach {name figure sense goal requirement bare unit margin} [checks $input] {
        lappend names [lindex [worst $results $figure $sense] 0]
    }
    lsort -unique $names
}

# One pass of the choices on the active points: the budget, the targets,
# the tail and pair for settling, and a longer device where gain is short.
# Returns {state lengthened}.
proc gomtra::sizer::choose {design input state active} {
    set group [dict get $input layout pair_group]
    set state [fit_budget $design $input $state $active]
    for {set pass 0} {$pass < 4} {incr pass} {
        set results [evaluate_all [realize $design $input $state] $active]
        lassign [correct_targets $input $state $results] state moved
        if {!$moved} {
            break
        }
    }

    # enough mirror units that one tail unit moves the current by at most
    # the resolution asked for
    set ibias [dict get $input ibias]
    set itail [dict get [realize $design $input $state] targets itail]
    set mirror [expr {int(ceil($ibias / ([dict get $input tail_resolution] * $itail) - 1e-9))}]
    if {$mirror > [dict get $state counts mirror]} {
        dict set state counts tail [expr {round($itail / $ibias * $mirror)}]
        dict set state counts mirror $mirror
    }

    lassign [worst $results settle_floor_ns greatest] slowest
    lassign [worst $results pm_deg] flattest
    set choice [size_settling $design $input $state [find_point $active $slowest] [find_point $active $flattest]]
    dict set state counts pair [lindex $choice 0]
    dict set state counts tail [lindex $choice 1]
    bind itail "tail [dict get $state counts tail] units on [dict get $state counts mirror] mirror units and pair [dict get $state counts pair] units, from settle_floor_ns" \
        $slowest settle_floor_ns greatest

    # A longer device where the gain is short, if it raises the least gain
    # over the points. At 5.5 V a longer cascode can lower it, because its
    # substrate current grows with its VDS. Stability comes first: a choice
    # may not take the phase margin under its goal, or lower it further
    # where it is already short. Then the larger gain wins.
    set results [evaluate_all [realize $design $input $state] $active]
    lassign [worst $results least_gain_db] lowest gain
    lassign [worst $results pm_deg] flattest
    if {$gain < [gain_goal $input]} {
        set best {}
        foreach role {pair ncas pcas load} {
            set length [longer $input $role [dict get $state lengths $role]]
            if {$length eq ""} {
                continue
            }
            set trial $state
            dict set trial lengths $role $length
            set trial [fit_budget $design $input $trial $active]
            set trial_results [evaluate_all [realize $design $input $trial] $active]
            set value [lindex [worst $trial_results least_gain_db] 1]
            set phase [lindex [worst $trial_results pm_deg] 1]
            if {$value <= $gain + 0.01
                    || ($phase < [phase_goal $input] && $phase < [dict get $results $flattest pm_deg])} {
                continue
            }
            if {$best eq "" || $value > [lindex $best 1]} {
                set best [list $role $value $trial]
            }
        }
        if {$best eq ""} {
            return [list $state 0]
        }
        lassign $best role value state
        bind length_$role "$role lengthened to [dict get $state lengths $role] um, from gain" \
            $lowest least_gain_db
        return [list $state 1]
    }

    # Where the phase margin is short, a shorter NMOS cascode raises the
    # pole at its source, if the gain stays above its goal everywhere
    set phase [dict get $results $flattest pm_deg]
    set length [shorter $input ncas [dict get $state lengths ncas]]
    if {$phase < [phase_goal $input] && $length ne ""} {
        set trial $state
        dict set trial lengths ncas $length
        set trial [fit_budget $design $input $trial $active]
        set trial_results [evaluate_all [realize $design $input $trial] $active]
        set trial_gain [lindex [worst $trial_results least_gain_db] 1]
        if {$trial_gain >= [gain_goal $input]
                && [lindex [worst $trial_results pm_deg] 1] > $phase} {
            bind shorten_ncas "ncas shortened to $length um, from pm_deg" $flattest pm_deg
            return [list $trial 1]
        }
    }
    list $state 0
}

# The whole sizing; returns {design results misses}. The choices are made
# on the points where some figure was worst, and checked on every point;
# a point that binds there joins them.
proc gomtra::sizer::size {input tables points {log stdout}} {
    variable bound
    set bound {}
    set design [design $input $tables]
    dict set design detail 0
    set group [dict get $input layout pair_group]

    # the largest VSB the tables hold
    set first [lindex $points 0]
    if {[catch {
        set handle [dict get [gomtra::ota::tables $design $first] n]
        lindex [dict get [gomtra::sheet $handle [lindex [dict keys [dict get $handle lengths]] 0]] bodies] end
    } limit options]} {
        fail "at [dict get $first name], the device tables: $limit"
    }
    dict set input body_limit $limit
    set lengths {}
    foreach role {pair ncas pcas load tail} {
        dict set lengths $role [lindex [lsort -real [dict get $input lengths $role]] 0]
    }
    set state [dict create lengths $lengths \
        counts [dict create pair $group ncas 4 pcas 4 load 4 tail 6 mirror 1] \
        nodes [dict create vtail 0.45 vpair 0.85 vload 0.45]]

    set results [evaluate_all [realize $design $input $state] $points]
    set active [lmap name [binding $input $results] {find_point $points $name}]
    set seen {}
    set results {}
    for {set round 1} {$round <= 20} {incr round} {
        lassign [choose $design $input $state $active] state lengthened
        set key [describe $state]
        puts $log "gomtra: round $round on [llength $active] points: $key, itail [format %.1f [expr {[dict get [realize $design $input $state] targets itail] * 1e6}]] uA"
        if {$lengthened} {
            continue
        }
        if {$key ni $seen} {
            lappend seen $key
            continue
        }
        set results [evaluate_all [realize $design $input $state] $points]
        set added 0
        foreach name [binding $input $results] {
            if {$name ni [lmap point $active {dict get $point name}]} {
                lappend active [find_point $points $name]
                set added 1
            }
        }
        if {!$added} {
            break
        }
        set results {}
    }

    # every figure of the final sizes, the settling of the 1 V step and at
    # the design current among them
    set design [realize $design $input $state]
    dict set design detail 1
    set results [evaluate_all $design $points]
    rebind $results
    set misses {}
    foreach {name figure sense goal requirement bare unit margin} [checks $input] {
        lassign [worst $results $figure $sense] where value
        bind $figure "worst $figure [against $value $goal $bare $unit $margin]" $where
        if {$sense eq "least" ? $value < $goal - 1e-9 : $value > $goal + 1e-9} {
            lappend misses [list $requirement $figure $value $where $goal $bare $unit $margin]
        }
    }
    bind vtail "vtail [format %.3f [dict get $state nodes vtail]] V, from tail_margin" \
        [lindex [worst $results tail_margin] 0]
    bind vpair "vpair [format %.3f [dict get $state nodes vpair]] V, from pair_margin and ncas_swing_margin" \
        [lindex [worst $results pair_margin] 0]
    bind vload "vload [format %.3f [dict get $state nodes vload]] V, from load_margin and pcas_swing_margin" \
        [lindex [worst $results load_margin] 0]
    list $design $results $misses
}

# A sizes file as the sizer writes it, for predictions of other sizes
proc gomtra::sizer::read_sizes {path} {
    variable roles
    set values [read_script $path "sizes file" {sizes targets}]
    dict with values {}
    foreach role $roles {
        foreach key {type w l nf m} {
            if {![dict exists $sizes $role $key]} {
                fail "$path: $role has no $key"
            }
        }
    }
    foreach key {ibias itail vtail vpair vload} {
        if {![dict exists $targets $key] || ![string is double -strict [dict get $targets $key]]} {
            fail "$path: targets need a number for $key"
        }
    }
    list $sizes $targets
}

# outputs

proc gomtra::sizer::sizes_text {design input generator} {
    set lines [list "# generated by $generator" "set sizes \{"]
    dict for {role size} [dict get $design sizes] {
        lappend lines [format "    %-6s \{%s\}" $role $size]
    }
    lappend lines "\}"
    set targets [dict get $design targets]
    lappend lines "set targets \{"
    foreach key {ibias itail vtail vpair vload} {
        lappend lines [format "    %-6s %s" $key [format %.6g [dict get $targets $key]]]
    }
    lappend lines [format "    %-6s %s" vcmo_3v0 [dict get $input vcmo at_3v0]]
    lappend lines [format "    %-6s %s" vcmo_slope [dict get $input vcmo slope]]
    lappend lines "\}"
    lappend lines "set loads \{[dict get $design loads]\}"
    # the step bench's largest step: the differential output step as a
    # share of VDD, the drive per side for one volt of it, the mirror's floor
    lappend lines [format "set bench \{step_vdd %s drive_ratio %s ibias_floor %s\}" \
        [dict get $input settle step_vdd] [format %.6g [gomtra::ota::drive_ratio [dict get $input capacitors]]] \
        [dict get $input settle tail_floor]]
    return "[join $lines \n]\n"
}

proc gomtra::sizer::predictions_text {results misses generator} {
    variable figure_order
    variable bound
    set lines [list "# generated by $generator" "point,figure,value"]
    dict for {name figures} $results {
        foreach figure $figure_order {
            lappend lines "$name,$figure,[format %.6g [dict get $figures $figure]]"
        }
    }
    dict for {choice entry} $bound {
        lassign $entry text point
        if {[string match worst* $text]} {
            continue
        }
        lappend lines "$point,bound.$choice,1"
    }
    foreach miss $misses {
        lassign $miss requirement figure value where
        lappend lines "$where,miss.$requirement.$figure,[format %.6g $value]"
    }
    return "[join $lines \n]\n"
}

proc gomtra::sizer::report {design results misses log} {
    variable bound
    dict for {choice entry} $bound {
        lassign $entry text point
        if {[string match worst* $text]} {
            puts $log "gomtra: $text, at $point"
        } else {
            puts $log "gomtra: $text, bound at $point"
        }
    }
    foreach miss $misses {
        lassign $miss requirement figure value where goal bare unit margin
        puts $log "gomtra: MISS $requirement: $figure [against $value $goal $bare $unit $margin], at $where"
    }
}

# Requirements missed and not named as known misses whose reason stands in
# the pending list
proc gomtra::sizer::unexplained {input misses pending} {
    set known [dict get $input known_misses]
    set lines {}
    if {[file readable $pending]} {
        set channel [open $pending]
        set lines [split [read $channel] \n]
        close $channel
    }
    set left {}
    foreach requirement [lsort -unique [lmap miss $misses {lindex $miss 0}]] {
        if {![dict exists $known $requirement]} {
            lappend left "$requirement is missed and the sizing input does not name it as a known miss"
            continue
        }
        set reason [string trim [dict get $known $requirement]]
        set found 0
        foreach line $lines {
            if {[regexp {^\S+\s+(.*)$} $line -> text] && [string trim $text] eq $reason} {
                set found 1
            }
        }
        if {!$found} {
            lappend left "$requirement is a known miss, but its reason '$reason' stands in no row of $pending"
        }
    }
    return $left
}
