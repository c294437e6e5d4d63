# The switch tables, the switch sizing and its proof
package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path $root
package require gomtra
source [file join $root gomtra switch_proof.tcl]
source [file join $root tables switch.tcl]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set built [file join $root build tables]
set work [file join $root build tests switches]
file delete -force $work
file mkdir $work
set cold "ss_cold_low temp=-40.0 vdd=3.0"

# A sizing input made of design/integrator.tcl and the overrides of cases
proc input {name args} {
    set text [read_file [file join $::root design integrator.tcl]]
    foreach case $args {
        append text \n [read_file [file join $::cases $case]]
    }
    set path [file join $::work $name.tcl]
    write_file $path $text
    return $path
}

# Runs the command line at one point; returns {status stdout stderr}
proc switches {input args} {
    set out [file join $::work [file rootname [file tail $input]]]
    file mkdir $out
    set status [catch {exec tclsh [file join $::root gomtra gomtra.tcl] switches $input -out $out \
        -points [list $::cold] {*}$args 2>[file join $out stderr]} stdout]
    list [expr {$status ? [lindex $::errorCode 2] : 0}] $stdout [string trim [read_file [file join $out stderr]]]
}

proc output {input file} {
    read_file [file join $::work [file rootname [file tail $input]] $file]
}

# a folder of links to the built tables, less the files that match omit
proc tables_without {name omit} {
    set folder [file join $::work $name]
    file mkdir $folder
    foreach path [glob -directory $::built *.tbl.*] {
        if {![string match $omit [file tail $path]]} {
            file link -symbolic [file join $folder [file tail $path]] $path
        }
    }
    return $folder
}

# The profile of one switch of the design at the cold point
proc profile {input name} {
    set point [gomtra::sizer::find_point [gomtra::grid] $::cold]
    set ota [gomtra::switches::ota_design $input $::built]
    set context [gomtra::switches::context $input $ota $::built $point]
    gomtra::switches::profile $input [dict create $::cold $context] [list $point] $name \
        [dict get $input switches $name]
}

set design [gomtra::switches::read_input [file join $root design integrator.tcl]]
set s3 [profile $design s3]

# the switch tables

test table-grid-point {on the grid the lookup is the row's own value} -body {
    set handle [gomtra::switch_table nfet_g5v0d10v5 -corner ss -temp -40 -vdd 3 -dir $built]
    set row [lsearch -inline [split [exec xz -dc [dict get $handle path]] \n] { 1.500e+00  1.500e+00 *}]
    list [expr {abs([gomtra::switch_look_up $handle G_W 1.5 1.5] / [lindex $row 2] - 1) < 1e-9}] \
        [expr {abs([gomtra::switch_look_up $handle CGG_W 1.5 1.5] / [lindex $row 3] - 1) < 1e-9}]
} -result {1 1}

test table-overlap {the 3 V switch tables are the 5.5 V rows inside 3 V} -body {
    set differing {}
    foreach device {nfet_g5v0d10v5 pfet_g5v0d10v5} {
        foreach corner {tt ss ff sf fs} {
            foreach temp {-40 27 125} {
                set low [lrange [split [exec xz -dc [file join $built [switch_name $device $corner $temp 3]]] \n] 4 end]
                set high [lrange [split [exec xz -dc [file join $built [switch_name $device $corner $temp 5.5]]] \n] 4 end]
                if {$low ne [switch_rows [join $high \n] 3.0]} {
                    lappend differing "$device $corner $temp"
                }
            }
        }
    }
    set differing
} -result {}

test table-vgs-above {a VGS just above the table fails} -body {
    set handle [gomtra::switch_table pfet_g5v0d10v5 -corner ss -temp -40 -vdd 3 -dir $built]
    gomtra::switch_look_up $handle G_W 3.001 0
} -returnCodes error -result "switch_look_up: VGS 3.001 is outside the switch table's 0 to 3 V for pfet_g5v0d10v5 at ss, -40 C, 3 V"

test table-vsb-below {a VSB just below the table fails} -body {
    set handle [gomtra::switch_table nfet_g5v0d10v5 -corner ss -temp -40 -vdd 3 -dir $built]
    gomtra::switch_look_up $handle G_W 1.0 -0.001
} -returnCodes error -result "switch_look_up: VSB -0.001 is outside the switch table's 0 to 3 V for nfet_g5v0d10v5 at ss, -40 C, 3 V"

