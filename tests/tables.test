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
    set text [read_file [file join $::cases ${device}_ss_t125_v3_l1000.tbl]]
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
    foreach name {ID_W GM_ID GDS_ID GMB_ID FT VDSAT VTH CGG_W CGS_W CGD_W CDB_W} {
        set read [gomtra::look_up $handle $name VGS 0.9 L 1 VDS 0.25 VSB 0]
        set worst [expr {max($worst, [relative $read [dict get $row $name]])}]
    }
    expr {$worst < 1e-9}
} -result 1

test sample-ratios {GM_GDS and GM_CGG from the columns, to their four digits} -body {
    set row [sample_row pfet_g5v0d10v5 0.9 0.25 0.25]
    set handle [sample pfet_g5v0d10v5]
    list \
        [expr {[relative [gomtra::look_up $handle GM_GDS VGS 0.9 L 1 VDS 0.25 VSB 0.25] \
            [expr {[dict get $row GM_ID] / [dict get $row GDS_ID]}]] < 1e-9}] \
        [expr {[relative [gomtra::look_up $handle GM_CGG VGS 0.9 L 1 VDS 0.25 VSB 0.25] \
            [expr {2 * acos(-1) * [dict get $row FT]}]] < 2e-3}]
} -result {1 1}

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
} -returnCodes error -match glob -result "table */nfet_g5v0d10v5_ss_t125_v3_l1000.tbl, line 40: '1.2.3e+01' is not a number"

test fail-truncated {a truncated file fails} -body {
    gomtra::look_up [case_tables tables_truncated] ID_W VGS 0.9 L 1 VDS 0.25
} -returnCodes error -match glob -result "table */nfet_g5v0d10v5_ss_t125_v3_l1000.tbl.xz is truncated or corrupt: *"

test fail-header {a header naming another corner fails} -body {
    gomtra::look_up [case_tables tables_header] ID_W VGS 0.9 L 1 VDS 0.25
} -returnCodes error -match glob -result "table *: header 'kit sky130A device nfet_g5v0d10v5 corner ff *' does not match *"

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

test build-rows-short {a row file one row short of the sweep fails} -body {
    set folder [file join $root build tests tables]
    file mkdir $folder
    set text [read_file [file join $cases nfet_g5v0d10v5_ss_t125_v3_l1000.tbl]]
    set rows [join [lrange [split [string trim $text] \n] 4 end-1] \n]\n
    write_table $rows short.rows $folder/short.tbl.xz nfet_g5v0d10v5 ss 125 3 1 5 220
} -returnCodes error -result "tables: short.rows has 219 rows, ngspice swept 220 points"

test build-rows-nan {a value ngspice could not compute fails} -body {
    set folder [file join $root build tests tables]
    file mkdir $folder
    set rows [lrange [split [string trim [read_file [file join $cases nfet_g5v0d10v5_ss_t125_v3_l1000.tbl]]] \n] 4 end]
    lset rows 7 [lreplace [lindex $rows 7] 4 4 nan]
    write_table [join $rows \n]\n nan.rows $folder/nan.tbl.xz nfet_g5v0d10v5 ss 125 3 1 5 220
} -returnCodes error -result "tables: nan.rows has a value ngspice could not compute (nan)"

test build-sweep-count {a log with fewer sweeps than the temperatures need fails} -body {
    set folder [file join $root build tests tables]
    file mkdir $folder
    write_file $folder/sweep.log [string repeat "No. of Data Rows : 2040\n" 7]
    swept_points $folder {27}
} -returnCodes error -match glob -result "tables: */sweep.log reports 7 sweeps, expected 8"

