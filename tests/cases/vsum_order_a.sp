Summing-node case: lowest on sump in the first run, highest on sumn in the second
.param side=1
.subckt plates
Vsump sump 0 pwl(0 1 40n 1 41n {0.55 - 0.45 * side} 42n {0.55 - 0.45 * side} 43n 1 100n 1)
Vsumn sumn 0 pwl(0 1 60n 1 61n {3.15 - 2.15 * side} 62n {3.15 - 2.15 * side} 63n 1 100n 1)
Vbp bp 0 pwl(0 1 60n 1 61n {3.05 + 2.05 * side} 62n {3.05 + 2.05 * side} 63n 1 100n 1)
Vbn bn 0 pwl(0 1 40n 1 41n {0.65 + 0.35 * side} 42n {0.65 + 0.35 * side} 43n 1 100n 1)
.ends
Xdut plates
Vsupply vdd 0 5.5
.csparam tfrom=20n
.csparam tstop=100n
.control
set vsum_runs = ( )
foreach side 1 -1
  alterparam side=$side
  reset
  tran 0.1n 100n 0 0.1n
  set vsum_runs = ( $vsum_runs $curplot )
end
.endc
.include $ROOT/benches/vsum.inc
.end
