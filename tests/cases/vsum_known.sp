Summing-node case: a dip to -1 V before the window, 0.25 V and 5.2 V inside it
.subckt plates
Vsump sump 0 pwl(0 1 5n 1 6n -1 8n -1 9n 1 50n 1 51n 0.25 52n 0.25 53n 1 100n 1)
Vsumn sumn 0 1.2
Vbp bp 0 pwl(0 1 60n 1 61n 5.2 62n 5.2 63n 1 100n 1)
Vbn bn 0 0.8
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
