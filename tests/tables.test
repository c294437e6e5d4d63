# The device tables, their reader and their build
package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path $root
package require gomtra
source [file join $root tables accuracy.tcl]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set built [file join $root build tables]
set sample_row {0.9 0.25 0}

proc sample {device} {
    gomtra::load_tables $device -corner ss -temp 125 -vdd 3 -dir $::cases
}

proc case_tables {folder} {
    gomtra::load_tables nfet_g5v0d10v5 -corner ss -temp 125 -vdd 3 \
        -dir [file join $::cases $folder]
}

# the row of the committed sample at a grid point, as a dict
proc sample_row {device gate drain body} {
    set text [read_file [file join $::cases ${device}_ss_t125_l1000.tbl]]
    set names [lrange [lindex [split $text \n] 3] 1 end]
    foreach line [lrange [split [string trim $text] \n] 4 end] {
        if {[lindex $line 0] == $gate && [lindex $line 1] == $drain && [lindex $line 2] == $body} {
            return [dict create {*}[concat {*}[lmap name $names value $line {list $name $value}]]]
        }
    }
    error "no sample row at $gate $drain $body"
}

proc relative {value expected} {
    expr {abs($value / $expected - 1)}
}

# lookups on the committed sample

test sample-grid-point {at a grid point every column is the row's own value} -body {
    set row [sample_row nfet_g5v0d10v5 0.9 0.25 0]
    set handle [sample nfet_g5v0d10v5]
    set worst 0
    foreach name {ID_W GM_ID GDS_ID GMB_ID FT VDSAT VTH CGG_W CGS_W CGD_W CDB_W CDG_W CDS_W CSS_W ISUB_ID GSUB_ID} {
        set read [gomtra::look_up $handle $name VGS 0.9 L 1 VDS 0.25 VSB 0]
        set worst [expr {max($worst, [relative $read [dict get $row $name]])}]
    }
    expr {$worst < 1e-9}
} -result 1

test sample-ratios {GM_GDS, GSUB_GDS, GSUB_W and GM_CGG from the columns, to their four digits} -body {
    set row [sample_row pfet_g5v0d10v5 0.9 0.25 0.25]
    set handle [sample pfet_g5v0d10v5]
    list \
        [expr {[relative [gomtra::look_up $handle GM_GDS VGS 0.9 L 1 VDS 0.25 VSB 0.25] \
            [expr {[dict get $row GM_ID] / [dict get $row GDS_ID]}]] < 1e-9}] \
        [expr {[relative [gomtra::look_up $handle GSUB_GDS VGS 0.9 L 1 VDS 0.25 VSB 0.25] \
            [expr {[dict get $row GSUB_ID] / [dict get $row GDS_ID]}]] < 1e-9}] \
        [expr {[relative [gomtra::look_up $handle GSUB_W VGS 0.9 L 1 VDS 0.25 VSB 0.25] \
            [expr {[dict get $row GSUB_ID] * [dict get $row ID_W]}]] < 1e-9}] \
        [expr {[relative [gomtra::look_up $handle GM_CGG VGS 0.9 L 1 VDS 0.25 VSB 0.25] \
            [expr {2 * acos(-1) * [dict get $row FT]}]] < 2e-3}]
} -result {1 1 1 1}

test sample-gm-id-on-grid {the gm/ID lookup returns the row's own VGS} -body {
    set row [sample_row nfet_g5v0d10v5 0.9 0.25 0.5]
    set handle [sample nfet_g5v0d10v5]
    set gate [gomtra::look_up $handle VGS GM_ID [dict get $row GM_ID] L 1 VDS 0.25 VSB 0.5]
    expr {abs($gate - 0.9) < 1e-3}
} -result 1

