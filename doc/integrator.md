# Integrator

The integrator is the fully differential switched-capacitor integrator of
section 5.3 of *Components of a Vector Multiplier with A/D Conversion Using
CMOS Mixed-Signal Techniques*, built around the OTA that Gomtra sizes
(`doc/ota_sizing.md`). Its common-mode feedback is the switched-capacitor
circuit of section 5.5.1 of the same thesis, on the OTA's PMOS load gates.
Every part is a circuit of the kit's 5 V devices and MIM capacitors, and
the cell holds no ideal element. The netlists are written by
`cells/integrator_netlist.tcl` from the sizes file `cells/integrator_sizes.tcl`:

| Cell | File | What |
|---|---|---|
| integrator | `cells/integrator.spice` | OTA, CMFB, capacitor arrays, switches and drivers |
| cmfb | `cells/cmfb.spice` | Cc and Cr with their switches |
| ota | `cells/ota.spice` | the telescopic OTA |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 3.0 to 5.5 V |
| vinp, vinn | input | differential input, common mode VDD/2 +/- 0.3 V, full scale +/-VDD differential |
| vrefp, vrefn | input | DAC references, tied to vdd and vss by default |
| ph1, ph1e, ph2, ph2e | input | logic-level phases, 0 to VDD |
| selp, seln | input | DAC selects, high only inside phase 2 |
| outp, outn | output | integrator outputs, common mode at vcmo |
| ibias | input | 25 uA into the tail mirror |
| vb1, vb2 | input | cascode gates |
| vb3 | input | PMOS load-gate bias that the CMFB refreshes from |
| vcmi | input | input common mode of the OTA, set by the tail node |
| vcmo | input | output common mode, 1.75 V + 0.5 (VDD - 3.0 V) |

Until the bias generator exists, the benches make ibias, vb1 to vb3, vcmi
and vcmo in `benches/ota_bias.inc` from replicas of the OTA's own devices.
The vb3 replica is one load unit carrying its share of the tail current at
its own VSG.

## Operation

In phase 1 the input is sampled on Cs, whose other plate is held at vcmi,
and the DAC capacitor Cd is reset to vcmo. In phase 2 both capacitors are
switched onto the summing node. Cs moves its input plate from the input to
vcmo, and Cd moves its plate from vcmo to vrefp or vrefn, as the selects
say.
The charge goes into Ci, so each phase 2 changes the differential output by

    (Cs vin - Cd (Rp - Rn)) / Ci

where Rp and Rn are the references on the two sides' Cd. With selp high,
the p side goes to vrefp and the n side to vrefn, so the output moves down
by Cd (vrefp - vrefn) / Ci, which is Cd VDD / Ci with the pins on the rails.
Cs = Cd = 0.25 pF and Ci = 1.75 pF (seven units) per side, so full scale is
+/-VDD differential at the input and one step of the DAC is VDD/7 at the
output. At -3 dBFS the loop's output reaches (Cs/Ci)(0.707 + 1) VDD =
0.244 VDD differential. The OTA's swing rows (ota_swing_gain and
ota_cascode_margin) hold its gain and cascode margins out to 0.3414 VDD, so
0.048 VDD a side is left for the output common mode and for the reversal
described below. With five units the loop's own top would be 0.341 VDD and
nothing would be left.
The references have their own pins so that a user can decouple them and the
benches can ripple the supply and the reference apart. The bodies of the
switches on them stay on vdd and vss.

| Switch | Phase | Between | Device |
|---|---|---|---|
| s1 | ph1e | shared bottom plate of Cs and Cd, vcmi | chosen by Gomtra |
| s2 | ph2e | shared bottom plate, summing node | chosen by Gomtra |
| s3 | ph1 | Cs, input | transmission gate |
| s4 | ph2 | Cs, vcmo | chosen by Gomtra |
| s5 | ph1 | Cd, vcmo | chosen by Gomtra |
| s6 | selp on side p, seln on side n | Cd, vrefp | PMOS |
| s7 | seln on side p, selp on side n | Cd, vrefn | NMOS |
| c1, c2 | ph1 | Cr, vcmo and vb3 | chosen by Gomtra |
| c3, c4 | ph2 | Cr, output and load gates | chosen by Gomtra |

