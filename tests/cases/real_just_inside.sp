Settling case: out 1.1 mV above its final value until 20 ns, then 0.99 mV, inside the band, until 40 ns; back at 50 ns at once
Vp outp 0 pwl(0 0 5n 0 5.5n 1.0011 20n 1.0011 20.01n 1.00099 40n 1.00099 40.01n 1 50n 1 50.5n 0 95n 0)
Vn outn 0 0
.control
let tres = 10p
tran 10p 95n 0 10p
.endc
.include $ROOT/benches/settle_real.inc
.end
