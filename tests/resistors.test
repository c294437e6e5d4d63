# The resistor temperature table
package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tables resistors.tcl]

proc case {name} {
    file join $::cases $name
}

# one ngspice run per corner, shared by the simulation tests
proc simulated {} {
    if {![info exists ::simulated]} {
        set ::simulated [simulate [kit_folder] [file join $::root build tests resistors]]
    }
    return $::simulated
}

# Flat 10 kohm bodies with 100 ohm heads and no coefficient, except that
# res_high_po rises 5 % from -40 to 125 C. Each pair of arguments sets one
# entry by its path, e.g. {low records 125 xhigh_body} 9000.0.
proc synthetic {args} {
    set results {}
    foreach corner $::corners {
        set records {}
        foreach temperature $::temperatures {
            foreach short {xhigh high} {
                dict set records $temperature ${short}_total 10100.0
                dict set records $temperature ${short}_body 10000.0
            }
        }
        dict set records 125 high_total 10605.0
        dict set results $corner [dict create temperatures $::temperatures records $records]
        dict for {short device} $::devices {
            dict set results $corner coefficients $short \
                [dict create device $device model body tc1 0.0 tc2 0.0 tnom 27.0 tnom_source model]
        }
    }
    foreach {path value} $args {
        dict set results {*}$path $value
    }
    return $results
}

proc log_with {old new} {
    string map [list $old $new] [read_file [case resistor_log_good.out]]
}

# model card arithmetic, tc1 -2.47e-3, tc2 2.7e-6, tnom 25 C
test card-hot {125 C: 10 kohm x (1 - 0.247 + 0.027) = 7800 ohm} -body {
    near [model_card 10000.0 -2.47e-3 2.7e-6 25 125] 7800.0 0.01
} -result 1

test card-cold {-40 C: 10 kohm x (1 + 0.16055 + 0.0114075) = 11719.575 ohm} -body {
    near [model_card 10000.0 -2.47e-3 2.7e-6 25 -40] 11719.575 0.01
} -result 1

test card-heads {heads stay as simulated: 100 ohm + 7800 ohm at 125 C} -body {
    set records {25 {xhigh_total 10150.0 xhigh_body 10000.0} 125 {xhigh_total 10100.0 xhigh_body 10000.0}}
    set card {tc1 -2.47e-3 tc2 2.7e-6 tnom 25.0}
    near [card_total $records $card xhigh 125] 7900.0 0.01
} -result 1

# expressions
test expression-kit {the kit's form with a corner sheet resistance} -body {
    set global {
        sheet {{2000.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)}
        corner_factor 1 process_mc_factor 1 mc_pr_switch 0
    }
    near [spice_value {{-1.47e-3-5e-7*sheet}} {} $global] -2.47e-3 1e-15
} -result 1

test expression-suffixes {2.5k x 2 + 1meg / 1e6 + 3m} -body {
    near [spice_value {2.5k*2 + 1meg/1e6 + 3m} {} {}] 5001.003 1e-9
} -result 1

test expression-division {1/2 is 0.5, not integer division} -body {
    spice_value 1/2 {} {}
} -result 0.5

test expression-local-first {a subcircuit parameter hides a global one} -body {
    spice_value {l*2} {l 20} {l 1}
} -result 40.0

test expression-cut-short {an operator without its operand fails} -body {
    spice_value {-1.47e-3-5e-7*} {} {}
} -returnCodes error -match glob -result "cannot evaluate '-1.47e-3-5e-7\\*' (*"

test expression-two-points {a number with two points fails} -body {
    spice_value 1.4.7e-3 {} {}
} -returnCodes error -result "cannot evaluate '1.4.7e-3': unexpected '1.4.7e-3'"

test expression-tcl {a Tcl command in a model file is refused, not run} -body {
    spice_value {1+[exit 3]} {} {}
} -returnCodes error -result "cannot evaluate '1+\[exit 3\]': unexpected '\[exit 3\]'"

test expression-unknown-parameter {an undefined parameter fails} -body {
    spice_value {-1.47e-3-5e-7*sw_missing} {} {}
} -returnCodes error -result "unknown parameter sw_missing"