test sample-gm-id-off-grid {off the grid the gm/ID lookup inverts the VGS lookup} -body {
    set handle [sample nfet_g5v0d10v5]
    set ratio [gomtra::look_up $handle GM_ID VGS 0.93 L 1 VDS 0.262 VSB 0.4]
    set gate [gomtra::look_up $handle VGS GM_ID $ratio L 1 VDS 0.262 VSB 0.4]
    expr {abs($gate - 0.93) < 1e-4}
} -result 1

test sample-list-input {a list of VGS gives a list} -body {
    llength [gomtra::look_up [sample nfet_g5v0d10v5] ID_W VGS {0.8 0.9 1.0} L 1 VDS 0.25]
} -result 3

# the range of the table: largest gm/ID at the lowest VGS of the sample, the
# smallest at the highest

test range-gm-id-above {a gm/ID just above the table's largest fails} -body {
    set largest [dict get [sample_row nfet_g5v0d10v5 0.7 0.25 0] GM_ID]
    gomtra::look_up [sample nfet_g5v0d10v5] VGS GM_ID [expr {$largest * 1.001}] L 1 VDS 0.25 VSB 0
} -returnCodes error -match glob -result "look_up: GM_ID * is above the table's largest, *"

test range-gm-id-inside-top {a gm/ID just under the table's largest is read} -body {
    set largest [dict get [sample_row nfet_g5v0d10v5 0.7 0.25 0] GM_ID]
    set gate [gomtra::look_up [sample nfet_g5v0d10v5] VGS GM_ID [expr {$largest * 0.999}] L 1 VDS 0.25 VSB 0]
    expr {$gate > 0.7 && $gate < 0.75}
} -result 1

test range-gm-id-below {a gm/ID just below the table's smallest fails} -body {
    set smallest [dict get [sample_row nfet_g5v0d10v5 1.2 0.25 0] GM_ID]
    gomtra::look_up [sample nfet_g5v0d10v5] VGS GM_ID [expr {$smallest * 0.999}] L 1 VDS 0.25 VSB 0
} -returnCodes error -match glob -result "look_up: GM_ID * is below the table's smallest, *"

test range-gm-id-inside-bottom {a gm/ID just over the table's smallest is read} -body {
    set smallest [dict get [sample_row nfet_g5v0d10v5 1.2 0.25 0] GM_ID]
    set gate [gomtra::look_up [sample nfet_g5v0d10v5] VGS GM_ID [expr {$smallest * 1.001}] L 1 VDS 0.25 VSB 0]
    expr {$gate > 1.15 && $gate < 1.2}
} -result 1

test range-vgs-below {a VGS just below the table fails} -body {
    gomtra::look_up [sample nfet_g5v0d10v5] ID_W VGS 0.699 L 1 VDS 0.25
} -returnCodes error -match glob -result "look_up: VGS 0.699 is outside the table's 0.7 to 1.2 V for nfet_g5v0d10v5 at ss, 125 C, 3 V, L 1"

test range-vgs-above {a VGS just above the table fails} -body {
    gomtra::look_up [sample nfet_g5v0d10v5] ID_W VGS 1.201 L 1 VDS 0.25
} -returnCodes error -match glob -result "look_up: VGS 1.201 is outside *"

test range-vgs-inside {VGS just inside both ends is read} -body {
    set handle [sample nfet_g5v0d10v5]
    list [string is double [gomtra::look_up $handle ID_W VGS 0.701 L 1 VDS 0.25]] \
        [string is double [gomtra::look_up $handle ID_W VGS 1.199 L 1 VDS 0.25]]
} -result {1 1}

test range-vds-below {a VDS just below the table fails} -body {
    gomtra::look_up [sample nfet_g5v0d10v5] ID_W VGS 0.9 L 1 VDS 0.199
} -returnCodes error -match glob -result "look_up: VDS 0.199 is outside the table's *"

test range-vds-above {a VDS just above the table fails} -body {
    gomtra::look_up [sample nfet_g5v0d10v5] ID_W VGS 0.9 L 1 VDS 0.301
} -returnCodes error -match glob -result "look_up: VDS 0.301 is outside the table's *"

