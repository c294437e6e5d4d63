# Switches, drivers and capacitors of the integrator and its CMFB:
# requirements and choices that Gomtra sizes from
# (tclsh gomtra/gomtra.tcl switches design/integrator.tcl)

set block integrator
set kit sky130A
set devices {n nfet_g5v0d10v5 p pfet_g5v0d10v5}

# the OTA whose replicas give vcmi and vb3, and whose reference gives vcmo
set ota {input design/ota.tcl sizes cells/ota_sizes.tcl}

# one switch finger, the device that the switch tables measure
set unit {w 5 l 0.5}

# unit MIM cells and their counts per side; decouple is each common-mode
# reference's own capacitor to vss. Ci is seven units, Cs/Ci = 1/7: the
# loop's largest differential output, 0.244 VDD, then stays 0.048 VDD a side
# inside the 0.3414 VDD that the OTA's swing rows check, which leaves room
# for the output common mode and the reversal. Cr is twice Cc, not a tenth of it: the
# charge its switches leave on it offsets the output common mode by about
# that charge over Cr, 100 to 300 mV with one 25 fF unit at 5.5 V.
set capacitors {unit 0.25e-12 cs 1 cd 1 ci 7 decouple 8}
set cmfb {unit 25e-15 cc 2 cr 4}

# each switch's worst on-resistance times the capacitance it moves, at most
# this share of the settling row
set settle {max_ns 30 share 0.02}

# most fingers of one device in a switch or a driver
set most 16

# Phases that may have an inverter for their complement. A phase gets one
# only where a switch on it takes a PMOS. Its edge time constant is the
# on-resistance at full gate drive times the PMOS gates it drives.
set drivers {phases {ph1 ph1e ph2 ph2e selp seln} edge_ns 0.15}

# the input's common mode, VDD/2 +/- spread in V
set input_common_mode {spread 0.3}

# Per side: phase (or the phases of sides p and n), capacitors moved, the
# node's voltage range and, where the capacitor need not settle with the
# integrating phase, a share of its own. s2's range is the summing node's
# level late in phase 2 over the input's common-mode range, from the charge
# balance and the charge that s2 and the reset switch s1 leave each cycle.
# The DAC's reference pins are tied to the rails by default. c3 spans half
# the 0.341 VDD differential swing. Cr has the whole phase to settle, and a
# smaller switch leaves less charge on it, so c1 to c3 take a tenth of the
# settling row. c4 takes a fifth: the charge it leaves on the load gates each
# cycle reaches the output common mode as that charge over Cc, about 0.1 V
# at 5.5 V, cold, with two fingers.
set switches {
    s1 {phase ph1e moves {cs cd} node {level vcmi}}
    s2 {phase ph2e moves {cs cd} node {level summing reset s1}}
    s3 {phase ph1 moves cs node {level rails}}
    s4 {phase ph2 moves cs node {level vcmo}}
    s5 {phase ph1 moves cd node {level vcmo}}
    s6 {phase {selp seln} moves cd node {level vrefp}}
    s7 {phase {seln selp} moves cd node {level vrefn}}
    c1 {phase ph1 moves cr node {level vcmo} share 0.1}
    c2 {phase ph1 moves cr node {level vb3} share 0.1}
    c3 {phase ph2 moves cr node {level vcmo spread_vdd 0.1705} share 0.1}
    c4 {phase ph2 moves cr node {level vb3 spread 0.1} share 0.2}
}

# switches and drivers allowed to stand unmet, each with its pending row
set known_misses {}
