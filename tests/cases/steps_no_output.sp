Steps case: no output nodes
Vsupply vdd 0 3.0
Vcmo vcmo 0 1.5
Rload vcmo 0 1k
.csparam wadd=100n
.csparam wrev=200n
.csparam wlen=80n
.csparam wdac=10n
.csparam wone=50n
.csparam wkick=1n
.csparam swing=0.3414
.param run=0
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