test range-vsb-above {a VSB just above the table fails} -body {
    gomtra::look_up [sample pfet_g5v0d10v5] ID_W VGS 0.9 L 1 VDS 0.25 VSB 1.001
} -returnCodes error -match glob -result "look_up: VSB 1.001 is outside the table's *"

test range-length {a length off the grid fails} -body {
    gomtra::look_up [sample nfet_g5v0d10v5] ID_W VGS 0.9 L 1.5 VDS 0.25
} -returnCodes error -result "look_up: L 1.5 is not a table length (1.0) for nfet_g5v0d10v5 at ss, 125 C, 3 V"

# the gm/ID peak, at a different VGS in each VDS column: the branch above
# the peak is the one read

test peak-first-column {peak at 0.2 V: 29.5 is read just above it} -body {
    set handle [gomtra::load_tables nfet_g5v0d10v5 -corner tt -temp 27 -vdd 3 -dir [file join $cases tables_peak]]
    set gate [gomtra::look_up $handle VGS GM_ID 29.5 L 1 VDS 0.5]
    expr {$gate > 0.2 && $gate < 0.3}
} -result 1

test peak-second-column {peak at 0.3 V: 29.5 is read just above it} -body {
    set handle [gomtra::load_tables nfet_g5v0d10v5 -corner tt -temp 27 -vdd 3 -dir [file join $cases tables_peak]]
    set gate [gomtra::look_up $handle VGS GM_ID 29.5 L 1 VDS 1.0]
    expr {$gate > 0.3 && $gate < 0.4}
} -result 1

test peak-branch {a gm/ID met on both sides of the peak is read above it} -body {
    set handle [gomtra::load_tables nfet_g5v0d10v5 -corner tt -temp 27 -vdd 3 -dir [file join $cases tables_peak]]
    set gate [gomtra::look_up $handle VGS GM_ID 12 L 1 VDS 0.5]
    expr {$gate > 0.4 && $gate < 0.5}
} -result 1

# inputs that must fail

test fail-device {an unknown device fails} -body {
    gomtra::load_tables nfet_01v8 -corner ss -temp 125 -vdd 3 -dir $cases
} -returnCodes error -result "load_tables: unknown device 'nfet_01v8', the tables hold nfet_g5v0d10v5 and pfet_g5v0d10v5"

test fail-kit {the made-up kit nokit fails} -body {
    gomtra::load_tables nfet_g5v0d10v5 -corner ss -temp 125 -vdd 3 -dir $cases -kit nokit
} -returnCodes error -result "load_tables: unknown kit 'nokit', the tables are built for sky130A"

test fail-corner {a corner with no table fails} -body {
    gomtra::load_tables nfet_g5v0d10v5 -corner tt -temp 125 -vdd 3 -dir $cases
} -returnCodes error -match glob -result "load_tables: no table for nfet_g5v0d10v5 at corner tt, 125 C, 3 V in *"

test fail-temperature {a temperature with no table fails} -body {
    gomtra::load_tables nfet_g5v0d10v5 -corner ss -temp 27 -vdd 3 -dir $cases
} -returnCodes error -match glob -result "load_tables: no table for nfet_g5v0d10v5 at corner ss, 27 C, 3 V in *"

test fail-garbled {a garbled row fails with its line} -body {
    gomtra::look_up [case_tables tables_garbled] ID_W VGS 0.9 L 1 VDS 0.25
} -returnCodes error -match glob -result "table */nfet_g5v0d10v5_ss_t125_l1000.tbl, line 40: '1.2.3e+01' is not a number"

test fail-garbled-new-column {a garbled substrate slope fails with its line} -body {
    gomtra::look_up [case_tables tables_garbled_gsub] ID_W VGS 0.9 L 1 VDS 0.25
} -returnCodes error -match glob -result "table */nfet_g5v0d10v5_ss_t125_l1000.tbl, line 61: '2.891-14' is not a number"

