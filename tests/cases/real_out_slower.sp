Settling case: out from balance with tau 3n, back with tau 2n, each 0.1 ns after its window opens
Bp outp 0 V = {u(time - 5.1n) * (1 - u(time - 50.1n)) * (1 - exp(-(time - 5.1n) / 3n))
+ + u(time - 50.1n) * (1 - exp(-45n / 3n)) * exp(-(time - 50.1n) / 2n)}
Vn outn 0 0
.control
let tres = 10p
tran 10p 95n 0 10p
.endc
.include $ROOT/benches/settle_real.inc
.end
