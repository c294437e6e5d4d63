Settling case: out at 5 ns and never back, so the back window sees no step
Vp outp 0 pwl(0 0 5n 0 5.5n 1 95n 1)
Vn outn 0 0
.control
let tres = 10p
tran 10p 95n 0 10p
.endc
.include $ROOT/benches/settle_real.inc
.end
