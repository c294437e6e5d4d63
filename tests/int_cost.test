# The cost study's readers of the DAC's choices, GNU time and ngspice's counts
package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root benches int_cost.tcl]

proc read_case {name} {
    set ::cycles 4
    decisions [file join $::cases $name.data]
}

proc failure {script} {
    list [catch {uplevel 1 $script} message] [string match "int_cost: *" $message]
}

test cost-decisions {the DAC's choice in each of four phases 2} -body {
    lindex [read_case cost_known] 0
} -result 1011

test cost-closest-later {the smallest comparator input at the second strobe} -body {
    lassign [lindex [read_case cost_known] 1] input cycle
    list [near $input 200e-6 1e-12] $cycle
} -result {1 2}

test cost-closest-first {the smallest comparator input at the first strobe counted} -body {
    lassign [lindex [read_case cost_closest_first] 1] input cycle
    list [near $input 100e-6 1e-12] $cycle
} -result {1 1}

test cost-no-choice {neither select high in a phase 2 fails} -body {
    failure {read_case cost_no_choice}
} -result {1 1}

test cost-both-high {both selects high in a phase 2 fails} -body {
    failure {read_case cost_both_high}
} -result {1 1}

test cost-short {a run with three of four decisions fails} -body {
    failure {read_case cost_short}
} -result {1 1}

test cost-garbled {a field that is no number fails} -body {
    failure {read_case cost_garbled}
} -result {1 1}

test cost-differences {count and first place of unlike decisions} -body {
    differences 10110110 10011111
} -result {3 2}

test cost-differences-reversed {the same in the other order} -body {
    differences 10011111 10110110
} -result {3 2}

test cost-unlike-none {equal bitstreams read none} -body {
    unlike 1011 1011
} -result none

test cost-cpu {user and system seconds added} -body {
    near [cpu_seconds [read_file [file join $cases cost_log_good.out]]] 37.38 1e-9
} -result 1

test cost-cpu-missing {a log without GNU time's line fails} -body {
    failure {cpu_seconds [read_file [file join $cases cost_log_no_cpu.out]]}
} -result {1 1}

test cost-counts {time points and iterations from ngspice} -body {
    work [read_file [file join $cases cost_log_good.out]]
} -result {64539 203927}

test cost-counts-missing {a log without the iteration count fails} -body {
    failure {work [read_file [file join $cases cost_log_no_counts.out]]}
} -result {1 1}

cleanupTests