test expression-loop {parameters that refer to each other fail} -body {
    spice_value a {} {a b b {2*a}}
} -returnCodes error -result "parameter loop through a"

test expression-unknown-function {a function outside the list fails} -body {
    spice_value {bogus(1)} {} {}
} -returnCodes error -result "cannot evaluate 'bogus(1)': unknown function bogus"

test expression-zero-division {a division by zero fails} -body {
    spice_value {1/(2-2)} {} {}
} -returnCodes error -result "cannot evaluate '1/(2-2)': it gives Inf"

test expression-empty {an empty value fails} -body {
    spice_value {} {} {}
} -returnCodes error -result "cannot evaluate '': it is empty"

test expression-empty-braces {empty braces fail} -body {
    spice_value {{}} {} {}
} -returnCodes error -match glob -result "cannot evaluate '{}' (*"

# coefficients from the kit
test kit-xhigh {res_xhigh_po body at the nominal corner} -body {
    set card [coefficients [model_files [kit_folder] nom] sky130_fd_pr__res_xhigh_po 1 20]
    list [dict get $card model] [dict get $card nodes] [dict get $card ports] \
        [near [dict get $card tc1] -2.47e-3 1e-15] [dict get $card tc2] [dict get $card tnom]
} -result {resbody {t1 t2} {r0 r1 sub} 1 2.7e-6 25.0}

test kit-xhigh-corners {tc1 follows the sheet resistance: 1700 and 2300 ohm/sq} -body {
    lmap corner {low high} {
        format %.4g [dict get [coefficients [model_files [kit_folder] $corner] sky130_fd_pr__res_xhigh_po 1 20] tc1]
    }
} -result {-0.00232 -0.00262}

test kit-high {res_high_po body at the nominal corner} -body {
    set card [coefficients [model_files [kit_folder] nom] sky130_fd_pr__res_high_po 1 20]
    list [dict get $card model] [dict get $card nodes] [dict get $card tc1] [dict get $card tc2] \
        [dict get $card tnom] [dict get $card tnom_source]
} -result {rbody_model {rb r1} 0.000514 1.22e-6 30.0 model}

test kit-missing-corner {a resistor corner the kit does not have fails} -body {
    model_files [kit_folder] typical
} -returnCodes error -match glob -result "no parameters_res_typical.spice in * for resistor corner typical"

test kit-no-tc1 {a body model without tc1 fails} -body {
    coefficients [list [case resistor_no_tc1.spice]] sky130_fd_pr__res_xhigh_po 1 20
} -returnCodes error -result "sky130_fd_pr__res_xhigh_po: model resbody has no tc1"

test kit-garbled-tc1 {a tc1 cut short fails} -body {
    coefficients [list [case resistor_garbled_tc1.spice]] sky130_fd_pr__res_xhigh_po 1 20
} -returnCodes error -match glob \
    -result "sky130_fd_pr__res_xhigh_po: tc1 of model resbody: cannot evaluate '{-1.47e-3-5e-7\\*}' (*"

test kit-no-tnom {without tnom the card takes ngspice's 27 C and says so} -body {
    set card [coefficients [list [case resistor_no_tnom.spice]] sky130_fd_pr__res_xhigh_po 1 20]
    list [near [dict get $card tc1] -2.47e-3 1e-15] [dict get $card tnom] [dict get $card tnom_source]
} -result {1 27.0 default}

test kit-no-device {a model file without the device fails} -body {
    coefficients [list [case resistor_no_tc1.spice]] sky130_fd_pr__res_high_po 1 20
} -returnCodes error -result "no subcircuit sky130_fd_pr__res_high_po in resistor_no_tc1.spice"

# ngspice logs
test log-good {both temperatures read} -body {
    set records [read_log [read_file [case resistor_log_good.out]] {27 125} {xhigh_total xhigh_body}]
    list [dict get $records 27 xhigh_total] [dict get $records 125 xhigh_body]
} -result {4.2395611880e+04 4.2235990000e+04}

test log-missing-line {a missing result line fails} -body {
    read_log [read_file [case resistor_log_missing_line.out]] {27 125} {xhigh_total xhigh_body}
} -returnCodes error -result "ngspice log has no xhigh_body at 125 C"

