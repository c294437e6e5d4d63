# VDS - Vdsat margins from show blocks and netlists with known answers
package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set script [file join $root benches op_margins.tcl]

# runs the post script; returns {status output}
proc margins {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output]
    list $status $output
}

proc case_files {log netlist} {
    list [file join $::cases op_$log.out] [file join $::cases op_$netlist.spice]
}

proc figures {log {netlist known}} {
    lassign [margins {*}[case_files $log $netlist]] status output
    if {$status} {
        return -code error $output
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure {log name {netlist known}} {
    dict get [figures $log $netlist] $name
}

# a refused case exits non-zero and prints no figure; returns its message
proc refused {log {netlist known}} {
    lassign [margins {*}[case_files $log $netlist]] status output
    if {!$status} {
        return "passed: $output"
    }
    if {[regexp -line {^\w+ = } $output]} {
        return "printed a figure: $output"
    }
    return $output
}

# known margins: two units per side, some swapped, a mirror and two dummies
test op-known {every figure of the known case} -body {
    figures known
} -result {tail_margin 0.26 pair_margin 0.25 ncas_margin 0.885 pcas_margin 0.81 load_margin 0.242 least_margin 0.242 ncas_swing_margin 0.332 pcas_swing_margin 0.253 cascode_margin 0.253}

test op-dummy {a dummy on the pair's gate and drain net is left out} -body {
    figure known pair_margin
} -result 0.25

test op-swapped {a swapped unit's negative VDS counts by its size} -body {
    figure known tail_margin
} -result 0.26

# the least of two units, smaller second (known) and smaller first
test op-smaller-first {the first unit of each role holds the least} -body {
    figures smaller_first
} -result {tail_margin 0.26 pair_margin 0.25 ncas_margin 0.885 pcas_margin 0.81 load_margin 0.242 least_margin 0.242 ncas_swing_margin 0.332 pcas_swing_margin 0.253 cascode_margin 0.253}

test op-smaller-second {the second unit of each role holds the least} -body {
    list [figure known tail_margin] [figure known pair_margin] [figure known ncas_margin] \
        [figure known pcas_margin] [figure known load_margin]
} -result {0.26 0.25 0.885 0.81 0.242}

# the least of the two swing signs, in both orders
test op-swing-high-least {the positive swing binds both cascodes} -body {
    list [figure known ncas_swing_margin] [figure known pcas_swing_margin]
} -result {0.332 0.253}

test op-swing-low-least {the negative swing binds both cascodes} -body {
    list [figure swing_low_least ncas_swing_margin] [figure swing_low_least pcas_swing_margin]
} -result {0.332 0.253}

# just past the row limits of 0.16 V and 0.08 V
test op-least-under {tail at 0.159 V is the least} -body {
    set value [figure just_under least_margin]
    list $value [expr {$value < 0.16}]
} -result {0.159 1}

test op-least-over {pair at 0.161 V is the least} -body {
    set value [figure just_over least_margin]
    list $value [expr {$value >= 0.16}]
} -result {0.161 1}

test op-cascode-under {NMOS cascode at 0.079 V on the positive swing} -body {
    set value [figure just_under cascode_margin]
    list $value [expr {$value < 0.08}] [figure just_under ncas_swing_margin]
} -result {0.079 1 0.079}

test op-cascode-over {PMOS cascode at 0.081 V on the negative swing} -body {
    set value [figure just_over cascode_margin]
    list $value [expr {$value >= 0.08}] [figure just_over pcas_swing_margin]
} -result {0.081 1 0.081}

# inputs that must fail
test op-missing-role {no NMOS cascode in the netlist} -body {
    refused missing_role missing_role
} -match glob -result {*no ncas device*}

test op-no-role {an NMOS unit on vb2 fits no role} -body {
    refused known no_role
} -match glob -result {*x5 * fits no role*}

test op-stray-tail {a unit on ibias between the tail and a pair drain fits no role} -body {
    refused known stray_tail
} -match glob -result {*x10 * fits no role*}

test op-unknown-device {a shown device that the netlist lacks} -body {
    refused known missing_role
} -match glob -result {*m.xdut.x5.msky130_fd_ is in no subcircuit ota device*}

test op-duplicate {two units of one name} -body {
    refused known duplicate
} -match glob -result {*x1 is defined twice*}

test op-other-cell {a netlist without subcircuit ota} -body {
    refused known other_cell
} -match glob -result {*no subcircuit ota in*}

test op-garbled {a value line with a letter in a number} -body {
    refused garbled
} -match glob -result {*vdsat of m.xdut.x7.msky130_fd_ is '0.16O'*}

test op-short-line {a value line with one value too few} -body {
    refused short_line
} -match glob -result {*2 values for 3 devices*}

test op-value-missing {a group without its vdsat line} -body {
    refused value_missing
} -match glob -result {*no vdsat for m.xdut.x5.msky130_fd_*}

test op-device-missing {a block that lacks the pair's units} -body {
    refused device_missing
} -match glob -result {*x1 is missing from show block swing_low*}

test op-no-block {a run.log without the negative swing} -body {
    refused no_swing_low
} -match glob -result {*no show block swing_low*}

test op-unclosed {a run.log that stops inside a block} -body {
    refused unclosed
} -match glob -result {*show block swing_low * not closed*}

test op-ambiguous {two load units whose names show cuts alike} -body {
    refused ambiguous ambiguous
} -match glob -result {*two devices are shown as m.xdut.xload_unit_lef*}

test op-ambiguous-once {a cut name that begins two units' names} -body {
    refused ambiguous_once ambiguous
} -match glob -result {*m.xdut.xload_unit_lef may be any of*}

test op-no-netlist {a netlist path that does not exist} -body {
    lassign [margins [file join $cases op_known.out] [file join $cases op_none.spice]] status output
    list $status $output
} -match glob -result {1 {*cannot read *op_none.spice*}}

# as signoff runs it, from the run folder
test op-run-folder {run.log and cells.spice in SIGNOFF_DIR} -setup {
    set folder [file join $root build tests op_run]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases op_known.out] [file join $folder run.log]
    file copy [file join $cases op_known.spice] [file join $folder cells.spice]
} -body {
    set env(SIGNOFF_DIR) $folder
    lindex [margins] 1
} -cleanup {
    unset env(SIGNOFF_DIR)
} -match glob -result {*least_margin = 0.242*cascode_margin = 0.253}

test op-run-folder-no-netlist {a run folder without cells.spice} -setup {
    set folder [file join $root build tests op_run]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases op_known.out] [file join $folder run.log]
} -body {
    set env(SIGNOFF_DIR) $folder
    margins
} -cleanup {
    unset env(SIGNOFF_DIR)
} -match glob -result {1 {*cannot read *op_run/cells.spice*}}

cleanupTests
