# The fully differential telescopic OTA at one grid point, from the tables
#
# NMOS pair on one tail device mirrored from ibias, NMOS cascodes on vb1,
# PMOS cascodes on vb2 and PMOS loads on the common-mode feedback. The bias
# voltages come from one-unit replicas fed ideal currents, as the benches
# make them: vcmi puts the tail node at vtail, vb1 the pair drains at vpair
# and vb2 the load drains at vdd - vload.

namespace eval gomtra::ota {
    variable roles {pair ncas pcas load tail mirror}
    variable handles
    array set handles {}
    variable memo
    array set memo {}
    variable stage {}
}

# the figure being worked out, for error messages
proc gomtra::ota::stage {{figure {}}} {
    variable stage
    if {$figure ne ""} {
        set stage $figure
    }
    return $stage
}

proc gomtra::ota::width {size} {
    expr {[dict get $size w] * [dict get $size nf] * [dict get $size m]}
}

# The device tables of a grid point, loaded once
proc gomtra::ota::tables {design point} {
    variable handles
    set key [list [dict get $design tables] [dict get $point process] [dict get $point temp] [dict get $point vdd]]
    if {![info exists handles($key)]} {
        set found {}
        foreach {type device} [dict get $design devices] {
            dict set found $type [gomtra::load_tables $device -corner [dict get $point process] \
                -temp [dict get $point temp] -vdd [dict get $point vdd] \
                -kit [dict get $design kit] -dir [dict get $design tables]]
        }
        set handles($key) $found
    }
    return $handles($key)
}

# Every quantity of a device at a bias, remembered, because the searches
# come back to the same biases
proc gomtra::ota::bias {handle length gate drain body} {
    variable memo
    set key [list [dict get $handle device] [dict get $handle corner] [dict get $handle temp] \
        [dict get $handle vdd] $length $gate $drain $body]
    if {![info exists memo($key)]} {
        set memo($key) [gomtra::operating_point $handle L $length VGS $gate VDS $drain VSB $body]
    }
    return $memo($key)
}

proc gomtra::ota::density {handle length gate drain body} {
    variable memo
    set key [list ID_W [dict get $handle device] [dict get $handle corner] [dict get $handle temp] \
        [dict get $handle vdd] $length $gate $drain $body]
    if {![info exists memo($key)]} {
        set memo($key) [gomtra::current_density $handle $length $gate $drain $body]
    }
    return $memo($key)
}

# The VGS (VSG for PMOS) at which a device carries the current density
# (A/um), at a VDS or, for a diode, at VDS = VGS. Secant steps on log(ID)
# from a guess, with bisection in the table's VGS range as the fallback.
proc gomtra::ota::gate {handle length density drain body {guess 1.0}} {
    set low 0.05
    set high [expr {[dict get $handle vdd] - 0.01}]
    set target [expr {log($density)}]
    set miss [list apply {{handle length target drain body gate} {
        if {$drain eq "diode"} {
            set drain $gate
        }
        expr {log([gomtra::ota::density $handle $length $gate $drain $body]) - $target}
    }} $handle $length $target $drain $body]

    set x0 [expr {min(max($guess, $low), $high)}]
    set f0 [{*}$miss $x0]
    set x1 [expr {$x0 + ($f0 > 0 ? -0.01 : 0.01)}]
    set f1 [{*}$miss $x1]
    for {set step 0} {$step < 12} {incr step} {
        if {abs($f1) < 1e-6} {
            return $x1
        }
        if {$f1 == $f0} {
            break
        }
        set x2 [expr {$x1 - $f1 * ($x1 - $x0) / ($f1 - $f0)}]
        if {$x2 < $low || $x2 > $high} {
            break
        }
        set x0 $x1
        set f0 $f1
        set x1 $x2
        set f1 [{*}$miss $x1]
    }

    set f_low [{*}$miss $low]
    set f_high [{*}$miss $high]
    if {$f_low > 0 || $f_high < 0} {
        gomtra::fail "current density [format %.4g $density] A/um is outside the table's range between VGS [format %g $low] and [format %g $high] V for [dict get $handle device], L $length"
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$miss $middle] > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    expr {($low + $high) / 2.0}
}

# MIM capacitances of the integrator per side at the point's corner, in F
proc gomtra::ota::capacitors {design point} {
    set values {}
    dict for {name side} [dict get $design loads] {
        dict set values $name [gomtra::mim $side [dict get $point cap] [dict get $design kit]]
    }
    return $values
}

