* Settling of v(outp, outn) after a step at wstart, to within 0.1 % of the
* step, against its value at wend; the time counts to wend at the most.
* Needs a tran run and the vectors wstart, wend and tres (s) beforehand,
* and leaves wstep_v and wsettle_ns.
.control
let wd = v(outp) - v(outn)
meas tran wbase find wd at=$&wstart
meas tran wfinal find wd at=$&wend
let wstep_v = wfinal - wbase
let wband = 1e-3 * abs(wstep_v)
let wout = (abs(wd - wfinal) gt wband) * (time ge wstart) * (time le wend)
let wlast = vecmax(wout * time)
let wsettle_ns = (wlast + tres - wstart) * 1e9
if wlast < wstart
  let wsettle_ns = 0
end
if abs(wstep_v) < 0.5
  let wsettle_ns = (wend - wstart) * 1e9
end
.endc