test fail-missing-column {a table without the GSUB_ID column fails at its column line} -body {
    gomtra::look_up [case_tables tables_no_gsub] ID_W VGS 0.9 L 1 VDS 0.25
} -returnCodes error -match glob -result "table */nfet_g5v0d10v5_ss_t125_l1000.tbl, line 4: column line '# VGS * CSS_W ISUB_ID' is not '# VGS * CSS_W ISUB_ID GSUB_ID'"

test fail-missing-value {a row one value short fails with its line} -body {
    gomtra::look_up [case_tables tables_short_row] ID_W VGS 0.9 L 1 VDS 0.25
} -returnCodes error -match glob -result "table */nfet_g5v0d10v5_ss_t125_l1000.tbl, line 12: garbled row '*' (18 numbers, not 19)"

test fail-truncated {a truncated file fails} -body {
    gomtra::look_up [case_tables tables_truncated] ID_W VGS 0.9 L 1 VDS 0.25
} -returnCodes error -match glob -result "table */nfet_g5v0d10v5_ss_t125_l1000.tbl.zst is truncated or corrupt: *"

test fail-header {a header naming another corner fails} -body {
    gomtra::look_up [case_tables tables_header] ID_W VGS 0.9 L 1 VDS 0.25
} -returnCodes error -match glob -result "table *, line 2: header 'kit sky130A device nfet_g5v0d10v5 corner ff *' does not match *"

test fail-supply {a supply the tables are not built for fails} -body {
    gomtra::load_tables nfet_g5v0d10v5 -corner ss -temp 125 -vdd 4 -dir $cases
} -returnCodes error -match glob -result "load_tables: no table for nfet_g5v0d10v5 at corner ss, 125 C, 4 V in *"

test fail-hole {a grid with one row missing fails} -body {
    gomtra::look_up [case_tables tables_hole] ID_W VGS 0.9 L 1 VDS 0.25
} -returnCodes error -match glob -result "table * is not a whole grid: *"

test fail-output {an unknown output fails} -body {
    gomtra::look_up [sample nfet_g5v0d10v5] GAIN VGS 0.9 L 1 VDS 0.25
} -returnCodes error -result "look_up: unknown output 'GAIN' for nfet_g5v0d10v5 at ss, 125 C, 3 V, L 1"

test fail-input {an unknown input fails} -body {
    gomtra::look_up [sample nfet_g5v0d10v5] ID_W VG 0.9 L 1 VDS 0.25
} -returnCodes error -result "look_up: unknown input 'VG', expected L, VGS or GM_ID, VDS and VSB"

test fail-both {VGS and GM_ID together fail} -body {
    gomtra::look_up [sample nfet_g5v0d10v5] ID_W VGS 0.9 GM_ID 10 L 1 VDS 0.25
} -returnCodes error -result "look_up: give either VGS or GM_ID for nfet_g5v0d10v5 at ss, 125 C, 3 V"

test fail-number {a value that is not a number fails} -body {
    gomtra::look_up [sample nfet_g5v0d10v5] ID_W VGS 0,9 L 1 VDS 0.25
} -returnCodes error -result "look_up: VGS must be a number, not '0,9'"

# the build's own checks

proc sample_rows {} {
    lrange [split [string trim [read_file [file join $::cases nfet_g5v0d10v5_ss_t125_l1000.tbl]]] \n] 4 end
}

test build-rows-short {a row file one row short of the sweep fails} -body {
    set folder [file join $root build tests tables]
    file mkdir $folder
    write_table [join [lrange [sample_rows] 0 end-1] \n]\n short.rows $folder/short.tbl.zst \
        nfet_g5v0d10v5 ss 125 1 5 220
} -returnCodes error -result "tables: short.rows has 219 rows, ngspice swept 220 points"

