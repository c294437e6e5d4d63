Summing-node case: the run stops at 50 ns, short of tstop, as an aborted one does
.subckt plates
Vsump sump 0 1.2
Vsumn sumn 0 1.2
Vbp bp 0 1
Vbn bn 0 0.8
.ends
Xdut plates
Vsupply vdd 0 5.5
.csparam tfrom=20n
.csparam tstop=100n
.control
tran 0.1n 50n 0 0.1n
set vsum_runs = ( $curplot )
.endc
.include $ROOT/benches/vsum.inc
.end
