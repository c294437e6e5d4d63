# Settling of the integrating phase: the OTA's half circuit in its feedback
# network, stepped through exact discretisations of its linear pieces
#
# One side of the differential integrator: each input branch is a switch
# resistance in series with its capacitor (Cs, Cd) from the drive to the
# summing node; cp loads the summing node, ci feeds back from the output and
# cl loads the output. The pair's side current is gm vx less what its
# drain-gate coupling cdg takes, clipped at the slewing current isat, and
# reaches the output through the cascode-source pole (tau), less what the
# cascode's drain-source coupling feeds forward (a zero at 1 / tzero).
#
# While the pair slews, the tail node follows the summing node up, through
# the on device as a source follower: by follow (gm / (gm + gmb)) of the
# summing node's rise past the knee, less rfollow (1 / (gm + gmb) of the on
# device) times the tail's extra current. The tail carries more current
# through its own output conductance gtail and, more, because its
# drain-gate capacitance cgdt kicks the mirror's gate up; that node
# (capacitance cg) returns through the mirror diode's conductance gmm, and
# the tail's gm (gmt) turns the kick into current. In the slewing
# pieces the summing node loads less (cp_slewing), as the off device holds
# no channel and the on device's source follows its gate, and only the
# overlap part of the drain-gate coupling (cdg_slewing) feeds forward.
#
# The drive ramps over the edge time, and the settling time counts from the
# start of the ramp to the last moment the output lies outside error x step
# of its final value, as benches/settle.inc measures it.

namespace eval gomtra::settle {
    # fine steps while the drive ramps or the pair starts or stops slewing,
    # coarse ones elsewhere
    variable fine 10e-12
    variable coarse 200e-12
    variable horizon 120e-9
    variable keys {cp cp_slewing ci cl branches gm cdg cdg_slewing isat gtail gmt cgdt cg gmm
        follow rfollow tau tzero}
}

proc gomtra::settle::fail {message} {
    return -code error -errorcode {GOMTRA SETTLE} $message
}

# small dense matrices as lists of rows

proc gomtra::settle::product {a b} {
    set columns [llength [lindex $b 0]]
    set result {}
    foreach row $a {
        set line {}
        for {set j 0} {$j < $columns} {incr j} {
            set sum 0.0
            foreach value $row other $b {
                set sum [expr {$sum + $value * [lindex $other $j]}]
            }
            lappend line $sum
        }
        lappend result $line
    }
    return $result
}

proc gomtra::settle::identity {size} {
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        set row [lrepeat $size 0.0]
        lset row $i 1.0
        lappend result $row
    }
    return $result
}

# exp(M) by scaling and squaring with a Taylor series
proc gomtra::settle::exponential {matrix} {
    set norm 0.0
    foreach row $matrix {
        set sum 0.0
        foreach value $row {
            set sum [expr {$sum + abs($value)}]
        }
        set norm [expr {max($norm, $sum)}]
    }
    set squarings [expr {$norm > 0.25 ? int(ceil(log($norm / 0.25) / log(2))) : 0}]
    set scale [expr {pow(2.0, -$squarings)}]
    set scaled [lmap row $matrix {lmap value $row {expr {$value * $scale}}}]
    set size [llength $matrix]
    set result [identity $size]
    set term [identity $size]
    for {set k 1} {$k <= 12} {incr k} {
        set term [lmap row [product $term $scaled] {lmap value $row {expr {$value / $k}}}]
        set result [lmap row $result add $term {lmap x $row y $add {expr {$x + $y}}}]
    }
    for {set i 0} {$i < $squarings} {incr i} {
        set result [product $result $result]
    }
    return $result
}

