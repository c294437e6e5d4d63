* Small-signal gain of v(outp, outn) from node vid where the outputs stand
* 0.341 VDD apart, the integrator's largest swing at -3 dBFS, once for each
* sign; the lower of the two is printed. A DC-only loop sets vid, and the AC
* drive passes the loop by. The deck drives its inputs from vid.
.param side=1
Eloop loop 0 value = {1e3 * (side * 0.3414 * vdd - v(outp) + v(outn))}
Lloop loop vid 1e9
Cac ac vid 1e9
Vac ac 0 dc 0 ac 1

.control
ac lin 1 1 1
let gain_high = abs(v(outp) - v(outn))
alterparam side=-1
reset
ac lin 1 1 1
let gain_low = abs(v(outp) - v(outn))
let gain_swing_db = db(min(ac1.gain_high, gain_low))
echo "gain_swing_db = $&gain_swing_db"
.endc
