# The settling model against hand calculations of its half circuit
package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root gomtra settle.tcl]

set ci 1.25e-12
set csd 0.5e-12
set cp 0.1e-12
set cl 0.3e-12
set gm 1e-3
set ctot [expr {$ci * $cl + ($ci + $cl) * ($csd + $cp)}]

# A circuit with the slewing pieces' own values equal to the linear ones
# and no tail coupling, unless the test says otherwise
proc circuit {args} {
    set values [dict create cp $::cp ci $::ci cl $::cl branches [list 0 $::csd] \
        gm $::gm cdg 0 isat 1 gtail 0 gmt 0 cgdt 0 cg 1e-12 gmm 1e-3 follow 1 rfollow 0 tau 0 tzero 0]
    set values [dict merge $values $args]
    foreach key {cp cdg} {
        if {![dict exists $args ${key}_slewing]} {
            dict set values ${key}_slewing [dict get $values $key]
        }
    }
    return $values
}

# the drive per side for a differential output step, through Csd onto Ci
proc drive {step} {
    expr {$step / 2.0 * $::ci / $::csd}
}

proc ns {seconds} {
    expr {$seconds * 1e9}
}

# A switch of no resistance and no slewing: one pole, tau = Ctot / (gm Ci),
# and the output first jumps the wrong way by Csd Ci / Ctot of the drive,
# so the error starts at (1 + Ci^2 / Ctot) of the final value
test settle-no-switch {one pole: tau ln((1 + Ci^2 / Ctot) / error)} -body {
    set tau [expr {$ctot / ($gm * $ci)}]
    set hand [expr {$tau * log((1 + $ci * $ci / $ctot) / 1e-3)}]
    near [ns [gomtra::settle::time [circuit] [drive 1.0] 0 1e-3]] [ns $hand] 0.01
} -result 1

# The switch in series with Csd: two poles from
# D(s) = R Csd (Ci CL + (Ci + CL) Cp) s^2 + (Ctot + gm R Ci Csd) s + gm Ci,
# and Vo / Vs = -Csd (gm - s Ci) / D(s). The step response is summed from
# its residues and scanned for the last moment outside the band.
proc two_pole_settling {r step error} {
    set a2 [expr {$r * $::csd * ($::ci * $::cl + ($::ci + $::cl) * $::cp)}]
    set a1 [expr {$::ctot + $::gm * $r * $::ci * $::csd}]
    set a0 [expr {$::gm * $::ci}]
    set root [expr {sqrt($a1 * $a1 - 4 * $a2 * $a0)}]
    set p1 [expr {(-$a1 + $root) / (2 * $a2)}]
    set p2 [expr {(-$a1 - $root) / (2 * $a2)}]
    set drive [expr {$step / 2.0 * $::ci / $::csd}]
    set final [expr {-$step / 2.0}]
    # residue of -Csd (gm - s Ci) Vs / (s a2 (s - p1) (s - p2)) at each pole
    set k1 [expr {-$::csd * ($::gm - $p1 * $::ci) * $drive / ($p1 * $a2 * ($p1 - $p2))}]
    set k2 [expr {-$::csd * ($::gm - $p2 * $::ci) * $drive / ($p2 * $a2 * ($p2 - $p1))}]
    set last 0
    for {set i 1} {$i <= 200000} {incr i} {
        set t [expr {$i * 1e-12}]
        set v [expr {$final + $k1 * exp($p1 * $t) + $k2 * exp($p2 * $t)}]
        if {abs($v - $final) > $error * abs($final)} {
            set last $t
        }
    }
    return $last
}

test settle-switch-dominates {a 10 kohm switch, five times the amplifier's tau, against the two-pole sum} -body {
    set hand [two_pole_settling 10e3 1.0 1e-3]
    set model [gomtra::settle::time [circuit branches [list 10e3 $csd]] [drive 1.0] 0 1e-3]
    list [near [ns $model] [ns $hand] 0.02] [expr {$hand > 30e-9}]
} -result {1 1}

test settle-switch-small {a 1 kohm switch against the two-pole sum} -body {
    set hand [two_pole_settling 1e3 1.0 1e-3]
    near [ns [gomtra::settle::time [circuit branches [list 1e3 $csd]] [drive 1.0] 0 1e-3]] [ns $hand] 0.02
} -result 1

test settle-branches {two equal branches of R and C settle as one of R / 2 and 2 C} -body {
    set half [expr {$csd / 2}]
    set two [gomtra::settle::time [circuit branches [list 4e3 $half 4e3 $half]] [drive 1.0] 0 1e-3]
    set one [gomtra::settle::time [circuit branches [list 2e3 $csd]] [drive 1.0] 0 1e-3]
    near [ns $two] [ns $one] 0.005
} -result 1

