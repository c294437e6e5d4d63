Settling case: falling step of 1 V, tau 2 ns
Bp outp 0 V = {-u(time - 5.1n) * (1 - exp(-(time - 5.1n) / 2n))}
Vn outn 0 0
.control
let tstep = 5n
let tres = 10p
tran 10p 100n 0 10p
.endc
.include $ROOT/benches/settle.inc
.end
