* Stand-in monitors on the bench's phases. Each switch's current at 10 mV
* (uA, on node i_NAME) is a pulse of peak NAME_peak that passes the 0.5 uA
* of 20 kohm at its phase's mid-edges, moved by NAME_on and NAME_off.
.param vdd = 3.0
.include ../../benches/phases.inc
Vsupply vdd 0 {vdd}
Vselp selp 0 pulse(0 {vdd} {1.5 * period + lead + dac_lag} {edge} {edge} {main_width - dac_lag} {2 * period})
Vseln seln 0 pulse(0 {vdd} {2.5 * period + lead + dac_lag} {edge} {edge} {main_width - dac_lag} {2 * period})

.param s1_on = 0 s1_off = 0 s1_peak = 1
.param s3_low_on = 0 s3_low_off = 0 s3_low_peak = 1
.param s3_high_on = 0 s3_high_off = 0 s3_high_peak = 1
.param s2_low_on = 0 s2_low_off = 0 s2_low_peak = 1
.param s2_high_on = 0 s2_high_off = 0 s2_high_peak = 1
.param s4_on = 0 s4_off = 0 s4_peak = 1
.param s6p_on = 0 s6p_off = 0 s6p_peak = 1
.param s6n_on = 0 s6n_off = 0 s6n_peak = 1

Vs1 i_s1 0 pulse(0 {s1_peak} {s1_on} {edge} {edge} {early_width - s1_on + s1_off} {period})
Vs3_low i_s3_low 0 pulse(0 {s3_low_peak} {lead + s3_low_on} {edge} {edge} {main_width - s3_low_on + s3_low_off} {period})
Vs3_high i_s3_high 0 pulse(0 {s3_high_peak} {lead + s3_high_on} {edge} {edge} {main_width - s3_high_on + s3_high_off} {period})
Vs2_low i_s2_low 0 pulse(0 {s2_low_peak} {period / 2 + s2_low_on} {edge} {edge} {early_width - s2_low_on + s2_low_off} {period})
Vs2_high i_s2_high 0 pulse(0 {s2_high_peak} {period / 2 + s2_high_on} {edge} {edge} {early_width - s2_high_on + s2_high_off} {period})
Vs4 i_s4 0 pulse(0 {s4_peak} {period / 2 + lead + s4_on} {edge} {edge} {main_width - s4_on + s4_off} {period})
Vs6p i_s6p 0 pulse(0 {s6p_peak} {1.5 * period + lead + dac_lag + s6p_on} {edge} {edge} {main_width - dac_lag - s6p_on + s6p_off} {2 * period})
Vs6n i_s6n 0 pulse(0 {s6n_peak} {2.5 * period + lead + dac_lag + s6n_on} {edge} {edge} {main_width - dac_lag - s6n_on + s6n_off} {2 * period})

.control
tran 20p 240n 0 20p
let start = 70n
foreach name s1 s3_low s3_high s2_low s2_high s4 s6p s6n
  let g_{$name} = v(i_{$name}) * 1u / 10m
end
let gate_s1 = v(ph1e)
let gate_s3_low = v(ph1)
let gate_s3_high = v(ph1)
let gate_s2_low = v(ph2e)
let gate_s2_high = v(ph2e)
let gate_s4 = v(ph2)
let gate_s6p = v(selp)
let gate_s6n = v(seln)
set phase1_bottom = ( s1 )
set phase1_top = ( s3_low s3_high )
set phase2_bottom = ( s2_low s2_high )
set phase2_top = ( s4 )
set selp_top = ( s6p )
set seln_top = ( s6n )
.endc
