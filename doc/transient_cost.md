# Transient cost of the integrator

The modulator's FFT run simulates 2100 clock cycles of the extracted block,
and design review R3-2 gives it at most 2.5 core-minutes, which is 71 ms per
cycle. This note measures what one cycle of the integrator costs on the
schematic today and which simulator options move that cost.

## The run

`make cost` runs `tclsh benches/int_cost.tcl build/cost`, which simulates
`benches/int_cost.sp` once for each option set below. The deck holds the
integrator schematic (`cells/integrator.spice` from Gomtra's switch sizes,
with `cells/ota.spice`, `cells/cmfb.spice` and the bias replicas of
`benches/ota_bias.inc`: 50 transistor instances and 12 MIM arrays) in an
ideal loop. The comparator takes the sign of outp - outn at the rise of ph1
and the DAC selects a rail in the next ph2, both as bench B-sources
(`benches/int_loop.inc`). The input is a -3 dBFS sine at bin 7 of 2048
(43.75 kHz), and the run is 256 cycles (20 us) at tt, 27 C and 3.3 V, with
the models loaded as sign-off loads them and ngspice-45 on one thread.

The baseline is ngspice's defaults (trapezoidal integration, reltol 1e-3,
the Sparse solver) with a time step ceiling of 0.5 ns. Every other set
changes one thing, except the last, which joins the two cheapest changes.
The XSPICE set replaces the comparator and DAC with `adc_bridge`, `d_dff`,
`d_and` and `dac_bridge` (`benches/int_loop_digital.inc`).

Processor time is user plus system time of the ngspice process from GNU
time, so parsing and the operating point are included. Other jobs on this
machine moved a run's time by up to 40 %, so each set runs three times and
the least time counts. Time points and Newton iterations are ngspice's own
counts and do not depend on the load.

The bitstream is the DAC's choice in each phase 2. It is compared cycle by
cycle with the baseline's and with that of reltol 1e-5, the tightest set.
The last column gives the smallest comparator input at a strobe in that run,
which shows how near the run came to a tie.

## Results

From `make cost` at commit f347423 (`build/cost/cost.md`), one set after
another on one core:

| Options | Core-seconds, least (greatest) | ms per cycle | Time points per cycle | Iterations per point | Decisions unlike the baseline | Unlike reltol 1e-5 | Closest decision (uV, cycle) |
|---|---|---|---|---|---|---|---|
| baseline | 44.9 (45.9) | 175 | 278 | 3.05 | none | 2 (first at 118) | 675, 118 |
| reltol 1e-4 | 70.7 (77.1) | 276 | 452 | 3.29 | 2 (first at 118) | none | 857, 118 |
| reltol 1e-5 | 103.7 (127.6) | 405 | 807 | 3.39 | 2 (first at 118) | none | 480, 218 |
| tmax 0.2 ns | 52.8 (57.9) | 206 | 481 | 2.67 | none | 2 (first at 118) | 393, 199 |
| tmax 1 ns | 27.2 (28.1) | 106 | 210 | 3.36 | 4 (first at 118) | 2 (first at 218) | 1230, 218 |
| tmax 2 ns | 28.8 (30.5) | 113 | 179 | 3.57 | 4 (first at 118) | 2 (first at 218) | 2030, 243 |
| gear | 42.9 (55.3) | 168 | 322 | 3.06 | none | 2 (first at 118) | 2584, 218 |
| KLU | 41.3 (45.5) | 161 | 277 | 3.12 | 2 (first at 118) | none | 119, 218 |
| XSPICE comparator and DAC | 53.7 (60.2) | 210 | 419 | 3.11 | none | 2 (first at 118) | 1993, 118 |
| gear, tmax 2 ns | 30.4 (33.0) | 119 | 231 | 3.45 | 2 (first at 118) | none | 370, 218 |

The first sizes (hand sizes, 48 transistors, no junctions on the switches,
one 25 fF unit of Cr) took 33.7 s at the baseline in `make cost` at commit
644dec2 of the study's branch, 132 ms per cycle. Runs of the same sets on
that branch moved by 6 % less to 38 % more time with the same counts, so
rows whose times differ by less than about 30 % cannot be told apart by
time, and the counts below decide.

## After the integrator's repair

s2 became a transmission gate with its own inverter on ph2e, c4 lost a
finger and Ci grew to seven units, which brings the deck to 52 transistor
instances (28 in the integrator, 10 in the CMFB, 10 in the OTA and 4
replicas) and 12 MIM arrays. From `make cost` at 6699f55
(`build/cost/cost.md`), run on cores 2 to 7 while a CI run held cores 0
and 1:

