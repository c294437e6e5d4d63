# The runner of the proof on other requirement sets
package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root gomtra proof_set.tcl]

set script [file join $root gomtra proof_set.tcl]
set scratch [file join $root build tests proof_set]
set fake [file join $cases proof_set_gomtra.tcl]
set real_gomtra $proof_set::gomtra

proc fresh {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# The scratch folder as DIR, in full or as the runner shows it, and the
# project's root as ROOT
proc shorter {text} {
    string map [list $::scratch DIR [proof_set::shown $::scratch] DIR $::root ROOT] $text
}

# Runs the script; returns {exit-code output}
proc runner {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    list $code [shorter $output]
}

# The message of a runner step that must fail
proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure"
    }
    list [dict get $options -errorcode] [shorter $message]
}

# A copy of design/ota.tcl with one text replaced
proc variant {folder old new} {
    set path [file join $folder set.tcl]
    set text [read_file [file join $::root design ota.tcl]]
    if {[string first $old $text] < 0} {
        error "'$old' is not in design/ota.tcl"
    }
    write_file $path [string map [list $old $new] $text]
    return $path
}

# The sizing step against the stand-in gomtra
proc fake_size {mode folder} {
    set ::env(FAKE_GOMTRA) $mode
    set proof_set::gomtra $::fake
    try {
        proof_set::size [file join $::cases ota_long_cascode.tcl] $folder [file join $folder tables]
    } finally {
        set proof_set::gomtra $::real_gomtra
        unset ::env(FAKE_GOMTRA)
    }
}

set proof_lines {
point                          figure                predicted     measured       error
tt temp=27.0 vdd=3.0           gain                       1050         1000    +5.00 %

Worst error of each figure
gain                  +5.00 %  at tt temp=27.0 vdd=3.0 (limit 20 %)
}
set proof_passed "[string trim $proof_lines]\n\nproof: passed, 16 figures within their limits at 42 points"
set proof_failed "[string trim $proof_lines]\n\nFAIL: no ota_step run at tt temp=27.0 vdd=3.0\nproof: failed, 1 failures at 42 points"
set quiet_sim {faults {} rows {}}

# the command line

test proof_set-usage {no arguments, an unknown option or no cores is a usage error} -body {
    list [lindex [runner] 0] [lindex [runner --size x a b] 0] [lindex [runner --cores 0 a b] 0] \
        [lindex [runner a] 0]
} -result {2 2 2 2}

test proof_set-missing-set {a set that is not there fails with one line, before anything is written} -body {
    set folder [file join [fresh missing-set] nothing]
    list {*}[runner [file join $cases ota_nothing.tcl] $folder] [file exists $folder]
} -result {1 {proof_set: nothing: tests/cases/ota_nothing.tcl: no such requirement set} 0}