# The state equations x' = A x + b vs + e isat in a mode: 0 linear, 1 or -1
# slewing up or down. isat stands in for the constant part of the slewing
# current. States: the branch capacitors' voltages, vx, vo, the current io
# that has passed the cascode-source pole, and the mirror gate's deviation
# vg.
#
# The pair's current is ip = P.x + pc - cdg vx', with P and pc as the mode
# has them. The output takes io less what the cascode's own drain-source
# coupling feeds forward, a io - b ip with b = tzero / tau and a = 1 + b,
# so the output node's equation holds vx' too.
proc gomtra::settle::system {circuit mode} {
    dict with circuit {}
    set count [expr {[llength $branches] / 2}]
    set size [expr {$count + 4}]
    set x $count
    set o [expr {$count + 1}]
    set i [expr {$count + 2}]
    set g [expr {$count + 3}]
    if {$mode} {
        set cp $cp_slewing
        set cdg $cdg_slewing
    }
    set b_zero [expr {$tzero / $tau}]
    set a_zero [expr {1.0 + $b_zero}]

    # the charge into the summing node from the branches: sum of
    # (vs - u_k - vx) / r_k
    set into [lrepeat $size 0.0]
    set drive 0.0
    set rows {}
    set b {}
    set k 0
    foreach {r c} $branches {
        lset into $k [expr {[lindex $into $k] - 1.0 / $r}]
        lset into $x [expr {[lindex $into $x] - 1.0 / $r}]
        set drive [expr {$drive + 1.0 / $r}]
        set row [lrepeat $size 0.0]
        lset row $k [expr {-1.0 / ($r * $c)}]
        lset row $x [expr {-1.0 / ($r * $c)}]
        lappend rows $row
        lappend b [expr {1.0 / ($r * $c)}]
        incr k
    }

    # The pair's current. Linear: gm vx. Slewing: half the tail current,
    # with the tail node's rise dv = (follow (mode vx - knee) - rfollow gmt
    # vg) / q, q = 1 + rfollow gtail, so isat (the input current's half) +
    # (gmt vg + gtail dv) / 2, of which the constant part comes in as the
    # input e.
    set q [expr {1.0 + $rfollow * $gtail}]
    set pair [lrepeat $size 0.0]
    if {$mode} {
        lset pair $x [expr {$gtail * $follow / (2.0 * $q)}]
        lset pair $g [expr {$mode * $gmt * (1.0 - $gtail * $rfollow / $q) / 2.0}]
    } else {
        lset pair $x $gm
    }
    set constant [expr {$mode ? 1.0 : 0.0}]

    # (cp + ci) vx' - ci vo' = into.x + drive vs
    # (b cdg - ci) vx' + (ci + cl) vo' = -a io + b (pair.x + pc)
    set det [expr {($cp + $ci) * ($ci + $cl) - $ci * ($ci - $b_zero * $cdg)}]
    set second [lmap value $pair {expr {$b_zero * $value}}]
    lset second $i [expr {[lindex $second $i] - $a_zero}]
    set row_x [lmap first $into other $second {expr {(($ci + $cl) * $first + $ci * $other) / $det}}]
    set row_o [lmap first $into other $second {
        expr {(($ci - $b_zero * $cdg) * $first + ($cp + $ci) * $other) / $det}
    }]
    set b_x [expr {($ci + $cl) * $drive / $det}]
    set b_o [expr {($ci - $b_zero * $cdg) * $drive / $det}]
    set e_x [expr {$ci * $b_zero * $constant / $det}]
    set e_o [expr {($cp + $ci) * $b_zero * $constant / $det}]
    lappend rows $row_x $row_o
    lappend b $b_x $b_o

    # io' = (ip - io) / tau
    set row_i [lmap value $pair along $row_x {expr {($value - $cdg * $along) / $tau}}]
    lset row_i $i [expr {[lindex $row_i $i] - 1.0 / $tau}]
    lappend rows $row_i
    lappend b [expr {-$cdg * $b_x / $tau}]
    set e_i [expr {($constant - $cdg * $e_x) / $tau}]

    # cg vg' = cgdt dv' - gmm vg; dv' holds vg' too, so
    # vg' = (cgdt follow mode vx' / q - gmm vg) / (cg + cgdt rfollow gmt / q).
    # The tail node moves with the summing node only while the pair slews.
    set load [expr {$mode ? $cg + $cgdt * $rfollow * $gmt / $q : $cg}]
    set coupling [expr {$mode * $cgdt * $follow / $q}]
    set row_g [lmap value $row_x {expr {$coupling * $value / $load}}]
    lset row_g $g [expr {[lindex $row_g $g] - $gmm / $load}]
    lappend rows $row_g
    lappend b [expr {$coupling * $b_x / $load}]
    set e_g [expr {$coupling * $e_x / $load}]

    set e [lrepeat $size 0.0]
    lset e $x $e_x
    lset e $o $e_o
    lset e $i $e_i
    lset e $g $e_g
    list $rows $b $e
}

