# The CMFB loop bench: loop gain, margins, step fit and netlist surgery on known data
package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root benches cmfb_loop.tcl]

set script [file join $root benches cmfb_loop.tcl]
set scratch [file join $root build tests cmfb_loop]

proc case {name} {
    file join $::cases $name
}

proc relative {value expected} {
    expr {abs($value / $expected - 1)}
}

# Replaces text that must occur exactly once
proc edit {text old new} {
    set count 0
    set start 0
    while {[set at [string first $old $text $start]] >= 0} {
        incr count
        set start [expr {$at + 1}]
    }
    if {$count != 1} {
        error "'$old' occurs $count times"
    }
    string map [list $old $new] $text
}

proc netlist {} {
    read_file [case cmfb_netlist.spice]
}

# Tian's combination

# KCL on a loop of known gain G/(Ya + Yb): the driving side pulls G vb out of
# node a and has Ya to ground, the load side is Yb to ground
proc probe_data {g ya yb} {
    set total [cmfb_loop::complex_add [cmfb_loop::complex_add $g $ya] $yb]
    set vb [cmfb_loop::complex_divide $ya $total]
    set va [cmfb_loop::complex_add $vb {-1 0}]
    set node [cmfb_loop::complex_divide {1 0} $total]
    set ip [cmfb_loop::complex_multiply $yb $node]
    list $va $vb [list [expr {-[lindex $ip 0]}] [expr {-[lindex $ip 1]}]]
}

proc expected_gain {g ya yb} {
    cmfb_loop::complex_divide $g [cmfb_loop::complex_add $ya $yb]
}

proc gain_error {g ya yb} {
    lassign [probe_data $g $ya $yb] va vb current
    set gain [lindex [cmfb_loop::loop_gain [list $va] [list $vb] [list $current]] 0]
    set expected [expected_gain $g $ya $yb]
    set difference [cmfb_loop::complex_add $gain [lmap part $expected {expr {-$part}}]]
    expr {hypot([lindex $difference 0], [lindex $difference 1])
        / hypot([lindex $expected 0], [lindex $expected 1])}
}

test tian-gate {a gate load five times the driving admittance} -body {
    expr {[gain_error {1e-3 0} {1e-7 2e-7} {0 1e-6}] < 1e-12}
} -result 1

test tian-phase {a transconductance with its own phase} -body {
    expr {[gain_error {1e-3 -6e-4} {2e-6 5e-7} {1e-7 3e-6}] < 1e-12}
} -result 1

test tian-voltage-alone {the voltage injection alone misses a load that is not open} -body {
    lassign [probe_data {1e-3 0} {1e-7 2e-7} {0 1e-6}] va vb
    set voltage_gain [cmfb_loop::complex_divide [lmap part $va {expr {-$part}}] $vb]
    expr {[relative [lindex $voltage_gain 0] [lindex [expected_gain {1e-3 0} {1e-7 2e-7} {0 1e-6}] 0]] > 1}
} -result 1

test tian-zero-gate-voltage {a gate voltage of zero fails} -body {
    cmfb_loop::loop_gain {{-1 0}} {{0 0}} {{1e-6 0}}
} -returnCodes error -match glob -result {*division by zero*}

test tian-unequal {runs of unequal length fail} -body {
    cmfb_loop::loop_gain {{-1 0} {-1 0}} {{1e-3 0}} {{1e-6 0}}
} -returnCodes error -match glob -result {*different lengths*}

# The bench's own probe lines on a circuit whose return ratio is known:
# gm from the gate b into node o, o to a through Cc, Cg on b, and Cp and a
# DC pin on a
proc probe_circuit {} {
    set folder [file join $::scratch probe]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder .spiceinit] [spice_init]
    set deck "probe on a loop of known return ratio\n"
    append deck "Cg b 0 1p\nG1 o 0 b 0 1m\nRo o 0 10meg\nCo o 0 1p\nCc o a 0.2p\nCp a 0 50f\nLpin a 0 1e9\n"
    append deck [cmfb_loop::probe_sources a b]
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    append deck [cmfb_loop::probe_analyses a b]
    append deck ".endc\n.end\n"
    write_file [file join $folder probe.sp] $deck
    cmfb_loop::run $folder probe.sp
    return $folder
}

