# The sizer: its grid, its worst-point picks, its errors and its misses
package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path $root
package require gomtra
source [file join $root gomtra sizer.tcl]

set work [file join $root build tests sizer]
file delete -force $work
file mkdir $work
set slowest "ss_hot_low temp=125.0 vdd=3.0"

# Corners, temperatures and supplies of the OTA rows in the limits file
proc limits_grid {path} {
    set corners {}
    set corner {}
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "\[\[corner\]\]" || [string match {\[*} $line]} {
            if {[dict size $corner]} {
                lappend corners $corner
            }
            set corner {}
            if {$line eq "\[\[corner\]\]"} {
                set corner [dict create res nom cap nom]
            }
            continue
        }
        if {[dict size $corner] && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set corner $key $value
        }
    }
    set rows [regexp -all -inline {name = "ota_\w+"[^\[]*at = \{temp = \[([^\]]*)\], vdd = \[([^\]]*)\]\}} \
        [read_file $path]]
    list $corners $rows
}

# A sizing input made of design/ota.tcl and the overrides of cases
proc input {name args} {
    set text [read_file [file join $::root design ota.tcl]]
    foreach case $args {
        append text \n [read_file [file join $::cases $case]]
    }
    set path [file join $::work $name.tcl]
    write_file $path $text
    return $path
}

# Runs the command line; returns {status stdout stderr}
proc sizer {input args} {
    set out [file join $::work [file rootname [file tail $input]]]
    file mkdir $out
    set status [catch {exec tclsh [file join $::root gomtra gomtra.tcl] size $input -out $out \
        {*}$args 2>[file join $out stderr]} stdout]
    list [expr {$status ? [lindex $::errorCode 2] : 0}] $stdout [string trim [read_file [file join $out stderr]]]
}

proc predictions {input} {
    set path [file join $::work [file rootname [file tail $input]] ota_predictions.csv]
    lrange [split [string trim [read_file $path]] \n] 2 end
}

# a folder of links to the built tables, less the files that match omit
proc tables_without {name omit} {
    set folder [file join $::work $name]
    file mkdir $folder
    foreach path [glob -directory [file join $::root build tables] *.tbl.*] {
        if {![string match $omit [file tail $path]]} {
            file link -symbolic [file join $folder [file tail $path]] $path
        }
    }
    return $folder
}

# grid

test grid-equals-limits {the sizer's corners and ranges are those of the limits file} -body {
    lassign [limits_grid [file join $root signoff sdm.limits.toml]] corners rows
    set theirs {}
    foreach corner $corners {
        lappend theirs [dict get $corner name] [dict get $corner process] \
            [dict get $corner res] [dict get $corner cap]
    }
    set ranges [lsort -unique [lmap {whole temps supplies} $rows {
        list [lmap value [split $temps ,] {expr {double($value)}}] \
            [lmap value [split $supplies ,] {expr {double($value)}}]
    }]]
    list [expr {$theirs eq [string trim [regsub -all {\s+} $gomtra::corners " "]]}] \
        [expr {[llength $rows] >= 6}] $ranges
} -result [list 1 1 [list [list {-40.0 27.0 125.0} {3.0 5.5}]]]

test grid-points {42 points, named as signoff names them} -body {
    set points [gomtra::grid]
    list [llength $points] [dict get [lindex $points 0] name] [dict get [lindex $points end] name]
} -result {42 {tt temp=-40.0 vdd=3.0} {ff_cold_high temp=125.0 vdd=5.5}}

# worst-point picks

test worst-least-first {the least value comes first} -body {
    gomtra::sizer::worst {a {gain 900} b {gain 1100}} gain
} -result {a 900}

test worst-least-second {the least value comes second} -body {
    gomtra::sizer::worst {a {gain 1100} b {gain 900}} gain
} -result {b 900}

test worst-greatest-first {the greatest value comes first} -body {
    gomtra::sizer::worst {a {settle_ns 26} b {settle_ns 24}} settle_ns greatest
} -result {a 26}

test worst-greatest-second {the greatest value comes second} -body {
    gomtra::sizer::worst {a {settle_ns 24} b {settle_ns 26}} settle_ns greatest
} -result {b 26}

# input errors: one line that names the input, and where it applies, the
# grid point and the figure

