Integrator settling of a 1 V differential step in its integrating phase
.include ota_bias.inc
.include ../cells/ota.spice
.include ../cells/cmfb.spice
.include ../cells/integrator.spice
.include int_phases.inc

* Pre-roll cycles with no differential input and no DAC. In the step cycle
* the input is 5 - VDD differential and seln is high in its phase 2, so
* that the output moves by 0.2 (vin + VDD) = +1 V. Settling counts from
* the start of phase 2, so it includes the DAC window's 4 ns lag.
* The pre-roll input stands at vcmo rather than VDD/2: with Cd floating,
* Cs then moves no common-mode charge, and the summing nodes stay near vcmi
* as they do in a running loop, where the DAC's charge cancels Cs's.
.param preroll=3
.param vstep={5 - vdd}
.param tin={(preroll - 1) * period + half + 10n}
Vinp vinp 0 pwl(0 {vcmo_ref} {tin} {vcmo_ref} {tin + 1n} {(vdd + vstep) / 2})
Vinn vinn 0 pwl(0 {vcmo_ref} {tin} {vcmo_ref} {tin + 1n} {(vdd - vstep) / 2})
Vselp selp 0 0
Vseln seln 0 pulse(0 {vdd} {preroll * period + half + lead + dac_lag} {edge} {edge} {main_width - dac_lag} 1)

* The run ends just before ph2e falls, so its last sample is the value
* that the phase leaves on the outputs.
.csparam tstep={preroll * period + half}
.csparam tstop={preroll * period + half + edge + early_width}
.option reltol=1e-5
.control
let tres = 50p
tran $&tres $&tstop 0 $&tres
.endc
.include settle.inc
.end