proc return_ratio {frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set coupling [list 0 [expr {$omega * 0.2e-12}]]
    set node [list 0 [expr {$omega * 1.05e-12 - 1 / ($omega * 1e9)}]]
    set output [list 1e-7 [expr {$omega * 1e-12}]]
    set divider [cmfb_loop::complex_divide $coupling [cmfb_loop::complex_add $coupling $node]]
    set series [cmfb_loop::complex_divide [cmfb_loop::complex_multiply $coupling $node] \
        [cmfb_loop::complex_add $coupling $node]]
    cmfb_loop::complex_divide [cmfb_loop::complex_multiply {1e-3 0} $divider] \
        [cmfb_loop::complex_add $output $series]
}

test tian-ngspice {the probe in ngspice gives the return ratio at every frequency} -body {
    lassign [cmfb_loop::probe_gain [probe_circuit] a b] frequencies gains
    set worst 0
    foreach frequency $frequencies gain $gains {
        set expected [return_ratio $frequency]
        set difference [cmfb_loop::complex_add $gain [lmap part $expected {expr {-$part}}]]
        set error [expr {hypot([lindex $difference 0], [lindex $difference 1])
            / hypot([lindex $expected 0], [lindex $expected 1])}]
        set worst [expr {max($worst, $error)}]
    }
    list [llength $frequencies] [expr {$worst < 1e-6}]
} -result {281 1}

test tian-no-output {a deck that writes no AC data fails} -body {
    set folder [file join $::scratch no_output]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder .spiceinit] [spice_init]
    write_file [file join $folder empty.sp] "no AC data\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    cmfb_loop::run $folder empty.sp
    cmfb_loop::probe_gain $folder a b
} -returnCodes error -match glob -result {*cannot read*ac_voltage.txt}

test tian-deck-error {a deck that ngspice rejects fails} -body {
    set folder [file join $::scratch deck_error]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder .spiceinit] [spice_init]
    write_file [file join $folder bad.sp] "bad deck\nX1 a 0 nocell\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    cmfb_loop::run $folder bad.sp
} -returnCodes error -match glob -result {*bad.log*}

# margins on synthetic loop gains

proc sweep {} {
    set frequencies {}
    for {set index 0} {$index <= 280} {incr index} {
        lappend frequencies [expr {1e3 * 10 ** ($index / 40.0)}]
    }
    return $frequencies
}

# gain / product of (1 + j f/pole)
proc poles {gain poles} {
    set frequencies [sweep]
    set gains {}
    foreach frequency $frequencies {
        set value [list $gain 0]
        foreach pole $poles {
            set value [cmfb_loop::complex_divide $value [list 1 [expr {$frequency / $pole}]]]
        }
        lappend gains $value
    }
    lassign [cmfb_loop::bode $gains] decibels phases
    list $frequencies $decibels $phases
}

proc margins {gain pole_list} {
    cmfb_loop::margins {*}[poles $gain $pole_list]
}

test margin-one-pole {40 dB, pole at 1 MHz} -body {
    set figures [margins 100 1e6]
    set ugf [expr {1e6 * sqrt(100 ** 2 - 1)}]
    set margin [expr {180 - atan($ugf / 1e6) * 180 / acos(-1)}]
    list [expr {[relative [dict get $figures ugf] $ugf] < 1e-3}] \
        [expr {abs([dict get $figures margin] - $margin) < 0.01}]
} -result {1 1}

test margin-two-poles {60 dB, poles at 100 kHz and 50 MHz} -body {
    set figures [margins 1000 {1e5 5e7}]
    # |T| = 1: x^2 + (p1^2 + p2^2) x + p1^2 p2^2 (1 - A^2) = 0 with x = f^2
    set sum [expr {1e10 + 2.5e15}]
    set product [expr {1e10 * 2.5e15 * (1 - 1e6)}]
    set ugf [expr {sqrt((-$sum + sqrt($sum ** 2 - 4 * $product)) / 2)}]
    set margin [expr {180 - (atan($ugf / 1e5) + atan($ugf / 5e7)) * 180 / acos(-1)}]
    list [expr {[relative [dict get $figures ugf] $ugf] < 5e-3}] \
        [expr {abs([dict get $figures margin] - $margin) < 0.2}]
} -result {1 1}