Cs and Cd share their bottom plate on each side, so two switches serve
both capacitors. Bottom-plate sampling opens s1 with ph1e, 1 ns before the
input switch opens, so the sampled charge does not depend on the input
switch's charge injection. Gomtra made s1 three NMOS fingers and s2 a
transmission gate of five NMOS and three PMOS fingers (`doc/switch_sizing.md`).

### Common-mode levels

Both capacitors take vcmo as their reference: Cs in phase 2 and Cd in
phase 1. The summing nodes float in phase 1, so their common mode is set by
the charge the two capacitors bring each cycle. In steady state it settles
at

    vcmi + (Cs (vcmo - vin_cm) + Cd (VDD/2 - vcmo)) / (Cs + Cd)

because the DAC's two references average VDD/2 with the pins on the rails.
With Cs = Cd and the input's common mode at VDD/2, the two terms cancel and
the summing nodes sit at vcmi at every supply. An input common mode that is
off by d moves them by d/2, so the stated range of VDD/2 +/- 0.3 V moves them
by +/-0.15 V. A reference at vcmi for Cs alone would put them at
2 vcmi - VDD/2, below ground at 5.5 V, and shorting the two Cs plates in
phase 2 instead of a reference would leave their common mode with nothing
to restore it.

The bottom-plate switches add their own charge each cycle. s1 leaves half
its channel on the bottom plate when it opens, and s2 takes its channel
from the summing node when it closes and leaves half of it on the plate side
when it opens, where the next phase 1 resets it. NMOS fingers of s2 lift the
level and PMOS fingers lower it, and s1 acts the other way. With the
committed sizes Gomtra puts the summing nodes between 1.386 and 1.670 V at
ss_cold_low, -40 C, 3.0 V (vcmi 1.527 V), and a scratch transient read
1.390 to 1.392 V and 1.671 to 1.673 V there (`doc/switch_sizing.md` names
the run).

The plates meet vcmo at 1.75 V at 3.0 V, where an NMOS switch barely
conducts (55 kohm for one 5/0.5 um finger at ss, -40 C) and a PMOS gives
5.3 kohm. At 5.5 V, vcmo is 3.0 V and the PMOS gives 1.8 kohm. These come
from a scratch ngspice sweep of one finger with 25 mV across it (not
committed); the switch tables hold the same curves. Gomtra picks
the device from these curves over the whole grid.

### The outputs in the loop

The OTA's swing rows hold its gain and margins out to vcmo +/- 0.1707 VDD
per output, with an ideal common-mode loop. In the integrator the outputs
go further for three reasons, and the row int_swing_room holds them inside
that band in both phases, common mode included.

- When the DAC reverses the input's step, Cs's charge arrives at the start
  of phase 2 and the DAC's only at the DAC window. In between, the output
  runs ahead of the loop's largest value by part of the input's step.
  Shortening the window's lag shortens that run, but at 5.5 V it lets the
  two charges land on the summing node closer together and takes it lower.
- The switched-capacitor CMFB senses the outputs through Cc (50 fF a side)
  onto the load gates, which carry about 3 pF. Charge that lands on the
  gates moves the output common mode by that charge over Cc, 10 mV per fC,
  while the gates themselves hardly move. c4, which joins Cr to the gates
  in phase 2, leaves its channel charge there when it opens. With two
  fingers it took the output common mode 0.35 V down during phase 1 at
  fs, -40 C, 5.5 V, and the summing nodes followed through Ci until the
  tail left saturation. c4 is therefore sized for a fifth of the settling
  row, not a tenth, and is one finger.
