# The schematic row check against values.csv cases at two grid points
package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set script [file join $root benches schematic_rows.tcl]
set folder [file join $cases rows]

proc rows {values {rows rows.toml}} {
    set status [catch {exec tclsh $::script --points [file join $::folder points.txt] \
        [file join $::folder $rows] [file join $::folder $values] 2>@1} output]
    list $status $output
}

proc worst_line {output name} {
    lsearch -inline -regexp [split $output \n] "^$name "
}

test rows-known {every row met, each worst at its point} -body {
    lassign [rows known.csv] status output
    list $status [lindex [worst_line $output settle] 2] [lindex [worst_line $output lead] 2] \
        [lindex [worst_line $output window] 2] [lindex [split $output \n] end]
} -result {0 24.5 0.4 2.9 {rows: 3 rows met on the schematic at 2 points}}

test rows-max-at-limit {a max met exactly passes} -body {
    lindex [rows settle_at.csv] 0
} -result 0

test rows-max-just-over {30.01 ns against a 30 ns max fails} -body {
    lassign [rows settle_over.csv] status output
    list $status [lsearch -inline -regexp [split $output \n] {^FAIL}]
} -result {1 {FAIL: settle is 30.01 at ss_hot_low temp=125.0 vdd=5.5, past its limit}}

test rows-min-just-under {-0.01 ns against a min of 0 fails} -body {
    lassign [rows lead_under.csv] status output
    list $status [lsearch -inline -regexp [split $output \n] {^FAIL}]
} -result {1 {FAIL: lead is -0.01 at ss_hot_low temp=125.0 vdd=5.5, past its limit}}

test rows-window-over {a row with both limits fails past its max} -body {
    lassign [rows window_over.csv] status output
    list $status [lsearch -inline -regexp [split $output \n] {^FAIL}]
} -result {1 {FAIL: window is 3.01 at tt temp=27.0 vdd=3.0, past its limit}}

test rows-max-first {the worst of a max row is found at the first point too} -body {
    lindex [worst_line [lindex [rows settle_first.csv] 1] settle] 2
} -result 26.5

test rows-min-first {the worst of a min row is found at the first point too} -body {
    lindex [worst_line [lindex [rows lead_first.csv] 1] lead] 2
} -result 0.3

test rows-window-nearer-edge {a row with both limits takes the point nearer either one} -body {
    lindex [worst_line [lindex [rows known.csv] 1] window] 4
} -result ss_hot_low

test rows-missing-point {a row without a value at a point fails} -body {
    lassign [rows lead_missing.csv] status output
    list $status [lsearch -inline -regexp [split $output \n] {^FAIL}]
} -result {1 {FAIL: lead has no value at ss_hot_low temp=125.0 vdd=5.5}}

test rows-garbled-line {a line with an extra field fails} -body {
    lassign [rows garbled.csv] status output
    list $status [string match "*can't read 'settle,tt temp=27.0 vdd=3.0,21,5,ns,schematic'*" $output]
} -result {1 1}

test rows-not-number {a value that is not a number fails} -body {
    lassign [rows not_number.csv] status output
    list $status [string match "*settle at tt temp=27.0 vdd=3.0 is not a number ('nan')*" $output]
} -result {1 1}

test rows-twice {a value given twice fails} -body {
    lassign [rows twice.csv] status output
    list $status [string match "*is given twice*" $output]
} -result {1 1}

test rows-no-header {a file without signoff's header fails} -body {
    lassign [rows no_header.csv] status output
    list $status [string match "*does not start with signoff's header*" $output]
} -result {1 1}

test rows-no-file {a missing values file fails} -body {
    lassign [rows absent.csv] status output
    list $status [string match "*can't read values*" $output]
} -result {1 1}

test rows-garbled-limit {a limit that is not a number fails} -body {
    lassign [rows known.csv rows_garbled.toml] status output
    list $status [string match "*min must be a number, not two*" $output]
} -result {1 1}

test rows-unknown-key {a row key the check does not know fails} -body {
    lassign [rows known.csv rows_unknown_key.toml] status output
    list $status [string match "*a row key this check does not know: limit*" $output]
} -result {1 1}

test rows-no-limit {a row without min or max fails} -body {
    lassign [rows known.csv rows_no_limit.toml] status output
    list $status [string match "*row settle has no limit*" $output]
} -result {1 1}

test rows-none {a file without rows fails} -body {
    lassign [rows known.csv rows_empty.toml] status output
    list $status [string match "*holds no \\\[\\\[spec\\\]\\\]*" $output]
} -result {1 1}

proc pending_rows {values pending} {
    set status [catch {exec tclsh $::script --points [file join $::folder points.txt] \
        --pending [file join $::folder $pending] \
        [file join $::folder rows.toml] [file join $::folder $values] 2>@1} output]
    list $status $output
}

test rows-pending-listed {a listed row past its limit is a listed miss and passes} -body {
    lassign [pending_rows settle_over.csv pending_settle.txt] status output
    list $status [lsearch -inline -regexp [split $output \n] {^listed miss}] [lindex [split $output \n] end]
} -result {0 {listed miss: settle is 30.01 at ss_hot_low temp=125.0 vdd=5.5, past its limit (listed in pending)} {rows: 2 rows met and 1 listed in pending, on the schematic at 2 points}}

test rows-pending-other-file {a row listed for another rows file still fails} -body {
    lassign [pending_rows lead_under.csv pending_settle.txt] status output
    list $status [lsearch -inline -regexp [split $output \n] {^FAIL: lead}]
} -result {1 {FAIL: lead is -0.01 at ss_hot_low temp=125.0 vdd=5.5, past its limit}}

test rows-pending-met {a listed row met at every point fails} -body {
    lassign [pending_rows known.csv pending_lead.txt] status output
    list $status [lsearch -inline -regexp [split $output \n] {^FAIL}]
} -result {1 {FAIL: lead is listed in pending but met at every point: remove its pending row}}

test rows-pending-missing-point {a listed row without a value at a point still fails} -body {
    lassign [pending_rows lead_missing.csv pending_lead.txt] status output
    list $status [lsearch -inline -regexp [split $output \n] {^FAIL: lead has}]
} -result {1 {FAIL: lead has no value at ss_hot_low temp=125.0 vdd=5.5}}

test rows-pending-garbled {a pending key with a garbled row fails} -body {
    lassign [pending_rows known.csv pending_garbled.txt] status output
    list $status [string match "*can't read the row*" $output]
} -result {1 1}

test rows-pending-absent {a pending file that can't be read fails} -body {
    lindex [pending_rows known.csv no_such_pending.txt] 0
} -result 1

test rows-pending-no-reason {a listed row without its reason fails} -body {
    lassign [pending_rows settle_over.csv pending_no_reason.txt] status output
    list $status [string match "*rows:spec:settle gives no reason*" $output]
} -result {1 1}

source $script
test rows-margin-nearer-limit {a row with both limits takes the nearer one, from either side} -body {
    set row {name window min 2 max 3}
    list [rows::margin $row 2.1] [rows::margin $row 2.9] [rows::margin $row 1.9] [rows::margin $row 3.2]
} -match glob -result {0.1* 0.1* -0.1* -0.2*}

cleanupTests
