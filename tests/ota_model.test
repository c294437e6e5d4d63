# The OTA model: half-stack output conductance against ngspice, the phase
# margin as a requirement, and the units of the sizer's messages
package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path $root
package require gomtra
source [file join $root tables build.tcl]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set built [file join $root build tables]
set work [file join $root build tests ota_model]
file delete -force $work
file mkdir $work
set hot_high "ss_cold_low temp=125.0 vdd=5.5"

proc committed_design {} {
    set input [gomtra::sizer::read_input [file join $::root design ota.tcl]]
    lassign [gomtra::sizer::read_sizes [file join $::root cells ota_sizes.tcl]] sizes targets
    set design [gomtra::sizer::design $input $::built schematic]
    dict set design sizes $sizes
    dict set design targets $targets
    return $design
}

proc point {name} {
    gomtra::sizer::find_point [gomtra::grid] $name
}

# One side's half stack at ss, 125 C, 5.5 V: the lower device and its
# cascode with their gates at the model's bias levels, the output held by
# a source at the swing's edge and stepped 10 mV either way. Returns the
# output conductance from the sweep and the node between the devices.
proc half_stack_sweep {design type output} {
    set sizes [dict get $design sizes]
    set figures [gomtra::sizer::evaluate $design [point $::hot_high]]
    set vdd 5.5
    if {$type eq "n"} {
        lassign {pair ncas} lower upper
        set bias [list "Vsource source 0 [dict get $figures tail_v]" \
            "Vgate gate 0 [dict get $figures vcmi]" "Vcas cas 0 [dict get $figures vb1]" "Vbody body 0 0"]
        set body body
    } else {
        lassign {load pcas} lower upper
        set bias [list "Vsource source 0 $vdd" "Vgate gate 0 [dict get $figures vb3]" \
            "Vcas cas 0 [dict get $figures vb2]" "Vbody body 0 $vdd"]
    }
    set lines [list "Half stack of the OTA, $type side" {*}[model_lines ss] {*}$bias \
        "Vout out 0 $output"]
    foreach {name role drain gate source} [list lower $lower middle gate source upper $upper out cas middle] {
        set size [dict get $sizes $role]
        lappend lines [format "X%s %s %s %s body sky130_fd_pr__%sfet_g5v0d10v5 W=%g L=%g nf=1 m=%d %s" \
            $name $drain $gate $source $type [dict get $size w] [dict get $size l] \
            [expr {[dict get $size nf] * [dict get $size m]}] [diffusion [dict get $size w]]]
    }
    lappend lines ".control" "option temp=125" "set numdgt=10" "op" "print v(middle)" \
        "dc Vout [expr {$output - 0.01}] [expr {$output + 0.01}] 0.01" \
        "let conductance = (i(vout)\[0\] - i(vout)\[2\]) / 0.02" "print conductance" ".endc" ".end"
    set folder [file join $::work half_$type]
    file mkdir $folder
    write_file $folder/.spiceinit [spice_init]
    write_file $folder/stack.sp "[join $lines \n]\n"
    set start [pwd]
    cd $folder
    catch {exec ngspice -b stack.sp 2>@1} log
    cd $start
    if {![regexp -line {^v\(middle\) = (\S+)} $log -> middle]
            || ![regexp -line {^conductance = (\S+)} $log -> conductance]} {
        error "ngspice gave no figures: [lindex [split $log \n] end]"
    }
    list [expr {abs($conductance)}] $middle
}

# The model's output conductance at the same node voltages, with each
# device's gsub in its own branch; and, to show what the substrate current
# does, the same without it
proc half_stack_model {design type output middle} {
    set sizes [dict get $design sizes]
    set figures [gomtra::sizer::evaluate $design [point $::hot_high]]
    set tables [gomtra::ota::tables $design [point $::hot_high]]
    set handle [dict get $tables $type]
    if {$type eq "n"} {
        set tail [dict get $figures tail_v]
        set lower [gomtra::ota::bias $handle [dict get $sizes pair l] \
            [expr {[dict get $figures vcmi] - $tail}] [expr {$middle - $tail}] $tail]
        set upper [gomtra::ota::bias $handle [dict get $sizes ncas l] \
            [expr {[dict get $figures vb1] - $middle}] [expr {$output - $middle}] $middle]
        lassign {pair ncas} low high
    } else {
        set lower [gomtra::ota::bias $handle [dict get $sizes load l] \
            [expr {5.5 - [dict get $figures vb3]}] [expr {5.5 - $middle}] 0]
        set upper [gomtra::ota::bias $handle [dict get $sizes pcas l] \
            [expr {$middle - [dict get $figures vb2]}] [expr {$middle - $output}] [expr {5.5 - $middle}]]
        lassign {load pcas} low high
    }
    set lower [gomtra::ota::signals $lower [gomtra::ota::width [dict get $sizes $low]]]
    set upper [gomtra::ota::signals $upper [gomtra::ota::width [dict get $sizes $high]]]
    set with [gomtra::ota::half_stack $lower $upper]
    dict set lower gsub 0.0
    dict set upper gsub 0.0
    list $with [gomtra::ota::half_stack $lower $upper]
}