test build-rows-long {a row file one row over the sweep fails} -body {
    set text [read_file [file join $cases nfet_g5v0d10v5_ss_t125_v3_l1000.tbl]]
    set rows [lrange [split [string trim $text] \n] 4 end]
    write_table [join [list {*}$rows [lindex $rows end]] \n]\n long.rows \
        [file join $root build tests tables long.tbl.xz] nfet_g5v0d10v5 ss 125 3 1 5 220
} -returnCodes error -result "tables: long.rows has 221 rows, ngspice swept 220 points"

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
# driven in turn at 1 MHz, the current into another read as a capacitance
test capacitance-ac {CGG, CGS, CGD and CDB of the rows within 2 % of an AC run} -body {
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
    foreach {source measured name} {vg vg cgg vs vg cgs vd vg cgd vd vb cdb} {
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
    set point [lindex [parse_points $log 1 $folder/ac.sp] 0]
    set misses {}
    foreach {name quantity} {cgg CGG_W cgs CGS_W cgd CGD_W cdb CDB_W} {
        if {![regexp -line "^$name = (\\S+)\$" $log -> measured]} {
            error "no $name in the AC log"
        }
        if {[relative [dict get $point $quantity] $measured] > 0.02} {
            lappend misses $quantity [dict get $point $quantity] $measured
        }
    }
    set misses
} -result {}

# the built tables: every one present, both supplies equal where they
# overlap, and the reader against direct operating points off the grid

proc built_table {name} {
    set path [file join $::built $name]
    if {![file exists $path]} {
        error "$path is missing (make tables)"
    }
    gomtra::read_table $path
}

test built-complete {every table of every device, corner, temperature, supply and length} -body {
    set missing {}
    foreach {type device} $devices {
        foreach corner $corners {
            foreach temp $temps {
                foreach vdd $supplies {
                    foreach length $lengths {
                        set name [table_name $device $corner $temp $vdd $length]
                        if {![file exists [file join $built $name]]} {
                            lappend missing $name
                        }
                    }
                }
            }
        }
        foreach vdd $supplies {
            foreach length $lengths {
                set name [table_name $device tt 27 $vdd $length $second_width]
                if {![file exists [file join $built $name]]} {
                    lappend missing $name
                }
            }
        }
    }
    set missing
} -result {}

test built-overlap {the 3 V tables equal the 5.5 V tables where they overlap} -body {
    set differing {}
    set count 0
    foreach {type device} $devices {
        foreach corner $corners {
            foreach temp $temps {
                foreach length $lengths {
                    set low [split [built_table [table_name $device $corner $temp 3 $length]] \n]
                    set high {}
                    foreach line [split [built_table [table_name $device $corner $temp 5.5 $length]] \n] {
                        dict set high [string range $line 0 32] $line
                    }
                    foreach line [lrange $low 4 end] {
                        if {$line eq ""} {
                            continue
                        }
                        incr count
                        set key [string range $line 0 32]
                        if {![dict exists $high $key] || [dict get $high $key] ne $line} {
                            lappend differing "[table_name $device $corner $temp 3 $length]: $line"
                        }
                    }
                }
            }
        }
    }
    list [expr {$count > 0}] [lrange $differing 0 2]
} -result {1 {}}

# One bias off the grid in every input for each device, at a corner other
# than tt and a temperature other than 27 C
foreach {device process temp vdd bias} {
    nfet_g5v0d10v5 ss 125 3 {1 0.937 0.612 0.37}
    pfet_g5v0d10v5 fs -40 5.5 {2 1.113 1.337 0.61}
} {
    test built-direct-$device "the reader within 2 % of an ngspice operating point at $process, $temp C" -body {
        set handle [gomtra::load_tables $device -corner $process -temp $temp -vdd $vdd -dir $built]
        set point [lindex [operating_points $device $process $temp [list $bias] \
            [file join $root build tests direct_$device]] 0]
        set errors [errors $handle $bias $point]
        set misses {}
        dict for {quantity error} $errors {
            set limit [expr {$quantity eq "VGS_AT_GM_ID" ? 0.02 * [lindex $bias 1] : 0.02}]
            if {abs($error) > $limit} {
                lappend misses $quantity $error
            }
        }
        list [dict size $errors] $misses
    } -result {13 {}}
}

cleanupTests