test table-nokit {the made-up kit nokit fails} -body {
    gomtra::switch_table nfet_g5v0d10v5 -corner ss -temp -40 -vdd 3 -dir $built -kit nokit
} -returnCodes error -result "switch_table: unknown kit 'nokit', the tables are built for sky130A"

test table-garbled {a garbled row fails with its line} -body {
    set folder [file join $work garbled_table]
    file mkdir $folder
    set lines [split [exec xz -dc [file join $built [switch_name nfet_g5v0d10v5 ss -40 3]]] \n]
    lset lines 40 [string map {e-0 e-O} [lindex $lines 40]]
    write_file [file join $folder switch_nfet_g5v0d10v5_ss_t-40_v3.tbl] [join $lines \n]
    gomtra::switch_table nfet_g5v0d10v5 -corner ss -temp -40 -vdd 3 -dir $folder
} -returnCodes error -match glob -result "switch table */switch_nfet_g5v0d10v5_ss_t-40_v3.tbl, line 41: '*e-O*' is not a number"

test table-hole {a table with one row missing fails} -body {
    set folder [file join $work hole_table]
    file mkdir $folder
    set lines [split [exec xz -dc [file join $built [switch_name nfet_g5v0d10v5 ss -40 3]]] \n]
    write_file [file join $folder switch_nfet_g5v0d10v5_ss_t-40_v3.tbl] [join [lreplace $lines 100 100] \n]
    gomtra::switch_table nfet_g5v0d10v5 -corner ss -temp -40 -vdd 3 -dir $folder
} -returnCodes error -match glob -result "switch table * is not a whole grid: *"

# the least switch: it meets the rule, one finger less does not, and a
# limit just under its time constant takes a larger one

test least-meets {s3 at the cold point meets the rule} -body {
    lassign [gomtra::switches::choose $design $s3 [dict get $design switches s3]] n p missed
    list $n $p $missed [gomtra::switches::meets $s3 $n $p [gomtra::switches::limit $design]]
} -result {1 3 0 1}

test least-one-less {no switch of one finger less meets the rule} -body {
    set limit [gomtra::switches::limit $design]
    lmap candidate [gomtra::switches::candidates 3 16 1] {
        gomtra::switches::meets $s3 {*}$candidate $limit
    }
} -result {0 0 0 0}

test least-just-past {a limit 1 % under the chosen time constant takes a larger switch} -body {
    set tau [lindex [gomtra::switches::worst $s3 1 3] 2]
    set input $design
    dict set input settle share [expr {$tau * 0.99 / 30e-9}]
    lassign [gomtra::switches::choose $input $s3 [dict get $input switches s3]] n p
    list [expr {$n + $p > 4}] [gomtra::switches::meets $s3 $n $p [gomtra::switches::limit $input]]
} -result {1 1}

test least-just-inside {a limit 1 % over the chosen time constant keeps it} -body {
    set tau [lindex [gomtra::switches::worst $s3 1 3] 2]
    set input $design
    dict set input settle share [expr {$tau * 1.01 / 30e-9}]
    lrange [gomtra::switches::choose $input $s3 [dict get $input switches s3]] 0 1
} -result {1 3}

test share-own {a switch's own share sets its limit, the others keep the row's} -body {
    list [format %.4g [gomtra::switches::limit $design [dict get $design switches c1]]] \
        [format %.4g [gomtra::switches::limit $design [dict get $design switches s1]]]
} -result {3e-09 6e-10}

test share-own-just-past {s3 with its own share 1 % under its time constant takes a larger switch} -body {
    set tau [lindex [gomtra::switches::worst $s3 1 3] 2]
    set spec [dict get $design switches s3]
    dict set spec share [expr {$tau * 0.99 / 30e-9}]
    lassign [gomtra::switches::choose $design $s3 $spec] n p
    expr {$n + $p > 4}
} -result 1

test share-garbled {a share that is not a number fails} -body {
    lassign [switches [input garbled_share switches_garbled_share.tcl]] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */garbled_share.tcl: switch c1: share must be a number above 0 and at most 1, not '0,1'}"

test share-over-one {a share above 1 fails} -body {
    lassign [switches [input share_over switches_share_over.tcl]] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */share_over.tcl: switch c1: share must be a number above 0 and at most 1, not '1.5'}"