# One step of h with the drive and the slewing current held: returns the
# matrices {Phi gamma_b gamma_e} from the exponential of the augmented matrix
proc gomtra::settle::discrete {circuit mode h} {
    lassign [system $circuit $mode] a b e
    set size [llength $a]
    set augmented {}
    foreach row $a bi $b ei $e {
        lappend augmented [lmap value [list {*}$row $bi $ei] {expr {$value * $h}}]
    }
    lappend augmented [lrepeat [expr {$size + 2}] 0.0] [lrepeat [expr {$size + 2}] 0.0]
    set full [exponential $augmented]
    set phi {}
    set gamma_b {}
    set gamma_e {}
    foreach row [lrange $full 0 $size-1] {
        lappend phi [lrange $row 0 $size-1]
        lappend gamma_b [lindex $row $size]
        lappend gamma_e [lindex $row $size+1]
    }
    list $phi $gamma_b $gamma_e
}

proc gomtra::settle::advance {matrices state drive current} {
    lassign $matrices phi gamma_b gamma_e
    lmap row $phi gb $gamma_b ge $gamma_e {
        set sum [expr {$gb * $drive + $ge * $current}]
        foreach value $row s $state {
            set sum [expr {$sum + $value * $s}]
        }
        set sum
    }
}

# The mode a state is in: slewing once gm vx asks for more than isat
proc gomtra::settle::mode {circuit state x} {
    set demand [expr {[dict get $circuit gm] * [lindex $state $x]}]
    if {abs($demand) <= [dict get $circuit isat]} {
        return 0
    }
    expr {$demand > 0 ? 1 : -1}
}

proc gomtra::settle::check {circuit} {
    variable keys
    foreach key $keys {
        if {![dict exists $circuit $key]} {
            fail "settling: the circuit has no $key"
        }
    }
    foreach key $keys {
        if {$key eq "branches"} {
            continue
        }
        set value [dict get $circuit $key]
        if {![string is double -strict $value] || $value < 0} {
            fail "settling: $key must be a number not below zero, not '$value'"
        }
    }
    foreach key {ci gm isat cg} {
        if {[dict get $circuit $key] <= 0} {
            fail "settling: $key must be above zero"
        }
    }
    set branches [dict get $circuit branches]
    if {![llength $branches] || [llength $branches] % 2} {
        fail "settling: branches must be pairs of a resistance and a capacitance"
    }
    foreach {r c} $branches {
        if {![string is double -strict $r] || ![string is double -strict $c] || $r < 0 || $c <= 0} {
            fail "settling: branch '$r $c' needs a resistance not below zero and a capacitance above it"
        }
    }
}

