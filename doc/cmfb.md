# Switched-capacitor common-mode feedback

The integrator's OTA takes its common-mode feedback on the gates of its PMOS
loads (the OTA's port cmfb, net cm in the integrator). The feedback is the
switched-capacitor circuit of the thesis's section 5.5.1 (figure 5.13), drawn
as its own cell, `cmfb`. On each side a sensing capacitor Cc (the thesis's C2)
joins the output to cm, and a refresh capacitor Cr (the thesis's C1) is
charged to vcmo - vb3 in phase 1 and laid across Cc in phase 2. It draws no
static current and takes no swing from the outputs.

| Part | Per side | Connection |
|---|---|---|
| Cc | 2 units of cap_mim_m3_1, 3.39 um square (about 50 fF) | output to cm |
| Cr | 4 units (about 100 fF) | phase 1: vcmo (c1) and vb3 (c2), PMOS switches; phase 2: output (c3) and cm (c4), transmission gates |
| vb3 | bench replica in `benches/ota_bias.inc` | gate voltage of one load unit at its share of the tail current |

## Operation

In steady state Cc holds the same voltage as the refreshed Cr, vcmo - vb3.
When the loop holds cm at the voltage where the loads carry the tail current
(close to vb3), the output common mode therefore sits at vcmo. Within a phase
the loop is continuous: a change of the output common mode reaches cm through
the divider of Cc (and Cr in phase 2) against the load gates, and the loads
pull the outputs back. From period to period each refresh leaves
Cc/(Cc + Cr) = 0.8 of a common-mode error on Cc, which is a corner at
fs ln(1 + Cr/Cc) / 2π = 455 kHz.

Both capacitors load the outputs. Cc sits on each output in both phases and
Cr adds to it in phase 2, where the OTA also drives the integrating load and
has to settle the step within the phase, so together they are kept to
150 fF a side. The thesis sizes C2 by the load the OTA can take and C1 at
about a tenth of it. Here Cr is twice Cc instead, because the charge that
its switches leave on it at each refresh shifts the output common mode by
about that charge over Cr. With one 25 fF unit for Cr, four for Cc and
Gomtra's one-finger switches, the held phase 2 sat 11 to 304 mV below vcmo
over the grid, worst at fs_cold_low, -40 C, 5.5 V (`make integrator` at
9c9d143). Four units of Cr with the same switches moved it to -21 to
+33 mV (the run below). The refresh corner is then
fs ln(1 + Cr/Cc) / 2 pi = 2.24 MHz, and each period leaves a third of a
common-mode error on Cc. The CMFB switches need not settle with the
integrating phase, so Gomtra sizes them for a tenth of the settling row
(3 ns) rather than 0.6 ns, which keeps them at one finger.

The load gates (2 x 30 fingers of 5 x 2 um) are much larger than 2 (Cc + Cr),
so the divider from the outputs to cm is small and the gate is far from an
open load. A voltage injection alone therefore reads the loop gain high: with
the first sizes (one unit of Cr, four of Cc) at tt, 27 C, 3.0 V it gave
44.0 dB at 1 kHz where Tian's combination gave 27.4 dB (a one-off run).

## The cmfb_loop bench

`benches/cmfb_loop.tcl` is a command bench on the cell `integrator`. It
writes and runs two ngspice decks in its run folder, each with sign-off's
header and netlist, and fails (exit 1, no figure) when a simulation, a check
or a figure fails.

1. **Settling run.** The integrator is clocked for 32 periods with both
   inputs at VDD/2 and the DAC alternating (selp first), then held in phase 2
   of the next period, where selp is high. Bench switches start the summing
   nodes at vcmi, the outputs at vcmo and cm at vb3, and open after 2 ns.
   The levels of the outputs, both summing nodes and cm are read 250 ns into
   the held phase. Each must move less than 0.1 mV in the last 100 ns, and
   the output common mode at the end of phase 2 must move less than 1 mV
   between periods 28 and 30.
2. **Common-mode step.** 10 ns later, 10 µA for 1 ns into each output (10 fC
   on each side) lifts the output common mode by about 20 mV. The recovery is
   fitted by least squares on the logarithm of the deviation from 50 % down
   to 5 % of the peak, which gives cm_step_tau_ns.
3. **AC run.** A copy of the integrator's subcircuit, read from the netlist
   that sign-off hands the bench, has the OTA's load gates moved to a net of
   their own (cm_gate). The bench fails if the OTA, the CMFB or their shared
   net is not found exactly once. Tian's probe sits between the CMFB's cm
   output and cm_gate: a voltage source in series, then a 1 A current into
   cm, in two AC runs from 1 kHz to 10 GHz. The outputs, both summing nodes
   and cm are pinned at the settled levels through 1 GH inductors, which are
   shorts for the operating point and open at the swept frequencies. Each pin
   must carry less than 1 nA at the operating point, so the AC run is
   linearised where the transient held the circuit (the grid's largest was
   21 pA). The loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2).

Phase 2 is analysed because there the CMFB senses through Cc and Cr together
and the OTA carries the integrating load (Ci to the summing node, with Cs and
Cd on it), and because that is the phase it must settle. It is also the phase
with the lower margin: a one-off run of the same bench held in phase 1
instead (not committed) read 27.3 MHz and 109.5 degrees at tt, 27 C, 3.3 V,
where phase 2 reads 21.4 MHz and 95.8 degrees.

| Figure | Meaning |
|---|---|
| cm_gain_db | loop gain at the refresh corner (455 kHz). Below it the refresh, which the held network lacks, sets the level and the model reads low. |
| cm_ugf_mhz | first fall of the loop gain through 0 dB |
| cm_pm_deg | phase margin, the least over every crossing of 0 dB; row cm_pm, at least 45 degrees |
| cm_step_tau_ns | time constant of the recovery from the step |
| cm_tau_ratio | cm_step_tau_ns times 2π cm_ugf, about 1 for a loop of one dominant pole |
| cm_offset_mv | output common mode in the held phase 2 minus vcmo |

The decks use reltol = 1e-4 and Gear integration. At the default reltol the
floating summing and CMFB nodes gather charge error, and the output common
mode wandered by ±40 mV over 120 periods at 5.5 V without settling. With
reltol = 1e-4 and the trapezoidal rule, one run (tt, 27 C, 3.0 V) crawled at
a single clock edge for over 19 CPU minutes. One run takes 12.7 core-seconds
(tt, 27 C, 3.0 V), nearly all in the settling run.

## Figures

From `make integrator` at a2e9f7f (`signoff sim signoff/integrator.toml
int_edges int_settle int_vsum cmfb_loop --schematic --at temp=-40,27,125
--at vdd=3.0,5.5`), on the schematic, at the seven corners of the
specification (42 points). The two ss corners differ only in the resistor
corner, and so do the two ff corners, so each pair reads the same.

| Figure | Least | Where | Greatest | Where |
|---|---|---|---|---|
| cm_gain_db | 17.86 | ff, 125 C, 3.0 V | 21.85 | ss, -40 C, 5.5 V |
| cm_ugf_mhz | 20.30 | ff, 125 C, 3.0 V | 29.86 | ss, -40 C, 5.5 V |
| cm_pm_deg | 90.91 | ss, -40 C, 3.0 V | 94.86 | fs_cold_low, 125 C, 3.0 V |
| cm_step_tau_ns | 5.19 | ss, -40 C, 3.0 V | 7.40 | ff, 125 C, 3.0 V |
| cm_tau_ratio | 0.897 | ss, 125 C, 3.0 V | 0.997 | fs_cold_low, -40 C, 5.5 V |
| cm_offset_mv | -21.1 | fs_cold_low, -40 C, 5.5 V | 33.3 | sf_hot_high, 125 C, 5.5 V |

The offset is a row now, cm_offset, read as a share of VDD within
+/-0.048 VDD (`doc/integrator.md`). At 49ab075 (`make integrator JOBS=8`)
it reads 27.8 to 88.4 mV, 0.019 VDD at most, at ff_hot_low, 125 C, 3.0 V.
On the cell of b433e73, before c4 went to one finger, it read 82.4 to
184.2 mV (the same target).

The step and the probe agree within 11 % at every point, so the probe's
loop gain is confirmed well inside a factor of 2.

## Limits of the method

The AC run is the held phase-2 network. It does not model the refresh from
period to period, so the figures describe the loop within a
phase, and the gain below the refresh corner is not the circuit's. Only one
held state is analysed (selp high, differential output about -0.14 VDD
with Ci at seven units, -0.2 VDD before).
