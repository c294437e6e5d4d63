Swing case: gain 1000 out to 1.01 V, just short of the 1.024 V swing at 3.0 V, then 10
.param vdd=3.0
Bp outp 0 V = {abs(v(vid)) < 1.01e-3 ? 1000 * v(vid) : sgn(v(vid)) * (1.01 + 10 * (abs(v(vid)) - 1.01e-3))}
Rn outn 0 1
.include $ROOT/benches/swing_figures.inc
.end