proc gomtra::ota::output_common_mode {design vdd} {
    set reference [dict get $design vcmo]
    expr {[dict get $reference at_3v0] + [dict get $reference slope] * ($vdd - 3.0)}
}

# vcmi, vb1 and vb2 from the one-unit replicas at the design current
proc gomtra::ota::replicas {design point} {
    set tables [tables $design $point]
    set n [dict get $tables n]
    set p [dict get $tables p]
    set sizes [dict get $design sizes]
    set targets [dict get $design targets]
    set half [expr {[dict get $targets itail] / 2.0}]
    set vtail [dict get $targets vtail]
    set vpair [dict get $targets vpair]
    set vload [dict get $targets vload]
    foreach role {pair ncas pcas} {
        set w_$role [width [dict get $sizes $role]]
        set l_$role [dict get $sizes $role l]
    }
    dict create \
        vcmi [expr {$vtail + [gate $n $l_pair [expr {$half / $w_pair}] diode $vtail 1.2]}] \
        vb1 [expr {$vpair + [gate $n $l_ncas [expr {$half / $w_ncas}] diode $vpair 1.3]}] \
        vb2 [expr {[dict get $point vdd] - $vload - [gate $p $l_pcas [expr {$half / $w_pcas}] diode $vload 1.3]}]
}

# The load gate level that carries the design current with the load drains
# at vdd - vload (vb3, the CMFB's reference for the load gates)
proc gomtra::ota::load_gate {design point} {
    set p [dict get [tables $design $point] p]
    set load [dict get $design sizes load]
    set targets [dict get $design targets]
    set density [expr {[dict get $targets itail] / 2.0 / [width $load]}]
    expr {[dict get $point vdd] - [gate $p [dict get $load l] $density [dict get $targets vload] 0 1.2]}
}

# Output conductance of one side's half stack, a lower device (the pair or
# a PMOS load) under its cascode. Each device's substrate current runs from
# its drain to the bulk, which is AC ground: the lower device's gsub is in
# parallel with its gds, and the cascode's sits straight across the output,
# where the cascode does not multiply it.
proc gomtra::ota::half_stack {lower upper} {
    set r1 [expr {1.0 / ([dict get $lower gds] + [dict get $lower gsub])}]
    set r3 [expr {1.0 / [dict get $upper gds]}]
    set gm3 [expr {[dict get $upper gm] + [dict get $upper gmb]}]
    expr {[dict get $upper gsub] + 1.0 / ($r1 + $r3 + $gm3 * $r3 * $r1)}
}

# Small-signal values of a device of width w (um) at an operating point
proc gomtra::ota::signals {op w} {
    set id [expr {[dict get $op ID_W] * $w}]
    set values [dict create id $id gm [expr {[dict get $op GM_ID] * $id}] \
        gmb [expr {[dict get $op GMB_ID] * $id}]]
    foreach {name column} {gds GDS_W gsub GSUB_W cgg CGG_W cgs CGS_W cgd CGD_W cdb CDB_W cdg CDG_W
            cds CDS_W css CSS_W} {
        dict set values $name [expr {[dict get $op $column] * $w}]
    }
    return $values
}

# Every capacitance on the NMOS cascode-source node: the pair's drain
# (overlap, junction and intrinsic), the cascode's source (its
# self-capacitance holds gate-source and source-bulk) and the wiring
proc gomtra::ota::cascode_node {pair ncas wires} {
    expr {[dict get $pair cgd] + [dict get $pair cdb] + [dict get $ncas css] \
        + [dict get $wires cascode_source] + [dict get $wires pair_gate_drain]}
}

# The step bench's drive per side for one volt of differential output step,
# from the nominal capacitors: Ci / (2 (Cs + Cd))
proc gomtra::ota::drive_ratio {capacitors} {
    expr {[dict get $capacitors ci] / (2.0 * ([dict get $capacitors cs] + [dict get $capacitors cd]))}
}

# Unity-gain frequency (rad/s) and phase margin (degrees) of a gm into a
# capacitive load, past the cascode-source pole and two right-half-plane
# zeros: the pair's drain-gate coupling takes current from the drain as the
# gate rises, and the cascode's drain-source coupling as its source rises
proc gomtra::ota::loop {gm load pole zeros} {
    set unity [expr {$gm / $load}]
    for {set pass 0} {$pass < 40} {incr pass} {
        set gain [expr {$gm / $load / sqrt(1 + pow($unity / $pole, 2))}]
        foreach zero $zeros {
            set gain [expr {$gain * sqrt(1 + pow($unity / $zero, 2))}]
        }
        set unity $gain
    }
    set lag [expr {atan($unity / $pole)}]
    foreach zero $zeros {
        set lag [expr {$lag + atan($unity / $zero)}]
    }
    list $unity [expr {90 - $lag * 180 / acos(-1)}]
}