- The summing nodes follow the input's common mode (above). At the low end
  of their range, reached at the high end of the input's, the tail has
  less room, and the OTA's common-mode current moves with it.

The window's lag and c4 were chosen with these rows over the grid:

| Attempt | int_swing_room, worst | int_settle, worst | int_vsum_min, worst |
|---|---|---|---|
| Ci 5, s2 NMOS, lag 4 ns (the cell before this repair) | -0.435 V at fs_cold_low, -40 C, 5.5 V | 35.28 ns at fs_cold_low, -40 C, 3.0 V | |
| Ci 7, lag 4 ns | -0.155 V at ff_hot_low, -40 C, 3.0 V | 35.28 ns, the same point | |
| Ci 7, lag 2 ns | -0.088 V at fs_cold_low, -40 C, 5.5 V | 35.23 ns, the same point | |
| and s2 a transmission gate | -0.130 V at fs_cold_low, -40 C, 5.5 V | 23.42 ns | -0.035 V at sf_hot_high, 125 C, 5.5 V |
| and c4 one finger, lag 3 ns | -0.017 V at ff_hot_low, -40 C, 3.0 V | 25.18 ns | 0.089 V |
| lag 2.5 ns | 0.035 V at ff_hot_low, -40 C, 3.0 V | 25.18 ns at ss_cold_low, 125 C, 5.5 V | 0.046 V at sf_hot_high, 125 C, 5.5 V |
| the same, int_settle on ngspice's own steps | 0.038 V, the same point | 25.44 ns, the same point | the same |

Each line is this repair's int_settle over the grid on the schematic. The
last two are `make integrator` at 6699f55 and 49ab075, and the others ran
on scratch copies of the cell made on the way (the first two on b433e73's
netlists with its start-up bench and 4 ns in `benches/phases.inc`).
int_vsum_min is from the same runs where they included int_vsum.

A half-size charge dummy on the load gates for the two-finger c4 was tried
as well, at four points on a scratch copy with Ci 7 and a 2 ns lag. It put
the room at -0.117 V at tt, 27 C, 3.0 V, where the cell without it kept
0.002 V, so it was dropped.

### Drivers and phase timing

The NMOS gates take the phases from the pins, and one inverter per phase
(ph1, ph2, ph2e, selp, seln) makes the complement for the PMOS gates, named
after the phase with a b (ph2eb). Five inverters serve all the switches, so
the transient cost stays with the switches themselves. The inverters are
sized by Gomtra for an edge time constant of 0.15 ns into the PMOS gates
they drive. ph1e gets an inverter only if Gomtra gives s1 PMOS fingers, and
today it does not.

The phases at the pins are those of `benches/phases.inc`, which the clock
generator and the DAC control will have to give:

| Phase | Rises (mid-edge) | Falls (mid-edge) |
|---|---|---|
| ph1e | 0.25 ns | 35.81 ns |
| ph1 | 0.75 ns | 36.81 ns |
| ph2e | 39.31 ns | 74.88 ns |
| ph2 | 39.81 ns | 75.88 ns |
| selp or seln (window dacwin) | 42.31 ns | 75.88 ns |

The early phases rise 0.5 ns ahead of their phases, not with them. An NMOS
on ph2 that takes Cd to vss starts to conduct at a gate voltage near 0.8 V,
while the bottom-plate NMOS on the summing node, with its source near vcmi,
needs about 2.3 V. With a common edge, the top plate would start to move
while the bottom plate still floats, which is the kick of DR-15. The pins
keep 2.5 ns between phases, so that 2 ns remain once the inverters have
delayed the complements.

The DAC selects rise 2.5 ns after ph2. At 5.5 V the input plate of Cs can
fall by 1.7 V and the DAC plate by 3.0 V on the same side at the same edge,
and the summing node takes that charge before the OTA can slew. With the
DAC 2.5 ns later the OTA has absorbed part of the Cs charge first, and
int_vsum_min keeps 0.046 V at sf_hot_high, 125 C, 5.5 V. A longer lag lets
the output run further ahead of a reversal (above), so the lag is the one
that keeps both rows. The lag counts in the settling time, which is
measured from the start of phase 2.