# Settling time in s of one side's output after the drive steps by drive V
# per side; circuit holds the values named in the variable keys, per side
# and in SI units; edge is the drive's ramp in s and error the band as a
# share of the output's step.
proc gomtra::settle::time {circuit drive edge error} {
    variable fine
    variable coarse
    variable horizon
    check $circuit
    if {$drive <= 0 || $error <= 0 || $edge < 0} {
        fail "settling: the drive and the error must be above zero and the edge not below"
    }

    # a closed switch of no resistance: a milliohm keeps the state
    # equations finite and is exact to far below the error band
    set total 0.0
    set fixed {}
    foreach {r c} [dict get $circuit branches] {
        lappend fixed [expr {max($r, 1e-3)}] $c
        set total [expr {$total + $c}]
    }
    dict set circuit branches $fixed
    dict set circuit tau [expr {max([dict get $circuit tau], 1e-16)}]

    set gm [dict get $circuit gm]
    set isat [dict get $circuit isat]
    set held [expr {$isat - [dict get $circuit gtail] * [dict get $circuit follow] * $isat / $gm \
        / (2.0 * (1.0 + [dict get $circuit rfollow] * [dict get $circuit gtail]))}]
    set final [expr {-$drive * $total / [dict get $circuit ci]}]
    set band [expr {$error * abs($final)}]
    set x [expr {[llength $fixed] / 2}]
    set o [expr {$x + 1}]

    # One step of h from t: a step in which the pair starts or stops
    # slewing is taken again in ten shorter ones, down to a hundredth of
    # the fine step, so the switch between the pieces lands on time.
    set pieces [dict create]
    set step [list apply {{circuit pieces x held edge drive state t h depth step} {
        set mode [gomtra::settle::mode $circuit $state $x]
        if {![dict exists $pieces $h $mode]} {
            dict set pieces $h $mode [gomtra::settle::discrete $circuit $mode $h]
        }
        set middle [expr {$t + $h / 2.0}]
        set level [expr {$edge > 0 ? $drive * min(1.0, $middle / $edge) : $drive}]
        set next [gomtra::settle::advance [dict get $pieces $h $mode] $state $level [expr {$mode * $held}]]
        if {[gomtra::settle::mode $circuit $next $x] == $mode || $depth >= 2} {
            return [list $next $pieces $mode]
        }
        set short [expr {$h / 10.0}]
        for {set i 0} {$i < 10} {incr i} {
            lassign [{*}$step $circuit $pieces $x $held $edge $drive $state \
                [expr {$t + $i * $short}] $short [expr {$depth + 1}] $step] state pieces
        }
        list $state $pieces $mode
    }}]

    # Fine steps while the drive ramps and for a nanosecond after a coarse
    # step would have crossed between slewing and linear operation; that
    # step is then taken again in fine ones.
    set state [lrepeat [expr {$x + 4}] 0.0]
    set t 0.0
    set last_out 0.0
    set previous_error [expr {abs($final)}]
    set previous_t 0.0
    set quiet_since {}
    set fine_until [expr {$edge + 0.2e-9}]
    while {$t < $horizon} {
        if {$t < $fine_until} {
            set h $fine
            lassign [{*}$step $circuit $pieces $x $held $edge $drive $state $t $h 0 $step] state pieces
        } else {
            set h $coarse
            lassign [{*}$step $circuit $pieces $x $held $edge $drive $state $t $h 2 $step] next pieces mode
            if {[mode $circuit $next $x] != $mode} {
                set fine_until [expr {$t + $coarse + 1e-9}]
                continue
            }
            set state $next
        }
        set t [expr {$t + $h}]

        set miss [expr {abs([lindex $state $o] - $final)}]
        if {$miss > $band} {
            set last_out $t
            set quiet_since {}
        } else {
            # back in the band: the last moment outside lies inside this
            # step, where the error falls as an exponential
            if {$previous_error > $band} {
                if {$miss > 0} {
                    set fraction [expr {log($previous_error / $band) / log($previous_error / $miss)}]
                } else {
                    set fraction [expr {($previous_error - $band) / $previous_error}]
                }
                set last_out [expr {$previous_t + $fraction * ($t - $previous_t)}]
            }
            if {$quiet_since eq ""} {
                set quiet_since $t
            }
            if {$miss < 0.2 * $band && $t - $quiet_since > 6e-9} {
                return $last_out
            }
        }
        set previous_error $miss
        set previous_t $t
    }
    return $horizon
}
