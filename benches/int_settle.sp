Integrator settling of its largest step and of the DAC reversing it, at both ends of the input common mode
.include ota_bias.inc
.include ../cells/ota.spice
.include ../cells/cmfb.spice
.include ../cells/integrator.spice
.include int_phases.inc

* Four pre-roll cycles at no differential input with the DAC alternating,
* as the loop idles, leave the output at balance. Then the input steps to
* +0.707 VDD differential: in cycle 4 seln adds the DAC's step to the
* input's (1.707 VDD Cs/Ci, the top of the loop's range), and in cycle 5
* selp reverses it while the input pushes on. The run ends with
* the phase 1 after the reversal, where the outputs hold.
.param cm_end=-0.3
.param vin_cm={vdd / 2 + cm_end}
.param tin={3 * period + half + 10n}
Vinp vinp 0 pwl(0 {vin_cm} {tin} {vin_cm} {tin + 1n} {vin_cm + 0.3535 * vdd})
Vinn vinn 0 pwl(0 {vin_cm} {tin} {vin_cm} {tin + 1n} {vin_cm - 0.3535 * vdd})
Vseln seln 0 pulse(0 {vdd} {half + lead + dac_lag} {edge} {edge} {main_width - dac_lag} {2 * period})
Vselp selp 0 pulse(0 {vdd} {period + half + lead + dac_lag} {edge} {edge} {main_width - dac_lag} {2 * period})

* the rest of the output-load budget of design/ota.tcl beside the CMFB's
* Cc and Cr: the comparator's input and the wiring, 100 fF per side
Cloadp outp 0 100f
Cloadn outn 0 100f

.csparam wadd={4 * period + half}
.csparam wrev={5 * period + half}
.csparam wlen={edge + early_width}
.csparam wdac={lead + dac_lag}
.csparam wone={half}
.csparam wkick=1n
.csparam tstop={6 * period + edge + early_width}

* the swing that ota_swing and ota_op hold the OTA to
.csparam swing=0.3414
* ngspice picks its steps under a 0.5 ns ceiling, and linearize puts the
* result on a 50 ps grid for the measures, at about 60 % of the cost of
* 50 ps steps throughout.
.option reltol=1e-5
.control
let tres = 50p
alterparam ibias_share=0.9
alterparam replica_share=0.9
set steps_runs = ( )
foreach end -0.3 0.3
  alterparam cm_end=$end
  reset
  tran $&tres $&tstop 0 0.5n
  linearize
  set steps_runs = ( $steps_runs $curplot )
end
.endc
.include int_steps.inc
.end
