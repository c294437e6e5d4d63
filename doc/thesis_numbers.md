# Thesis numbers, recomputed

Our modulator is a first-order, 1-bit, switched-capacitor loop clocked at
12.8 MHz and read in a 100 kHz band, an oversampling ratio of 64, with a
-3 dBFS tone at 43.75 kHz (bin 7 of a 2048-point record). The thesis
*Components of a Vector Multiplier with A/D Conversion Using CMOS Mixed-Signal
Techniques* derives two of its design numbers for this loop, the ideal SQNR and
the OTA's settling window. Neither holds for our design as it stands, so we
recompute both here. The SQNR figures come from
`python3 benches/ideal_loop_study.py`, which measures with the FFT bench's own
post-script, `benches/sndr.py`.

## Ideal SQNR

The thesis gives the ideal SQNR of a first-order loop as
6.02 N + 1.76 - 5.17 + 30 log OSR (section 4.3.1, equation 4.32), 56.79 dB
for N = 1 and OSR = 64. That formula takes the quantizer step as the span
divided by 2^N. A 1-bit quantizer has its two levels a full span apart, so its
step is twice that and its noise power four times larger.

| Linear model | SQNR (dB) |
|---|---|
| Step of half the span, full-scale sine (equation 4.32) | 56.80 |
| Step of the full span, full-scale sine | 50.77 |
| Step of the full span, -3 dBFS | 47.77 |

The three figures are sqnr_thesis_db, sqnr_linear_full_scale_db and
sqnr_linear_minus3_db of `python3 benches/ideal_loop_study.py`. The thesis
rounds 56.795 dB down, and the plan's 50.78 and 47.78 dB subtract a rounded
6.02 dB from it.

The linear model treats the quantizer error as white noise, which a 1-bit
first-order loop does not make. So we ran the ideal loop in `benches/sndr.py`
and measured it as the FFT bench will. The loop has a delaying integrator,
y[n] = sign u[n] and u[n+1] = u[n] + x[n] - y[n], so the signal sees one
sample of delay and the error is shaped by 1 - z^-1. Each run starts the
integrator at a given state, runs 64 samples of pre-roll with the tone already
on, and measures the next 2048 samples. The sweep covers input offsets from
-1 % to +1 % of full scale in steps of 0.01 % (201 offsets) and eight start
states from -1 to 0.75 in steps of 0.25, which after the first decision cover
the integrator's range evenly.

| Ideal loop, -3 dBFS at bin 7, 1608 runs | SNDR (dB) |
|---|---|
| Median | 53.51 |
| 5th percentile | 50.48 |
| Worst (offset +0.21 %, start state -0.5) | 48.33 |
| Best | 59.86 |

All of these are from `python3 benches/ideal_loop_study.py`, which also prints
them for each start state. No run falls under 48 dB, one under 48.5 dB and
four under 49 dB.

The plan expected a median of 52.5 dB, a 5th percentile of 49.3 dB and a worst
case of 46 to 47.5 dB. Those are close to the same sweep counted with an
unweighted fit and bin 16 at half weight, 52.29, 49.04 and 47.24 dB (same
command), a count that reads too much noise on this loop (see the noise count
below). Records of 65536 samples of the same loop (63 runs, same command) read
a median of 53.21 dB, against 53.20 dB for the first 2048 samples of those
runs.

### What it means for the 48 dB row

The ideal loop clears 48 dB in every run, but its worst run is only 0.33 dB
above the row, less than the 0.5 dB we budget for circuit losses (design
review DR-3). A circuit within its budget can therefore miss the row at an
unlucky offset and start state, and only the replay at the circuit's own offset
and start state (sqnr_ideal_db) tells that apart from a fault in the circuit.
The replay must use the bench's own pre-roll and tone phase, because the runs
above spread over 11.5 dB with offset and start state alone. At the median the
ideal loop leaves 5.5 dB for the circuit, and at the 5th percentile 2.5 dB. The
linear model's 47.77 dB would put even the ideal loop under the row, so it is
no floor for this loop.

## Noise count

`benches/sndr.py` fits DC and the bin-7 tone by least squares and subtracts
them, applies a Hann window to the residual, and sums bins 0 to 15 whole and
bin 16 (centred on 100 kHz) at a weight of 0.62. The noise power is the
one-sided sum of |X_k|^2 over those bins, divided by N times the sum of the
window's squares. The fit weights the first and last 20 samples with a raised
cosine. An unweighted fit picks up the out-of-band noise that leaks in through
the record's ends, which for a first-order loop is large, and subtracting the
fitted DC and tone puts that noise back into bins 0, 1 and 6 to 8.

