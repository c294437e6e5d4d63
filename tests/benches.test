# Bench measurements on waveforms with known answers
package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc figure {case name} {
    lassign [run_deck [file join $::cases $case.sp]] figures errors
    if {[llength $errors]} {
        return -code error "ngspice: [lindex $errors 0]"
    }
    dict get $figures $name
}

# settling, band 0.1 % of a 1 V step
test settle-exponential {tau 2 ns: 0.1 ns delay plus 6.908 tau} -body {
    near [figure settle_exponential settle_ns] 13.916 0.02
} -result 1

test settle-negative {a falling step settles as the rising one} -body {
    near [figure settle_negative settle_ns] 13.916 0.02
} -result 1

test settle-just-inside {0.99 mV from 20 ns is inside the band} -body {
    near [figure settle_just_inside settle_ns] 15.0 0.05
} -result 1

test settle-just-outside {1.01 mV until 40 ns is outside the band} -body {
    near [figure settle_just_outside settle_ns] 35.0 0.05
} -result 1

test settle-over-then-under {the later excursion counts} -body {
    near [figure settle_over_then_under settle_ns] 20.0 0.05
} -result 1

test settle-under-then-over {the later excursion counts, other order} -body {
    near [figure settle_under_then_over settle_ns] 20.0 0.05
} -result 1

test settle-ringing {a ring that never dies reads the whole run} -body {
    expr {[figure settle_ringing settle_ns] > 90}
} -result 1

test settle-no-step {an output that never moves reads the whole run} -body {
    figure settle_no_step settle_ns
} -result 95

test settle-no-output {a deck without the output node gives errors and no figure} -body {
    lassign [run_deck [file join $::cases settle_no_output.sp]] figures errors
    list [dict exists $figures settle_ns] [expr {[llength $errors] > 0}]
} -result {0 1}

# the integrator's largest step out at 5 ns and back at 50 ns, each against
# the end of its own window; 0.1 ns delay plus 6.908 tau
test real-out-slower {the slower step counts when it is the step out} -body {
    list [near [figure real_out_slower settle_real_ns] 20.824 0.02] \
        [near [figure real_out_slower settle_back_ns] 13.916 0.02]
} -result {1 1}

test real-back-slower {the slower step counts when it is the step back} -body {
    list [near [figure real_back_slower settle_real_ns] 20.824 0.02] \
        [near [figure real_back_slower settle_out_ns] 13.916 0.02]
} -result {1 1}

test real-just-inside {0.99 mV from 20 ns is inside the band of the step out} -body {
    near [figure real_just_inside settle_real_ns] 15.0 0.05
} -result 1

test real-just-outside {1.01 mV until 40 ns is outside the band of the step out} -body {
    near [figure real_just_outside settle_real_ns] 35.0 0.05
} -result 1

test real-no-return {a window with no step reads the whole window} -body {
    figure real_no_return settle_real_ns
} -result 44.5

test real-no-output {a deck without the output node gives errors and no figure} -body {
    lassign [run_deck [file join $::cases real_no_output.sp]] figures errors
    list [dict exists $figures settle_real_ns] [expr {[llength $errors] > 0}]
} -result {0 1}

# AC figures against the two-pole formula: 60 dB, ugf 91.018 MHz, pm 65.593 deg
test ac-gain {DC gain of the two-pole case} -body {
    near [figure ac_two_pole gain_db] 60.0 0.01
} -result 1

test ac-ugf {unity-gain frequency of the two-pole case} -body {
    near [figure ac_two_pole ugf_mhz] 91.018 0.5
} -result 1

test ac-pm {phase margin of the two-pole case} -body {
    near [figure ac_two_pole pm_deg] 65.593 0.3
} -result 1

test ac-below-unity {a gain under 0 dB gives errors and no ugf} -body {
    lassign [run_deck [file join $::cases ac_below_unity.sp]] figures errors
    list [dict exists $figures ugf_mhz] [expr {[llength $errors] > 0}]
} -result {0 1}