The leads and the gap are read where each switch turns on or off, which
we take as the point where its resistance crosses 20 kohm, not where its
gate crosses half the supply. An NMOS whose node sits near vcmi needs far
more than half the supply for that. int_edges therefore carries a copy
of every switch in `benches/int_monitors.inc`, written by
`benches/int_monitors.tcl` from the sizes file, with the cell's devices
and finger counts. The copies' gates follow the cell's own gate nets
(ph1e, xdut.ph1b, ...) through voltage-controlled sources, so they do not
load the drivers. Each copy has 10 mV across it at the level of its node,
and it is on while its devices' channel current exceeds 0.5 uA. The
terminal current cannot be used, because the gate edge couples far more
than that into the terminals. The levels are:

| Switch | Judged at |
|---|---|
| s1 | vcmi |
| s2 | vcmi - 0.15 V and vcmi + 0.15 V (the summing node over the input common mode) |
| s3 | vss, VDD/2 and vdd |
| s4, s5, c1 | vcmo |
| s6 | vdd |
| s7 | vss |
| c2 | vb3 |
| c3 | vcmo - 0.1705 VDD, vcmo and vcmo + 0.1705 VDD |
| c4 | vb3 - 0.1 V and vb3 + 0.1 V |

An NMOS turns on latest and off earliest at the top of its range and a
PMOS at the bottom, so every range is judged at both ends. A transmission
gate is weakest inside its range, so its middle is judged as well (s2
gains one once it carries a PMOS on ph2eb). vcmi
and vb3 are taken at the operating point, because the bench replicas sag
under the plates' charge for tens of ns. In each phase the latest
bottom-plate switch and the earliest top-plate or CMFB switch set the
rise and fall leads, and the gap runs from the last switch of one phase
turning off to the first of the next turning on. The bench prints which
switches set each figure, and the gate voltages at which the two that set
each lead cross 20 kohm (rise_bottom_v, rise_top_v, fall_bottom_v,
fall_top_v) for the clock generator's timing.

At ss, -40 C, 3.0 V, s1 reaches 20 kohm at ph1e = 2.74 V, 0.46 ns into
the 0.5 ns edge, and the input switch's NMOS at vss at ph1 = 0.96 V, so
the rise lead is 0.20 ns where the pins give 0.5 ns. Over the grid, s1
turns on between ph1e = 2.06 V (sf, 125 C) and 2.84 V (fs, -40 C), the
rise lead is set by s1 and s3 everywhere, the fall lead by s2 at
vcmi - 0.15 V and c3, and the gap by the PMOS of s3 at vdd, which ph1b
holds on after ph1 has fallen, and s2. These figures are from
`signoff sim signoff/integrator.toml int_edges --schematic --at
temp=-40,27,125 --at vdd=3.0,5.5 -j 2` at fcae747, before s2 became a
transmission gate. At 49ab075 (`make integrator`, with 50 ps steps) the
rise lead is 0.198 ns at fs_cold_low, -40 C, 3.0 V, the fall lead 0.759 ns
at ss_cold_low, -40 C, 3.0 V, and the gap 2.160 ns at sf_hot_high, 125 C,
5.5 V. With 25 ps steps the same cell read within 16 ps of these at the
points tried, so the bench steps 50 ps to save a third of its time. c4 has no copy. Its one PMOS finger
stays above 20 kohm at 3.0 V, cold, it only joins Cr to the load gates,
whose 3 pF hold their level, and its gate net ph2b is judged through s4.

### Reference decoupling