test margin-never-crosses {a gain that stays above 0 dB fails} -body {
    margins 10 1e12
} -returnCodes error -match glob -result {*never falls through 0 dB*}

test margin-starts-below {a gain under 0 dB at the start fails} -body {
    margins 0.5 1e6
} -returnCodes error -match glob -result {*dB at 1000 Hz, the sweep's start*}

test margin-reversed {a reversed probe (phase 180 deg at the start) fails} -body {
    margins -100 1e6
} -returnCodes error -match glob -result {*not negative feedback*}

test margin-start-phase-inside {-89.99 deg at the start is accepted} -body {
    dict get [cmfb_loop::margins {1e6 2e6} {20 -20} {-89.99 -100}] margin
} -match glob -result {85.00*}

test margin-start-phase-past {-90.01 deg at the start fails} -body {
    cmfb_loop::margins {1e6 2e6} {20 -20} {-90.01 -100}
} -returnCodes error -match glob -result {*not negative feedback*}

test margin-worst-last {three crossings, the least margin at the last} -body {
    set figures [cmfb_loop::margins {1e6 2e6 4e6 8e6 16e6} {10 -10 10 -10 -20} {-10 -100 -120 -150 -160}]
    list [format %.4g [dict get $figures ugf]] [format %.4g [dict get $figures margin]]
} -result {1.414e+06 45}

test margin-worst-first {three crossings, the least margin at the first} -body {
    set figures [cmfb_loop::margins {1e6 2e6 4e6 8e6 16e6} {10 -10 10 -10 -20} {-80 -190 -40 -40 -10}]
    list [format %.4g [dict get $figures ugf]] [format %.4g [dict get $figures margin]]
} -result {1.414e+06 45}

test margin-on-a-point {a point at exactly 0 dB is one crossing} -body {
    set figures [cmfb_loop::margins {1e6 2e6 4e6} {10 0 -10} {-80 -90 -100}]
    list [format %.6g [dict get $figures ugf]] [format %.6g [dict get $figures margin]]
} -result {2e+06 90}

test margin-short {one point fails} -body {
    cmfb_loop::margins {1e6} {10} {-10}
} -returnCodes error -match glob -result {*two or more points*}

test bode-unwrap {the phase runs on through -180 deg} -body {
    lassign [cmfb_loop::bode [list [list [expr {-cos(10 * acos(-1) / 180)}] [expr {-sin(10 * acos(-1) / 180)}]] \
        [list [expr {-cos(10 * acos(-1) / 180)}] [expr {sin(10 * acos(-1) / 180)}]]]] decibels phases
    lmap phase $phases {format %.3f $phase}
} -result {-170.000 -190.000}

test gain-at {gain between two points, in log frequency} -body {
    format %.3f [cmfb_loop::gain_at {1e3 1e4} {40 20} [expr {sqrt(1e7)}]]
} -result 30.000

test gain-at-outside {a frequency outside the sweep fails} -body {
    cmfb_loop::gain_at {1e3 1e4} {40 20} 2e4
} -returnCodes error -match glob -result {*outside the data*}

# step fit on synthetic recoveries

# 1.9 V until start, then 1.9 V + peak exp(-(t - t1)/tau) on uneven steps,
# t1 the first step after start
proc recovery {peak tau {floor 0}} {
    set start 100e-9
    set times {}
    set values {}
    set time 0.0
    set step 0
    set first ""
    while {$time < 300e-9} {
        lappend times $time
        if {$time <= $start} {
            lappend values 1.9
        } else {
            if {$first eq ""} {
                set first $time
            }
            lappend values [expr {1.9 + $floor * $peak + (1 - $floor) * $peak * exp(-($time - $first) / $tau)}]
        }
        set time [expr {$time + [lindex {0.1e-9 0.23e-9 0.37e-9} [expr {[incr step] % 3}]]}]
    }
    list $times $values $start
}

test tau-exponential {a 7 ns recovery fits 7 ns} -body {
    format %.6g [cmfb_loop::step_tau {*}[recovery 0.015 7e-9]]
} -result 7e-09

test tau-peak-inside {a 2.01 mV step is fitted} -body {
    format %.6g [cmfb_loop::step_tau {*}[recovery 2.01e-3 7e-9]]
} -result 7e-09

test tau-peak-past {a 1.99 mV step fails} -body {
    cmfb_loop::step_tau {*}[recovery 1.99e-3 7e-9]
} -returnCodes error -result {the common-mode step peaks at 0.00199 V, under 0.002 V}

test tau-no-step {no step at all fails} -body {
    cmfb_loop::step_tau {*}[recovery 0 7e-9]
} -returnCodes error -match glob -result {*peaks at 0 V*}

test tau-floor {a recovery that stops at 6 % of the step fails} -body {
    cmfb_loop::step_tau {*}[recovery 0.015 7e-9 0.06]
} -returnCodes error -match glob -result {*never returns within 5*}

test tau-floor-inside {a recovery that stops at 4 % of the step is fitted} -body {
    expr {[cmfb_loop::step_tau {*}[recovery 0.015 7e-9 0.04]] > 0}
} -result 1

# the deviation as fractions of a 10 mV peak at given times
proc sparse {fractions} {
    set times {0 1e-9}
    set values {1.9 1.9}
    set time 1e-9
    foreach fraction $fractions {
        set time [expr {$time + 1e-9}]
        lappend times $time
        lappend values [expr {1.9 + 0.01 * $fraction}]
    }
    list $times $values 1e-9
}

test tau-four-points {four points in the window are fitted} -body {
    expr {[cmfb_loop::step_tau {*}[sparse {1 0.45 0.3 0.2 0.1 0.04}]] > 0}
} -result 1

test tau-three-points {three points in the window fail} -body {
    cmfb_loop::step_tau {*}[sparse {1 0.45 0.3 0.2 0.04}]
} -returnCodes error -match glob -result {*3 points*fewer than 4*}

test tau-overshoot {the fit ends where the deviation first falls to 5 %} -body {
    lassign [recovery 0.015 7e-9] times values start
    set cut [expr {$start + 7e-9 * log(1 / 0.05) + 1e-9}]
    set shaped {}
    foreach time $times value $values {
        lappend shaped [expr {$time > $cut ? 1.9 - 0.005 : $value}]
    }
    format %.6g [cmfb_loop::step_tau $times $shaped $start]
} -result 7e-09

test tau-start-outside {a step time past the data fails} -body {
    lassign [recovery 0.015 7e-9] times values
    cmfb_loop::step_tau $times $values 1e-6
} -returnCodes error -match glob -result {*outside the data*}

# settled levels from a synthetic held transient

proc probe {} {
    cmfb_loop::probe_netlist [netlist]
}

# constant levels, with a ramp on one vector that moves it by the given size
# over the drift window, and a common-mode change between cycles on the outputs
proc held {{ramp_vector ""} {ramp 0} {cycle_change 0}} {
    set probe [probe]
    set times {}
    for {set time 0.0} {$time < [cmfb_loop::pin_time] + 50e-9} {set time [expr {$time + 5e-9}]} {
        lappend times $time
    }
    set columns [dict create scale $times]
    set levels {v(outp) 1.6 v(outn) 2.3 v(xdut.sumn) 1.35 v(xdut.sump) 1.351 v(xdut.cm) 2.09 v(vcmo) 1.9}
    set window_start [expr {[cmfb_loop::pin_time] - $cmfb_loop::drift_window}]
    set change_at [expr {([cmfb_loop::phase_end [expr {$cmfb_loop::cycles - 4}]] + [cmfb_loop::phase_end [expr {$cmfb_loop::cycles - 2}]]) / 2}]
    foreach {vector level} $levels {
        set values {}
        foreach time $times {
            set value $level
            if {$vector eq $ramp_vector} {
                set value [expr {$value + $ramp * ($time - $window_start) / $cmfb_loop::drift_window}]
            }
            if {$vector in {v(outp) v(outn)} && $time > $change_at} {
                set value [expr {$value + $cycle_change}]
            }
            lappend values $value
        }
        dict set columns $vector $values
    }
    list $columns $probe
}

test levels-known {settled levels by the OTA's ports} -body {
    set levels [cmfb_loop::settled_levels {*}[held]]
    lmap {name value} $levels {list $name [format %.4g $value]}
} -result {{outp 1.6} {outn 2.3} {inp 1.35} {inn 1.351} {cm 2.09} {vcmo 1.9}}

test levels-drift-inside {0.099 mV of drift in the window is settled} -body {
    format %.4g [dict get [cmfb_loop::settled_levels {*}[held v(xdut.cm) 0.99e-4]] cm]
} -result 2.09

test levels-drift-past {0.101 mV of drift in the window fails} -body {
    cmfb_loop::settled_levels {*}[held v(xdut.cm) 1.01e-4]
} -returnCodes error -match glob -result {cm moves*}

test levels-drift-falling {a falling drift just past the limit fails too} -body {
    cmfb_loop::settled_levels {*}[held v(xdut.sumn) -1.01e-4]
} -returnCodes error -match glob -result {inp moves*}

test levels-cycles-inside {0.99 mV between cycles is settled} -body {
    format %.4g [dict get [cmfb_loop::settled_levels {*}[held "" 0 0.99e-3]] outp]
} -result 1.601

test levels-cycles-past {1.01 mV between cycles fails} -body {
    cmfb_loop::settled_levels {*}[held "" 0 1.01e-3]
} -returnCodes error -match glob -result {*moves 0.00101 V over the last clocked cycles}

test levels-cycles-falling {a fall of 1.01 mV between cycles fails too} -body {
    cmfb_loop::settled_levels {*}[held "" 0 -1.01e-3]
} -returnCodes error -match glob -result {*moves -0.00101 V over the last clocked cycles}

# wrdata files

test columns-real {names and values of a real file} -body {
    cmfb_loop::read_columns [case cmfb_columns.txt] {v(a) v(b)}
} -result {v(a) {1.00000000e+00 1.50000000e+00 2.00000000e+00} v(b) {2.00000000e+00 2.50000000e+00 3.00000000e+00} scale {0.00000000e+00 1.00000000e-09 3.00000000e-09}}

test columns-complex {a complex vector takes two columns} -body {
    dict get [cmfb_loop::read_columns [case cmfb_columns_complex.txt] {v(a)} 1] v(a)
} -result {{1.00000000e+00 -2.00000000e+00} {3.00000000e+00 4.00000000e+00}}

foreach {name message} {
    empty        {*is empty}
    header_only  {*0 data rows}
    garbled      {*line 3: '2.5000000Oe+00' is not a number}
    short_row    {*line 3 has 2 fields, not 3}
    nan          {*line 3: 'nan' is not a number}
    falling      {*line 4: the scale does not rise*}
    wrong_names  {*has columns {v(a) v(c)}, not {v(a) v(b)}}
} {
    test columns-$name "the $name file fails" -body {
        cmfb_loop::read_columns [case cmfb_columns_$name.txt] {v(a) v(b)}
    } -returnCodes error -match glob -result $message
}

test columns-missing {a missing file fails} -body {
    cmfb_loop::read_columns [case cmfb_columns_none.txt] {v(a)}
} -returnCodes error -match glob -result {cannot read*}

# logs and pin currents

test log-pins {pin currents, one just inside 1 nA} -body {
    cmfb_loop::pin_currents [cmfb_loop::check_log [case cmfb_ac.log]]
} -result {outp -1.107492704e-10 outn 8.6184933539e-11 inp -9.990000000e-10 inn -8.159285940e-12 cm 7.3197639493e-12}

foreach {name message} {
    pin_over     {the pin on inp carries -1e-09 A*}
    pin_over_positive {the pin on outp carries 1e-09 A*}
    pin_missing  {*no current for the pin on cm}
    pin_garbled  {*no current for the pin on outn}
    no_hsa       {*did not run with ngbehavior=hsa}
    singular     {*singular matrix*}
} {
    test log-$name "the $name log fails" -body {
        cmfb_loop::pin_currents [cmfb_loop::check_log [case cmfb_ac_$name.log]]
    } -returnCodes error -match glob -result $message
}

# netlist surgery

test surgery-nets {nets by the OTA's ports, continuation joined} -body {
    set probe [probe]
    list [dict get $probe nets] [dict get $probe ports]
} -result {{cm cm outp outp outn outn inp sumn inn sump} {vdd vss vinp vinn vrefp vrefn ph1 ph1e ph2 ph2e selp seln outp outn ibias vb1 vb2 vb3 vcmi vcmo}}

test surgery-ratio {Cr over Cc by unit counts, either terminal order} -body {
    dict get [probe] ratio
} -result 0.25

test surgery-copy {only the OTA's load gates move, to cm_gate} -body {
    split [string trim [dict get [probe] copy]] \n
} -result {{.subckt integrator_cmprobe vdd vss vinp vinn vrefp vrefn ph1 ph1e ph2 ph2e selp seln outp outn ibias vb1 vb2 vb3 vcmi vcmo} {xota vdd vss sumn sump outp outn ibias vb1 vb2 cm_gate ota} {xcmfb vdd vss outp outn cm vcmo vb3 ph1 ph1b ph2 ph2b cmfb} {xcip sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=5} {xs2pn bp ph2e sump vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 m=2} {.ends integrator_cmprobe}}

test surgery-nodes {bench names of ports and inner nets} -body {
    set ports [dict get [probe] ports]
    list [cmfb_loop::node outp $ports] [cmfb_loop::node sumn $ports]
} -result {outp xdut.sumn}

foreach {name old new message} {
    no_ota        {vb2 cm ota}  {vb2 cm otb}  {integrator holds 0 instances of ota, not one}
    other_gates   {vb2 cm ota}  {vb2 cmx ota} {the OTA's load gates (cmx) are not on the CMFB's cm output}
    nets_short    {vb1 vb2 cm ota} {vb1 cm ota} {xota in integrator has 9 nets for the 10 ports of ota}
    swapped_out   {Xcmfb vdd vss outp outn} {Xcmfb vdd vss outn outp} {the CMFB's outp is not on the OTA's outp}
    no_ends       {.ends integrator} {} {subcircuit integrator has no .ends}
    port_missing  {vcmi vcmo} {vcmi} {integrator ports are*}
    gate_net      {XCIP sump} {XCX cm_gate vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1\nXCIP sump} {integrator already has a net cm_gate}
    other_unit    {XCRP rgp rop sky130_fd_pr__cap_mim_m3_1 W=3.39} {XCRP rgp rop sky130_fd_pr__cap_mim_m3_1 W=3.4} {capacitor xcrp in cmfb is 3.4 3.39, not the unit 3.39 3.39}
    stray_cap     {XCRN rgn} {XCX cm vss sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 m=1\nXCRN rgn} {capacitor xcx in cmfb on cm and vss is neither Cc nor Cr}
    width_garbled {XCRN rgn ron sky130_fd_pr__cap_mim_m3_1 W=3.39} {XCRN rgn ron sky130_fd_pr__cap_mim_m3_1 W=3.3x9} {no number for w in*}
    nested        {.ends cmfb} {.subckt inner a\n.ends cmfb} {subcircuit inner starts inside cmfb}
    stray_ends    {* integrator, OTA} {.ends\n* integrator, OTA} {.ends outside a subcircuit}
    leading_plus  {* integrator, OTA} {+ vdd\n* integrator, OTA} {netlist starts with a continuation line}
    twice         {.subckt cmfb} {.subckt ota a\n.ends ota\n.subckt cmfb} {subcircuit ota is defined twice}
} {
    test surgery-$name "the $name netlist fails" -body {
        cmfb_loop::probe_netlist [edit [netlist] $old [subst -nocommands -novariables $new]]
    } -returnCodes error -match glob -result $message
}

test surgery-no-refresh {a CMFB without Cr fails} -body {
    set text [edit [netlist] "XCRP rgp rop sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 m=1\n" ""]
    cmfb_loop::probe_netlist [edit $text "XCRN rgn ron sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 m=1\n" ""]
} -returnCodes error -match glob -result {cmfb needs both Cc and Cr (found 8.0 and 0.0 units)}

test surgery-no-integrator {a netlist without the integrator fails} -body {
    set text [edit [netlist] {.subckt integrator vdd} {.subckt integrator2 vdd}]
    cmfb_loop::probe_netlist [edit $text {.ends integrator} {.ends integrator2}]
} -returnCodes error -result {no subcircuit integrator in the netlist}

test surgery-two-otas {two OTAs fail} -body {
    set text [edit [netlist] {XCIP sump} "Xota2 vdd vss sumn sump outp outn ibias vb1 vb2 cm ota\nXCIP sump"]
    cmfb_loop::probe_netlist $text
} -returnCodes error -match glob -result {integrator holds 2 instances of ota, not one}

# decks

proc levels {} {
    dict create outp 1.6 outn 2.3 inp 1.35 inn 1.351 cm 2.09 vcmo 1.9
}

test deck-ac {probe, pins and the held phase in the AC deck} -body {
    set lines [split [cmfb_loop::ac_deck header.spice cells.spice copy.spice [probe] [levels]] \n]
    lmap wanted {
        {Vprobe xdut.cm_gate xdut.cm dc 0 ac 1}
        {Iprobe 0 xdut.cm dc 0 ac 0}
        {Lpin_outp outp pin_outp 1e9}
        {Vpin_outp pin_outp 0 1.6}
        {Lpin_inp xdut.sumn pin_inp 1e9}
        {Lpin_inn xdut.sump pin_inn 1e9}
        {Lpin_cm xdut.cm pin_cm 1e9}
        {Vpin_cm pin_cm 0 2.09}
        {Vph1 ph1 0 0}
        {Vph2e ph2e 0 {vdd}}
        {Vselp selp 0 {vdd}}
        {Vseln seln 0 0}
        {Xdut vdd vss vinp vinn vdd vss ph1 ph1e ph2 ph2e selp seln outp outn ibias vb1 vb2 vb3 vcmi vcmo integrator_cmprobe}
        {.include copy.spice}
        {wrdata ac_voltage.txt v(xdut.cm) v(xdut.cm_gate)}
    } {expr {$wanted in $lines}}
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test deck-tran {start switches, the step and the saved vectors in the settling deck} -body {
    set lines [split [cmfb_loop::tran_deck header.spice cells.spice 3.3 [probe]] \n]
    set step [format %.10g [cmfb_loop::step_time]]
    lmap wanted [list \
        {Sstart_inp xdut.sumn vcmi start 0 start_switch} \
        {Sstart_cm xdut.cm vb3 start 0 start_switch} \
        {Sstart_outn outn vcmo start 0 start_switch} \
        "Istep_outp 0 outp pulse(0 10e-6 $step 0.1n 0.1n 1e-9)" \
        "Istep_outn 0 outn pulse(0 10e-6 $step 0.1n 0.1n 1e-9)" \
        {Xdut vdd vss vinp vinn vdd vss ph1 ph1e ph2 ph2e selp seln outp outn ibias vb1 vb2 vb3 vcmi vcmo integrator} \
        {wrdata tran.txt v(outp) v(outn) v(xdut.sumn) v(xdut.sump) v(xdut.cm) v(vcmo)} \
    ] {expr {$wanted in $lines}}
} -result {1 1 1 1 1 1 1}

# clocks: the PWL levels at a few times

proc level_at {text node time} {
    foreach line [split $text \n] {
        if {[regexp "^V$node $node 0 pwl\\((.*)\\)$" $line -> points]} {
            set times {}
            set values {}
            foreach {at value} $points {
                lappend times $at
                lappend values $value
            }
            if {$time >= [lindex $times end]} {
                return [lindex $values end]
            }
            return [format %.3g [cmfb_loop::value_at $times $values $time]]
        }
    }
    error "no source for $node"
}

test clocks-cycle {phase 1 then phase 2 in the first cycle, selp with phase 2} -body {
    set text [cmfb_loop::clock_sources 3.3]
    lmap {node time} {ph1 10e-9 ph1e 10e-9 ph2 10e-9 ph1 50e-9 ph2 50e-9 ph2e 50e-9 selp 50e-9 seln 50e-9 seln 128e-9} {
        level_at $text $node $time
    }
} -result {3.3 3.3 0 0 3.3 3.3 3.3 0 3.3}

test clocks-held {phase 2 and the held select stay high, phase 1 low} -body {
    set text [cmfb_loop::clock_sources 3.3]
    set time [cmfb_loop::pin_time]
    list [cmfb_loop::held_select] [lmap node {ph1 ph1e ph2 ph2e selp seln} {level_at $text $node $time}]
} -result {selp {0 0 3.3 3.3 3.3 0}}

test clocks-phase-end {the cycle check samples inside ph2e} -body {
    set text [cmfb_loop::clock_sources 3.3]
    set time [cmfb_loop::phase_end 30]
    list [level_at $text ph2e $time] [level_at $text ph2e [expr {$time + 1e-9}]]
} -result {3.3 0}

# the whole script

test script-no-environment {without sign-off's variables the script fails and prints no figure} -body {
    set status [catch {exec env -u SIGNOFF_DIR tclsh $::script 2>@1} output]
    list $status [lindex [split $output \n] 0] [regexp -line {^\w+ = } $output]
} -result {1 {cmfb_loop: SIGNOFF_DIR is not set} 0}

test script-bad-netlist {a netlist without the probe's net fails before any simulation} -body {
    set folder [file join $::scratch script]
    file delete -force $folder
    file mkdir $folder
    set netlist [file join $folder cells.spice]
    write_file $netlist [edit [netlist] {vb2 cm ota} {vb2 cmx ota}]
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=[file join $folder header.spice] \
        SIGNOFF_NETLIST=$netlist SIGNOFF_VDD=3.3 tclsh $::script 2>@1} output]
    list $status [lindex [split $output \n] 0] [glob -nocomplain -tails -directory $folder *.sp]
} -result {1 {cmfb_loop: the OTA's load gates (cmx) are not on the CMFB's cm output} {}}