# gain at the swing, 0.3414 x 3.0 V = 1.024 V differential
test swing-high-first {the lower gain counts, positive side higher} -body {
    figure swing_high_first gain_swing_db
} -result 40

test swing-low-first {the lower gain counts, negative side higher} -body {
    figure swing_low_first gain_swing_db
} -result 40

test swing-knee-beyond {full gain up to just past the swing} -body {
    figure swing_knee_beyond gain_swing_db
} -result 60

test swing-knee-before {gain lost just short of the swing} -body {
    figure swing_knee_before gain_swing_db
} -result 20

test swing-no-output {a deck without the output node gives errors and no figure} -body {
    lassign [run_deck [file join $::cases swing_no_output.sp]] figures errors
    list [dict exists $figures gain_swing_db] [expr {[llength $errors] > 0}]
} -result {0 1}

# Edge order at the integrator's switches, on while under 20 kohm. The
# stand-in's monitors pass 0.5 uA at 10 mV at the mid-edges of their phases
# (bottom plates lead by 0.5 ns and open 1 ns ahead, 2.5 ns between phases),
# moved by known amounts.
proc no_edges {case} {
    lassign [run_deck [file join $::cases $case.sp]] figures errors
    list [dict exists $figures rise_lead_ns] [dict exists $figures fall_lead_ns] \
        [dict exists $figures gap_ns] [expr {[llength $errors] > 0}]
}

test edges-known {a phase-1 switch turning off late sets the gap} -body {
    lassign [run_deck [file join $::cases edges_known.sp]] figures errors
    list [llength $errors] [near [dict get $figures rise_lead_ns] 0.5 0.003] \
        [near [dict get $figures fall_lead_ns] 1.0 0.003] [near [dict get $figures gap_ns] 2.2 0.003] \
        [near [dict get $figures rise_bottom_v] 1.5 0.02]
} -result {0 1 1 1 1}

test edges-phase2-late {a phase-2 switch turning off late sets the gap} -body {
    near [figure edges_phase2_late gap_ns] 2.2 0.003
} -result 1

test edges-rise-early {s4 on 0.1 ns before s2 reads -0.1 ns} -body {
    near [figure edges_rise_early rise_lead_ns] -0.1 0.003
} -result 1

test edges-seln-early {s6n on 0.1 ns before s2 in seln's phase 2 reads -0.1 ns} -body {
    near [figure edges_seln_early rise_lead_ns] -0.1 0.003
} -result 1

test edges-fall-early {s3_low off 0.1 ns before s1 reads -0.1 ns} -body {
    near [figure edges_fall_early fall_lead_ns] -0.1 0.003
} -result 1

test edges-seln-fall-early {s6n off 0.1 ns before s2 reads -0.1 ns} -body {
    near [figure edges_seln_fall_early fall_lead_ns] -0.1 0.003
} -result 1

test edges-sel-late {s6p turning off last in phase 2 sets the gap} -body {
    near [figure edges_sel_late gap_ns] 1.8 0.003
} -result 1

test edges-seln-late {s6n turning off later than s6p sets the gap} -body {
    near [figure edges_seln_late gap_ns] 1.7 0.003
} -result 1

test edges-rise-past {a top plate on 0.01 ns before the bottom plate reads -0.01 ns} -body {
    near [figure edges_rise_past rise_lead_ns] -0.01 0.003
} -result 1

test edges-rise-inside {a top plate on 0.01 ns after the bottom plate reads 0.01 ns} -body {
    near [figure edges_rise_inside rise_lead_ns] 0.01 0.003
} -result 1

test edges-fall-past {a bottom plate off 0.01 ns after the top plate reads -0.01 ns} -body {
    near [figure edges_fall_past fall_lead_ns] -0.01 0.003
} -result 1

