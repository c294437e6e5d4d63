Summing-node case: a bottom plate 1 mV above ground and 1 mV below VDD
.subckt plates
Vsump sump 0 1.2
Vsumn sumn 0 1.2
Vbp bp 0 pwl(0 1 60n 1 61n 5.499 62n 5.499 63n 1 100n 1)
Vbn bn 0 pwl(0 1 40n 1 41n 0.001 42n 0.001 43n 1 100n 1)
.ends
Xdut plates
Vsupply vdd 0 5.5
.csparam tfrom=20n
.csparam tstop=100n
.control
tran 0.1n 100n 0 0.1n
set vsum_runs = ( $curplot )
.endc
.include $ROOT/benches/vsum.inc
.end