The plates bring up to about 1 pC to vcmi and to vcmo at each phase edge.
The replica that makes vcmi carries 5 uA and cannot return that charge
within a phase: in a scratch run at ss, 125 C, 5.5 V, vcmi swung from 0.02 V
to 2.1 V at the start of phase 1, which took the bottom plates to -0.3 V.
Each reference therefore has 2 pF of MIM capacitance (eight units) to vss
inside the cell, and the same run kept the bottom plates above 0.4 V. The
bias generator has to recharge these capacitors between edges and hold the
levels, not drive the plates.

### Junctions

Each switch finger carries the drain and source junctions of a folded
unit's inner finger (AD = AS = 0.145 W, PD = PS = W + 0.29 um), as the
device tables do. Between phases the bottom plates and the plates on the
other side of Cs and Cd float, with little but these junctions to ground,
so without them the schematic would show the switches' charge as much larger
jumps than the layout will.

## Benches and rows

The integrator has no layout until the modulator's is drawn, and signoff
judges a row only on an extracted layout. The locked pending list takes no
new rows, so the integrator's rows stand in `signoff/integrator.toml`, which
includes `signoff/sdm.toml`. `make integrator` (part of `make check`) runs
them on the schematic over the grid with `signoff sim`, and
`benches/schematic_rows.tcl` fails the build when a row misses at any point
or a point has no value. The rows move into `signoff/sdm.toml` with the
layout (`unbuilt:cell:sdm:integrator_rows` in `signoff/pending`).

| Bench | What it does | Figures |
|---|---|---|
| int_settle | at each end of the input common mode, four idle periods with the DAC alternating, then the input steps to +0.707 VDD: seln adds the DAC's step to the input's, and in the next phase 2 selp reverses it; every bias current at 90 % and 100 fF more on each output for the comparator and the wiring | settle_ns (both steps, to within 0.1 % of the adding step, from the start of phase 2) and swing_room (the least room of either output to vcmo +/- 0.1707 VDD), each also per step and end |
| int_vsum | the ideal loop at a DC input of +0.707 VDD at the low end of the input common mode and -0.707 VDD at the high end, eight periods each after four | vsum_min and vsum_room (VDD less the highest) of the summing nodes and the shared bottom plates |
| int_edges | three periods of the pins' phases with each select once, and a copy of every switch read at 20 kohm | rise_lead_ns, fall_lead_ns, gap_ns (DR-15), and the gate voltages of the switches that set the leads |
| cmfb_loop | Tian's probe at the load gates, held in phase 2 (`doc/cmfb.md`) | cm_gain_db, cm_ugf_mhz, cm_pm_deg, the step check, and the held output common mode less vcmo (cm_offset_mv, cm_offset_share as a share of VDD) |

The benches start the floating nodes at their levels with bench switches
that open after 2 ns, and int_vsum takes the loop's comparator and DAC
control from `benches/int_loop.inc` as ideal bench elements. int_settle
drives the selects itself. Its swing_room leaves out the first nanosecond
of each phase 2 and the DAC's edge to the end of the phase. In those
windows charge lands on the summing nodes and passes straight to the
outputs through Ci before the OTA acts, and the phase's end, which the
settling figure judges, comes back in with the next phase 1. The bench
also prints swing_room_all, with those windows in; it reads -0.12 to
-0.48 V over the grid, and no row holds it. The cell is the same with its sides swapped,
so int_vsum's two runs cover both signs at both ends, and int_settle runs
the positive step only. cmfb_loop runs at an input common mode of VDD/2.

