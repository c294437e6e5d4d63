# The sizer's proof against ngspice
package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root gomtra proof.tcl]

set script [file join $root gomtra proof.tcl]
set scratch [file join $root build tests proof]
set point_a "tt temp=27.0 vdd=3.0"
set point_b "ss_hot_low temp=125.0 vdd=5.5"

# A copy of the two-point case: predictions.csv, points.txt, and the
# sign-off folders ac, op, step and swing, one for each bench
proc case {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases proof_predictions.csv] [file join $folder predictions.csv]
    file copy [file join $::cases proof_points.txt] [file join $folder points.txt]
    foreach part {ac op step swing} {
        file copy [file join $::cases proof_$part] [file join $folder $part]
    }
    return $folder
}

# Replaces text that must occur exactly once in the file
proc edit {path old new} {
    set text [read_file $path]
    set count 0
    set start 0
    while {[set at [string first $old $text $start]] >= 0} {
        incr count
        set start [expr {$at + 1}]
    }
    if {$count != 1} {
        error "'$old' occurs $count times in $path"
    }
    write_file $path [string map [list $old $new] $text]
}

proc run_log {folder bench point} {
    file join $folder [string range $bench 4 end] $bench [run_name $point] run.log
}

proc post_log {folder point} {
    file join $folder op ota_op [run_name $point] post.log
}

proc run_name {point} {
    regexp {^(\S+) temp=(\S+) vdd=(\S+)$} $point -> corner temperature supply
    return ${corner}_temp_${temperature}_vdd_$supply
}

# Runs the script; returns {exit-code output}
proc proof_exec {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    list $code $output
}

proc folders {folder} {
    lmap part {ac op step swing} {file join $folder $part}
}

# The proof of a case at its two points, by default on its own folders
proc proof {folder args} {
    if {[llength $args] == 0} {
        set args [folders $folder]
    }
    proof_exec --points [file join $folder points.txt] [file join $folder predictions.csv] {*}$args
}

# The proof of a case on the 42 points of sdm.limits.toml
proc proof_default {folder} {
    proof_exec [file join $folder predictions.csv] {*}[folders $folder]
}

# The exit code and the failure lines, with the case's folder as DIR
proc failures {folder result} {
    lassign $result code output
    set lines [lsearch -all -inline [split $output \n] "FAIL: *"]
    list $code {*}[string map [list $folder DIR] $lines]
}

proc worst {result figure} {
    set line [lsearch -inline -regexp [split [lindex $result 1] \n] "^$figure +\[-+\]"]
    regsub -all { +} $line " "
}

# predicted, measured and error of one figure at one point
proc row {result point figure} {
    foreach line [split [lindex $result 1] \n] {
        if {[string match "$point *" $line]} {
            set words [regexp -all -inline {\S+} [string range $line [string length $point] end]]
            if {[lindex $words 0] eq $figure} {
                return [lrange $words 1 end]
            }
        }
    }
}

# grid

test proof-grid-default {42 points: the 7 corners of sdm.limits.toml, each at 3 temperatures and 2 supplies} -body {
    set points [proof::grid [file join $root signoff sdm.limits.toml]]
    list [llength $points] [llength [lsort -unique $points]] [lindex $points 0] [lindex $points 5] [lindex $points end]
} -result {42 42 {tt temp=-40.0 vdd=3.0} {tt temp=125.0 vdd=5.5} {ff_cold_high temp=125.0 vdd=5.5}}

test proof-grid-corners {the corners in the order of the limits file} -body {
    proof::corners [file join $root signoff sdm.limits.toml]
} -result {tt ss_cold_low ss_hot_low ff_hot_low fs_cold_low sf_hot_high ff_cold_high}

test proof-grid-default-run {without --points, the two-point case misses 40 of the 42 points in each bench} -body {
    set folder [case default-grid]
    set result [proof_default $folder]
    set lines [lrange [failures $folder $result] 1 end]
    list [lindex $result 0] \
        [llength [lsearch -all $lines "FAIL: no predictions at *"]] \
        [llength [lsearch -all $lines "FAIL: no ota_ac run at *"]] \
        [llength [lsearch -all $lines "FAIL: no ota_op run at *"]] \
        [llength [lsearch -all $lines "FAIL: no ota_step run at *"]] \
        [llength [lsearch -all $lines "FAIL: no ota_swing run at *"]] \
        [llength $lines] \
        [lsearch -exact $lines "FAIL: no ota_swing run at tt temp=-40.0 vdd=3.0"]
} -match regexp -result {^1 40 40 40 40 40 200 [0-9]+$}

