* Pins from the bench's phases and a stand-in for the integrator whose
* driver outputs are the complements of ph1, ph2, selp and seln, late by
* d1, d2, ds and dn
.param vdd = 3.0
.include ../../benches/phases.inc
Vsupply vdd 0 {vdd}
Vselp selp 0 pulse(0 {vdd} {1.5 * period + lead + dac_lag} {edge} {edge} {main_width - dac_lag} {2 * period})
Vseln seln 0 pulse(0 {vdd} {2.5 * period + lead + dac_lag} {edge} {edge} {main_width - dac_lag} {2 * period})
Xdut vdd integrator_stand_in
.subckt integrator_stand_in vdd
Vph1b ph1b 0 pulse({vdd} 0 {lead + d1} {edge} {edge} {main_width} {period})
Vph2b ph2b 0 pulse({vdd} 0 {period / 2 + lead + d2} {edge} {edge} {main_width} {period})
Vselpb selpb 0 pulse({vdd} 0 {1.5 * period + lead + dac_lag + ds} {edge} {edge} {main_width - dac_lag} {2 * period})
Vselnb selnb 0 pulse({vdd} 0 {2.5 * period + lead + dac_lag + dn} {edge} {edge} {main_width - dac_lag} {2 * period})
.ends
.control
tran 20p 240n 0 20p
let half = 1.5
let start = 70n
.endc
.include ../../benches/edges.inc
.end
