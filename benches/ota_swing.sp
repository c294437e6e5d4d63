OTA differential gain at the output swing the integrator needs
.include ota_bias.inc
.include ../cells/ota.spice

Xdut vdd vss inp inn outp outn ibias vb1 vb2 cmfb ota

* A DC-only loop sets the input so the outputs stand 0.341 VDD apart, the
* integrator's largest swing at -3 dBFS; the AC drive passes the loop by.
.param side=1
Eloop loop 0 value = {1e3 * (side * 0.3414 * vdd - v(outp) + v(outn))}
Lloop loop vid 1e9
Cac ac vid 1e9
Vac ac 0 dc 0 ac 1
Einp inp vcmi vid 0 0.5
Einn inn vcmi vid 0 -0.5

.control
ac lin 1 1 1
let gain_high = abs(v(outp) - v(outn))
let vod_high = real(v(outp) - v(outn))
alterparam side=-1
reset
ac lin 1 1 1
let gain_low = abs(v(outp) - v(outn))
let vod_low = real(v(outp) - v(outn))
let gain_swing_db = db(min(ac1.gain_high, gain_low))
echo "gain_swing_db = $&gain_swing_db"
.endc
.end
