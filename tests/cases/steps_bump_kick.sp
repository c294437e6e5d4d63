Steps case: a 1.5 V bump in the first ns of phase 2 is left out
.include $ROOT/tests/cases/steps_wave.inc
.control
let tres = 0.1n
alterparam bump=1.5
alterparam bump_at=100.2n
alterparam bump_width=0.5n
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