test log-garbled {a garbled value fails} -body {
    read_log [read_file [case resistor_log_garbled.out]] {27 125} {xhigh_total xhigh_body}
} -returnCodes error -result "ngspice log has xhigh_total = '4.2395611880e+0x4' at 27 C"

test log-truncated {a log cut inside the last temperature fails} -body {
    read_log [read_file [case resistor_log_truncated.out]] {27 125} {xhigh_total xhigh_body}
} -returnCodes error -result "ngspice log has no xhigh_body at 125 C"

test log-missing-temperature {a temperature that never ran fails} -body {
    read_log [read_file [case resistor_log_good.out]] {-40 27 125} {xhigh_total xhigh_body}
} -returnCodes error -result "ngspice log has no result at -40 C"

test log-error {an ngspice error line fails} -body {
    read_log [read_file [case resistor_log_error.out]] {27 125} {xhigh_total xhigh_body}
} -returnCodes error -result "ngspice reported: Error: no such vector xhigh_body"

test log-error-other {any ngspice Error line fails} -body {
    set log [log_with "xhigh_body = 4.2235990000e+04" "Error: argument out of range for divide"]
    read_log $log {27 125} {xhigh_total xhigh_body}
} -returnCodes error -result "ngspice reported: Error: argument out of range for divide"

test log-wrong-temperature {an analysis at another temperature fails} -body {
    read_log [read_file [case resistor_log_wrong_temperature.out]] {27 125} {xhigh_total xhigh_body}
} -returnCodes error -result "ngspice ran at '27.000000' C where 125 C was asked"

test log-temperature-inside {125.0000009 C is within the 1e-6 rounding} -body {
    set log [log_with "TEMP = 125.000000" "TEMP = 125.0000009"]
    dict size [read_log $log {27 125} {xhigh_total xhigh_body}]
} -result 2

test log-temperature-outside {125.0000011 C is past the 1e-6 rounding} -body {
    set log [log_with "TEMP = 125.000000" "TEMP = 125.0000011"]
    read_log $log {27 125} {xhigh_total xhigh_body}
} -returnCodes error -result "ngspice ran at '125.0000011' C where 125 C was asked"

test log-twice {a temperature reported twice fails} -body {
    set log [log_with "temperature = 125" "temperature = 27"]
    read_log $log {27 125} {xhigh_total xhigh_body}
} -returnCodes error -result "ngspice log has 27 C twice"

# checks on the results
test check-witness-inside {res_high_po moving 1.01 % passes} -body {
    check_results [synthetic {nom records 125 high_total} [expr {10100.0 * 1.0101}]]
} -result {}

test check-witness-outside {res_high_po moving 0.99 % fails} -body {
    check_results [synthetic {nom records 125 high_total} [expr {10100.0 * 1.0099}]]
} -returnCodes error \
    -result "sky130_fd_pr__res_high_po moves 0.99 % from -40 to 125 C at corner nom in ngspice, so the temperature did not reach the models"

test check-witness-order {the coldest and hottest runs are found in any order} -body {
    set results [synthetic {nom records 125 high_total} [expr {10100.0 * 1.0099}]]
    dict set results nom temperatures [lreverse $temperatures]
    check_results $results
} -returnCodes error -match glob -result "sky130_fd_pr__res_high_po moves 0.99 % from -40 to 125 C at corner nom*"

test check-body-inside {a body just under the whole device passes} -body {
    check_results [synthetic {high records 50 xhigh_body} 10099.999]
} -result {}

test check-body-outside {a body just over the whole device fails} -body {
    check_results [synthetic {high records 50 xhigh_body} 10100.001]
} -returnCodes error \
    -result "sky130_fd_pr__res_xhigh_po at high, 50 C: body 10100.001 ohm exceeds the whole 10100.0 ohm"

test check-negative {a reversed current fails} -body {
    check_results [synthetic {low records 0 xhigh_total} -10100.0]
} -returnCodes error -result "sky130_fd_pr__res_xhigh_po at low, 0 C: ngspice gives -10100.0 ohm, body 10000.0 ohm"