# Slewing with no switch: the step kicks the summing node to
# vx0 = Csd Vs / (Cp + Csd + Ci - Ci^2 / (CL + Ci)); it falls at
# isat Ci / Ctot until gm vx = isat, and from there the error
# (Cp + Csd + Ci) vx / Ci decays with the one pole
test settle-slewing {kick, slewing at isat, then the one pole} -body {
    set isat 100e-6
    set step 2.0
    set drive [expr {$step / 2 * $ci / $csd}]
    set vx0 [expr {$csd * $drive / ($cp + $csd + $ci - $ci * $ci / ($cl + $ci))}]
    set fall [expr {$isat * $ci / $ctot}]
    set t1 [expr {($vx0 - $isat / $gm) / $fall}]
    set tau [expr {$ctot / ($gm * $ci)}]
    set hand [expr {$t1 + $tau * log(($cp + $csd + $ci) * $isat / $gm / ($ci * 1e-3 * $step / 2))}]
    near [ns [gomtra::settle::time [circuit isat $isat] [drive $step] 0 1e-3]] [ns $hand] 0.02
} -result 1

test settle-tail-kick {the tail's kick of the mirror gate adds slewing current} -body {
    set plain [gomtra::settle::time [circuit isat 100e-6] [drive 2.0] 0.5e-9 1e-3]
    set kicked [gomtra::settle::time [circuit isat 100e-6 gmt 2e-3 cgdt 0.2e-12 cg 2e-12 gmm 0.3e-3 \
        rfollow 500] [drive 2.0] 0.5e-9 1e-3]
    expr {$kicked < 0.95 * $plain}
} -result 1

test settle-tail-held {a mirror gate held by a large conductance takes no kick} -body {
    set plain [gomtra::settle::time [circuit isat 100e-6] [drive 2.0] 0.5e-9 1e-3]
    set held [gomtra::settle::time [circuit isat 100e-6 gmt 2e-3 cgdt 0.2e-12 cg 2e-12 gmm 10 \
        rfollow 500] [drive 2.0] 0.5e-9 1e-3]
    near [ns $held] [ns $plain] 0.01
} -result 1

test settle-slower-at-less-current {less slewing current, longer settling} -body {
    set fast [gomtra::settle::time [circuit isat 100e-6] [drive 2.0] 0.5e-9 1e-3]
    set slow [gomtra::settle::time [circuit isat 90e-6] [drive 2.0] 0.5e-9 1e-3]
    expr {$slow > $fast}
} -result 1

# The cascode's drain-source coupling feeds its source's movement forward,
# a right-half-plane zero in the pair's transconductance, gm (1 - s tzero).
# With a fast cascode-source pole the loop stays first order, with
# tau' = Ctot / (gm Ci) - tzero and an initial error of
# (Cp + Csd + Ci)(Ci + CL) / (Ctot - gm tzero Ci) of the final value.
test settle-cascode-zero {a cascode zero of 0.3 ns against the first-order hand calculation} -body {
    set tzero 0.3e-9
    set tau [expr {$ctot / ($gm * $ci) - $tzero}]
    set ratio [expr {($cp + $csd + $ci) * ($ci + $cl) / ($ctot - $gm * $tzero * $ci)}]
    set hand [expr {$tau * log($ratio / 1e-3)}]
    near [ns [gomtra::settle::time [circuit tau 1e-13 tzero $tzero] [drive 1.0] 0 1e-3]] [ns $hand] 0.02
} -result 1

test settle-fast-node {a cascode-source pole far above the loop leaves the one pole} -body {
    near [ns [gomtra::settle::time [circuit tau 1e-12] [drive 1.0] 0 1e-3]] \
        [ns [gomtra::settle::time [circuit] [drive 1.0] 0 1e-3]] 0.02
} -result 1

test settle-slow-node {a cascode-source pole near the loop's own rings and settles later} -body {
    set plain [gomtra::settle::time [circuit] [drive 1.0] 0 1e-3]
    set lagged [gomtra::settle::time [circuit tau 2e-9] [drive 1.0] 0 1e-3]
    expr {$lagged > 2 * $plain}
} -result 1

test settle-never {a loop that cannot settle reads the horizon} -body {
    near [ns [gomtra::settle::time [circuit gm 1e-6] [drive 1.0] 0 1e-3]] 120 1e-6
} -result 1

# inputs that must stop it
test settle-missing {a missing value fails} -body {
    gomtra::settle::time [dict remove [circuit] cdg] [drive 1.0] 0 1e-3
} -returnCodes error -result "settling: the circuit has no cdg"

test settle-garbled {a value that is no number fails} -body {
    gomtra::settle::time [circuit cl 0.3pF] [drive 1.0] 0 1e-3
} -returnCodes error -result "settling: cl must be a number not below zero, not '0.3pF'"

test settle-no-gm {gm of zero fails} -body {
    gomtra::settle::time [circuit gm 0] [drive 1.0] 0 1e-3
} -returnCodes error -result "settling: gm must be above zero"

test settle-odd-branches {branches that are not pairs fail} -body {
    gomtra::settle::time [circuit branches [list 1e3]] 1.0 0 1e-3
} -returnCodes error -result "settling: branches must be pairs of a resistance and a capacitance"

test settle-bad-branch {a branch with no capacitance fails} -body {
    gomtra::settle::time [circuit branches [list 1e3 0]] 1.0 0 1e-3
} -returnCodes error -result "settling: branch '1e3 0' needs a resistance not below zero and a capacitance above it"

cleanupTests