| Row | Limit | Worst on the schematic | Where | Input common mode |
|---|---|---|---|---|
| int_settle | 30 ns at most | 25.44 ns (adding step) | ss_cold_low, 125 C, 5.5 V | VDD/2 - 0.3 V |
| int_swing_room | 0 V at least | 0.038 V | ff_hot_low, -40 C, 3.0 V | VDD/2 - 0.3 V |
| int_vsum_min | 0 V at least | 0.046 V | sf_hot_high, 125 C, 5.5 V | VDD/2 + 0.3 V |
| int_vsum_room | 0 V at least | 0.680 V | fs_cold_low, -40 C, 3.0 V | VDD/2 + 0.3 V |
| cm_pm | 45 degrees at least | 91.1 degrees | sf_hot_high, -40 C, 3.0 V | VDD/2 |
| cm_offset | within +/-0.048 VDD | 0.019 VDD | ff_hot_low, 125 C, 3.0 V | VDD/2 |
| int_rise_lead | 0 ns at least | 0.198 ns | fs_cold_low, -40 C, 3.0 V | |
| int_fall_lead | 0 ns at least | 0.759 ns | ss_cold_low, -40 C, 3.0 V | |
| int_gap | 2 ns at least | 2.160 ns | sf_hot_high, 125 C, 5.5 V | |

The figures are from `make integrator JOBS=8` at 49ab075, 42 points, 3.8
minutes on 8 cores (28.0 core-minutes). There int_edges steps 50 ps and
int_settle lets ngspice pick its steps under a 0.5 ns ceiling and
linearizes them at 50 ps. At 6699f55, with fixed steps of 25 ps and 50 ps,
the same cell read 0.199, 0.752 and 2.162 ns on the edge rows, 25.18 ns on
int_settle and 0.035 V on int_swing_room, and the other rows the same. One
run of each bench at tt, 27 C, 3.0 V took 14.2 (int_settle), 11.0
(int_vsum), 10.5 (int_edges) and 9.9 (cmfb_loop) processor seconds at
6699f55, and int_settle 8.4 s at 49ab075. The cm_offset limit is the room
that Ci leaves a side, (0.3414 - 0.2439) VDD / 2: the OTA's rows hold its
margins out to 0.3414 VDD, and the loop takes 0.2439 VDD.

### Plates past the rails

The rows watch the summing nodes and the bottom plates. The top plates of
Cs and Cd and the plates of the CMFB's Cr float between phases, with little
but their switches' junctions to ground, and the charge of the switches
that open onto them lifts them. In a scratch run of the ideal loop at tt,
27 C (deck not committed, cell of 6699f55, 16 cycles after 8 at zero input
and at +0.707 VDD), a DAC plate left at vrefp went up to 0.60 V over the
supply at 3.0 V and 0.74 V over it at 5.5 V, and stayed more than 0.3 V
over it for 2.5 to 2.6 ns, more than 0.1 V over for 2.9 to 3.0 ns, each
period, before phase 1 took it back. A plate left at vrefn dipped to
-0.36 V for up to 0.33 ns. That run followed the DAC plates only. A plate
of Cs left near the top of the input range passes the supply about as far
as a DAC plate does, a plate of Cr passes it too, and the cold corners
take the plates further than tt does.

While a plate is over the supply, the drain junctions of the PMOS switches
on it conduct, and so does c2's junction on Cr. At 5.5 V the NMOS of s3 and
s7, whose gates sit at vss while their plate floats, also get more than
the kit's 5.5 V rating of nfet_g5v0d10v5 across their gate oxide. A DAC
plate 0.74 V over a 5.5 V supply already puts 6.24 V from gate to drain on
s7. No row covers these plates yet, and charge-cancelling dummies or a
different end of phase 2 for the top plates are not built
(`unbuilt:cell:sdm:top_plates` in `signoff/pending`).

The same runs drew 4.1 uA of DC current from the bench's ideal vcmo at
3.0 V and 4.8 to 5.1 uA at 5.5 V. The bias generator has to supply it
continuously (`unbuilt:cell:bias:reference_drive`).

## Planted faults

The integrator's rows are held on the schematic until its layout exists,
and signoff plants its own faults only inside `signoff run`, on extracted
layouts. The integrator's faults are therefore `[[fault]]` entries in
`signoff/integrator.toml`, written as in `signoff/sdm.toml`, and
`make integrator-faults` plants them on the schematic. Each patch in
`tests/faults/` changes one line of `cells/integrator_sizes.tcl`.