test build-rows-nan {a value ngspice could not compute fails} -body {
    set folder [file join $root build tests tables]
    file mkdir $folder
    set rows [sample_rows]
    lset rows 7 [lreplace [lindex $rows 7] 4 4 nan]
    write_table [join $rows \n]\n nan.rows $folder/nan.tbl.zst nfet_g5v0d10v5 ss 125 1 5 220
} -returnCodes error -result "tables: nan.rows has a value ngspice could not compute (nan)"

test build-sweep-count {a log with fewer sweeps than the temperatures need fails} -body {
    set folder [file join $root build tests tables]
    file mkdir $folder
    write_file $folder/sweep.log [string repeat "No. of Data Rows : 1240\n" 8]
    swept_points $folder {27}
} -returnCodes error -match glob -result "tables: */sweep.log reports 8 sweeps, expected 9"

test build-sweep-points {a sweep one point short of its parts fails} -body {
    set folder [file join $root build tests tables]
    file mkdir $folder
    set counts {}
    foreach gate $gate_parts {
        foreach drain $drain_parts {
            lappend counts [expr {[llength [axis [list $gate]]] * [llength [axis [list $drain]]]}]
        }
    }
    lset counts 4 [expr {[lindex $counts 4] - 1}]
    write_file $folder/sweep.log [join [lmap count $counts {string cat "No. of Data Rows : " $count}] \n]
    swept_points $folder {27}
} -returnCodes error -match glob -result "tables: */sweep.log at 27 C reports sweeps of * points, expected *"

test build-rows-long {a row file one row over the sweep fails} -body {
    set rows [sample_rows]
    write_table [join [list {*}$rows [lindex $rows end]] \n]\n long.rows \
        [file join $root build tests tables long.tbl.zst] nfet_g5v0d10v5 ss 125 1 5 220
} -returnCodes error -result "tables: long.rows has 221 rows, ngspice swept 220 points"

# The substrate slope on made-up rows in the sweep's order: VGS 0.9 and 1.0,
# VDS 1.0, 1.1 and 1.2 in one part and 1.5 and 2.0 in another, so the steps
# are 0.1, 0.1, 0.3 and 0.5 V, and VSB 0 and 0.5. ID_W is 1 uA/um, and
# ISUB_ID is 1e-3 exp(8 (VDS - 1)) at VSB 0 and, at VSB 0.5, 1e-4 (VDS - 1),
# which is zero at VDS 1 V.
set slope_parts {{{0.9 1.0 0.1}} {{1.0 1.2 0.1} {1.5 2.0 0.5}} {0 0.5}}

proc slope_rows {} {
    lassign $::slope_parts gate_parts drain_parts bodies
    set rows {}
    foreach gate_part $gate_parts {
        foreach drain_part $drain_parts {
            foreach body $bodies {
                foreach drain [axis [list $drain_part]] {
                    foreach gate [axis [list $gate_part]] {
                        if {$body == 0} {
                            set ratio [expr {1e-3 * exp(8 * ($drain - 1))}]
                        } else {
                            set ratio [expr {1e-4 * ($drain - 1)}]
                        }
                        set values [list $gate $drain $body 1e-6 {*}[lrepeat 13 1.0] $ratio]
                        lappend rows [join [lmap value $values {format "% .3e " $value}] {}]
                    }
                }
            }
        }
    }
    return $rows
}

# the appended slope of each row at a VGS and VSB, by VDS
proc slopes_at {text gate body} {
    set result {}
    foreach line [split [string trim $text \n] \n] {
        if {[lindex $line 0] == $gate && [lindex $line 2] == $body} {
            dict set result [format %g [lindex $line 1]] [lindex $line end]
        }
    }
    return $result
}

# The rows hold four digits, which moves the one-sided slope at 1.0 V by up
# to 0.3 %; a plain three-point difference would be 20 % off there.
test slope-exponential {the slope of an exponential is 8 per volt times ISUB_ID at every VDS} -body {
    set text [substrate_slopes [slope_rows] made-up {*}$slope_parts]
    set misses {}
    dict for {drain slope} [slopes_at $text 1.0 0] {
        set expected [expr {8 * 1e-3 * exp(8 * ($drain - 1))}]
        if {abs($slope / $expected - 1) > 5e-3} {
            lappend misses $drain $slope $expected
        }
    }
    list [dict size [slopes_at $text 1.0 0]] $misses
} -result {5 {}}