# the held common mode against vcmo: (1.9 + 1.7) / 2 - 1.75 = +50 mV at 3.0 V
test offset-known {+50 mV is 0.01667 of 3.0 V} -body {
    lassign [cmfb_loop::offset {outp 1.9 outn 1.7 vcmo 1.75} 3.0] millivolts share
    list [expr {abs($millivolts - 50) < 1e-9}] [expr {abs($share - 50e-3 / 3.0) < 1e-12}]
} -result {1 1}

test offset-below {a common mode under vcmo reads negative} -body {
    lassign [cmfb_loop::offset {outp 1.6 outn 1.8 vcmo 1.75} 3.0] millivolts share
    list [expr {abs($millivolts + 50) < 1e-9}] [expr {$share < 0}]
} -result {1 1}

test offset-just-past {0.0481 VDD a side of 5.5 V is past the row's 0.048} -body {
    lassign [cmfb_loop::offset [dict create outp 3.26455 outn 3.26455 vcmo 3.0] 5.5] millivolts share
    expr {$share > 0.048}
} -result 1

test offset-just-inside {0.0479 VDD of 5.5 V is inside it} -body {
    lassign [cmfb_loop::offset [dict create outp 3.26345 outn 3.26345 vcmo 3.0] 5.5] millivolts share
    expr {$share < 0.048}
} -result 1

test offset-missing-level {a missing output level fails} -body {
    cmfb_loop::offset {outp 1.9 vcmo 1.75} 3.0
} -returnCodes error -result "no level of outn to take the common-mode offset from"

test offset-garbled-supply {a supply that is not a number fails} -body {
    cmfb_loop::offset {outp 1.9 outn 1.7 vcmo 1.75} 3.0V
} -returnCodes error -result "the supply '3.0V' is not a positive number"

cleanupTests
