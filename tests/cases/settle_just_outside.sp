Settling case: 1.1 mV above the final value until 20 ns, then 1.01 mV, outside the band, until 40 ns
Vp outp 0 pwl(0 0 5n 0 5.5n 1.0011 20n 1.0011 20.01n 1.00101 40n 1.00101 40.01n 1 100n 1)
Vn outn 0 0
.control
let tstep = 5n
let tres = 10p
tran 10p 100n 0 10p
.endc
.include $ROOT/benches/settle.inc
.end
