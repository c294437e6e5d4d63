Settling case: output that never moves
Vp outp 0 0.3
Vn outn 0 0
.control
let tstep = 5n
let tres = 10p
tran 10p 100n 0 10p
.endc
.include $ROOT/benches/settle.inc
.end