test least-nmos-only {an early phase without a driver takes no PMOS} -body {
    set input $design
    dict set input drivers phases {ph1 ph2 selp seln}
    list [gomtra::switches::complemented $input [dict get $input switches s1]] \
        [gomtra::switches::complemented $input [dict get $input switches s2]]
} -result {0 0}

test least-complemented {with their drivers the early phases may take PMOS} -body {
    list [gomtra::switches::complemented $design [dict get $design switches s1]] \
        [gomtra::switches::complemented $design [dict get $design switches s2]]
} -result {1 1}

# worst picks, both orders

test worst-point-first {the greater time constant comes first} -body {
    gomtra::switches::greatest {a 0.6e-9 b 0.5e-9}
} -result {a 0.6e-9}

test worst-point-second {the greater time constant comes second} -body {
    gomtra::switches::greatest {a 0.5e-9 b 0.6e-9}
} -result {b 0.6e-9}

test worst-voltage-first {the weaker node voltage comes first} -body {
    gomtra::switches::at_point {1e-12 {1.0 1e-3 0 2.0 2e-3 0}} 1 0
} -result {1000.0 1e-9 1.0}

test worst-voltage-second {the weaker node voltage comes second} -body {
    gomtra::switches::at_point {1e-12 {1.0 2e-3 0 2.0 1e-3 0}} 1 0
} -result {1000.0 1e-9 2.0}

test driver-first {the driver's worst point comes first} -body {
    gomtra::switches::least_driver {a 1000 b 500} {a 1e-13 b 1e-13} 0.1e-9 16
} -result {1 a 1e-10 0}

test driver-second {the driver's worst point comes second} -body {
    gomtra::switches::least_driver {a 500 b 1000} {a 1e-13 b 1e-13} 0.1e-9 16
} -result {1 b 1e-10 0}

test driver-just-past {an edge 1 % under what two fingers give takes three} -body {
    lindex [gomtra::switches::least_driver {a 1000} {a 1e-13} [expr {0.05e-9 * 0.99}] 16] 0
} -result 3

test driver-just-inside {an edge 1 % over what two fingers give takes two} -body {
    lindex [gomtra::switches::least_driver {a 1000} {a 1e-13} [expr {0.05e-9 * 1.01}] 16] 0
} -result 2

test driver-miss {a driver that needs more than the most fingers is a miss} -body {
    gomtra::switches::least_driver {a 1000} {a 1e-13} 0.01e-9 8
} -result {8 a 1.25e-11 1}

# the summing node's range from the charge balance

set point [gomtra::sizer::find_point [gomtra::grid] $cold]
set context [gomtra::switches::context $design [gomtra::switches::ota_design $design $built] $built $point]
set unit [dict get $context unit_capacitors]

# Half the gate charge of one finger at a node voltage, by the midpoint rule
# in 1 mV steps, apart from the sizer's own trapezoids
proc by_hand {type voltage} {
    set vdd [dict get $::context vdd]
    set handle [dict get $::context $type]
    if {$type eq "n"} {
        lassign [list [expr {$vdd - $voltage}] $voltage] top body
    } else {
        lassign [list $voltage [expr {$vdd - $voltage}]] top body
    }
    set count [expr {int(ceil($top / 0.001))}]
    set sum 0.0
    for {set k 0} {$k < $count} {incr k} {
        set gate [expr {$top * ($k + 0.5) / $count}]
        set sum [expr {$sum + [gomtra::switch_look_up $handle CGG_W $gate $body] * $top / $count}]
    }
    expr {5.0 * $sum / 2}
}

test summing-balance {no switch charge: vcmi +/- half the input's 0.3 V, as Cs = Cd} -body {
    lassign [gomtra::switches::summing_ends $design $context {0 0} {0 0}] low high
    set vcmi [dict get $context vcmi]
    list [near $low [expr {$vcmi - 0.15}] 1e-9] [near $high [expr {$vcmi + 0.15}] 1e-9]
} -result {1 1}