test check-missing-corner {results without the high corner fail} -body {
    document [dict remove [synthetic] high] ngspice-45
} -returnCodes error -result "no results for resistor corner high"

test span-orders {least and greatest in either order} -body {
    list [span {1.2 0.8 1.0}] [span {0.8 1.2 1.0}]
} -result {{0.8 1.2} {0.8 1.2}}

test gap-low-first {the larger gap at the low corner is found} -body {
    set results [synthetic {low records 125 xhigh_body} 9000.0 {high records 125 xhigh_body} 9500.0]
    near [largest_gap $results xhigh] [expr {1000.0 / 10100}] 1e-12
} -result 1

test gap-high-first {the larger gap at the high corner is found} -body {
    set results [synthetic {low records 125 xhigh_body} 9500.0 {high records 125 xhigh_body} 9000.0]
    near [largest_gap $results xhigh] [expr {1000.0 / 10100}] 1e-12
} -result 1

# ngspice itself
# auto_execok keeps its answers, so the test clears them both ways
test ngspice-missing {no ngspice on PATH fails} -setup {
    set path $env(PATH)
    set env(PATH) ""
    array unset ::auto_execs ngspice
} -body {
    run_ngspice [file join $root build tests resistors missing] "* empty\n.end\n"
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs ngspice
} -returnCodes error -result "ngspice is not on PATH"

test ngspice-exit {a deck ngspice cannot read fails with its error} -body {
    run_ngspice [file join $root build tests resistors broken] \
        "* broken\n.include [case no_such_file.spice]\n.end\n"
} -returnCodes error -match glob -result "ngspice exited with 1 on *run.sp: Error: Could not find include file *"

test ngspice-thread {each run folder asks for one thread} -body {
    simulated
    read_file [file join $root build tests resistors resistors nom .spiceinit]
} -match glob -result "set num_threads=1\n*"

# Hand figure: 2000 ohm/sq x (20 - 0.0592) / (1 - 0.056) = 21.12 squares,
# 42.25 kohm, plus two heads of 188.2 / (0.944 + 1.41) = 80 ohm, 42.41 kohm.
test simulated-xhigh-hand {res_xhigh_po 1 x 20 um at 27 C within 1 % of 42.41 kohm} -body {
    near [dict get [simulated] nom records 27 xhigh_total] 42407.0 424.0
} -result 1

# Hand figure: 325 ohm/sq x (20 + 0.247) / (1 - 0.001) = 20.27 squares,
# 6587 ohm at 30 C, x (1 - 3 x 0.514e-3) = 6577 ohm at 27 C, plus one head of
# 345.8 / (0.999 + 0.156) = 299 ohm, 6876 ohm.
test simulated-high-hand {res_high_po 1 x 20 um at 27 C within 1 % of 6876 ohm} -body {
    near [dict get [simulated] nom records 27 high_total] 6876.0 69.0
} -result 1

# If a new ngspice applied this coefficient, bias_tc would count it twice.
test simulated-xhigh-flat {ngspice shows under 1 % of the card's body change for res_xhigh_po} -body {
    lmap corner $corners {expr {abs([body_change [simulated] $corner xhigh -40 125]) < 0.01}}
} -result {1 1 1}

test simulated-high-follows {ngspice shows the card's body change for res_high_po} -body {
    lmap corner $corners {near [body_change [simulated] $corner high -40 125] 1.0 0.001}
} -result {1 1 1}

test simulated-document {generated first line and 36 result rows} -body {
    set lines [split [document [simulated] ngspice-45] \n]
    list [string match "<!-- generated by tables/resistors.tcl;*" [lindex $lines 0]] \
        [llength [lsearch -all -regexp $lines {^\| (low|nom|high) \| -?\d+ \|}]]
} -result {1 36}

test simulated-data {data file: generated first line and a row per device, corner and run} -body {
    set lines [split [string trimright [data_text [simulated]] \n] \n]
    list [string match "# generated by tables/resistors.tcl;*" [lindex $lines 0]] \
        [llength [lsearch -all -regexp $lines {^sky130_fd_pr__res_}]]
} -result {1 48}

cleanupTests
