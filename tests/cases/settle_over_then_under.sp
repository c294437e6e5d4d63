Settling case: 1.5 mV over at 10 to 15 ns, then 1.5 mV under at 20 to 25 ns
Vp outp 0 pwl(0 0 5n 0 5.5n 1 10n 1 10.01n 1.0015 15n 1.0015 15.01n 1 20n 1 20.01n 0.9985 25n 0.9985 25.01n 1 100n 1)
Vn outn 0 0
.control
let tstep = 5n
let tres = 10p
tran 10p 100n 0 10p
.endc
.include $ROOT/benches/settle.inc
.end