test summing-hand {s1 of 3 NMOS fingers and s2 of 5 NMOS and 3 PMOS fingers at the cold point, by hand} -body {
    set vcmi [dict get $context vcmi]
    set total [expr {2 * $unit}]
    set reset [expr {-3 * [by_hand n $vcmi] / $total}]
    set result {}
    foreach end [gomtra::switches::summing_ends $design $context {5 3} {3 0}] sign {-1 1} {
        set balance [expr {$vcmi + $sign * 0.15 + $reset}]
        set own [expr {(5 * [by_hand n $end] - 3 * [by_hand p $end]) / $total}]
        lappend result [near $end [expr {$balance + $own}] 2e-4]
    }
    set result
} -result {1 1}

test summing-hand-figures {the ends of that case in volts} -body {
    lmap end [gomtra::switches::summing_ends $design $context {5 3} {3 0}] {format %.3f $end}
} -result {1.386 1.670}

test summing-released {the sizer's trapezoids against the midpoint rule, both devices} -body {
    lmap {type voltage} {n 1.2 n 1.7 p 1.2 p 1.7} {
        near [gomtra::switches::released $design $context $type $voltage] [by_hand $type $voltage] \
            [expr {2e-3 * [by_hand $type $voltage]}]
    }
} -result {1 1 1 1}

test summing-signs {NMOS fingers of s2 lift the level, PMOS fingers lower it; the reset does the reverse} -body {
    set level [lindex [gomtra::switches::summing_ends $design $context {0 0} {0 0}] 1]
    lmap {counts reset} {{2 0} {0 0} {0 2} {0 0} {0 0} {2 0} {0 0} {0 2}} {
        expr {[lindex [gomtra::switches::summing_ends $design $context $counts $reset] 1] > $level}
    }
} -result {1 0 0 1}

test summing-wider {a wider NMOS-only s2 lifts the high end further} -body {
    expr {[lindex [gomtra::switches::summing_ends $design $context {8 0} {3 0}] 1]
        > [lindex [gomtra::switches::summing_ends $design $context {4 0} {3 0}] 1]}
} -result 1

test summing-spread-edge {an input common mode spread to the rails is inside, 1 mV more is not} -body {
    set input $design
    dict set input input_common_mode spread 1.5
    set inside [llength [gomtra::switches::summing_ends $input $context {0 0} {0 0}]]
    dict set input input_common_mode spread 1.501
    list $inside [catch {gomtra::switches::summing_ends $input $context {0 0} {0 0}} message] $message
} -result {2 1 {input common mode -0.001 to 3.001 V is outside the rails, 0 to 3.0 V}}

test summing-choice {s2 takes a transmission gate with the ph2e driver, NMOS alone without it} -body {
    set input $design
    set profiles [list apply {{input name n p} {
        set point [gomtra::sizer::find_point [gomtra::grid] $::cold]
        gomtra::switches::profile $input [dict create $::cold $::context] [list $point] $name \
            [dict get $input switches $name] [list $n $p] {3 0}
    }}]
    set with [gomtra::switches::choose $input {} [dict get $input switches s2] [list {*}$profiles $input s2]]
    dict set input drivers phases {ph1 ph2 selp seln}
    set without [gomtra::switches::choose $input {} [dict get $input switches s2] [list {*}$profiles $input s2]]
    list $with [lindex $without 1]
} -result {{5 3 0} 0}

test reset-choice {s1 over vcmi + 0.15 V takes PMOS fingers with the ph1e driver, NMOS alone without it} -body {
    set point [gomtra::sizer::find_point [gomtra::grid] $cold]
    set spec [dict get $design switches s1]
    dict set spec node spread 0.15
    set profile [gomtra::switches::profile $design [dict create $cold $context] [list $point] s1 $spec]
    set with [gomtra::switches::choose $design $profile $spec]
    set input $design
    dict set input drivers phases {ph1 ph2 ph2e selp seln}
    set without [gomtra::switches::choose $input $profile $spec]
    list [expr {[lindex $with 0] > 0 && [lindex $with 1] > 0}] [lindex $with 2] [lindex $without 1]
} -result {1 0 0}

test input-cm-just-inside {a spread of zero is a range of one point} -body {
    lassign [switches [input cm_zero switches_cm_zero.tcl]] status stdout stderr
    list $status $stderr
} -result {0 {}}

test input-cm-just-past {a spread 1 mV below zero fails} -body {
    lassign [switches [input cm_negative switches_cm_negative.tcl]] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */cm_negative.tcl: input_common_mode spread must be a number not below zero, not '-0.001'}"

