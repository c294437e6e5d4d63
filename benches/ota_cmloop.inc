* Ideal common-mode loop onto the load gates of the OTA benches: proportional
* gain 1 down to 1 MHz and a DC gain of 1e4, so the output common mode sits
* on vcmo. The gate drive is clamped to the rails, which keeps a DC sweep from
* landing on a solution with the load gates far above the supply.
Ecmsense cmerr 0 value = {(v(outp) + v(outn)) / 2 - v(vcmo)}
Gcmfb 0 cmraw cmerr 0 1m
Rcmfb cmraw cmint 1k
Ccmfb cmint cmrest 160p
Rcmleak cmint cmrest 10meg
Ecmrest cmrest 0 vdd 0 0.6
Bcmfb cmfb 0 V = {max(0, min(v(vdd), v(cmraw)))}
