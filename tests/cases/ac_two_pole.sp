AC case: two poles, 60 dB, first pole 100 kHz, second 200 MHz
Vinp inp 0 dc 0 ac 0.5
Vinn inn 0 dc 0 ac -0.5
G1 0 x inp inn 1m
R1 x 0 100k
C1 x 0 {1 / (6.283185307 * 100k * 100k)}
G2 0 outp x 0 1m
R2 outp 0 10k
C2 outp 0 {1 / (6.283185307 * 10k * 200meg)}
Rn outn 0 1
.control
ac dec 50 1 10g
.endc
.include $ROOT/benches/ac_figures.inc
.end