test input-cm-missing {an input without the common-mode range fails} -body {
    lassign [switches [input cm_missing switches_cm_missing.tcl]] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */cm_missing.tcl: the sizing input sets no 'input_common_mode'}"

test input-cm-garbled {a spread that is not a number fails} -body {
    lassign [switches [input cm_garbled switches_cm_garbled.tcl]] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */cm_garbled.tcl: input_common_mode spread must be a number not below zero, not 'O.3'}"

test input-cm-bare {a bare number in place of the spread fails} -body {
    lassign [switches [input cm_bare switches_cm_bare.tcl]] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */cm_bare.tcl: input_common_mode must give exactly a spread, not '0.3'}"

test summing-no-reset {a summing node without its reset switch fails} -body {
    lassign [switches [input no_reset switches_no_reset.tcl]] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */no_reset.tcl: switch s2: a summing node, and only a summing node, names its reset switch}"

test summing-wrong-reset {a reset switch that does not go to vcmi fails} -body {
    lassign [switches [input wrong_reset switches_wrong_reset.tcl]] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */wrong_reset.tcl: switch s2: reset 's4' is not a switch to vcmi}"

# the command line: outputs, misses and errors, one line each

test outputs {the sizes and predictions at the cold point} -body {
    set path [input cold switches_known_s2.tcl]
    lassign [switches $path -pending [file join $cases switches_pending]] status stdout stderr
    set sizes [output $path integrator_sizes.tcl]
    set predictions [split [output $path integrator_predictions.csv] \n]
    list $status [lindex [split $sizes \n] 0] [regexp {s3  \{n 1 p 3\}} $sizes] \
        [regexp {set capacitors \{unit 2.5e-13 side 11.03 cs 1 cd 1 ci 7 decouple 8\}} $sizes] \
        [lindex $predictions 1] [llength [lsearch -all $predictions "$cold,bound.s3.node_v,*"]] \
        [llength [regexp -all -line "^gomtra: s3 n 1 p 3 .* bound at $cold$" $stdout]] \
        [lsearch -all -inline $predictions "$cold,s2.node_*_v,*"] [regexp {ph1e} $sizes] \
        [regexp -line {^gomtra: ph1e needs no driver, its switches took no PMOS$} $stdout]
} -match glob -result [list 0 "# generated by gomtra/gomtra.tcl from */cold.tcl" 1 1 point,figure,value 1 1 \
    [list "$cold,s2.node_low_v,1.3859" "$cold,s2.node_high_v,1.66972"] 0 1]

test miss-unknown {s2 over a wide range misses at the cold point and is not a known miss} -body {
    set path [input unknown_miss switches_s2_wide.tcl]
    lassign [switches $path] status stdout stderr
    list $status [llength [lsearch -all [split [output $path integrator_predictions.csv] \n] "$cold,miss.s2.tau_ns,*"]] $stderr
} -result {1 1 {gomtra: s2 is missed and the sizing input does not name it as a known miss}}

test miss-most {too few fingers allowed for s3: its best is written and marked} -body {
    set path [input most_two switches_most_two.tcl switches_known_s2.tcl]
    lassign [switches $path -pending [file join $cases switches_pending]] status stdout stderr
    list $status [regexp {s3  \{n 2 p 2\}} [output $path integrator_sizes.tcl]] \
        [llength [lsearch -all [split [output $path integrator_predictions.csv] \n] "$cold,miss.s3.tau_ns,*"]] \
        [lsearch -inline [split $stderr \n] "*s3 *"]
} -result {1 1 1 {gomtra: s3 is missed and the sizing input does not name it as a known miss}}

test error-nokit {a kit that is not on this machine} -body {
    lassign [switches [input nokit switches_nokit.tcl]] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */nokit.tcl: kit 'nokit' is not one the tables are built for (sky130A)}"

test error-unknown-device {a device the switch tables don't hold} -body {
    lassign [switches [input unknown_device switches_unknown_device.tcl]] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */unknown_device.tcl: at $cold, the switch tables: switch_table: unknown device 'nfet_nokit', *}"

test error-missing-table {tables without the ss switch tables} -body {
    set tables [tables_without no_ss switch_*_ss_*]
    lassign [switches [input missing_table] -tables $tables] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */missing_table.tcl: at $cold, the switch tables: switch_table: no switch table for nfet_g5v0d10v5 at corner ss, -40 C, 3.0 V in */no_ss (make tables builds them)}"