| Options | Core-seconds, least (greatest) | ms per cycle | Time points per cycle | Iterations per point | Decisions unlike the baseline | Unlike reltol 1e-5 | Closest decision (uV, cycle) |
|---|---|---|---|---|---|---|---|
| baseline | 35.3 (44.1) | 138 | 282 | 2.99 | none | none | 856, 135 |
| reltol 1e-4 | 67.5 (72.8) | 264 | 475 | 3.20 | none | none | 985, 135 |
| reltol 1e-5 | 136.7 (162.2) | 534 | 870 | 3.33 | none | none | 1600, 135 |
| tmax 0.2 ns | 68.9 (69.9) | 269 | 490 | 2.60 | none | none | 1982, 48 |
| tmax 1 ns | 32.5 (36.3) | 127 | 216 | 3.33 | none | none | 2800, 48 |
| tmax 2 ns | 30.3 (37.0) | 118 | 187 | 3.48 | none | none | 2572, 48 |
| gear | 48.6 (55.7) | 190 | 333 | 3.05 | 2 (first at 135) | 2 (first at 135) | 78, 135 |
| KLU | 35.4 (41.6) | 138 | 282 | 3.02 | 2 (first at 135) | 2 (first at 135) | 766, 48 |
| XSPICE comparator and DAC | 57.5 (62.9) | 225 | 435 | 3.08 | 2 (first at 135) | 2 (first at 135) | 824, 135 |
| gear, tmax 2 ns | 42.2 (43.6) | 165 | 243 | 3.43 | none | none | 2893, 48 |

The integrator now costs 138 ms a cycle at the baseline, against 175 ms at
f347423, with 282 time points and 843 iterations a cycle against 848. The
iteration counts, which do not depend on the machine's load, are the
figure to compare: the four added devices are in the noise of this
measure, and the times differ by less than the 30 % that runs of one set
moved by. At the baseline, 2100 cycles of this schematic cost about 4.8
core-minutes.

## What moves the cost

The cost follows the number of Newton iterations, each of which evaluates
every device once. Across the table a run takes 0.17 to 0.21 ms per
iteration, so the iterations per cycle (time points times iterations per
point) are the figure to compare:

| Options | Iterations per cycle | Against the baseline |
|---|---|---|
| baseline | 848 | 1.00 |
| reltol 1e-4 | 1487 | 1.75 |
| reltol 1e-5 | 2736 | 3.23 |
| tmax 0.2 ns | 1284 | 1.51 |
| tmax 1 ns | 706 | 0.83 |
| tmax 2 ns | 639 | 0.75 |
| gear | 985 | 1.16 |
| KLU | 864 | 1.02 |
| XSPICE | 1303 | 1.54 |
| gear, tmax 2 ns | 797 | 0.94 |

The tolerance and the time step ceiling moved the cost. Reltol 1e-4 takes
63 % more time points than the default and 1e-5 another 79 %. A ceiling of
0.2 ns takes 73 % more, while 1 ns and 2 ns save 17 and 25 % of the
iterations. Between the phase edges the circuit is slow, so ngspice steps at
the ceiling there, and the edges take over 100 time points per cycle of their
own at any ceiling (278 points at 0.5 ns are 156 at the ceiling and 122
more).

The method and the solver did not move the cost. Gear takes 16 % more time
points than trapezoidal integration at the same iterations per point. KLU
solves the same points with nearly the same iterations, and its times lie
inside the noise: the matrix is small, and device evaluation takes most of
an iteration. KLU is not safe on these decks either. With gear and a 2 ns
ceiling it stopped at 3.28 us with "Timestep too small" at node ibias
(`make cost` at commit 5bcc2d6 of the study's branch), and the summing-node
bench (`benches/int_vsum.sp`) failed the same way at every point with KLU
in a version before the one committed, so every bench here keeps Sparse.

The XSPICE comparator and DAC cost a fifth more than the B-sources, because
the bridges' events add about 140 time points per cycle. They give no saving
while the loop around the integrator is this small.

## Whether the output changes

Every set decides as the others do in the first 118 cycles (0 to 117). At
cycle 118 the baseline, gear, tmax 0.2 ns and the XSPICE loop decide unlike
reltol 1e-4 and 1e-5, KLU and gear with a 2 ns ceiling, and the loop
corrects the flip in the next cycle. The comparator input at the closest
decision of each run is between 0.1 and 2.6 mV, so the settings differ by the
order of 1 mV on the integrator output after some 100 cycles. Trapezoidal
integration with a ceiling of 1 ns or 2 ns differs from reltol 1e-5 in two
more decisions from cycle 218 on. Gear with a 2 ns ceiling decides exactly
as reltol 1e-5 does, at 94 % of the baseline's iterations, so it is the
cheapest set here that keeps the tight bitstream.

## Against the budget

At the baseline's 175 ms per cycle, the 2100 cycles of the FFT run take
about 370 s (6.1 core-minutes) on the schematic integrator alone. Gear with
a 2 ns ceiling brings this to about 250 s, and the budget is 150 s (71 ms per
cycle). The comparator, the clock generator and the extracted parasitics
will all add to it, and the extracted OTA alone has 284 fingers where the
schematic has 10 devices (202 before the OTA was sized for the integrator's
real step; `signoff extract signoff/sdm.toml ota` on this landing's
layout), so the device count of the
switch network, its
drivers and the OTA's layout has to come down before the modulator issue
measures the FFT run.