test proof_set-folder-name {a folder whose name can't name a configuration fails} -body {
    set folder [file join [fresh folder-name] heavy-load]
    runner [file join $cases ota_heavy_load.tcl] $folder
} -result {1 {proof_set: heavy-load: DIR/folder-name/heavy-load: the folder's name must be letters, digits and underscores, as it names the configuration}}

test proof_set-missing-sizes {--sizes naming no file fails} -body {
    set folder [file join [fresh missing-sizes] heavy_load]
    runner --sizes [file join $scratch missing-sizes none.tcl] [file join $cases ota_heavy_load.tcl] $folder
} -result {1 {proof_set: heavy_load: DIR/missing-sizes/none.tcl: no such sizes file}}

test proof_set-sizing-fails {a sizing that can't run stops the set, with gomtra's line} -body {
    set folder [fresh sizing-fails]
    file mkdir [file join $folder tables]
    set set_folder [file join $folder slow_settle]
    lassign [runner --tables [file join $folder tables] [file join $cases ota_slow_settle.tcl] $set_folder] code output
    list $code [lindex [split $output \n] end] [file exists [file join $set_folder ota.toml]]
} -match glob -result {1 {proof_set: slow_settle: gomtra size exited 2: gomtra: *} 0}

test proof_set-predict-fails {a prediction that can't run stops the set} -body {
    set folder [fresh predict-fails]
    file mkdir [file join $folder tables]
    set set_folder [file join $folder heavy_load]
    lassign [runner --sizes [file join $root cells ota_sizes.tcl] --tables [file join $folder tables] \
        [file join $cases ota_heavy_load.tcl] $set_folder] code output
    list $code [lindex [split $output \n] end] [file exists [file join $set_folder ota.toml]]
} -match glob -result {1 {proof_set: heavy_load: gomtra predict exited 2: gomtra: *} 0}

# the set

test proof_set-read-sets {the three sets are the OTA's; only the long-cascode set names a known miss} -body {
    lmap name {long_cascode heavy_load slow_settle} {
        dict keys [proof_set::read_set [file join $cases ota_$name.tcl]]
    }
} -result {gain {} {}}

test proof_set-other-block {a set for another block fails} -body {
    set path [variant [fresh other-block] "set block ota" "set block integrator"]
    refusal {proof_set::read_set $path}
} -result {PROOF_SET {DIR/other-block/set.tcl: block is 'integrator', and the proof sets are the OTA's}}

test proof_set-no-known-misses {a set without known_misses fails} -body {
    set path [variant [fresh no-known-misses] "set known_misses {}" ""]
    refusal {proof_set::read_set $path}
} -result {PROOF_SET {DIR/no-known-misses/set.tcl: the requirement set sets no 'known_misses'}}

test proof_set-odd-known-misses {known misses that are not pairs fail} -body {
    set path [variant [fresh odd-known-misses] "set known_misses {}" "set known_misses {gain}"]
    refusal {proof_set::read_set $path}
} -result {PROOF_SET {DIR/odd-known-misses/set.tcl: known_misses must be pairs of a requirement and its reason}}

test proof_set-garbled-set {a set that runs a command the reader refuses fails} -body {
    set path [variant [fresh garbled-set] "set ibias 25e-6" "set ibias \[exec date\]"]
    refusal {proof_set::read_set $path}
} -result {PROOF_SET {DIR/garbled-set/set.tcl: invalid command name "exec"}}

test proof_set-pending {the pending list holds the set's own known misses alone} -body {
    proof_set::pending_text heavy_load [file join $cases ota_heavy_load.tcl] {gain { the load is past the tail's reach }}
} -result {# generated by gomtra/proof_set.tcl from tests/cases/ota_heavy_load.tcl
proof_heavy_load:size:gain the load is past the tail's reach
}

test proof_set-pending-none {a set without known misses gets an empty pending list} -body {
    proof_set::pending_text slow_settle [file join $cases ota_slow_settle.tcl] {}
} -result {# generated by gomtra/proof_set.tcl from tests/cases/ota_slow_settle.tcl
}

# sizing

test proof_set-size-miss {a miss the set does not name is reported, and the sizes are kept} -body {
    set folder [fresh size-miss]
    set result [fake_size miss $folder]
    list $result [file exists [file join $folder ota_sizes.tcl]]
} -result {{misses {{sizing: MISS gain: gain_db 68.2 dB, below 70 + 6 dB, at ss_hot_low temp=125.0 vdd=5.5}} unexplained {{sizing: gain is missed and the sizing input does not name it as a known miss}}} 1}

test proof_set-size-known {a miss the set names is reported and explained} -body {
    fake_size known [fresh size-known]
} -result {misses {{sizing: MISS gain: gain_db 68.2 dB, below 70 + 6 dB, at ss_hot_low temp=125.0 vdd=5.5}} unexplained {}}

test proof_set-size-pending {the sizer gets the folder's own pending list} -body {
    set folder [fresh size-pending]
    fake_size met $folder
    set line [lsearch -inline [split [read_file [file join $folder sizing.log]] \n] "arguments: *"]
    expr {[lsearch -exact $line -pending] >= 0
        && [lindex $line [lsearch -exact $line -pending]+1] eq [proof_set::shown [file join $folder pending]]}
} -result 1

test proof_set-size-crash {a sizing that exits 2 fails with its line} -body {
    refusal {fake_size crash [fresh size-crash]}
} -result {PROOF_SET {gomtra size exited 2: gomtra: tests/cases/ota_long_cascode.tcl: at tt temp=-40.0 vdd=3.0, the device tables: no table}}

test proof_set-size-no-sizes {a sizing that exits 1 without sizes fails} -body {
    refusal {fake_size silent [fresh size-no-sizes]}
} -result {PROOF_SET {gomtra size exited 1 and wrote no DIR/size-no-sizes/ota_sizes.tcl}}

# benches and configuration

test proof_set-benches {the four decks and every file they include, but not the set's own cell and bias} -body {
    set folder [fresh benches]
    set copied [proof_set::copy_benches [file join $root benches] $folder {ota_ac.sp ota_op.sp ota_step.sp ota_swing.sp}]
    set same [lmap name $copied {
        expr {[read_file [file join $root benches $name]] eq [read_file [file join $folder $name]]}
    }]
    list [lsort $copied] [lsort -unique $same] [file exists [file join $folder ota_bias.inc]]
} -result {{ac_figures.inc ota_ac.sp ota_cmloop.inc ota_op.sp ota_step.sp ota_swing.sp settle.inc settle_real.inc settle_window.inc swing_figures.inc} 1 0}

test proof_set-bench-missing-include {a deck that includes a missing file fails} -body {
    set folder [fresh bench-missing-include]
    file mkdir [file join $folder source]
    write_file [file join $folder source deck.sp] "a deck\n.include ota_bias.inc\n.include gone.inc\n.end\n"
    refusal {proof_set::copy_benches [file join $folder source] [file join $folder target] deck.sp}
} -result {PROOF_SET {DIR/bench-missing-include/source/deck.sp includes gone.inc, which is not there}}

test proof_set-bench-outside {a deck that includes a file outside the benches fails} -body {
    set folder [fresh bench-outside]
    file mkdir [file join $folder source]
    write_file [file join $folder source deck.sp] "a deck\n.include ../tables/sweep.sp\n.end\n"
    refusal {proof_set::copy_benches [file join $folder source] [file join $folder target] deck.sp}
} -result {PROOF_SET {DIR/bench-outside/source/deck.sp includes ../tables/sweep.sp, which lies outside the benches}}

test proof_set-config {the configuration names the set's netlist and copied decks} -body {
    proof_set::config_text heavy_load [file join $root build proof heavy_load] [file join $cases ota_heavy_load.tcl]
} -result {# generated by gomtra/proof_set.tcl from tests/cases/ota_heavy_load.tcl
include = "signoff/sdm.limits.toml"
name = "proof_heavy_load"

[library]
cells = ["ota"]
schematic = "build/proof/heavy_load/cells/{cell}.spice"
layout = ""

[[bench]]
name = "ota_ac"
deck = "build/proof/heavy_load/benches/ota_ac.sp"

[[bench]]
name = "ota_op"
deck = "build/proof/heavy_load/benches/ota_op.sp"
post = "tclsh benches/op_margins.tcl"

[[bench]]
name = "ota_step"
deck = "build/proof/heavy_load/benches/ota_step.sp"

[[bench]]
name = "ota_swing"
deck = "build/proof/heavy_load/benches/ota_swing.sp"
}

test proof_set-config-outside {a folder outside the project is named in full} -body {
    set text [proof_set::config_text elsewhere /elsewhere/elsewhere [file join $cases ota_heavy_load.tcl]]
    lsearch -all -inline [split $text \n] "*/elsewhere/*"
} -result {{schematic = "/elsewhere/elsewhere/cells/{cell}.spice"} {deck = "/elsewhere/elsewhere/benches/ota_ac.sp"} {deck = "/elsewhere/elsewhere/benches/ota_op.sp"} {deck = "/elsewhere/elsewhere/benches/ota_step.sp"} {deck = "/elsewhere/elsewhere/benches/ota_swing.sp"}}

# what signoff sim printed

set sim_good {ota_ac tt temp=27.0 vdd=3.0: gain_db=70.375, ugf=2.4711e+08, phase_ugf=-107.74, ugf_mhz=247.11, pm_deg=72.258
ota_op tt temp=27.0 vdd=3.0: tail_v=0.37, vb1_v=1.89, least_margin=0.2 and 12 more
ota_step tt temp=27.0 vdd=3.0: vstart=5.2511e-09, settle_ns=18.208, wbase=-5.3038e-09..1.0214, settle_real_ns=20.115
ota_swing tt temp=27.0 vdd=3.0: gain_swing_db=68.526
row ota_gain, met on the schematic: 70.37528 dB (at least 60) at tt temp=27.0 vdd=3.0
Not a sign-off. Schematic of ota; runs in build/proof/heavy_load/signoff/spec}

test proof_set-sim-good {runs that each printed their figures pass} -body {
    proof_set::sim_outcome $sim_good 0
} -result {faults {} rows {}}

test proof_set-sim-fault {a run that printed a fault in place of figures fails} -body {
    set text [string map {"ota_swing tt temp=27.0 vdd=3.0: gain_swing_db=68.526" \
        "ota_swing tt temp=27.0 vdd=3.0: ngspice: Error: no such vector gain_high; see run.log"} $sim_good]
    proof_set::sim_outcome $text 1
} -result {faults {{signoff sim: ota_swing tt temp=27.0 vdd=3.0: ngspice: Error: no such vector gain_high; see run.log}} rows {}}

test proof_set-sim-missed-row {a missed row is noted, not failed} -body {
    set text [string map {"row ota_gain, met on the schematic" "row ota_gain, missed on the schematic"} $sim_good]
    proof_set::sim_outcome $text 1
} -result {faults {} rows {{signoff sim: row ota_gain, missed on the schematic: 70.37528 dB (at least 60) at tt temp=27.0 vdd=3.0}}}

test proof_set-sim-no-bench {a bench without any run printed fails} -body {
    set text [string map {"ota_step tt temp=27.0 vdd=3.0:" "other tt temp=27.0 vdd=3.0:"} $sim_good]
    proof_set::sim_outcome $text 0
} -result {faults {{signoff sim: no run of ota_step was printed}} rows {}}

test proof_set-sim-unexplained {an exit of 1 with nothing failed or missed fails} -body {
    proof_set::sim_outcome $sim_good 1
} -result {faults {{signoff sim: exited 1 with no failed run or unmet row printed}} rows {}}

# the verdict

test proof_set-failed-proof {a failed proof prints its table and worst figures and exits 1} -body {
    lassign [proof_set::finish long_cascode [file join $cases ota_long_cascode.tcl] 1 $proof_failed \
        {misses {} unexplained {}} $quiet_sim] code report printed
    list $code [lindex [split $printed \n] 0] [lsearch -inline [split $printed \n] gain*] \
        [lindex [split $printed \n] end] [lindex [split $report \n] 0]
} -result {1 {point                          figure                predicted     measured       error} {gain                  +5.00 %  at tt temp=27.0 vdd=3.0 (limit 20 %)} {proof_set: long_cascode failed: the proof failed} {# generated by gomtra/proof_set.tcl from tests/cases/ota_long_cascode.tcl}}

test proof_set-passed {a passed proof prints its worst figures alone and exits 0} -body {
    lassign [proof_set::finish slow_settle [file join $cases ota_slow_settle.tcl] 0 $proof_passed \
        {misses {} unexplained {}} $quiet_sim] code report printed
    list $code $printed [expr {[string first "point                          figure" $report] > 0}]
} -result {0 {Worst error of each figure
gain                  +5.00 %  at tt temp=27.0 vdd=3.0 (limit 20 %)

proof: passed, 16 figures within their limits at 42 points

proof_set: slow_settle passed} 1}

test proof_set-unexplained-miss {a passed proof after a miss the set does not name passes and names the miss} -body {
    lassign [proof_set::finish long_cascode [file join $cases ota_long_cascode.tcl] 0 $proof_passed \
        {misses {{sizing: MISS gain: gain_db 68.2 dB}} unexplained {{sizing: gain is missed}}} $quiet_sim] \
        code report printed
    list $code [lrange [split $printed \n] end-2 end]
} -result {0 {{sizing: MISS gain: gain_db 68.2 dB} {sizing: gain is missed} {proof_set: long_cascode passed}}}

test proof_set-known-miss {a miss the set names is reported and does not fail the set} -body {
    lassign [proof_set::finish long_cascode [file join $cases ota_long_cascode.tcl] 0 $proof_passed \
        {misses {{sizing: MISS gain: gain_db 68.2 dB}} unexplained {}} $quiet_sim] code report printed
    list $code [lrange [split $printed \n] end-1 end]
} -result {0 {{sizing: MISS gain: gain_db 68.2 dB} {proof_set: long_cascode passed}}}

test proof_set-sim-faults-fail {failed runs fail the set even where the proof passed} -body {
    lassign [proof_set::finish heavy_load [file join $cases ota_heavy_load.tcl] 0 $proof_passed \
        {skipped cells/ota_sizes.tcl} {faults {{signoff sim: ota_ac tt temp=27.0 vdd=3.0: the deck ran no analysis}} rows {}}] \
        code report printed
    list $code [lrange [split $printed \n] end-2 end]
} -result {1 {{sizing: not run, the sizes are cells/ota_sizes.tcl} {signoff sim: ota_ac tt temp=27.0 vdd=3.0: the deck ran no analysis} {proof_set: heavy_load failed: signoff sim had failed runs}}}

# the whole run, with signoff sim and the proof stood in for

test proof_set-miss-goes-on {a sizing miss does not stop the run: the set is netlisted, configured and proved} -body {
    set folder [file join [fresh miss-goes-on] long_cascode]
    set ::env(FAKE_GOMTRA) miss
    set proof_set::gomtra $fake
    rename proof_set::simulate proof_set::real_simulate
    rename proof_set::compare proof_set::real_compare
    proc proof_set::simulate {config folder cores} {
        return {faults {} rows {}}
    }
    proc proof_set::compare {predictions specdir} {
        list 0 $::proof_passed
    }
    try {
        set code [proof_set::main [list [file join $cases ota_long_cascode.tcl] $folder]]
    } finally {
        rename proof_set::simulate {}
        rename proof_set::compare {}
        rename proof_set::real_simulate proof_set::simulate
        rename proof_set::real_compare proof_set::compare
        set proof_set::gomtra $real_gomtra
        unset ::env(FAKE_GOMTRA)
        cd $root
    }
    list $code [lmap name {cells/ota.spice benches/ota_bias.inc benches/ota_step.sp ota.toml proof.txt} {
        file exists [file join $folder $name]
    }] [lindex [split [read_file [file join $folder proof.txt]] \n] end-1]
} -output {*} -match glob -result {0 {1 1 1 1 1} {proof_set: long_cascode passed}}

cleanupTests
