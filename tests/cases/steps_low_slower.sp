Steps case: the first run settles with tau 3 ns
.include $ROOT/tests/cases/steps_wave.inc
.control
let tres = 0.1n
alterparam tau_add=3n
set steps_runs = ( )
foreach r 0 1
  alterparam run=$r
  reset
  tran 0.1n 330n 0 0.1n
  set steps_runs = ( $steps_runs $curplot )
end
.endc
.include $ROOT/benches/int_steps.inc
.end