# The wiring of the layout per side: each node's fixed part and its part
# per unit, pair units for the pair's nodes at the pair row's finger pitch
# (L + 0.9 um, against 1.9 um at L = 1 um), cascode units for the output
proc gomtra::ota::wiring {design} {
    set sizes [dict get $design sizes]
    set units {}
    foreach role {pair ncas pcas} {
        set size [dict get $sizes $role]
        dict set units $role [expr {[width $size] / [dict get $size w] / [dict get $size nf]}]
    }
    set pitch [expr {([dict get $sizes pair l] + 0.9) / 1.9}]
    set result {}
    dict for {name parts} [dict get $design wiring] {
        lassign $parts fixed each
        if {$name eq "output"} {
            set count [expr {[dict get $units ncas] + [dict get $units pcas]}]
        } else {
            set count [expr {[dict get $units pair] * $pitch}]
        }
        dict set result $name [expr {$fixed + $each * $count}]
    }
    return $result
}

# Operating point and figures at one grid point, as a dict of figures
proc gomtra::ota::evaluate {design point} {
    stage "the device tables"
    set tables [tables $design $point]
    set n [dict get $tables n]
    set p [dict get $tables p]
    set sizes [dict get $design sizes]
    set targets [dict get $design targets]
    dict with targets {}
    set vdd [dict get $point vdd]
    set vcmo [output_common_mode $design $vdd]
    set swing [expr {[dict get $design swing] * $vdd / 2.0}]
    foreach role {pair ncas pcas load tail mirror} {
        set w_$role [width [dict get $sizes $role]]
        set l_$role [dict get $sizes $role l]
    }
    set wires [wiring $design]

    # mirror diode and replicas at the design current
    stage "the mirror and the replicas' vcmi, vb1 and vb2"
    set half [expr {$itail / 2.0}]
    set vgs_mirror [gate $n $l_tail [expr {$ibias / $w_mirror}] diode 0 0.9]
    set levels [replicas $design $point]
    dict with levels {}

    # the OTA at balanced outputs; the nodes settle in a few passes
    stage "the operating point and margins"
    set tail_node $vtail
    set pair_drain $vpair
    set load_drain [expr {$vdd - $vload}]
    set vgs_pair [expr {$vcmi - $vtail}]
    set vgs_ncas [expr {$vb1 - $vpair}]
    set vsg_pcas [expr {$vdd - $vload - $vb2}]
    set mirror_point [bias $n $l_tail $vgs_mirror $vgs_mirror 0]
    for {set pass 0} {$pass < 4} {incr pass} {
        set before [list $tail_node $pair_drain $load_drain]
        set tail_point [bias $n $l_tail $vgs_mirror $tail_node 0]
        set current [expr {$ibias * $w_tail / $w_mirror \
            * [dict get $tail_point ID_W] / [dict get $mirror_point ID_W]}]
        set side [expr {$current / 2.0}]
        set vgs_pair [gate $n $l_pair [expr {$side / $w_pair}] \
            [expr {$pair_drain - $tail_node}] $tail_node $vgs_pair]
        set tail_node [expr {$vcmi - $vgs_pair}]
        set vgs_ncas [gate $n $l_ncas [expr {$side / $w_ncas}] \
            [expr {$vcmo - $pair_drain}] $pair_drain $vgs_ncas]
        set pair_drain [expr {$vb1 - $vgs_ncas}]
        set vsg_pcas [gate $p $l_pcas [expr {$side / $w_pcas}] \
            [expr {$load_drain - $vcmo}] [expr {$vdd - $load_drain}] $vsg_pcas]
        set load_drain [expr {$vb2 + $vsg_pcas}]
        set moved 0.0
        foreach old $before new [list $tail_node $pair_drain $load_drain] {
            set moved [expr {max($moved, abs($new - $old))}]
        }
        if {$moved < 1e-5} {
            break
        }
    }
    set vsg_load [gate $p $l_load [expr {$side / $w_load}] [expr {$vdd - $load_drain}] 0 1.2]

    set ops [dict create \
        tail [bias $n $l_tail $vgs_mirror $tail_node 0] \
        pair [bias $n $l_pair $vgs_pair [expr {$pair_drain - $tail_node}] $tail_node] \
        ncas [bias $n $l_ncas $vgs_ncas [expr {$vcmo - $pair_drain}] $pair_drain] \
        pcas [bias $p $l_pcas $vsg_pcas [expr {$load_drain - $vcmo}] [expr {$vdd - $load_drain}]] \
        load [bias $p $l_load $vsg_load [expr {$vdd - $load_drain}] 0]]
    foreach role {tail pair ncas pcas load} {
        set op [dict get $ops $role]
        set device($role) [signals $op [set w_$role]]
        set figures(${role}_margin) [expr {[dict get $op VDS] - [dict get $op VDSAT]}]
        set figures(${role}_vdsat) [dict get $op VDSAT]
    }

    stage "the swing margins"
    # cascodes at the swing's extremes: NMOS under the low output, PMOS
    # under the high one; their gate voltages stay
    set low_output [expr {$vcmo - $swing}]
    set high_output [expr {$vcmo + $swing}]
    foreach {name handle length gate drain body w} [list \
            ncas_low $n $l_ncas $vgs_ncas [expr {$low_output - $pair_drain}] $pair_drain $w_ncas \
            ncas_high $n $l_ncas $vgs_ncas [expr {$high_output - $pair_drain}] $pair_drain $w_ncas \
            pcas_high $p $l_pcas $vsg_pcas [expr {$load_drain - $high_output}] [expr {$vdd - $load_drain}] $w_pcas \
            pcas_low $p $l_pcas $vsg_pcas [expr {$load_drain - $low_output}] [expr {$vdd - $load_drain}] $w_pcas] {
        # under 25 mV, past the table's start, the cascode is deep in
        # triode: its margin is the drain voltage less the balanced Vdsat
        set floor [expr {max($drain, 0.025)}]
        set op [bias $handle $length $gate $floor $body]
        set swung($name) [signals $op $w]
        set edge($name) [expr {$drain - [dict get $op VDSAT]}]
    }
    set figures(ncas_swing_margin) $edge(ncas_low)
    set figures(pcas_swing_margin) $edge(pcas_high)

    stage "gain and gain_swing"
    set conductance [expr {[half_stack $device(pair) $device(ncas)] + [half_stack $device(load) $device(pcas)]}]
    set gain [expr {[dict get $device(pair) gm] / $conductance}]
    # At the swing one side's output stands high and the other's low. The
    # common-mode loop holds their sum, so it draws a common current that
    # cancels what their unequal resistances make of the differential one:
    # the gain is gm times twice the two sides' resistances in parallel.
    foreach side_name {high low} {
        set side_resistance($side_name) [expr {1.0 / ([half_stack $device(pair) $swung(ncas_$side_name)] \
            + [half_stack $device(load) $swung(pcas_$side_name)])}]
    }
    set gain_swing [expr {[dict get $device(pair) gm] * 2 * $side_resistance(high) * $side_resistance(low) \
        / ($side_resistance(high) + $side_resistance(low))}]

    stage "ugf_mhz and pm_deg"
    # loads: the AC bench hangs Ci in series with Cs + Cd on each output
    set caps [capacitors $design $point]
    dict with caps {}
    set devices_out [expr {[dict get $device(ncas) cgd] + [dict get $device(ncas) cdb] \
        + [dict get $device(pcas) cgd] + [dict get $device(pcas) cdb] + [dict get $wires output]}]
    set sampled [expr {$cs + $cd}]
    set load_ac [expr {$ci * $sampled / ($ci + $sampled) + $cl + $devices_out}]

    # The cascode-source pole, and two right-half-plane zeros: the drain's
    # coupling to the pair's gate feeds the input forward at gm / cdg, and
    # the cascode's drain-source coupling its source node at (gm + gmb) / cds
    set node [cascode_node $device(pair) $device(ncas) $wires]
    set coupling [expr {[dict get $device(pair) cdg] + [dict get $wires pair_gate_drain]}]
    set cascode_gm [expr {[dict get $device(ncas) gm] + [dict get $device(ncas) gmb]}]
    set pole_n [expr {$cascode_gm / $node}]
    set zero [expr {[dict get $device(pair) gm] / $coupling}]
    set cascode_zero [expr {$cascode_gm / [dict get $device(ncas) cds]}]
    lassign [loop [dict get $device(pair) gm] $load_ac $pole_n [list $zero $cascode_zero]] unity pm

    stage "settle_ns"
    # the integrator's largest step and the locked row's 1 V step, in the
    # step bench's network and driven as it drives them, at the design
    # current and at the bias generator's floor
    set settle [dict get $design settle]
    set drive_ratio [drive_ratio [dict get $design nominal_caps]]
    set resistance_switch [dict get $settle switch_ohm]
    set branches [list $resistance_switch $cs $resistance_switch $cd]
    set output_load [expr {$cl + $devices_out}]
    set real_step [expr {[dict get $settle step_vdd] * $vdd}]
    set mirror [signals $mirror_point $w_mirror]
    # the search needs the floor's figure alone
    set cases [list settle_floor_ns [dict get $settle tail_floor] $real_step]
    if {![dict exists $design detail] || [dict get $design detail]} {
        lappend cases settle_ns 1.0 $real_step settle_1v_ns 1.0 1.0
    }
    foreach {name share step} $cases {
        set tail_current [expr {$current * $share}]
        set vgs [gate $n $l_pair [expr {$tail_current / 2.0 / $w_pair}] \
            [expr {$pair_drain - $tail_node}] $tail_node $vgs_pair]
        set pair_now [signals [bias $n $l_pair $vgs [expr {$pair_drain - $tail_node}] $tail_node] $w_pair]
        set vgs [gate $n $l_ncas [expr {$tail_current / 2.0 / $w_ncas}] \
            [expr {$vcmo - $pair_drain}] $pair_drain $vgs_ncas]
        set ncas_now [signals [bias $n $l_ncas $vgs [expr {$vcmo - $pair_drain}] $pair_drain] $w_ncas]
        set node_now [cascode_node $pair_now $ncas_now $wires]
        set follower [expr {[dict get $ncas_now gm] + [dict get $ncas_now gmb]}]

        # The pair's gate sees its drain swing against it, by the ratio of
        # the pair's gm to the cascode's. While slewing, the off device has
        # no channel and the on device's source follows its gate, so their
        # intrinsic gate-source capacitance drops out, and only the overlap
        # part of the drain-gate coupling remains.
        set miller [expr {[dict get $pair_now gm] / $follower}]
        set summing [expr {[dict get $pair_now cgg] + $miller * ([dict get $pair_now cgd] + [dict get $wires pair_gate_drain]) \
            + [dict get $wires pair_gate_drain] + [dict get $wires input]}]
        # While slewing, the on device carries the whole tail, at about
        # sqrt(2) times its balanced gm: the follower the tail node rides on.
        set circuit [dict create \
            cp $summing cp_slewing [expr {$summing - ([dict get $pair_now cgs] - [dict get $pair_now cgd])}] \
            ci $ci cl $output_load branches $branches \
            gm [dict get $pair_now gm] cdg [expr {[dict get $pair_now cdg] + [dict get $wires pair_gate_drain]}] \
            cdg_slewing [expr {[dict get $pair_now cgd] + [dict get $wires pair_gate_drain]}] \
            isat [expr {$tail_current / 2.0}] tau [expr {$node_now / $follower}] \
            tzero [expr {[dict get $ncas_now cds] / $follower}] \
            gtail [expr {[dict get $device(tail) gds] * $share}] gmt [expr {[dict get $device(tail) gm] * $share}] \
            cgdt [dict get $device(tail) cgd] cg [expr {[dict get $device(tail) cgg] + [dict get $mirror cgg]}] \
            gmm [expr {([dict get $mirror gm] + [dict get $mirror gds]) * $share}] \
            follow [expr {[dict get $pair_now gm] / ([dict get $pair_now gm] + [dict get $pair_now gmb])}] \
            rfollow [expr {1.0 / (sqrt(2) * ([dict get $pair_now gm] + [dict get $pair_now gmb]))}]]
        set figures($name) [expr {1e9 * [gomtra::settle::time $circuit [expr {$step * $drive_ratio}] \
            [expr {[dict get $settle edge_ns] * 1e-9}] [dict get $settle error]]}]
    }

    set beta [expr {$ci / ($ci + $sampled + [dict get $device(pair) cgg])}]
    array set figures [list \
        gain $gain gain_db [expr {20 * log10($gain)}] \
        gain_swing $gain_swing gain_swing_db [expr {20 * log10($gain_swing)}] \
        ugf_mhz [expr {$unity / 2 / acos(-1) / 1e6}] pm_deg $pm \
        pole_n_mhz [expr {$pole_n / 2 / acos(-1) / 1e6}] zero_mhz [expr {$zero / 2 / acos(-1) / 1e6}] \
        itail $current vcmi $vcmi vb1 $vb1 vb2 $vb2 vb3 [expr {$vdd - $vsg_load}] vcmo $vcmo tail_v $tail_node \
        pair_drain_v $pair_drain load_drain_v $load_drain beta $beta load_pf [expr {$output_load * 1e12}]]
    array get figures
}