test edges-fall-inside {a bottom plate off 0.01 ns before the top plate reads 0.01 ns} -body {
    near [figure edges_fall_inside fall_lead_ns] 0.01 0.003
} -result 1

test edges-bottom-low-later {the later of two bottom-plate levels counts, low end later} -body {
    list [near [figure edges_bottom_low_later rise_lead_ns] 0.3 0.003] \
        [near [figure edges_bottom_low_later fall_lead_ns] 0.8 0.003]
} -result {1 1}

test edges-bottom-high-later {the later of two bottom-plate levels counts, high end later} -body {
    list [near [figure edges_bottom_high_later rise_lead_ns] 0.3 0.003] \
        [near [figure edges_bottom_high_later fall_lead_ns] 0.8 0.003]
} -result {1 1}

test edges-top-low-earlier {the earlier of two top-plate levels counts, low end earlier} -body {
    list [near [figure edges_top_low_earlier rise_lead_ns] 0.3 0.003] \
        [near [figure edges_top_low_earlier fall_lead_ns] 0.8 0.003]
} -result {1 1}

test edges-top-high-earlier {the earlier of two top-plate levels counts, high end earlier} -body {
    list [near [figure edges_top_high_earlier rise_lead_ns] 0.3 0.003] \
        [near [figure edges_top_high_earlier fall_lead_ns] 0.8 0.003]
} -result {1 1}

test edges-last-low {the last of two switches off sets the gap, low end last} -body {
    near [figure edges_last_low gap_ns] 2.3 0.003
} -result 1

test edges-last-high {the last of two switches off sets the gap, high end last} -body {
    near [figure edges_last_high gap_ns] 2.3 0.003
} -result 1

test edges-first-on {the first switch on in the next phase sets the gap} -body {
    near [figure edges_first_on gap_ns] 2.2 0.003
} -result 1

test edges-never-on {a monitor that stays above 20 kohm gives errors and no figure} -body {
    no_edges edges_never_on
} -result {0 0 0 1}

test edges-missing {a listed monitor without vectors gives errors and no figure} -body {
    no_edges edges_missing
} -result {0 0 0 1}

# summing-node and bottom-plate extremes at 5.5 V
proc no_figure {case names} {
    lassign [run_deck [file join $::cases $case.sp]] figures errors
    set found {}
    foreach name $names {
        lappend found [dict exists $figures $name]
    }
    list {*}$found [expr {[llength $errors] > 0}]
}

test vsum-known-low {lowest in the window; an earlier dip to -1 V is left out} -body {
    near [figure vsum_known vsum_min] 0.25 1e-6
} -result 1

test vsum-known-room {room under VDD of the highest node} -body {
    near [figure vsum_known vsum_room] 0.3 1e-6
} -result 1

test vsum-low-past {1 mV below ground reads negative} -body {
    near [figure vsum_just_past vsum_min] -0.001 1e-6
} -result 1

test vsum-room-past {1 mV above VDD reads negative room} -body {
    near [figure vsum_just_past vsum_room] -0.001 1e-6
} -result 1

test vsum-low-inside {1 mV above ground reads positive} -body {
    near [figure vsum_just_inside vsum_min] 0.001 1e-6
} -result 1

test vsum-room-inside {1 mV below VDD reads positive room} -body {
    near [figure vsum_just_inside vsum_room] 0.001 1e-6
} -result 1

test vsum-low-first-run {lowest on a summing node in the first of two runs} -body {
    near [figure vsum_order_a vsum_min] 0.1 1e-6
} -result 1

test vsum-room-second-run {highest on a summing node in the second run} -body {
    near [figure vsum_order_a vsum_room] 0.2 1e-6
} -result 1

test vsum-low-second-run {lowest on a bottom plate in the second run} -body {
    near [figure vsum_order_b vsum_min] 0.1 1e-6
} -result 1

test vsum-room-first-run {highest on a summing node in the first run} -body {
    near [figure vsum_order_b vsum_room] 0.2 1e-6
} -result 1