# NMOS side with its output at the high edge of the swing, 3.0 + 0.1705 x
# 5.5 V, where its cascode has the most VDS; PMOS side at the low edge
test half-stack-nmos {NMOS half stack at the swing's high edge within 5 % of a DC sweep} -body {
    set design [committed_design]
    set output [expr {3.0 + 0.1705 * 5.5}]
    lassign [half_stack_sweep $design n $output] measured middle
    lassign [half_stack_model $design n $output $middle] model without
    list [expr {abs($model / $measured - 1) < 0.05}] [expr {$without / $measured < 0.6}]
} -result {1 1}

test half-stack-pmos {PMOS half stack at the swing's low edge within 5 % of a DC sweep} -body {
    set design [committed_design]
    set output [expr {3.0 - 0.1705 * 5.5}]
    lassign [half_stack_sweep $design p $output] measured middle
    lassign [half_stack_model $design p $output $middle] model without
    expr {abs($model / $measured - 1) < 0.05}
} -result 1

# phase margin: the worst pick, and the requirement just past and just
# inside what the sizes give

test phase-least-first {the lower phase margin comes first} -body {
    gomtra::sizer::worst {a {pm_deg 58.2} b {pm_deg 63.7}} pm_deg
} -result {a 58.2}

test phase-least-second {the lower phase margin comes second} -body {
    gomtra::sizer::worst {a {pm_deg 63.7} b {pm_deg 58.2}} pm_deg
} -result {b 58.2}

# A sizing input of design/ota.tcl with one pair size and one length per
# device, so that nothing the sizer may choose moves the phase margin, and
# its own phase requirement
proc fixed_input {name phase} {
    set text [read_file [file join $::root design ota.tcl]]
    append text "\nset lengths {pair {1} ncas {0.8} pcas {1} load {2} tail {2}}" \
        "\nset layout {finger 5 fingers 2 pair_group 12 most 36}" \
        "\nset phase_margin {min_deg $phase margin_deg 0}\n"
    set path [file join $::work $name.tcl]
    write_file $path $text
    return $path
}

proc run_sizer {path} {
    set out [file join $::work [file rootname [file tail $path]]]
    file mkdir $out
    set status [catch {exec tclsh [file join $::root gomtra gomtra.tcl] size $path -out $out \
        -points [list "ss_hot_low temp=125.0 vdd=3.0"] 2>[file join $out stderr]} stdout]
    list [expr {$status ? [lindex $::errorCode 2] : 0}] $stdout \
        [string trim [read_file [file join $out stderr]]] \
        [read_file [file join $out ota_predictions.csv]]
}

proc phase_of {predictions} {
    regexp -line {^ss_hot_low temp=125.0 vdd=3.0,pm_deg,(\S+)$} $predictions -> value
    return $value
}

test phase-requirement {the phase margin the fixed sizes give, with a loose requirement} -body {
    lassign [run_sizer [fixed_input loose 40]] status stdout stderr predictions
    set ::fixed_phase [phase_of $predictions]
    list $status [expr {$::fixed_phase > 50}]
} -result {0 1}

test phase-just-past {a requirement 0.05 degrees over that phase margin is missed} -body {
    lassign [run_sizer [fixed_input past [expr {$::fixed_phase + 0.05}]]] status stdout stderr predictions
    list $status [regexp -line {,miss\.phase\.pm_deg,} $predictions] $stderr
} -result {1 1 {gomtra: phase is missed and the sizing input does not name it as a known miss}}

test phase-just-inside {a requirement 0.05 degrees under it is met} -body {
    lassign [run_sizer [fixed_input inside [expr {$::fixed_phase - 0.05}]]] status stdout stderr predictions
    list $status [regexp -line {,miss\.} $predictions] $stderr
} -result {0 0 {}}

# messages in the requirement's unit

test message-gain-db {a gain miss prints in dB, with the goal bare and with its margin} -body {
    set path [fixed_input high_gain 40]
    write_file $path "[read_file $path]\nset gain {min_db 90 margin_db 6}\n"
    lassign [run_sizer $path] status stdout stderr predictions
    list $status [regexp -line {^gomtra: MISS gain: gain_(swing_)?db [0-9.]+ dB; goal 90 dB, 96 dB with its 6 dB margin, at ss_hot_low temp=125.0 vdd=3.0$} $stdout] \
        [regexp -line {,miss\.gain\.gain_(swing_)?db,[0-9.]+$} $predictions]
} -result {1 1 1}

test message-binding-agrees {the tail's binding point is the point of its settling miss} -body {
    set path [fixed_input slow_miss 40]
    write_file $path "[read_file $path]\nset settle {max_ns 3 margin 0.2 step_vdd 0.341 error 1e-3 tail_floor 0.9}\n"
    set out [file join $work slow_miss]
    file mkdir $out
    catch {exec tclsh [file join $root gomtra gomtra.tcl] size $path -out $out \
        -points [list "ss_hot_low temp=125.0 vdd=3.0" "ss_hot_low temp=125.0 vdd=5.5"] 2>/dev/null} stdout
    regexp -line {^gomtra: tail .* bound at (.*)$} $stdout -> bound
    regexp -line {^gomtra: MISS settle: .*, at (.*)$} $stdout -> missed
    list $bound $missed
} -result {{ss_hot_low temp=125.0 vdd=5.5} {ss_hot_low temp=125.0 vdd=5.5}}

cleanupTests