test slope-not-positive {where ISUB is zero the slope is a plain difference} -body {
    set text [substrate_slopes [slope_rows] made-up {*}$slope_parts]
    set slopes [slopes_at $text 0.9 0.5]
    list [format %.4g [dict get $slopes 1]] [format %.4g [dict get $slopes 1.1]]
} -result {0.0001 0.0001}

test slope-missing-neighbour {a row missing beside another fails} -body {
    substrate_slopes [lreplace [slope_rows] 5 5] made-up {*}$slope_parts
} -returnCodes error -result "tables: made-up has no row at VGS 1, VDS 1.2, VSB 0 (row 6 is at VGS 0.9, VDS 1, VSB 0.5)"

test slope-extra-row {a row beyond the sweep fails} -body {
    set rows [slope_rows]
    substrate_slopes [list {*}$rows [lindex $rows end]] made-up {*}$slope_parts
} -returnCodes error -result "tables: made-up has 21 rows, the sweep order 20"

test accuracy-largest-first {the larger error is kept when it comes first} -body {
    set worst [keep_largest {} saturation {ID_W -0.03 GM_ID 0.01}]
    keep_largest $worst saturation {ID_W 0.02 GM_ID -0.02}
} -result {saturation {ID_W -0.03 GM_ID -0.02}}

test accuracy-largest-second {the larger error is kept when it comes second} -body {
    set worst [keep_largest {} saturation {ID_W 0.02 GM_ID -0.02}]
    keep_largest $worst saturation {ID_W -0.03 GM_ID 0.01}
} -result {saturation {ID_W -0.03 GM_ID -0.02}}

test accuracy-parse-missing {an operating-point log without a value fails} -body {
    parse_points [read_file [file join $cases accuracy_missing.out]] 1 accuracy_missing.out
} -returnCodes error -result "accuracy: no gmbs for bias 1 in accuracy_missing.out"

# The capacitances of the rows against small-signal currents: each terminal
# driven in turn at 1 MHz, the current into another read as a capacitance.
# The source node's own capacitance is the current into the source, and
# CDG and CDS the drain's current when the gate or the source is driven;
# in saturation CDG is far from CGD, the gate's current when the drain is
# driven.
test capacitance-ac {CGG, CGS, CGD, CDB, CDG, CDS and CSS of the rows within 2 % of an AC run} -body {
    set folder [file join $root build tests capacitance]
    file delete -force $folder
    file mkdir $folder
    write_file $folder/.spiceinit [spice_init]
    set lines [list "Table capacitances against AC currents" {*}[model_lines ss] \
        "Vg g 0 dc 0.95 ac 0" "Vd d 0 dc 0.8 ac 0" "Vs s 0 dc 0 ac 0" "Vb b 0 dc -0.3 ac 0" \
        "X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1 [diffusion 5]" \
        ".control" "option temp=125" "set numdgt=10" "op"]
    foreach parameter $parameters {
        lappend lines "print @m.x1.msky130_fd_pr__nfet_g5v0d10v5\[$parameter\]"
    }
    foreach {source measured name} {vg vg cgg vs vg cgs vd vg cgd vd vb cdb vg vd cdg vs vd cds vs vs css} {
        lappend lines "alter $source ac = 1" "ac lin 1 1meg 1meg" \
            "let $name = abs(imag(i($measured))) / (2 * pi * 1e6) / 5" "print $name" "alter $source ac = 0"
    }
    lappend lines ".endc" ".end"
    write_file $folder/ac.sp "[join $lines \n]\n"
    set start [pwd]
    cd $folder
    catch {exec ngspice -b ac.sp 2>@1} log
    cd $start
    if {[regexp -nocase -line {^\s*error.*$} $log line]} {
        error "ngspice: $line"
    }
    set point [lindex [parse_points $log 1 $folder/ac.sp 0] 0]
    set misses {}
    foreach {name quantity} {cgg CGG_W cgs CGS_W cgd CGD_W cdb CDB_W cdg CDG_W cds CDS_W css CSS_W} {
        if {![regexp -line "^$name = (\\S+)\$" $log -> measured]} {
            error "no $name in the AC log"
        }
        if {[relative [dict get $point $quantity] $measured] > 0.02} {
            lappend misses $quantity [dict get $point $quantity] $measured
        }
    }
    set misses
} -result {}

