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
        set w [set w_$role]
        set id [expr {[dict get $op ID_W] * $w}]
        set gm($role) [expr {[dict get $op GM_ID] * $id}]
        set gmb($role) [expr {[dict get $op GMB_ID] * $id}]
        set gds($role) [expr {[dict get $op GDS_W] * $w}]
        foreach cap {CGG CGS CGD CDB} {
            set c($role,$cap) [expr {[dict get $op ${cap}_W] * $w}]
        }
        set figures(${role}_margin) [expr {[dict get $op VDS] - [dict get $op VDSAT]}]
        set figures(${role}_vdsat) [dict get $op VDSAT]
    }

    stage "the swing margins"
    # cascodes at the swing's extremes: NMOS under the low output, PMOS
    # under the high one
    set low_output [expr {$vcmo - $swing}]
    set high_output [expr {$vcmo + $swing}]
    foreach {role handle length gate drain body} [list \
            ncas $n $l_ncas $vgs_ncas [expr {$low_output - $pair_drain}] $pair_drain \
            pcas $p $l_pcas $vsg_pcas [expr {$load_drain - $high_output}] [expr {$vdd - $load_drain}]] {
        if {$drain < 0.025} {
            set figures(${role}_swing_margin) [expr {$drain - [dict get $ops $role VDSAT]}]
            continue
        }
        set op [bias $handle $length $gate $drain $body]
        set figures(${role}_swing_margin) [expr {$drain - [dict get $op VDSAT]}]
    }

    # gain from each device's own gm, gmb and gds
    set down [expr {1.0 / $gds(pair) + 1.0 / $gds(ncas) + ($gm(ncas) + $gmb(ncas)) / $gds(ncas) / $gds(pair)}]
    set up [expr {1.0 / $gds(load) + 1.0 / $gds(pcas) + ($gm(pcas) + $gmb(pcas)) / $gds(pcas) / $gds(load)}]
    set output_resistance [expr {$down * $up / ($down + $up)}]
    set gain [expr {$gm(pair) * $output_resistance}]

    stage "ugf_mhz and pm_deg"
    # loads: the AC bench hangs Ci in series with Cs + Cd on each output
    set caps [capacitors $design $point]
    dict with caps {}
    set devices_out [expr {$c(ncas,CDB) + $c(ncas,CGD) + $c(pcas,CDB) + $c(pcas,CGD)}]
    set sampled [expr {$cs + $cd}]
    set load_ac [expr {$ci * $sampled / ($ci + $sampled) + $cl + $devices_out}]

    # non-dominant poles at the cascode sources; the source junction is
    # taken equal to the drain junction of the same device
    set node_n [expr {$c(pair,CDB) + $c(pair,CGD) + $c(ncas,CGS) + $c(ncas,CDB)}]
    set node_p [expr {$c(load,CDB) + $c(load,CGD) + $c(pcas,CGS) + $c(pcas,CDB)}]
    set pole_n [expr {($gm(ncas) + $gmb(ncas)) / $node_n}]
    set pole_p [expr {($gm(pcas) + $gmb(pcas)) / $node_p}]
    set unity [expr {$gm(pair) / $load_ac}]
    for {set pass 0} {$pass < 30} {incr pass} {
        set unity [expr {$gm(pair) / $load_ac / sqrt(1 + pow($unity / $pole_n, 2))}]
    }
    set pm [expr {90 - atan($unity / $pole_n) * 180 / acos(-1)}]

    stage "settle_ns"
    # settling of the integrator's step, at the design current and at the
    # bias generator's floor
    set settle [dict get $design settle]
    set input_cap $c(pair,CGG)
    set beta [expr {$ci / ($ci + $sampled + $input_cap)}]
    set own [expr {$cl + $devices_out}]
    set load_step [expr {$own + $ci * (1 - $beta)}]
    set nominal [dict get $design nominal_caps]
    set drive [expr {[dict get $settle step] * [dict get $nominal ci] \
        / (2 * ([dict get $nominal cs] + [dict get $nominal cd]))}]
    set step [expr {2 * $drive * $sampled / $ci}]
    set summing [expr {$sampled * $drive / ($sampled + $input_cap + $ci - $ci * $ci / ($ci + $own))}]
    set kick [expr {2 * $ci * $summing / ($ci + $own)}]
    set delay [expr {[dict get $settle edge_ns] * 1e-9 + [dict get $settle switch_ohm] * $cs}]
    foreach {name share} [list settle_ns 1.0 settle_floor_ns [dict get $settle tail_floor]] {
        set tail_current [expr {$current * $share}]
        set vgs [gate $n $l_pair [expr {$tail_current / 2.0 / $w_pair}] \
            [expr {$pair_drain - $tail_node}] $tail_node $vgs_pair]
        set op [bias $n $l_pair $vgs [expr {$pair_drain - $tail_node}] $tail_node]
        set ratio [dict get $op GM_ID]
        set transconductance [expr {$ratio * $tail_current / 2.0}]
        set linear [expr {sqrt(2) * 2 / $ratio / $beta}]
        set slew [expr {$tail_current / $load_step}]
        set travel [expr {$step + $kick}]
        set slewing [expr {max(0, ($travel - $linear) / $slew)}]
        set tau [expr {$load_step / ($beta * $transconductance)}]
        set settling [expr {$tau * log(min($linear, $travel) / ([dict get $settle error] * $step))}]
        set figures($name) [expr {($delay + $slewing + $settling) * 1e9}]
    }

    array set figures [list \
        gain $gain gain_db [expr {20 * log10($gain)}] ugf_mhz [expr {$unity / 2 / acos(-1) / 1e6}] \
        pm_deg $pm pole_n_mhz [expr {$pole_n / 2 / acos(-1) / 1e6}] pole_p_mhz [expr {$pole_p / 2 / acos(-1) / 1e6}] itail $current vcmi $vcmi vb1 $vb1 vb2 $vb2 vcmo $vcmo tail_v $tail_node \
        pair_drain_v $pair_drain load_drain_v $load_drain beta $beta load_pf [expr {$load_step * 1e12}] \
        kick_v $kick]
    array get figures
}