test error-unknown-device {a device the tables don't hold} -body {
    lassign [sizer [input unknown_device sizer_unknown_device.tcl] -points [list $slowest]] status stdout stderr
    list $status [llength [split [string trim $stderr] \n]] $stderr
} -match glob -result "2 1 {gomtra: */unknown_device.tcl: at ss_hot_low temp=125.0 vdd=3.0, the device tables: load_tables: unknown device 'nfet_nokit'*}"

test error-nokit {a kit that is not on this machine} -body {
    lassign [sizer [input nokit sizer_nokit.tcl] -points [list $slowest]] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */nokit.tcl: kit 'nokit' is not one the tables are built for (sky130A)}"

test error-missing-corner {tables without the ss corner} -body {
    set tables [tables_without no_ss *_ss_*]
    lassign [sizer [input missing_corner] -points [list $slowest] -tables $tables] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */missing_corner.tcl: at ss_hot_low temp=125.0 vdd=3.0, the device tables: load_tables: no table for nfet_g5v0d10v5 at corner ss, 125 C, 3.0 V*}"

test error-missing-temperature {tables without 125 C} -body {
    set tables [tables_without no_hot *_t125_*]
    lassign [sizer [input missing_temperature] -points [list $slowest] -tables $tables] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */missing_temperature.tcl: at ss_hot_low temp=125.0 vdd=3.0, the device tables: load_tables: no table for nfet_g5v0d10v5 at corner ss, 125 C, 3.0 V*}"

test error-garbled-row {a table with a garbled row} -body {
    set name nfet_g5v0d10v5_ss_t125_l1000.tbl
    set tables [tables_without garbled $name.zst]
    set text [exec zstd -dcq [file join $root build tables $name.zst]]
    set lines [split $text \n]
    lset lines 40 [string map {e-01 e-O1} [lindex $lines 40]]
    write_file [file join $tables $name] [join $lines \n]
    lassign [sizer [input garbled_row] -points [list $slowest] -tables $tables] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */garbled_row.tcl: at ss_hot_low temp=125.0 vdd=3.0, *: table */nfet_g5v0d10v5_ss_t125_l1000.tbl, line 41: '*e-O1' is not a number*}"

test error-out-of-range {a current density above the tables} -body {
    lassign [sizer [input dense sizer_dense.tcl] -points [list $slowest]] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */dense.tcl: at ss_hot_low temp=125.0 vdd=3.0, the mirror and the replicas' vcmi, vb1 and vb2: current density * A/um is outside the table's range*}"

test error-missing-requirement {an input without the gain row} -body {
    lassign [sizer [input missing_gain sizer_missing_gain.tcl] -points [list $slowest]] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */missing_gain.tcl: the sizing input sets no 'gain'}"

test error-garbled-requirement {a margin that is not a number} -body {
    lassign [sizer [input garbled_margin sizer_garbled_margin.tcl] -points [list $slowest]] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */garbled_margin.tcl: margins pair must be a number not below zero, not 'O.2'}"

test error-garbled-wiring {an output wiring with one part of two} -body {
    lassign [sizer [input garbled_wiring sizer_garbled_wiring.tcl] -points [list $slowest]] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */garbled_wiring.tcl: wiring output must be a fixed part and a part per unit}"

test error-garbled-phase {a phase margin that is not a number} -body {
    lassign [sizer [input garbled_phase sizer_garbled_phase.tcl] -points [list $slowest]] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */garbled_phase.tcl: phase_margin min_deg must be a number not below zero, not '6O'}"

test error-no-input {a sizing input that does not exist} -body {
    lassign [sizer [file join $work nowhere.tcl]] status stdout stderr
    list $status $stderr
} -match glob -result "2 {gomtra: */nowhere.tcl: no such sizing input}"

test error-predict-no-sizes {predict on a sizes file that does not exist} -body {
    set status [catch {exec tclsh [file join $root gomtra gomtra.tcl] predict \
        [file join $root design ota.tcl] [file join $work nowhere_sizes.tcl] [file join $work out.csv]} message]
    list $status $message
} -match glob -result "1 {gomtra: */nowhere_sizes.tcl: no such sizes file}"

test error-predict-no-nf {predict on sizes without a finger count} -body {
    set status [catch {exec tclsh [file join $root gomtra gomtra.tcl] predict \
        [file join $root design ota.tcl] [file join $cases sizer_sizes_no_nf.tcl] [file join $work out.csv]} message]
    list $status $message
} -match glob -result "1 {gomtra: */sizer_sizes_no_nf.tcl: tail has no nf}"