# the built tables: every one present, a 3 V handle equal to a 5.5 V
# handle inside 3 V, and the reader against direct operating points off the
# grid

test built-complete {every table of every device, corner, temperature and length} -body {
    set missing {}
    foreach {type device} $devices {
        foreach corner $corners {
            foreach temp $temps {
                foreach length $lengths {
                    set name [table_name $device $corner $temp $length]
                    if {![file exists [file join $built $name]]} {
                        lappend missing $name
                    }
                }
            }
        }
    }
    set missing
} -result {}

# The 3 V handle is loaded first, so a cache keyed on the file alone would
# hand its rows to the 5.5 V handle.
foreach {device corner temp} {nfet_g5v0d10v5 ss 125 pfet_g5v0d10v5 ff -40} {
    test built-supplies-$device "a 3 V and a 5.5 V handle read the same values inside 3 V at $corner, $temp C" -body {
        set low [gomtra::load_tables $device -corner $corner -temp $temp -vdd 3 -dir $built]
        set high [gomtra::load_tables $device -corner $corner -temp $temp -vdd 5.5 -dir $built]
        set differing {}
        foreach length $lengths {
            foreach bias {{VGS 0.937 VDS 1.372 VSB 0.37} {VGS 1.813 VDS 0.612 VSB 0.5} {GM_ID 11 VDS 2.2 VSB 0}} {
                set a [gomtra::operating_point $low L $length {*}$bias]
                set b [gomtra::operating_point $high L $length {*}$bias]
                if {$a ne $b} {
                    lappend differing $length $bias
                }
            }
        }
        list $differing \
            [catch {gomtra::look_up $low ID_W VGS 1 L 1 VDS 3.001} message] $message \
            [catch {gomtra::look_up $low ID_W VGS 3.001 L 1 VDS 1} message] $message \
            [expr {[gomtra::look_up $low ID_W VGS 1 L 1] == [gomtra::look_up $low ID_W VGS 1 L 1 VDS 1.5]}] \
            [string is double [gomtra::look_up $high ID_W VGS 4.2 L 1 VDS 4.2]]
    } -result [list {} \
        1 "look_up: VDS 3.001 is outside the table's 0.025 to 3 V for $device at $corner, $temp C, 3 V, L 1" \
        1 "look_up: VGS 3.001 is outside the table's 0 to 3 V for $device at $corner, $temp C, 3 V, L 1" \
        1 1]
}

# One bias off the grid in every input for each device, at a corner other
# than tt and a temperature other than 27 C. The substrate current and its
# slope are held only where the slope is at least a fifth of gds, which it
# is not at these two biases; the tests below hold them.
foreach {device process temp vdd bias} {
    nfet_g5v0d10v5 ss 125 3 {1 0.937 0.612 0.37}
    pfet_g5v0d10v5 fs -40 5.5 {2 1.113 1.337 0.61}
} {
    test built-direct-$device "the reader within 2 % of an ngspice operating point at $process, $temp C" -body {
        set handle [gomtra::load_tables $device -corner $process -temp $temp -vdd $vdd -dir $built]
        set point [lindex [operating_points $device $process $temp [list $bias] \
            [file join $root build tests direct_$device]] 0]
        set errors [dict remove [errors $handle $bias $point] ISUB_W_ELSEWHERE GSUB_W_ELSEWHERE]
        set misses {}
        dict for {quantity error} $errors {
            set limit [expr {$quantity eq "VGS_AT_GM_ID" ? 0.02 * [lindex $bias 1] : 0.02}]
            if {abs($error) > $limit} {
                lappend misses $quantity $error
            }
        }
        list [dict size $errors] $misses
    } -result {16 {}}
}

