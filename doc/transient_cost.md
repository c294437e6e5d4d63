# Transient cost of the integrator

The modulator's FFT run simulates 2100 clock cycles of the extracted block,
and design review R3-2 gives it at most 2.5 core-minutes, which is 71 ms per
cycle. This note measures what one cycle of the integrator costs on the
schematic today and which simulator options move that cost.

## The run

`make cost` runs `tclsh benches/int_cost.tcl build/cost`, which simulates
`benches/int_cost.sp` once for each option set below. The deck holds the
integrator schematic (`cells/integrator.spice` from the hand sizes, with
`cells/ota.spice`, `cells/cmfb.spice` and the bias replicas of
`benches/ota_bias.inc`: 48 transistor instances and 10 MIM arrays) in an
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

From `make cost` at commit 644dec2 on branch int-benches (`build/cost/cost.md`):

| Options | Core-seconds, least (greatest) | ms per cycle | Time points per cycle | Iterations per point | Decisions unlike the baseline | Unlike reltol 1e-5 | Closest decision (uV, cycle) |
|---|---|---|---|---|---|---|---|
| baseline | 33.7 (43.9) | 132 | 252 | 3.16 | none | 6 (first at 53) | 432, 155 |
| reltol 1e-4 | 58.6 (72.5) | 229 | 392 | 3.26 | 6 (first at 53) | none | 750, 53 |
| reltol 1e-5 | 112.0 (125.8) | 437 | 674 | 3.42 | 6 (first at 53) | none | 1320, 53 |
| tmax 0.2 ns | 60.2 (65.7) | 235 | 466 | 2.56 | 4 (first at 114) | 2 (first at 53) | 706, 53 |
| tmax 1 ns | 33.4 (36.6) | 131 | 184 | 3.45 | 8 (first at 53) | 2 (first at 165) | 1924, 165 |
| tmax 2 ns | 26.5 (28.1) | 104 | 150 | 3.59 | 10 (first at 53) | 4 (first at 165) | 242, 174 |
| gear | 40.0 (47.3) | 156 | 291 | 2.97 | 6 (first at 53) | none | 1183, 53 |
| KLU | 38.5 (44.5) | 150 | 252 | 3.19 | none | 6 (first at 53) | 1605, 155 |
| XSPICE comparator and DAC | 57.5 (60.0) | 225 | 394 | 3.09 | 6 (first at 53) | none | 230, 53 |
| gear, tmax 2 ns | 31.3 (35.9) | 122 | 195 | 3.48 | 6 (first at 53) | none | 761, 165 |

In the run at commit 5bcc2d6 the same sets took between 6 % less and 38 %
more time than here (the baseline 46.6 s), with the same counts. So rows
whose times differ by less than about 30 % cannot be told apart by time,
and the counts below decide.

## What moves the cost

The cost follows the number of Newton iterations, each of which evaluates
every device once. Across the table a run takes 0.17 to 0.21 ms per
iteration, so the iterations per cycle (time points times iterations per
point) are the figure to compare:

| Options | Iterations per cycle | Against the baseline |
|---|---|---|
| baseline | 796 | 1.00 |
| reltol 1e-4 | 1278 | 1.61 |
| reltol 1e-5 | 2305 | 2.90 |
| tmax 0.2 ns | 1193 | 1.50 |
| tmax 1 ns | 635 | 0.80 |
| tmax 2 ns | 539 | 0.68 |
| gear | 864 | 1.09 |
| KLU | 804 | 1.01 |
| XSPICE | 1217 | 1.53 |
| gear, tmax 2 ns | 679 | 0.85 |

The tolerance and the time step ceiling moved the cost. Each tenfold cut in
reltol adds 55 to 70 % more time points. A ceiling of 0.2 ns nearly doubles
them, while 2 ns saves a third of the iterations. Between the phase edges
the circuit is slow, so ngspice steps at the ceiling there, and the edges
take about 100 time points per cycle of their own at any ceiling (252 points
at 0.5 ns are 156 at the ceiling and 96 more).

The method and the solver did not move the cost. Gear takes 15 % more time
points than trapezoidal integration and fewer iterations per point. KLU
solves the same points with nearly the same iterations, and its times lie
inside the noise: the matrix is small, and device evaluation takes most of
an iteration. KLU is not safe on these decks
either. With gear and a 2 ns ceiling it stopped at 3.28 us with "Timestep
too small" at node ibias (`make cost` at commit 5bcc2d6), and the
summing-node bench (`benches/int_vsum.sp`) failed the same way at every
point with KLU in a version before the one committed, so every bench here
keeps Sparse.

The XSPICE comparator and DAC cost half as much again as the B-sources,
because the bridges' events add about 140 time points per cycle. They give
no saving while the loop around the integrator is this small.

## Whether the output changes

Every set decides as the others do in the first 53 cycles (0 to 52). At
cycle 53 the baseline decides unlike reltol 1e-4 and 1e-5, gear and the
XSPICE loop, where the comparator input is between 0.2 and 1.3 mV in those
runs. So the settings differ by the order of 1 mV on the integrator output
after some 50 cycles. The loop corrects each flip in the next cycle: the
baseline differs from reltol 1e-5 in cycles 53, 54, 114, 115, 155 and 156,
and KLU decides exactly as the baseline.

Trapezoidal integration with a ceiling of 1 ns or 2 ns differs from reltol
1e-5 in 2 and 4 decisions (cycles 165 and 166, and 174 and 175 as well). Gear with a 2 ns ceiling decides exactly as
reltol 1e-5 does, at 85 % of the baseline's iterations, so it is the
cheapest set here that keeps the tight bitstream.

## Against the budget

At the baseline's 132 ms per cycle, the 2100 cycles of the FFT run take
about 280 s (4.6 core-minutes) on the schematic integrator alone. Gear with
a 2 ns ceiling brings this to about 260 s, and the budget is 150 s. The
comparator, the clock generator and the extracted parasitics will all add
to it, so the device count of the switch network and its drivers still has
to come down, or the budget in R3-2 has to be revisited with this figure.
