Steps case: both runs alike, tau 2 ns out and 3 ns back, 0.5 V per side at the top
.include $ROOT/tests/cases/steps_wave.inc
.control
let tres = 0.1n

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
