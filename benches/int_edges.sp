Edge order and non-overlap of the integrator's switches at 20 kohm
.include ota_bias.inc
.include phases.inc

Xdut vdd vss vinp vinn vdd vss ph1 ph1e ph2 ph2e selp seln outp outn ibias vb1 vb2 vb3 vcmi vcmo integrator

Vinp vinp 0 {vdd / 2}
Vinn vinn 0 {vdd / 2}

* selp in the second cycle's DAC window, seln in the third
Vselp selp 0 pulse(0 {vdd} {1.5 * period + lead + dac_lag} {edge} {edge} {main_width - dac_lag} {2 * period})
Vseln seln 0 pulse(0 {vdd} {2.5 * period + lead + dac_lag} {edge} {edge} {main_width - dac_lag} {2 * period})

.control
tran 50p 240n 0 50p
let start = 70n
.endc
.include int_monitors.inc
.include edges.inc
.end
