OTA differential gain at the output swing the integrator needs
.include ota_bias.inc
.include ../cells/ota.spice

Xdut vdd vss inp inn outp outn ibias vb1 vb2 cmfb ota

* differential input about the replica common mode
Vid id 0 0
Einp inp vcmi id 0 0.5
Einn inn vcmi id 0 -0.5

.control
dc Vid -3m 3m 0.5u
let vod = v(outp) - v(outn)
let gain_all = deriv(vod)
let swing = 0.3414 * v(vdd)[0]
meas dc vid_high when vod=$&swing
let swing_low = -swing
meas dc vid_low when vod=$&swing_low
meas dc gain_high find gain_all at=$&vid_high
meas dc gain_low find gain_all at=$&vid_low
let gain_swing_db = db(min(gain_high, gain_low))
let out_low = vecmin(v(outn))
echo "swing_v = $&swing"
echo "gain_swing_db = $&gain_swing_db"
.endc
.end