test vsum-no-output {a deck without a bottom plate gives errors and no figure} -body {
    no_figure vsum_no_output {vsum_min vsum_room}
} -result {0 0 1}

test vsum-short-run {a run that stops short gives errors and no figure} -body {
    no_figure vsum_short_run {vsum_min vsum_room}
} -result {0 0 1}

test vsum-no-runs {a deck that lists no runs gives errors and no figure} -body {
    no_figure vsum_no_runs {vsum_min vsum_room}
} -result {0 0 1}

# the integrator's steps: tau 2 ns from 100.5 ns and 3 ns back from 200.5 ns,
# band 1 mV, 0.5 V per side at the top against 0.5121 V
proc steps {case} {
    lassign [run_deck [file join $::cases steps_$case.sp]] figures errors
    if {[llength $errors]} {
        return -code error "ngspice: [lindex $errors 0]"
    }
    return $figures
}

test steps-known {each step settles as its exponential, the room is 12.1 mV} -body {
    set figures [steps known]
    list [near [dict get $figures settle_add_ns_low] 14.32 0.15] \
        [near [dict get $figures settle_rev_ns_low] 16.39 0.15] \
        [near [dict get $figures settle_ns] 16.39 0.15] \
        [near [dict get $figures swing_room] 0.0121 1e-4]
} -result {1 1 1 1}

test steps-high-slower {the slower second run sets the figure} -body {
    near [dict get [steps high_slower] settle_ns] 21.22 0.15
} -result 1

test steps-low-slower {the slower first run sets the figure} -body {
    near [dict get [steps low_slower] settle_ns] 21.22 0.15
} -result 1

test steps-room-just-past {12.2 mV of common mode leaves -0.1 mV} -body {
    expr {[dict get [steps room_just_past] swing_room] < 0}
} -result 1

test steps-room-just-inside {12.0 mV of common mode leaves 0.1 mV} -body {
    expr {[dict get [steps room_just_inside] swing_room] > 0}
} -result 1

test steps-room-low-worse {a common mode in the first run sets the room} -body {
    near [dict get [steps room_low_worse] swing_room] -0.0379 1e-4
} -result 1

test steps-room-high-worse {a common mode in the second run sets the room} -body {
    near [dict get [steps room_high_worse] swing_room] -0.0379 1e-4
} -result 1

test steps-kick-left-out {a bump in the first ns of phase 2 counts only in room_all} -body {
    set figures [steps bump_kick]
    list [near [dict get $figures swing_room] 0.0121 1e-4] [expr {[dict get $figures swing_room_all_low] < -0.2}]
} -result {1 1}

test steps-dac-kick-left-out {a bump after the DAC edge counts only in room_all} -body {
    set figures [steps bump_dac]
    list [near [dict get $figures swing_room] 0.0121 1e-4] [expr {[dict get $figures swing_room_all_low] < -0.1}]
} -result {1 1}

test steps-phase-one-counts {a bump in the phase 1 after the reversal counts} -body {
    near [dict get [steps bump_counted] swing_room] -0.1379 1e-4
} -result 1

test steps-band-inside {0.99 mV off the final value is inside the band} -body {
    near [dict get [steps band_inside] settle_add_ns_low] 14.32 0.15
} -result 1

test steps-band-past {1.01 mV off the final value until 160 ns is outside it} -body {
    near [dict get [steps band_past] settle_add_ns_low] 60.0 0.15
} -result 1

foreach {case reason} {
    short {a run that ends early}
    no_step {an adding step under 5 % of VDD}
    no_reversal {a reversal that never moves}
    no_output {a deck without the output nodes}
} {
    test steps-$case "$reason gives errors and no figure" -body {
        lassign [run_deck [file join $::cases steps_$case.sp]] figures errors
        list [dict exists $figures settle_ns] [dict exists $figures swing_room] [expr {[llength $errors] > 0}]
    } -result {0 0 1}
}

cleanupTests