# The substrate slope where it exceeds gds, at a VDS off the grid where it
# still rises steeply, against a difference of isub 1 mV either side in
# ngspice. The NMOS slope rises 1.35 times per 100 mV there. The limit is
# the 2 % every interpolated quantity is held to; these read within 0.2 %.
foreach {device bias} {
    nfet_g5v0d10v5 {2 1.07 3.24 0.37}
    pfet_g5v0d10v5 {2 1.33 2.57 0.37}
} {
    test built-gsub-$device "GSUB_W within 2 % of ngspice's slope of isub where it exceeds gds" -body {
        set handle [gomtra::load_tables $device -corner ss -temp 125 -vdd 5.5 -dir $built]
        set point [lindex [operating_points $device ss 125 [list $bias] \
            [file join $root build tests gsub_$device]] 0]
        lassign $bias length gate drain body
        set read [gomtra::look_up $handle GSUB_W VGS $gate L $length VDS $drain VSB $body]
        list [expr {[dict get $point GSUB_W] > [dict get $point GDS_W]}] \
            [expr {[relative $read [dict get $point GSUB_W]] < 0.02}]
    } -result {1 1}
}

# The substrate current of R4-1's PMOS, 5 x 2 um at ss, 125 C, near VSG 1.3 V
# and VSD 4.5 V, between the 250 mV steps of VDS
test built-isub {ISUB_W within 2 % of ngspice's isub} -body {
    set bias {2 1.313 4.37 0.13}
    set handle [gomtra::load_tables pfet_g5v0d10v5 -corner ss -temp 125 -vdd 5.5 -dir $built]
    set point [lindex [operating_points pfet_g5v0d10v5 ss 125 [list $bias] \
        [file join $root build tests isub]] 0]
    lassign $bias length gate drain body
    expr {[relative [gomtra::look_up $handle ISUB_W VGS $gate L $length VDS $drain VSB $body] \
        [dict get $point ISUB_W]] < 0.02}
} -result 1

# The source node's capacitance of a short NMOS at ff, 125 C, against
# css + cgso + capbs of an operating point off the grid
test built-css {CSS_W within 2 % of css + cgso + capbs} -body {
    set bias {0.5 1.23 1.77 0.43}
    set handle [gomtra::load_tables nfet_g5v0d10v5 -corner ff -temp 125 -vdd 3 -dir $built]
    set point [lindex [operating_points nfet_g5v0d10v5 ff 125 [list $bias] \
        [file join $root build tests css]] 0]
    lassign $bias length gate drain body
    expr {[relative [gomtra::look_up $handle CSS_W VGS $gate L $length VDS $drain VSB $body] \
        [dict get $point CSS_W]] < 0.02}
} -result 1

# The drain's coupling to the gate of an input-pair device at ss, 125 C,
# against cgdo - cdg of an operating point off the grid
test built-cdg {CDG_W within 2 % of cgdo - cdg} -body {
    set bias {1 0.93 0.61 0.37}
    set handle [gomtra::load_tables nfet_g5v0d10v5 -corner ss -temp 125 -vdd 3 -dir $built]
    set point [lindex [operating_points nfet_g5v0d10v5 ss 125 [list $bias] \
        [file join $root build tests cdg]] 0]
    lassign $bias length gate drain body
    expr {[relative [gomtra::look_up $handle CDG_W VGS $gate L $length VDS $drain VSB $body] \
        [dict get $point CDG_W]] < 0.02}
} -result 1

cleanupTests
