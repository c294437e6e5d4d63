* Settling of v(outp, outn) after a step that starts at tstep, to within
* 0.1 % of the step, against the run's last sample. Needs a tran run and
* the vectors tstep (s) and tres (s, the largest time step) beforehand.
.control
let vd = v(outp) - v(outn)
let last = length(vd) - 1
let vfinal = vd[last]
meas tran vstart find vd at=$&tstep
let step_v = vfinal - vstart
let band = 1e-3 * abs(step_v)
let outside = abs(vd - vfinal) gt band
let tlast = vecmax(outside * time)
let settle_ns = (tlast + tres - tstep) * 1e9
if abs(step_v) < 0.5
  let settle_ns = (time[last] - tstep) * 1e9
end
echo "step_v = $&step_v"
echo "settle_ns = $&settle_ns"
.endc
