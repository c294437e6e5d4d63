# The fault runner on a stand-in project, with a stand-in for signoff sim
package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set script [file join $root benches integrator_faults.tcl]
set folder [file join $cases faults]
set standin [list tclsh [file join $folder signoff.tcl]]

# the stand-in project, with its files tracked, untracked ones beside them
# and the tables as a folder of their own
set project [file join $root build tests faults project]
file delete -force $project
file mkdir [file dirname $project]
file copy [file join $folder project] $project
exec git -C $project init -q
exec git -C $project add -A
file mkdir [file join $project build tables]
write_file [file join $project build tables sample.tbl] "table\n"
write_file [file join $project untracked.txt] "not tracked\n"

proc faults {arguments {pending {}}} {
    if {$pending ne {}} {
        set arguments [list --pending [file join $::folder $pending] {*}$arguments]
    }
    set here [pwd]
    cd $::project
    set status [catch {exec tclsh $::script --signoff $::standin -j 2 {*}$arguments 2>@1} output]
    cd $here
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

proc line {output pattern} {
    lsearch -inline -regexp [split $output \n] $pattern
}

proc last {output} {
    lindex [split $output \n] end
}

# caught and missed

test faults-caught {a row past its min at one point catches the fault} -body {
    lassign [faults {signoff/stand.toml room_past}] status output
    list $status [line $output {^caught}] [last $output]
} -result {0 {caught: room_past, room missed at 1 of 8 points, worst -0.001 V at slow temp=125.0 vdd=3.0 (min 0)} {faults: 1 caught, 0 listed misses, 0 misses, 0 errors}}

test faults-inside {a row just inside its min misses the fault, which fails} -body {
    lassign [faults {signoff/stand.toml room_inside}] status output
    list $status [line $output {^MISS}] [last $output]
} -result {1 {MISS: room_inside, room met at all 8 points, worst 0.001 V at slow temp=125.0 vdd=3.0 (min 0); runs in build/faults/room_inside} {faults: failed, 0 caught, 0 listed misses, 1 misses, 0 errors}}

test faults-at-limit {a row at its min meets it, so the fault is missed} -body {
    lassign [faults {signoff/stand.toml room_at}] status output
    list $status [string match "MISS: room_at, room met at all 8 points, worst 0 V *" [line $output ^MISS]]
} -result {1 1}

test faults-max-past {a row just past its max catches the fault} -body {
    lassign [faults {signoff/stand.toml offset_past}] status output
    list $status [line $output {^caught}]
} -result {0 {caught: offset_past, offset missed at 1 of 8 points, worst 50.01 mV at slow temp=125.0 vdd=3.0 (min -50, max 50)}}

test faults-max-inside {a row just inside its max misses the fault} -body {
    lassign [faults {signoff/stand.toml offset_inside}] status output
    list $status [line $output {^MISS}]
} -result {1 {MISS: offset_inside, offset met at all 8 points, worst 49.99 mV at slow temp=125.0 vdd=3.0 (min -50, max 50); runs in build/faults/offset_inside}}

test faults-min-of-both {a row with both limits catches past its min too} -body {
    lassign [faults {signoff/stand.toml offset_under}] status output
    list $status [line $output {^caught}]
} -result {0 {caught: offset_under, offset missed at 1 of 8 points, worst -50.01 mV at tt temp=27.0 vdd=5.5 (min -50, max 50)}}

test faults-worst-first {the worst of a miss is found at the first point} -body {
    lassign [faults {signoff/stand.toml room_first}] status output
    list $status [string match "*worst 0.01 V at tt temp=27.0 vdd=3.0 *" [line $output ^MISS]]
} -result {1 1}

test faults-worst-last {the worst of a miss is found at the last point} -body {
    lassign [faults {signoff/stand.toml room_last}] status output
    list $status [string match "*worst 0.01 V at slow temp=125.0 vdd=5.5 *" [line $output ^MISS]]
} -result {1 1}

# the pending list

test faults-listed {a miss that the pending list names passes as a listed miss} -body {
    lassign [faults {signoff/stand.toml room_inside} pending_listed] status output
    list $status [line $output {^listed}] [last $output]
} -result {0 {listed miss: room_inside, room met at all 8 points, worst 0.001 V at slow temp=125.0 vdd=3.0 (min 0) (room stays inside its min with this patch; the row is being rewritten); runs in build/faults/room_inside} {faults: 0 caught, 1 listed misses, 0 misses, 0 errors}}

test faults-listed-pattern {a pending row may name its faults with a pattern} -body {
    lassign [faults {signoff/stand.toml room_inside room_at} pending_pattern] status output
    list $status [last $output]
} -result {0 {faults: 0 caught, 2 listed misses, 0 misses, 0 errors}}

test faults-listed-caught {a pending row over a caught fault fails} -body {
    lassign [faults {signoff/stand.toml room_past} pending_stale] status output
    list $status [string match "*pending_stale:1 lists stand:fault:room_past, but room_past was caught; remove the row" [line $output ^FAIL]]
} -result {1 1}

test faults-listed-no-reason {a pending row without a reason fails} -body {
    lassign [faults {signoff/stand.toml room_inside} pending_no_reason] status output
    list $status [string match "*stand:fault:room_inside gives no reason" [line $output ^FAIL]]
} -result {1 1}

test faults-listed-unknown {a pending row naming no fault of the configuration fails} -body {
    lassign [faults {signoff/stand.toml room_inside} pending_unknown] status output
    list $status [string match "*stand:fault:room_gone names no fault of signoff/stand.toml" [line $output ^FAIL]]
} -result {1 1}

test faults-pending-missing {a pending list that can't be read fails} -body {
    lassign [faults {signoff/stand.toml room_past} pending_absent] status output
    list $status [string match "*can't read the pending list*" [line $output ^FAIL]]
} -result {1 1}

# what the runner gives signoff sim and the build

test faults-arguments {signoff sim runs the row's bench at the row's grid on the schematic} -body {
    faults {signoff/stand.toml room_past}
    set arguments [read_file [file join $project build faults room_past sim arguments.txt]]
    lrange $arguments 0 end-1
} -result {sim signoff/stand.toml stand --schematic --at temp=27,125 --at vdd=3.0,5.5 -j 2 --out}

test faults-copy {the build sees the patched copy of the tracked files, with the tables linked} -body {
    lassign [faults {signoff/stand.toml build_reads_patch}] status output
    list $status [line $output {^caught}]
} -result {0 {caught: build_reads_patch, room missed at 1 of 8 points, worst -0.001 V at slow temp=125.0 vdd=3.0 (min 0)}}

# errors

test faults-no-apply {a patch that does not apply fails} -body {
    lassign [faults {signoff/stand.toml no_apply}] status output
    list $status [string match "FAIL: no_apply: patches/no_apply.patch does not apply:*" [line $output ^FAIL]] [last $output]
} -result {1 1 {faults: failed, 0 caught, 0 listed misses, 0 misses, 1 errors}}

test faults-not-deliberate {a patch that does not call itself deliberate fails} -body {
    lassign [faults {signoff/stand.toml not_deliberate}] status output
    list $status [string match "*must say in its first lines that it is a deliberate test bug" [line $output ^FAIL]]
} -result {1 1}

test faults-values-gone {a values file that is missing fails} -body {
    lassign [faults {signoff/stand.toml values_gone}] status output
    list $status [string match "FAIL: values_gone: can't read values:*" [line $output ^FAIL]]
} -result {1 1}

test faults-values-garbled {a values line with a field too many fails} -body {
    lassign [faults {signoff/stand.toml values_garbled}] status output
    list $status [string match "*can't read 'room,slow temp=125.0 vdd=3.0,0.1,V,schematic,extra'" [line $output ^FAIL]]
} -result {1 1}

test faults-values-nan {a value that is not a number fails} -body {
    lassign [faults {signoff/stand.toml values_nan}] status output
    list $status [string match "*room at slow temp=125.0 vdd=3.0 is not a number ('nan')" [line $output ^FAIL]]
} -result {1 1}

test faults-point-gone {a point of the row without a value fails} -body {
    lassign [faults {signoff/stand.toml point_gone}] status output
    list $status [string match "*has no value of room at slow temp=125.0 vdd=5.5" [line $output ^FAIL]]
} -result {1 1}

test faults-sim-error {signoff sim that can't run fails} -body {
    lassign [faults {signoff/stand.toml sim_error}] status output
    list $status [string match "FAIL: sim_error: signoff sim failed (exit 2):*" [line $output ^FAIL]]
} -result {1 1}

test faults-sim-no-verdict {signoff sim that stops before its last line fails, values or not} -body {
    lassign [faults {signoff/stand.toml sim_no_verdict}] status output
    list $status [string match "FAIL: sim_no_verdict: signoff sim failed (exit 1):*" [line $output ^FAIL]]
} -result {1 1}

test faults-build-fails {a build that fails is an error, not a catch} -body {
    lassign [faults {signoff/stand.toml build_fails}] status output
    list $status [line $output {^FAIL}] [line $output {^  no netlist}]
} -result {1 {FAIL: build_fails: the build 'echo no netlist; exit 3' failed:} {  no netlist}}

test faults-no-row {a fault aimed at a row the configuration lacks fails} -body {
    lassign [faults {signoff/stand.toml no_row}] status output
    list $status [line $output {^FAIL}]
} -result {1 {FAIL: no_row: fails = "spec:nothing": the configuration has no row nothing}}

test faults-not-spec {a fault aimed at another check fails} -body {
    lassign [faults {signoff/stand.toml not_spec}] status output
    list $status [line $output {^FAIL}]
} -result {1 {FAIL: not_spec: fails = "drc": this runner judges one spec row, spec:ROW}}

test faults-sampled-row {a row the runner can't judge alone fails} -body {
    lassign [faults {signoff/stand.toml sampled_row}] status output
    list $status [string match "*this runner can't judge spread, which has samples" [line $output ^FAIL]]
} -result {1 1}

test faults-unknown-fault {a fault named on the command line that the configuration lacks fails} -body {
    lassign [faults {signoff/stand.toml room_gone}] status output
    list $status [line $output {^FAIL}]
} -result {1 {FAIL: signoff/stand.toml has no fault room_gone}}

test faults-errors-go-on {an error fails the run, and the faults after it still run} -body {
    lassign [faults {signoff/stand.toml no_apply room_past}] status output
    list $status [last $output]
} -result {1 {faults: failed, 1 caught, 0 listed misses, 0 misses, 1 errors}}

test faults-no-config {a configuration that can't be read fails} -body {
    lassign [faults {signoff/absent.toml}] status output
    list $status [string match "FAIL: can't read configuration:*" [line $output ^FAIL]]
} -result {1 1}

cleanupTests
