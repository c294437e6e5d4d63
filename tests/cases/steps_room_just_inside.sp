Steps case: common mode 12.0 mV up, just inside the swing
.include $ROOT/tests/cases/steps_wave.inc
.control
let tres = 0.1n
alterparam cm=0.012
alterparam cm_high=0.012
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