test proof-grid-unreadable {a limits file that is not there fails} -body {
    set folder [case no-limits]
    lassign [proof_exec --limits [file join $folder nokit.limits.toml] \
        [file join $folder predictions.csv] {*}[folders $folder]] code output
    list $code [string map [list $folder DIR] $output]
} -result {1 {FAIL: can't read the corners: couldn't open "DIR/nokit.limits.toml": no such file or directory
proof: failed, the grid can't be read}}

test proof-grid-no-corners {a limits file without corners fails} -body {
    set folder [case no-corners]
    write_file [file join $folder empty.limits.toml] "kind = \"analog\"\nkit = \"sky130\"\n"
    lassign [proof_exec --limits [file join $folder empty.limits.toml] \
        [file join $folder predictions.csv] {*}[folders $folder]] code output
    list $code [string map [list $folder DIR] $output]
} -result {1 {FAIL: DIR/empty.limits.toml holds no [[corner]]
proof: failed, the grid can't be read}}

test proof-points-garbled {a listed point that is not in the point form fails} -body {
    set folder [case points-garbled]
    edit [file join $folder points.txt] "tt temp=27.0 vdd=3.0" "tt temp=27 vdd=3.0"
    failures $folder [proof $folder]
} -result {1 {FAIL: DIR/points.txt line 1: 'tt temp=27 vdd=3.0' is not a point like 'tt temp=27.0 vdd=3.0'}}

test proof-usage {no arguments, or --points with --limits, is a usage error} -body {
    list [lindex [proof_exec] 0] [lindex [proof_exec --points a --limits b c d] 0]
} -result {2 2}

# within the limits

test proof-pass {the committed case is within every limit} -body {
    set folder [case pass]
    set result [proof $folder]
    lassign $result code output
    list $code [llength [lsearch -all [split $output \n] "tt temp=27.0 vdd=3.0 *"]] \
        [llength [lsearch -all [split $output \n] "ss_hot_low temp=125.0 vdd=5.5 *"]] \
        [lindex [split $output \n] end]
} -result {0 16 16 {proof: passed, 16 figures within their limits at 2 points}}

test proof-gain-ratio {gain is compared as a ratio: 60 dB measured is 1000} -body {
    row [proof [case gain-ratio]] $point_a gain
} -result {1050 1000 +5.00 %}

test proof-margin-from-post {a margin comes from post.log} -body {
    row [proof [case margin-from-post]] $point_b ncas_margin
} -result {1.15 1.2 -4.17 %}

test proof-swing-ratio {gain_swing is compared as a ratio: 80 dB measured is 10000} -body {
    row [proof [case swing-ratio]] $point_b gain_swing
} -result {9200 10000 -8.00 %}

test proof-phase-degrees {pm_deg is compared in degrees} -body {
    row [proof [case phase-degrees]] $point_a pm_deg
} -result {74.2 75.44 -1.24 deg}

test proof-settle-names {settle_1v_ns meets the bench's settle_ns, settle_floor_ns its settle_real_ns, and the predicted settle_ns is not compared} -body {
    set folder [case settle-names]
    edit [file join $folder predictions.csv] "$point_a,settle_ns,21.7" "$point_a,settle_ns,99"
    set result [proof $folder]
    list [lindex $result 0] [row $result $point_a settle_1v_ns] [row $result $point_a settle_floor_ns] \
        [row $result $point_a settle_ns]
} -result {0 {21 20 +5.00 %} {26 25 +4.00 %} {}}

# 20 % of the measured value

test proof-relative-over-high {ugf_mhz 20.1 % high fails} -body {
    set folder [case relative-over-high]
    edit [file join $folder predictions.csv] "$point_a,ugf_mhz,190" "$point_a,ugf_mhz,240.2"
    failures $folder [proof $folder]
} -result {1 {FAIL: ugf_mhz at tt temp=27.0 vdd=3.0: predicted 240.2, measured 200, +20.10 % (limit 20 %)}}

test proof-relative-under-high {ugf_mhz 19.9 % high passes} -body {
    set folder [case relative-under-high]
    edit [file join $folder predictions.csv] "$point_a,ugf_mhz,190" "$point_a,ugf_mhz,239.8"
    failures $folder [proof $folder]
} -result 0

test proof-relative-over-low {ugf_mhz 20.1 % low fails} -body {
    set folder [case relative-over-low]
    edit [file join $folder predictions.csv] "$point_a,ugf_mhz,190" "$point_a,ugf_mhz,159.8"
    failures $folder [proof $folder]
} -result {1 {FAIL: ugf_mhz at tt temp=27.0 vdd=3.0: predicted 159.8, measured 200, -20.10 % (limit 20 %)}}

test proof-relative-under-low {ugf_mhz 19.9 % low passes} -body {
    set folder [case relative-under-low]
    edit [file join $folder predictions.csv] "$point_a,ugf_mhz,190" "$point_a,ugf_mhz,160.2"
    failures $folder [proof $folder]
} -result 0

test proof-gain-over {a gain of 1201 against 60 dB fails} -body {
    set folder [case gain-over]
    edit [file join $folder predictions.csv] "$point_a,gain,1050" "$point_a,gain,1201"
    failures $folder [proof $folder]
} -result {1 {FAIL: gain at tt temp=27.0 vdd=3.0: predicted 1201, measured 1000, +20.10 % (limit 20 %)}}

test proof-gain-under {a gain of 801 against 60 dB passes} -body {
    set folder [case gain-under]
    edit [file join $folder predictions.csv] "$point_a,gain,1050" "$point_a,gain,801"
    failures $folder [proof $folder]
} -result 0

test proof-margin-over {a tail margin 20.1 % above post.log's fails} -body {
    set folder [case margin-over]
    edit [file join $folder predictions.csv] "$point_b,tail_margin,0.41" "$point_b,tail_margin,0.4804"
    failures $folder [proof $folder]
} -result {1 {FAIL: tail_margin at ss_hot_low temp=125.0 vdd=5.5: predicted 0.4804, measured 0.4, +20.10 % (limit 20 %)}}

test proof-margin-under {a tail margin 19.9 % below post.log's passes} -body {
    set folder [case margin-under]
    edit [file join $folder predictions.csv] "$point_b,tail_margin,0.41" "$point_b,tail_margin,0.3204"
    failures $folder [proof $folder]
} -result 0

test proof-measured-zero {a measured margin of 0 against a predicted 0.26 fails} -body {
    set folder [case measured-zero]
    edit [post_log $folder $point_a] "tail_margin = 0.25" "tail_margin = 0"
    failures $folder [proof $folder]
} -result {1 {FAIL: tail_margin at tt temp=27.0 vdd=3.0: predicted 0.26, measured 0, +inf % (limit 20 %)}}

# 20 mV on the bias voltages

test proof-bias-over-high {vb1 21 mV high fails} -body {
    set folder [case bias-over-high]
    edit [file join $folder predictions.csv] "$point_a,vb1,2.005" "$point_a,vb1,2.021"
    failures $folder [proof $folder]
} -result {1 {FAIL: vb1 at tt temp=27.0 vdd=3.0: predicted 2.021, measured 2, +21.00 mV (limit 20 mV)}}

test proof-bias-under-high {vb1 19 mV high passes} -body {
    set folder [case bias-under-high]
    edit [file join $folder predictions.csv] "$point_a,vb1,2.005" "$point_a,vb1,2.019"
    failures $folder [proof $folder]
} -result 0

test proof-bias-over-low {vb1 21 mV low fails} -body {
    set folder [case bias-over-low]
    edit [file join $folder predictions.csv] "$point_a,vb1,2.005" "$point_a,vb1,1.979"
    failures $folder [proof $folder]
} -result {1 {FAIL: vb1 at tt temp=27.0 vdd=3.0: predicted 1.979, measured 2, -21.00 mV (limit 20 mV)}}

test proof-bias-under-low {vb1 19 mV low passes} -body {
    set folder [case bias-under-low]
    edit [file join $folder predictions.csv] "$point_a,vb1,2.005" "$point_a,vb1,1.981"
    failures $folder [proof $folder]
} -result 0

# 20 % on the gain at the swing

test proof-swing-over-high {gain_swing 20.1 % above 60 dB fails} -body {
    set folder [case swing-over-high]
    edit [file join $folder predictions.csv] "$point_a,gain_swing,950" "$point_a,gain_swing,1201"
    failures $folder [proof $folder]
} -result {1 {FAIL: gain_swing at tt temp=27.0 vdd=3.0: predicted 1201, measured 1000, +20.10 % (limit 20 %)}}

test proof-swing-under-high {gain_swing 19.9 % above 60 dB passes} -body {
    set folder [case swing-under-high]
    edit [file join $folder predictions.csv] "$point_a,gain_swing,950" "$point_a,gain_swing,1199"
    failures $folder [proof $folder]
} -result 0

test proof-swing-over-low {gain_swing 20.1 % below 60 dB fails} -body {
    set folder [case swing-over-low]
    edit [file join $folder predictions.csv] "$point_a,gain_swing,950" "$point_a,gain_swing,799"
    failures $folder [proof $folder]
} -result {1 {FAIL: gain_swing at tt temp=27.0 vdd=3.0: predicted 799, measured 1000, -20.10 % (limit 20 %)}}

test proof-swing-under-low {gain_swing 19.9 % below 60 dB passes} -body {
    set folder [case swing-under-low]
    edit [file join $folder predictions.csv] "$point_a,gain_swing,950" "$point_a,gain_swing,801"
    failures $folder [proof $folder]
} -result 0

# 5 degrees on the phase margin

test proof-phase-over-high {pm_deg 5.1 degrees high fails} -body {
    set folder [case phase-over-high]
    edit [file join $folder predictions.csv] "$point_a,pm_deg,74.2" "$point_a,pm_deg,80.54"
    failures $folder [proof $folder]
} -result {1 {FAIL: pm_deg at tt temp=27.0 vdd=3.0: predicted 80.54, measured 75.44, +5.10 deg (limit 5 deg)}}

test proof-phase-under-high {pm_deg 4.9 degrees high passes} -body {
    set folder [case phase-under-high]
    edit [file join $folder predictions.csv] "$point_a,pm_deg,74.2" "$point_a,pm_deg,80.34"
    failures $folder [proof $folder]
} -result 0

test proof-phase-over-low {pm_deg 5.1 degrees low fails} -body {
    set folder [case phase-over-low]
    edit [file join $folder predictions.csv] "$point_a,pm_deg,74.2" "$point_a,pm_deg,70.34"
    failures $folder [proof $folder]
} -result {1 {FAIL: pm_deg at tt temp=27.0 vdd=3.0: predicted 70.34, measured 75.44, -5.10 deg (limit 5 deg)}}

test proof-phase-under-low {pm_deg 4.9 degrees low passes} -body {
    set folder [case phase-under-low]
    edit [file join $folder predictions.csv] "$point_a,pm_deg,74.2" "$point_a,pm_deg,70.54"
    failures $folder [proof $folder]
} -result 0

# 10 % on settling

test proof-settle-1v-over-high {settle_1v_ns 10.1 % high fails} -body {
    set folder [case settle-1v-over-high]
    edit [file join $folder predictions.csv] "$point_a,settle_1v_ns,21" "$point_a,settle_1v_ns,22.02"
    failures $folder [proof $folder]
} -result {1 {FAIL: settle_1v_ns at tt temp=27.0 vdd=3.0: predicted 22.02, measured 20, +10.10 % (limit 10 %)}}

test proof-settle-1v-under-high {settle_1v_ns 9.9 % high passes} -body {
    set folder [case settle-1v-under-high]
    edit [file join $folder predictions.csv] "$point_a,settle_1v_ns,21" "$point_a,settle_1v_ns,21.98"
    failures $folder [proof $folder]
} -result 0

test proof-settle-1v-over-low {settle_1v_ns 10.1 % low fails} -body {
    set folder [case settle-1v-over-low]
    edit [file join $folder predictions.csv] "$point_a,settle_1v_ns,21" "$point_a,settle_1v_ns,17.98"
    failures $folder [proof $folder]
} -result {1 {FAIL: settle_1v_ns at tt temp=27.0 vdd=3.0: predicted 17.98, measured 20, -10.10 % (limit 10 %)}}

test proof-settle-1v-under-low {settle_1v_ns 9.9 % low passes} -body {
    set folder [case settle-1v-under-low]
    edit [file join $folder predictions.csv] "$point_a,settle_1v_ns,21" "$point_a,settle_1v_ns,18.02"
    failures $folder [proof $folder]
} -result 0

test proof-settle-floor-over-high {settle_floor_ns 10.1 % high fails} -body {
    set folder [case settle-floor-over-high]
    edit [file join $folder predictions.csv] "$point_b,settle_floor_ns,31" "$point_b,settle_floor_ns,33.03"
    failures $folder [proof $folder]
} -result {1 {FAIL: settle_floor_ns at ss_hot_low temp=125.0 vdd=5.5: predicted 33.03, measured 30, +10.10 % (limit 10 %)}}

test proof-settle-floor-under-high {settle_floor_ns 9.9 % high passes} -body {
    set folder [case settle-floor-under-high]
    edit [file join $folder predictions.csv] "$point_b,settle_floor_ns,31" "$point_b,settle_floor_ns,32.97"
    failures $folder [proof $folder]
} -result 0

test proof-settle-floor-over-low {settle_floor_ns 10.1 % low fails} -body {
    set folder [case settle-floor-over-low]
    edit [file join $folder predictions.csv] "$point_b,settle_floor_ns,31" "$point_b,settle_floor_ns,26.97"
    failures $folder [proof $folder]
} -result {1 {FAIL: settle_floor_ns at ss_hot_low temp=125.0 vdd=5.5: predicted 26.97, measured 30, -10.10 % (limit 10 %)}}

test proof-settle-floor-under-low {settle_floor_ns 9.9 % low passes} -body {
    set folder [case settle-floor-under-low]
    edit [file join $folder predictions.csv] "$point_b,settle_floor_ns,31" "$point_b,settle_floor_ns,27.03"
    failures $folder [proof $folder]
} -result 0

# worst point

test proof-worst-second {ugf_mhz +10 % then -15 %, vb2 +12 mV then -8 mV} -body {
    set folder [case worst-second]
    set predictions [file join $folder predictions.csv]
    edit $predictions "$point_a,ugf_mhz,190" "$point_a,ugf_mhz,220"
    edit $predictions "$point_b,ugf_mhz,156" "$point_b,ugf_mhz,127.5"
    edit $predictions "$point_a,vb2,1.296" "$point_a,vb2,1.312"
    edit $predictions "$point_b,vb2,2.004" "$point_b,vb2,1.992"
    set result [proof $folder]
    list [lindex $result 0] [worst $result ugf_mhz] [worst $result vb2]
} -result {0 {ugf_mhz -15.00 % at ss_hot_low temp=125.0 vdd=5.5 (limit 20 %)} {vb2 +12.00 mV at tt temp=27.0 vdd=3.0 (limit 20 mV)}}

test proof-worst-first {ugf_mhz -15 % then +10 %, vb2 -8 mV then +12 mV} -body {
    set folder [case worst-first]
    set predictions [file join $folder predictions.csv]
    edit $predictions "$point_a,ugf_mhz,190" "$point_a,ugf_mhz,170"
    edit $predictions "$point_b,ugf_mhz,156" "$point_b,ugf_mhz,165"
    edit $predictions "$point_a,vb2,1.296" "$point_a,vb2,1.292"
    edit $predictions "$point_b,vb2,2.004" "$point_b,vb2,2.012"
    set result [proof $folder]
    list [lindex $result 0] [worst $result ugf_mhz] [worst $result vb2]
} -result {0 {ugf_mhz -15.00 % at tt temp=27.0 vdd=3.0 (limit 20 %)} {vb2 +12.00 mV at ss_hot_low temp=125.0 vdd=5.5 (limit 20 mV)}}

test proof-worst-new-second {the new figures, each worse at the second point} -body {
    set folder [case worst-new-second]
    set predictions [file join $folder predictions.csv]
    edit $predictions "$point_a,gain_swing,950" "$point_a,gain_swing,1100"
    edit $predictions "$point_b,gain_swing,9200" "$point_b,gain_swing,8500"
    edit $predictions "$point_a,pm_deg,74.2" "$point_a,pm_deg,77.44"
    edit $predictions "$point_b,pm_deg,76.8" "$point_b,pm_deg,72.44"
    edit $predictions "$point_b,settle_1v_ns,23" "$point_b,settle_1v_ns,22.08"
    edit $predictions "$point_a,settle_floor_ns,26" "$point_a,settle_floor_ns,26.5"
    edit $predictions "$point_b,settle_floor_ns,31" "$point_b,settle_floor_ns,27.9"
    set result [proof $folder]
    list [lindex $result 0] [worst $result gain_swing] [worst $result pm_deg] \
        [worst $result settle_1v_ns] [worst $result settle_floor_ns]
} -result {0 {gain_swing -15.00 % at ss_hot_low temp=125.0 vdd=5.5 (limit 20 %)} {pm_deg -3.00 deg at ss_hot_low temp=125.0 vdd=5.5 (limit 5 deg)} {settle_1v_ns -8.00 % at ss_hot_low temp=125.0 vdd=5.5 (limit 10 %)} {settle_floor_ns -7.00 % at ss_hot_low temp=125.0 vdd=5.5 (limit 10 %)}}

test proof-worst-new-first {the new figures, each worse at the first point} -body {
    set folder [case worst-new-first]
    set predictions [file join $folder predictions.csv]
    edit $predictions "$point_a,gain_swing,950" "$point_a,gain_swing,850"
    edit $predictions "$point_b,gain_swing,9200" "$point_b,gain_swing,11000"
    edit $predictions "$point_a,pm_deg,74.2" "$point_a,pm_deg,72.44"
    edit $predictions "$point_b,pm_deg,76.8" "$point_b,pm_deg,77.44"
    edit $predictions "$point_a,settle_1v_ns,21" "$point_a,settle_1v_ns,18.4"
    edit $predictions "$point_b,settle_1v_ns,23" "$point_b,settle_1v_ns,25.2"
    edit $predictions "$point_a,settle_floor_ns,26" "$point_a,settle_floor_ns,23.25"
    edit $predictions "$point_b,settle_floor_ns,31" "$point_b,settle_floor_ns,31.8"
    set result [proof $folder]
    list [lindex $result 0] [worst $result gain_swing] [worst $result pm_deg] \
        [worst $result settle_1v_ns] [worst $result settle_floor_ns]
} -result {0 {gain_swing -15.00 % at tt temp=27.0 vdd=3.0 (limit 20 %)} {pm_deg -3.00 deg at tt temp=27.0 vdd=3.0 (limit 5 deg)} {settle_1v_ns -8.00 % at tt temp=27.0 vdd=3.0 (limit 10 %)} {settle_floor_ns -7.00 % at tt temp=27.0 vdd=3.0 (limit 10 %)}}

# missing points

test proof-missing-run {a point without its ota_op run fails} -body {
    set folder [case missing-run]
    file delete -force [file dirname [run_log $folder ota_op $point_b]]
    failures $folder [proof $folder]
} -result {1 {FAIL: no ota_op run at ss_hot_low temp=125.0 vdd=5.5}}

test proof-missing-point-predictions {a point without predictions fails} -body {
    set folder [case missing-point-predictions]
    set path [file join $folder predictions.csv]
    write_file $path [join [lsearch -all -inline -not [split [read_file $path] \n] "$point_b,*"] \n]
    failures $folder [proof $folder]
} -result {1 {FAIL: no predictions at ss_hot_low temp=125.0 vdd=5.5}}

test proof-missing-prediction {a figure without its prediction at one point fails} -body {
    set folder [case missing-prediction]
    edit [file join $folder predictions.csv] "$point_a,vb2,1.296\n" ""
    failures $folder [proof $folder]
} -result {1 {FAIL: no prediction of vb2 at tt temp=27.0 vdd=3.0}}

test proof-run-without-prediction {a run at a point off the grid fails} -body {
    set folder [case run-without-prediction]
    file copy [file dirname [run_log $folder ota_ac $point_a]] [file join $folder ac ota_ac ff_hot_low_temp_-40.0_vdd_3.0]
    failures $folder [proof $folder]
} -result {1 {FAIL: DIR/ac/ota_ac/ff_hot_low_temp_-40.0_vdd_3.0: the run at ff_hot_low temp=-40.0 vdd=3.0 has no prediction, as it is not a grid point}}

test proof-prediction-off-grid {a prediction at a point off the grid fails} -body {
    set folder [case prediction-off-grid]
    set path [file join $folder predictions.csv]
    write_file $path "[read_file $path]ff_hot_low temp=-40.0 vdd=3.0,gain,2000\n"
    failures $folder [proof $folder]
} -result {1 {FAIL: DIR/predictions.csv line 39: gain at ff_hot_low temp=-40.0 vdd=3.0, which is not a grid point, has no run}}

test proof-misnamed-run {a run folder not named CORNER_temp_T_vdd_V fails} -body {
    set folder [case misnamed-run]
    file mkdir [file join $folder ac ota_ac tt_27]
    failures $folder [proof $folder]
} -result {1 {FAIL: DIR/ac/ota_ac/tt_27: not a run folder named CORNER_temp_T_vdd_V}}

test proof-second-run {the same point in two folders fails} -body {
    set folder [case second-run]
    file copy [file join $folder ac] [file join $folder ac2]
    failures $folder [proof $folder {*}[folders $folder] [file join $folder ac2]]
} -result {1 {FAIL: DIR/ac2/ota_ac/ss_hot_low_temp_125.0_vdd_5.5: a second ota_ac run at ss_hot_low temp=125.0 vdd=5.5, beside DIR/ac/ota_ac/ss_hot_low_temp_125.0_vdd_5.5} {FAIL: DIR/ac2/ota_ac/tt_temp_27.0_vdd_3.0: a second ota_ac run at tt temp=27.0 vdd=3.0, beside DIR/ac/ota_ac/tt_temp_27.0_vdd_3.0}}

# garbled or missing measurements

test proof-garbled-value {gain_db = 7O.1 fails} -body {
    set folder [case garbled-value]
    edit [run_log $folder ota_ac $point_a] "gain_db             =  6.000000e+01" "gain_db = 7O.1"
    failures $folder [proof $folder]
} -result {1 {FAIL: DIR/ac/ota_ac/tt_temp_27.0_vdd_3.0/run.log line 20: gain_db = 7O.1 is not a number}}

test proof-garbled-tail {a value with words after it fails} -body {
    set folder [case garbled-tail]
    edit [run_log $folder ota_ac $point_b] "ugf_mhz = 150" "ugf_mhz = 150 MHz"
    failures $folder [proof $folder]
} -result {1 {FAIL: DIR/ac/ota_ac/ss_hot_low_temp_125.0_vdd_5.5/run.log line 23: ugf_mhz = 150 MHz is not a number}}

test proof-failed-measure {gain_db = failed fails} -body {
    set folder [case failed-measure]
    edit [run_log $folder ota_ac $point_b] "gain_db             =  8.000000e+01" "gain_db = failed"
    failures $folder [proof $folder]
} -result {1 {FAIL: DIR/ac/ota_ac/ss_hot_low_temp_125.0_vdd_5.5/run.log line 20: gain_db = failed is not a number}}

test proof-missing-figure {a run.log without vb1_v fails} -body {
    set folder [case missing-figure]
    edit [run_log $folder ota_op $point_b] "vb1_v = 4.0\n" ""
    failures $folder [proof $folder]
} -result {1 {FAIL: DIR/op/ota_op/ss_hot_low_temp_125.0_vdd_5.5/run.log: no line 'vb1_v = VALUE'}}

test proof-figure-twice {a figure printed twice fails} -body {
    set folder [case figure-twice]
    edit [post_log $folder $point_a] "load_margin = 0.25\n" "load_margin = 0.25\nload_margin = 0.31\n"
    failures $folder [proof $folder]
} -result {1 {FAIL: DIR/op/ota_op/tt_temp_27.0_vdd_3.0/post.log: load_margin is printed 2 times (lines 5, 6)}}

test proof-missing-settle-real {a step run.log without settle_real_ns fails} -body {
    set folder [case missing-settle-real]
    edit [run_log $folder ota_step $point_a] "settle_real_ns = 25\n" ""
    failures $folder [proof $folder]
} -result {1 {FAIL: DIR/step/ota_step/tt_temp_27.0_vdd_3.0/run.log: no line 'settle_real_ns = VALUE'}}

test proof-garbled-phase {pm_deg = 7S.44 fails} -body {
    set folder [case garbled-phase]
    edit [run_log $folder ota_ac $point_b] "pm_deg = 75.44" "pm_deg = 7S.44"
    failures $folder [proof $folder]
} -result {1 {FAIL: DIR/ac/ota_ac/ss_hot_low_temp_125.0_vdd_5.5/run.log line 24: pm_deg = 7S.44 is not a number}}

test proof-missing-post-log {a run without the post.log that the margins need fails} -body {
    set folder [case missing-post-log]
    file delete [post_log $folder $point_a]
    failures $folder [proof $folder]
} -result {1 {FAIL: DIR/op/ota_op/tt_temp_27.0_vdd_3.0: no post.log, which tail_margin, pair_margin, ncas_margin, pcas_margin, load_margin, ncas_swing_margin, pcas_swing_margin come from}}

test proof-missing-run-log {a run without its run.log fails} -body {
    set folder [case missing-run-log]
    file delete [run_log $folder ota_ac $point_b]
    failures $folder [proof $folder]
} -result {1 {FAIL: DIR/ac/ota_ac/ss_hot_low_temp_125.0_vdd_5.5: no run.log, which gain_db, ugf_mhz, pm_deg come from}}

test proof-ngspice-error {an ngspice error in run.log voids the run} -body {
    set folder [case ngspice-error]
    edit [run_log $folder ota_ac $point_a] "No. of Data Rows : 501\n" "No. of Data Rows : 501\nError: singular matrix:  check node xdut.tail\n"
    failures $folder [proof $folder]
} -result {1 {FAIL: DIR/ac/ota_ac/tt_temp_27.0_vdd_3.0/run.log line 20: an error voids the run: Error: singular matrix:  check node xdut.tail}}

# missing folders

test proof-missing-folder {a sign-off folder that is not there fails} -body {
    set folder [case missing-folder]
    failures $folder [proof $folder [file join $folder ac] [file join $folder nothing]]
} -result {1 {FAIL: DIR/nothing: no such folder}}

test proof-folder-without-benches {a folder without any bench's runs fails} -body {
    set folder [case folder-without-benches]
    failures $folder [proof $folder [file join $folder ac] [file join $folder op ota_op]]
} -result {1 {FAIL: DIR/op/ota_op: no run folders of ota_ac, ota_op, ota_step or ota_swing}}

test proof-missing-bench {only ota_ac among the folders fails for each other bench} -body {
    set folder [case missing-bench]
    failures $folder [proof $folder [file join $folder ac]]
} -result {1 {FAIL: no ota_op runs in DIR/ac} {FAIL: no ota_step runs in DIR/ac} {FAIL: no ota_swing runs in DIR/ac}}

# garbled or missing predictions

test proof-garbled-prediction {a prediction of 1O50 fails} -body {
    set folder [case garbled-prediction]
    edit [file join $folder predictions.csv] "$point_a,gain,1050" "$point_a,gain,1O50"
    failures $folder [proof $folder]
} -result {1 {FAIL: DIR/predictions.csv line 3: gain at tt temp=27.0 vdd=3.0 is '1O50', not a number}}

test proof-prediction-columns {a prediction with two columns fails} -body {
    set folder [case prediction-columns]
    edit [file join $folder predictions.csv] "$point_b,vcmi,2.497" "$point_b,vcmi"
    failures $folder [proof $folder]
} -result {1 {FAIL: DIR/predictions.csv line 36: 2 columns, not 3: 'ss_hot_low temp=125.0 vdd=5.5,vcmi'}}

test proof-ignored-row-columns {an ignored row with four columns fails too} -body {
    set folder [case ignored-row-columns]
    edit [file join $folder predictions.csv] "miss.ota_settle,31.2" "miss.ota_settle,31.2,ns"
    failures $folder [proof $folder]
} -result {1 {FAIL: DIR/predictions.csv line 38: 4 columns, not 3: 'sf_hot_high temp=-40.0 vdd=5.5,miss.ota_settle,31.2,ns'}}

test proof-prediction-point {a point without its decimals fails, and its figure is then missing} -body {
    set folder [case prediction-point]
    edit [file join $folder predictions.csv] "$point_a,pair_margin" "tt temp=27 vdd=3,pair_margin"
    failures $folder [proof $folder]
} -result {1 {FAIL: DIR/predictions.csv line 11: 'tt temp=27 vdd=3' is not a point like 'tt temp=27.0 vdd=3.0'} {FAIL: no prediction of pair_margin at tt temp=27.0 vdd=3.0}}

test proof-second-prediction {a figure predicted twice at a point fails} -body {
    set folder [case second-prediction]
    edit [file join $folder predictions.csv] "$point_b,vb1,3.993\n" "$point_b,vb1,3.993\n$point_b,vb1,3.991\n"
    failures $folder [proof $folder]
} -result {1 {FAIL: DIR/predictions.csv line 35: a second vb1 at ss_hot_low temp=125.0 vdd=5.5}}

test proof-no-header {predictions without the header line fail} -body {
    set folder [case no-header]
    edit [file join $folder predictions.csv] "point,figure,value\n" ""
    failures $folder [proof $folder]
} -result {1 {FAIL: DIR/predictions.csv line 2: no header 'point,figure,value' before the first row}}

test proof-no-first-line {predictions without the generator's line fail} -body {
    set folder [case no-first-line]
    edit [file join $folder predictions.csv] "# generated by hand as a case for tests/proof.test\n" ""
    failures $folder [proof $folder]
} -result {1 {FAIL: DIR/predictions.csv line 1: the first line does not name its generator ('# generated by ...')}}

test proof-no-predictions {a predictions file that is not there fails} -body {
    set folder [case no-predictions]
    file delete [file join $folder predictions.csv]
    failures $folder [proof $folder]
} -result {1 {FAIL: can't read the predictions: couldn't open "DIR/predictions.csv": no such file or directory}}

cleanupTests
