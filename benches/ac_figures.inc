* DC gain, unity-gain frequency and phase margin of v(outp, outn) for a
* unit differential drive. Needs an ac run from 1 Hz beforehand.
.control
let gain = v(outp) - v(outn)
let gain_db_all = db(gain)
let phase_deg = cph(gain) * 180 / pi
meas ac gain_db find gain_db_all at=1
meas ac ugf when gain_db_all=0 fall=1
meas ac phase_ugf find phase_deg at=$&ugf
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phase_ugf
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