| Fault | Change | Must fail | Result at 49ab075 |
|---|---|---|---|
| ci_cut | Ci from seven 250 fF units to three a side (`ci 7` to `ci 3`) | int_swing_room | caught at 42 of 42 points, worst -0.843 V at fs_cold_low, -40 C, 5.5 V |
| cr_cut | Cr from four 25 fF units to one a side (`cr 4` to `cr 1`) | int_swing_room | caught at 11 of 42 points, worst -0.096 V at fs_cold_low, -40 C, 5.5 V |

The results are from `make integrator-faults JOBS=8` at 49ab075, 1.8
minutes on 8 cores (12.2 core-minutes); 6699f55 gave the same counts and
worst figures within 0.4 mV. The fourth review drew both as
mutants of a cell with five units of Ci. The cut to three units is kept as
the fault, so it now cuts seven units to three.

cr_cut was first aimed at cm_offset, which reads cmfb_loop's output common
mode held in phase 2. With the cut that figure reads -0.020 to +0.029 VDD
at 37 points, inside the 0.048 VDD limit, and at the other 5, all at 125 C,
the bench's own check stops, because outp still moves 0.11 to 0.26 mV in
the last 100 ns of the held phase (`signoff sim signoff/integrator.toml
cmfb_loop --schematic` over the grid on a patched copy of 6699f55). So
cm_offset does not catch it. int_swing_room does, because the cut moves the
outputs' common mode in the loop.

For each fault `benches/integrator_faults.tcl` copies the tracked files as
they are in the work tree into `build/faults/NAME/copy`, with `build/tables`
linked, and applies the patch with `patch -p1 --batch --forward` as signoff
does. It then runs the entry's build and the row's bench with `signoff sim
--schematic` at every corner over the row's `at`. The fault is caught when
the row misses at one point at least. A fault that no point catches is a
miss, printed with the row's worst figure, and it fails the target unless
`signoff/pending` lists it as `integrator:fault:NAME` with the run that
showed it. A pending row over a fault that was caught fails as well, so it
gets removed. A patch that does not apply, a failed build or simulation and
a row without a number at some point are errors and never count as a catch.
Only the configuration's own faults are planted. The OTA's faults in
`signoff/sdm.toml`, which `signoff/integrator.toml` includes, stay with
`signoff run`.

Each patch keeps one line of context on either side, the lines around `set
capacitors` and `set cmfb`. Patch finds them at an offset, or with one of
them changed, so the patches apply to a sizes file with other switch and
driver entries. They have to be re-cut when the changed line itself is
regenerated, for example with a new unit size or decoupling count. When the
rows move into `signoff/sdm.toml` with the modulator's layout, the entries
move unchanged (their build redraws the layouts already), and a pending row
becomes `sdm:faults:NAME`.

### Cost

The copy, patch and build of a fault take about 2 s, and the rest is the
row's bench over the 42 points, int_settle for both faults. One int_settle
run takes about 8.4 processor seconds at tt, 27 C, 3.0 V, so each fault
costs about 6 core-minutes.

### Trials of the runner

Before the two rows existed, the runner was tried end to end on existing
rows with throwaway entries and patches (not committed), each run as
`tclsh benches/integrator_faults.tcl -j 2 signoff/integrator.toml NAME` on
the cell of b433e73:

| Trial patch | Row | Result |
|---|---|---|
| s2 from six NMOS fingers to one | int_vsum_min | miss, worst 0.062 V at sf_hot_high, 125 C, 5.5 V |
| s2 to one finger and s4 from four PMOS fingers to one | int_vsum_min | caught at 4 of 42 points, worst -0.112 V at sf_hot_high, 125 C, 5.5 V |
| ph1 driver PMOS from two fingers to one | int_gap | miss, worst 2.11 ns at sf_hot_high, 125 C, 3.0 V |
