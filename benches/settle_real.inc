* The integrator's largest step out from balance at 5 ns and back at 50 ns,
* each against its value at the end of its window; the slower one counts.
* Needs a tran run to 95 ns and the vector tres beforehand.
.control
let wstart = 5n
let wend = 49.5n
.endc
.include settle_window.inc
.control
let settle_out_ns = wsettle_ns
let step_out_v = wstep_v
let wstart = 50n
let wend = 94.5n
.endc
.include settle_window.inc
.control
let settle_back_ns = wsettle_ns
let settle_real_ns = settle_out_ns
if settle_back_ns > settle_out_ns
  let settle_real_ns = settle_back_ns
end
echo "step_out_v = $&step_out_v"
echo "settle_out_ns = $&settle_out_ns"
echo "settle_back_ns = $&settle_back_ns"
echo "settle_real_ns = $&settle_real_ns"
.endc