The bin-16 weight was calibrated on first-order shaped noise e[n] - e[n-1]
with e white, whose 0 to 100 kHz power is 2 (2 f - sin(2 pi f) / pi) for unit
variance, with f = 100 kHz / 12.8 MHz. The error is the counted noise against
that power.

| Fit | Records | Best weight | Error at 0.62 (dB) | At 0.5 (dB) | Whole (dB) |
|---|---|---|---|---|---|
| Tapered (the bench's) | 200000 | 0.619 | +0.001 | -0.098 | +0.300 |
| Unweighted | 20000 | 0.049 | | +0.356 | +0.720 |
| None | 20000 | 0.454 | | +0.038 | |

These come from `python3 benches/ideal_loop_study.py`. The test
test_sndr.ShapedNoise (`python3 -m unittest discover -s tests -p 'test_*.py'`)
counts 4000 records of another seed and reads +0.017 dB with bin 16 at 0.62
and +0.320 dB with bin 16 whole, against its limit of 0.2 dB. Counting bin 16
whole therefore reads more noise than the band holds, as design review R3-5
found.

The same command compares the count on the ideal loop with the loop's own
in-band error, over 150 runs at random offsets and start states. That error is
the loop's output less its delayed input, cut to 100 kHz by an ideal filter
over a long run and weighted in time by the window. Against it, the bench's
count reads -0.08 dB of noise on average (standard deviation 0.71 dB), and an
unweighted fit with bin 16 at half weight reads +1.45 dB (1.90 dB).

Two limits of the count are worth knowing, and both are held by tests in
`tests/test_sndr.py`. White noise reads 0.39 dB under its band power, mostly
because the fit takes three of the band's 32 degrees of freedom with the DC
and the tone (test_sndr.WhiteNoise reads 49.42 dB where the band holds
49.03 dB). A coherent tone at bin 1 counts between 5/6 and 7/6 of its power
depending on its phase, because the window's bin 0 holds both the tone and its
image, and over all phases it counts whole. With design review R2-4's case
(noise at -48.5 dBc and a bin-1 tone at -51 dBc, 46.56 dB on average over
phase), test_sndr.ErrorTones reads 46.32 dB in cosine phase and 46.80 dB in
sine phase, where a sum from bin 2 reads 48.3 dB.

## Settling window

The thesis sizes its OTA current from slewing alone (section 5.6.2, equations
5.57 to 5.59). It takes 40 % of half the 78.125 ns period, 15.625 ns, asks the
output to swing 5 V in that time, 320 V/us, and multiplies by a 1 pF load to
get 320 uA. The arithmetic holds, but neither the window nor the swing is ours.

Our phase is 39.06 ns long. Two non-overlap gaps of at least 2 ns and the 1 ns
early-phase delay leave about 34 ns for charge transfer. The integrator's
largest step at -3 dBFS is (Cs/Ci)(0.707 VDD + VDD) = 0.341 VDD differential
with Cs/Ci = 0.2. With these numbers the thesis's rule asks
the following.

| | Thesis | Ours at 3.0 V | Ours at 5.5 V |
|---|---|---|---|
| Time for charge transfer (ns) | 39.06 | 34.06 | 34.06 |
| Settling time, 40 % of it (ns) | 15.625 | 13.6 | 13.6 |
| Step (V) | 5 | 1.02 | 1.88 |
| Slew rate (V/us) | 320 | 75 | 138 |
| Current into 1 pF (uA) | 320 | 75 | 138 |

Our own settling row asks a 1 V differential step to settle to 0.1 % within 30
ns. It adds linear settling to slewing, but allows 30 of the 34 ns. The OTA in
the repository has a 150 uA tail, twice the rule's current at 3.0 V and 1.1
times it at 5.5 V, and settles the 1 V step in 22.46 ns at worst (ss,
capacitors high, 125 C, 3.0 V, after extraction, `signoff run
signoff/sdm.toml`). Its hand calculation in `doc/ota_hand_calc.md` spends
about half of the settling time slewing (9.4 of 19.0 ns on the schematic),
into 0.73 pF rather than 1 pF. The thesis's 320 uA is 2.1 times our tail
because it slews the whole 5 V supply instead of the integrator's step.

Note that the settling bench applies the same 1 V step at every supply. At
5.5 V the integrator's largest step is 1.88 V, and no row exercises it yet.
