* Ideal comparator and DAC: the sign of outp - outn is taken at the rise of
* ph1 and held, and selects the DAC rail in the next ph2 (selp when
* positive). A held difference near zero flips on numerical noise, and a
* step function of the outputs flips with it whenever they meet, so the
* sign is a smooth one of 1 uV scale taken before the hold, and the hold
* is cut at 0.5. A 1 uV offset decides the tie of the first strobe.
Vstrobe strobe 0 pulse(0 1 0 0.1n 0.1n 0.4n {period})
Vtie tie 0 1u
Ecompare compare tie outp outn 1
Bsign sign 0 V = {0.5 + 0.5 * tanh(v(compare) / 1u)}
Sdecide sign decision strobe 0 sample
.model sample sw vt=0.5 vh=0 ron=100 roff=1e12
Cdecision decision 0 1p
Bselp selp 0 V = {v(dacwin) * u(v(decision) - 0.5)}
Bseln seln 0 V = {v(dacwin) * u(0.5 - v(decision))}