# misses: the best sizes are written, the miss is marked with its best
# figure and point, and only a known miss with its pending row exits 0

test miss-impossible {a settling row that no size meets} -body {
    set path [input impossible sizer_fixed_lengths.tcl sizer_settle_impossible.tcl]
    lassign [sizer $path -points [list $slowest]] status stdout stderr
    set misses [lsearch -all -inline [predictions $path] *,miss.*]
    set best [lindex [split [lindex $misses 0] ,] 2]
    set sizes [file join $work impossible ota_sizes.tcl]
    source $sizes
    list $status [llength $misses] [string match "$slowest,miss.settle.settle_floor_ns,*" [lindex $misses 0]] \
        [expr {$best > 3}] [dict get $sizes tail m] [string trim $stderr]
} -result {1 1 1 1 24 {gomtra: settle is missed and the sizing input does not name it as a known miss}}

# The best settling time found above sets the two rows around it
proc best_settling {} {
    set misses [lsearch -all -inline [predictions [file join $::work impossible.tcl]] *,miss.*]
    lindex [split [lindex $misses 0] ,] 2
}

test miss-just-past {a settling row 1 % under the best the sizer can do} -body {
    set path [input just_past sizer_fixed_lengths.tcl]
    set text [read_file $path]
    append text "\nset settle {max_ns [expr {[best_settling] * 1.2 * 0.99}] margin 0.2 step_vdd 0.341 error 1e-3 tail_floor 0.9}\n"
    write_file $path $text
    lassign [sizer $path -points [list $slowest]] status stdout stderr
    list $status [llength [lsearch -all [predictions $path] *,miss.settle.*]]
} -result {1 1}

test miss-just-inside {a settling row 1 % over the best the sizer can do} -body {
    set path [input just_inside sizer_fixed_lengths.tcl]
    set text [read_file $path]
    append text "\nset settle {max_ns [expr {[best_settling] * 1.2 * 1.01}] margin 0.2 step_vdd 0.341 error 1e-3 tail_floor 0.9}\n"
    write_file $path $text
    lassign [sizer $path -points [list $slowest]] status stdout stderr
    list $status [llength [lsearch -all [predictions $path] *,miss.*]] $stderr
} -result {0 0 {}}

test miss-known {the same miss named as known, with its reason pending} -body {
    set path [input known sizer_fixed_lengths.tcl sizer_settle_impossible.tcl]
    set text [read_file $path]
    append text "\nset known_misses {settle {settling needs more tail units than this test's layout allows}}\n"
    write_file $path $text
    lassign [sizer $path -points [list $slowest] -pending [file join $cases sizer_pending]] status stdout stderr
    list $status [llength [lsearch -all [predictions $path] *,miss.settle.*]]
} -result {0 1}

test miss-known-not-pending {a known miss whose reason is in no pending row} -body {
    set path [input known_elsewhere sizer_fixed_lengths.tcl sizer_settle_impossible.tcl]
    set text [read_file $path]
    append text "\nset known_misses {settle {another reason}}\n"
    write_file $path $text
    lassign [sizer $path -points [list $slowest] -pending [file join $cases sizer_pending]] status stdout stderr
    list $status [string trim $stderr]
} -match glob -result "1 {gomtra: settle is a known miss, but its reason 'another reason' stands in no row of */sizer_pending}"

# outputs

test outputs-first-lines {both outputs name their generator} -body {
    set folder [file join $work just_inside]
    list [lindex [split [read_file [file join $folder ota_sizes.tcl]] \n] 0] \
        [lindex [split [read_file [file join $folder ota_predictions.csv]] \n] 0]
} -match glob -result {{# generated by gomtra/gomtra.tcl from */just_inside.tcl} {# generated by gomtra/gomtra.tcl from */just_inside.tcl}}

test outputs-binding-printed {each choice is printed with the point that bound it, each figure with its worst point} -body {
    lassign [sizer [file join $work just_inside.tcl] -points [list $slowest]] status stdout stderr
    list [llength [regexp -all -inline -line {^gomtra: .* bound at ss_hot_low temp=125.0 vdd=3.0$} $stdout]] \
        [llength [regexp -all -inline -line {^gomtra: worst .*, at ss_hot_low temp=125.0 vdd=3.0$} $stdout]]
} -result {4 9}

cleanupTests