test error-garbled-table {a switch table with a garbled row} -body {
    set name switch_pfet_g5v0d10v5_ss_t-40_v3.tbl
    set tables [tables_without garbled $name.xz]
    set lines [split [exec xz -dc [file join $built $name.xz]] \n]
    lset lines 40 [string map {e-0 e-O} [lindex $lines 40]]
    write_file [file join $tables $name] [join $lines \n]
    lassign [switches [input garbled_table] -tables $tables] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */garbled_table.tcl: at $cold, the switch tables: switch table */switch_pfet_g5v0d10v5_ss_t-40_v3.tbl, line 41: '*e-O*' is not a number}"

test error-garbled-level {a node level that does not exist} -body {
    lassign [switches [input garbled_level switches_garbled_level.tcl]] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */garbled_level.tcl: switch s1: level 'vcmx' is not one of vss, vdd, vcmi, vcmo, vb3, vrefp, vrefn, rails, summing}"

test error-garbled-spread {a spread that is not a number} -body {
    lassign [switches [input garbled_spread switches_garbled_spread.tcl]] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */garbled_spread.tcl: switch s2: spread must be a number not below zero, not 'O.25'}"

test error-no-switches {an input without the switch list} -body {
    lassign [switches [input no_switches switches_no_switches.tcl]] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */no_switches.tcl: the sizing input sets no 'switches'}"

test error-no-input {a sizing input that does not exist} -body {
    lassign [switches [file join $work nowhere.tcl]] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */nowhere.tcl: no such sizing input}"

test error-beyond-rails {a node range past the supply} -body {
    lassign [switches [input beyond_rails switches_beyond_rails.tcl]] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */beyond_rails.tcl: at $cold, s2: node range * to * V is outside the rails, 0 to 3.0 V}"

# the proof

test proof-no-output {a deck that prints no r_ohm fails} -body {
    switch_proof::measure [file join $cases switch_proof_no_output.sp] [file join $work proof_no_output]
} -returnCodes error -match glob -result "*/proof_no_output/run.log has no r_ohm"

test proof-just-past-high {a prediction 20.1 % high fails} -body {
    lindex [switch_proof::compare 1201 1000] 1
} -result 0

test proof-just-inside-high {a prediction 19.9 % high passes} -body {
    lindex [switch_proof::compare 1199 1000] 1
} -result 1

test proof-just-past-low {a prediction 20.1 % low fails} -body {
    lindex [switch_proof::compare 799 1000] 1
} -result 0

test proof-just-inside-low {a prediction 19.9 % low passes} -body {
    lindex [switch_proof::compare 801 1000] 1
} -result 1

test proof-worst-first {the greatest predicted resistance comes first} -body {
    set path [file join $work worst_first.csv]
    write_file $path "# test\npoint,figure,value\na,s3.r_ohm,2000\na,s3.node_v,1.5\nb,s3.r_ohm,1000\nb,s3.node_v,1.6\n"
    switch_proof::worst $path s3
} -result {a 2000 1.5}

test proof-worst-second {the greatest predicted resistance comes second} -body {
    set path [file join $work worst_second.csv]
    write_file $path "# test\npoint,figure,value\na,s3.r_ohm,1000\na,s3.node_v,1.5\nb,s3.r_ohm,2000\nb,s3.node_v,1.6\n"
    switch_proof::worst $path s3
} -result {b 2000 1.6}

test proof-garbled-predictions {a garbled prediction row fails} -body {
    set path [file join $work garbled.csv]
    write_file $path "# test\npoint,figure,value\na,s3.r_ohm,2OOO\n"
    switch_proof::worst $path s3
} -returnCodes error -match glob -result "*/garbled.csv line 3: 'a,s3.r_ohm,2OOO' is not point,figure,value"

test proof-missing-switch {predictions without the switch fail} -body {
    set path [file join $work no_s3.csv]
    write_file $path "# test\npoint,figure,value\na,s1.r_ohm,1000\n"
    switch_proof::worst $path s3
} -returnCodes error -match glob -result "*/no_s3.csv has no s3.r_ohm"

test proof-missing-file {predictions that do not exist fail} -body {
    switch_proof::worst [file join $work nowhere.csv] s3
} -returnCodes error -match glob -result "can't read the predictions: *"

cleanupTests
