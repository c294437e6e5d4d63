Settling case: out from balance with tau 2n, back with tau 3n, each 0.1 ns after its window opens
Bp outp 0 V = {u(time - 5.1n) * (1 - u(time - 50.1n)) * (1 - exp(-(time - 5.1n) / 2n))
+ + u(time - 50.1n) * (1 - exp(-45n / 2n)) * exp(-(time - 50.1n) / 3n)}
Vn outn 0 0
.control
let tres = 10p
tran 10p 95n 0 10p
.endc
.include $ROOT/benches/settle_real.inc
.end
