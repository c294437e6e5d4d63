Steps case: 1.01 mV over the final value from 150 to 160 ns is outside the band
.include $ROOT/tests/cases/steps_wave.inc
.control
let tres = 0.1n
alterparam bump=0.00101
alterparam bump_at=150n
alterparam bump_width=10n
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
