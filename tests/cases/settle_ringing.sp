Settling case: step with a 10 mV ring that never dies
Bp outp 0 V = {u(time - 5.1n) * (1 + 0.01 * sin(6.2832e8 * time))}
Vn outn 0 0
.control
let tstep = 5n
let tres = 10p
tran 10p 100n 0 10p
.endc
.include $ROOT/benches/settle.inc
.end
