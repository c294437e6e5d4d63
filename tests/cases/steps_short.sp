Steps case: the runs end at 300 ns, short of the phase 1 after the reversal
.include $ROOT/tests/cases/steps_wave.inc
.control
let tres = 0.1n

set steps_runs = ( )
foreach r 0 1
  alterparam run=$r
  reset
  tran 0.1n 300n 0 0.1n
  set steps_runs = ( $steps_runs $curplot )
end
.endc
.include $ROOT/benches/int_steps.inc
.end
