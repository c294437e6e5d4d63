# Switch sizing by Gomtra

The integrator's switches, the CMFB's switches and the inverters that drive
the PMOS gates are sized by Gomtra from `design/integrator.tcl`. `make sizes`
runs

    tclsh gomtra/gomtra.tcl switches design/integrator.tcl

which writes `cells/integrator_sizes.tcl` (the counts of unit fingers that
`cells/integrator_netlist.tcl` reads, and the capacitor arrays) and
`cells/integrator_predictions.csv` (grid point, figure, value). CI sizes again
into `build/generated` and compares both files with the committed copies.
The switches are described in the issue's interface: s1 to s7 per side of
the integrator and c1 to c4 per side of the CMFB.

## The rule

Each switch must charge the capacitance it moves with a time constant of at
most 2 % of the 30 ns settling row, 0.6 ns, at every grid point and at every
voltage its node takes there. The time constant is the worst on-resistance
over the node's range times the capacitance at the point's capacitor corner.
With n NMOS and p PMOS fingers at a node voltage v, the on-resistance is

    R(v) = 1 / (n gn(v) + p gp(v))

where gn is one NMOS finger with VGS = VDD - v and VSB = v, and gp one PMOS
finger with VSG = v and VBS = VDD - v, both read from the switch tables at
VDS = 25 mV (`doc/device_tables.md`). Each device's source is taken at the
node. The range is sampled every 10 mV.

The drivers have their own rule: one inverter per complemented phase that
some switch takes a PMOS on, whose edge time constant is at most 0.15 ns.
The load is the PMOS gates on that phase on both sides, each at its
on-state cgg (VSG = VDD, VBS = 0), and the inverter's resistance is that of
its devices at full gate drive (VGS = VDD, VSB = 0, small VDS). The NMOS
count sets the falling edge, which turns the PMOS switches on, and the PMOS
count the rising edge.

## The sizing input

| Entry | Value | Meaning |
|---|---|---|
| unit | W 5 um, L 0.5 um, one finger | the device that the switch tables measure |
| capacitors | unit 0.25 pF MIM; cs 1, cd 1, ci 7 units per side, decouple 8 on each reference | integrator arrays |
| cmfb | unit 25 fF MIM; cc 2, cr 4 units per side | CMFB arrays |
| settle | 30 ns, share 0.02 | 0.6 ns per switch, where the switch names no share of its own |
| drivers | ph1, ph1e, ph2, ph2e, selp, seln; 0.15 ns | phases that may have an inverter, and its edge |
| input_common_mode | spread 0.3 V | the input's common mode, VDD/2 +/- 0.3 V |
| most | 16 | most fingers of one device in a switch or a driver |
| ota | design/ota.tcl, cells/ota_sizes.tcl | the OTA whose replicas give vcmi and vb3 |
| known_misses | none | switches or drivers allowed to stand unmet, each with its pending row |

The node levels come from the OTA. vcmi is the pair replica's gate
(`gomtra::ota::replicas`, the same one the OTA's own predictions use), vcmo is
1.75 V + 0.5 (VDD - 3.0 V), and vb3 is the load gate that carries the design
current (itail / 2) with the load drains at VDD - vload
(`gomtra::ota::load_gate`). At tt, 27 C, vb3 is 1.79 V at 3.0 V.

| Switch | Phase | Moves | Node range |
|---|---|---|---|
| s1 | ph1e | cs + cd | vcmi |
| s2 | ph2e | cs + cd | the summing node's level over the input's common-mode range, reset by s1 (below) |
| s3 | ph1 | cs | 0 to VDD |
| s4 | ph2 | cs | vcmo |
| s5 | ph1 | cd | vcmo |
| s6 | selp on side p, seln on side n | cd | vrefp, VDD by default |
| s7 | seln on side p, selp on side n | cd | vrefn, 0 by default |
| c1 | ph1 | cr | vcmo, share 0.1 (3 ns) |
| c2 | ph1 | cr | vb3, share 0.1 |
| c3 | ph2 | cr | vcmo +/- 0.1705 VDD, half the differential swing, share 0.1 |
| c4 | ph2 | cr | vb3 +/- 0.1 V, share 0.2 (6 ns) |

## How a switch is chosen

For each switch Gomtra tries every finger total from one upward. Within a
total, one device comes before two, the NMOS before the PMOS, and a
transmission gate with fewer PMOS fingers before one with more, because every
PMOS gate loads a driver. The first candidate that meets the rule at every
point wins, and Gomtra prints it with the point and node voltage where its
time constant is largest. A PMOS is only allowed where every phase of the
switch may have a driver. Every phase of the integrator may, so s1 and s2
are chosen like the others. A phase whose switches all came out without a
PMOS gets no inverter: s1 stays three NMOS fingers, so ph1e has none, and
Gomtra prints `ph1e needs no driver`.

s2 is sized after the other switches, because its range takes s1's fingers,
and every candidate for s2 is checked over its own range: its fingers' charge
moves the level it works at.

If no candidate up to 16 fingers per device meets the rule, the allowed
switch of 16 fingers with the least worst time constant is written, and the
miss is marked in the predictions (`POINT,miss.s2.tau_ns,VALUE`). The command
then exits 1 unless `known_misses` names the switch with a reason that stands
in `signoff/pending`, as for the OTA.

Errors stop the command with one line that names the input and, where there
is one, the grid point: an unknown device or kit, a missing switch table, a
garbled row, a node range or an input common-mode range outside the rails,
and a garbled or missing entry of the sizing input.

## The summing node's range

The summing nodes float in phase 1, so their level in phase 2 is set by the
charge that Cs and Cd bring each cycle (`doc/integrator.md`):

    V2 = vcmi + (Cs (vcmo - vin_cm) + Cd (VDD/2 - vcmo)) / (Cs + Cd) + dV

With Cs = Cd the first part is vcmi + (VDD/2 - vin_cm) / 2, so the input's
common mode at VDD/2 +/- 0.3 V moves the level by -/+0.15 V at every supply.
The low end of the range comes with the input's common mode high.

dV is the charge of the bottom-plate switches. When a switch opens, about
half its gate charge goes to each side. For one finger with its node at v,
Gomtra takes that half as

    q(v) = W / 2 * integral of CGG_W dVGS from 0 to VDD - v, at VSB = v

from the switch tables (for the PMOS, VSG from 0 to v at VBS = VDD - v). The
part of the gate's swing below the source couples through the overlaps
alone and is left out. Two switches move the level:

- s1 opens at the end of phase 1 with its node at vcmi and leaves its half
  on the bottom plate, which carries it into phase 2. NMOS fingers lower the
  level, PMOS fingers raise it.
- s2 takes its whole channel from the summing node and the plate when it
  closes, and gives half back to the plate side when it opens. s1 then
  takes that half to vcmi. NMOS fingers raise the level, PMOS fingers lower
  it.

So

    dV = (n2 qn(V2) - p2 qp(V2) - n1 qn(vcmi) + p1 qp(vcmi)) / (Cs + Cd)

which Gomtra solves for V2 by iteration, at each end of the input's range.
An NMOS-only s2 is caught here: a wider one lifts the high end, where it is
weakest, so more fingers do less than they should. With a transmission gate
the two devices' charges partly cancel.

The sign was checked first on the sizes of b433e73 (s1 three and s2 six NMOS
fingers) with a scratch copy of `benches/int_vsum.sp` (not committed) that
holds zero differential input in the ideal loop for 24 cycles and reads the
mean of the two summing nodes 0.3 ns before ph2e falls in cycles 15 to 23,
at both ends of the input's range:

    signoff sim build/scratch/level/level.toml int_level --schematic --corner fs_cold_low --at vdd=3.0 --at temp=-40 -j 1

At fs_cold_low, -40 C, 3.0 V the model gave 1.454 V and 1.736 V, and the
transient 1.466 to 1.469 V and 1.726 to 1.728 V. The bottom plate sat
36.7 mV under vcmi after s1 opened, where the model gives 28.7 mV. Both
terms have the model's sign. The model read 12 to 16 mV low at the low end
and 8 to 10 mV high at the high end.

The same bench on the committed sizes (8e5c7c4), run the same way at
fs_cold_low and at ss_cold_low, where s2's time constant binds, compares the
predictions with the transient at both ends:

| Point | vin_cm (V) | Predicted V2 (V) | Transient V2 (V) |
|---|---|---|---|
| ss_cold_low, -40 C, 3.0 V | 1.8 | 1.386 | 1.390 to 1.392 |
| ss_cold_low, -40 C, 3.0 V | 1.2 | 1.670 | 1.671 to 1.673 |
| fs_cold_low, -40 C, 3.0 V | 1.8 | 1.427 | 1.431 to 1.433 |
| fs_cold_low, -40 C, 3.0 V | 1.2 | 1.705 | 1.705 to 1.707 |

The transient alternates by about 2 mV from cycle to cycle with the DAC's
direction. The prediction is 4 to 7 mV low at the low end and up to 4 mV
low at the high end. At the low end the switch stays on longer during ph2e's
fall, and more than half of its charge comes back to the summing node.

## Bottom-plate switches at 3.0 V

At 3.0 V and -40 C the bottom-plate NMOS has little overdrive at vcmi. At
fs_cold_low, three NMOS fingers read 0.79, 1.94 and 16.5 kohm in the switch
tables with the node at 1.50, 1.60 and 1.70 V, and the range above reaches
1.74 V there with the old NMOS-only s2. Three remedies were considered:

| Option | What it takes | Devices added |
|---|---|---|
| Transmission gates on ph1e and ph2e | one inverter per early phase whose switch takes a PMOS | s2's PMOS, one instance per side, and the ph2e inverter: 4 |
| A boosted early phase | a gate above VDD | none, but at 5.5 V the gate would pass the 5 V oxide's rating, so it is no option |
| A lower vcmi at 3.0 V | the tail node below its 0.375 V target | none |

For the third option we searched, with the sizer's own procedures and
ph2e without a driver, the least drop of vcmi at each 3.0 V grid point for
which some NMOS-only s2 of up to 16 fingers meets 0.6 ns over its range, with
s1 sized at the lowered vcmi (a one-off script on the sizer of 8e5c7c4, not
committed). fs_cold_low, -40 C needs vcmi 130 mV lower (s2 six
fingers), ss_cold_low, -40 C 45 mV and fs_cold_low, 27 C 25 mV. The tail's
VDS - Vdsat at fs_cold_low, -40 C, 3.0 V is 0.268 V, so it would drop to
0.138 V, under the sizing margin of 0.2 V and under the locked ota_margin
row's 0.16 V. The bias generator sets one tail-node target, so the drop
would apply at every 3.0 V point, and at ss, 125 C, where the margin is
least (0.205 V in `cells/ota_predictions.csv`), 0.075 V would be left. We took the transmission gates. They add four
devices to the integrator, and the transient cost follows the device count
(`doc/transient_cost.md`).

## Results

These figures are from the run that wrote the committed
`cells/integrator_sizes.tcl` and `cells/integrator_predictions.csv`
(`tclsh gomtra/gomtra.tcl switches design/integrator.tcl` at 8e5c7c4,
42 points in 48.9 s, and again at bd0cc16 with c4's share at a fifth and Ci
at seven units, where only c4 and the ph2 driver's load changed). s2 became a transmission gate of five NMOS and three
PMOS fingers (six NMOS fingers before), sized over the summing node's range
above. Its time constant binds at ss_cold_low, -40 C, 3.0 V, where the
capacitors are at their high corner. Its highest resistance is at
fs_cold_low, -40 C, 3.0 V: 1243 ohm at 1.705 V, over a range of 1.427 to
1.705 V. The predictions hold each point's range as `s2.node_low_v` and
`s2.node_high_v`. The other switches kept their sizes.

| Switch | Kind | n | p | Worst R (ohm) | Worst tau (ns) | At | Node (V) |
|---|---|---|---|---|---|---|---|
| s1 | NMOS | 3 | 0 | 1335 | 0.584 | fs_cold_low, -40 C, 3.0 V | 1.568 |
| s2 | transmission gate | 5 | 3 | 1024 | 0.581 | ss_cold_low, -40 C, 3.0 V | 1.670 |
| s3 | transmission gate | 1 | 3 | 2009 | 0.570 | ss_cold_low, -40 C, 3.0 V | 1.680 |
| s4 | PMOS | 0 | 4 | 1600 | 0.454 | sf_hot_high, -40 C, 3.0 V | 1.750 |
| s5 | PMOS | 0 | 4 | 1600 | 0.454 | sf_hot_high, -40 C, 3.0 V | 1.750 |
| s6 | PMOS | 0 | 1 | 2002 | 0.567 | ss_cold_low, 125 C, 3.0 V | 3.000 |
| s7 | NMOS | 1 | 0 | 656 | 0.186 | ss_cold_low, 125 C, 3.0 V | 0.000 |
| c1 | PMOS | 0 | 1 | 6400 | 0.754 | sf_hot_high, -40 C, 3.0 V | 1.750 |
| c2 | PMOS | 0 | 1 | 12980 | 1.529 | sf_hot_high, -40 C, 3.0 V | 1.622 |
| c3 | transmission gate | 1 | 1 | 5197 | 0.613 | ss_cold_low, -40 C, 3.0 V | 1.745 |
| c4 | PMOS | 0 | 1 | 41550 | 4.897 | sf_hot_high, -40 C, 3.0 V | 1.522 |

| Driver | PMOS fingers driven | n | p | Fall tau (ns) | At | Rise tau (ns) | At |
|---|---|---|---|---|---|---|---|
| ph1 | 18 | 1 | 2 | 0.094 | fs_cold_low, 125 C, 3.0 V | 0.142 | ss_cold_low, 125 C, 3.0 V |
| ph2 | 12 | 1 | 2 | 0.062 | fs_cold_low, 125 C, 3.0 V | 0.094 | ss_cold_low, 125 C, 3.0 V |
| ph2e | 6 | 1 | 1 | 0.031 | fs_cold_low, 125 C, 3.0 V | 0.094 | ss_cold_low, 125 C, 3.0 V |
| selp | 1 | 1 | 1 | 0.005 | fs_cold_low, 125 C, 3.0 V | 0.016 | ss_cold_low, 125 C, 3.0 V |
| seln | 1 | 1 | 1 | 0.005 | fs_cold_low, 125 C, 3.0 V | 0.016 | ss_cold_low, 125 C, 3.0 V |

Every switch binds at 3.0 V, where the gate drive is smallest. The nodes
near the middle of the 3.0 V supply (vcmi, vcmo, vb3) are where neither
device is far above its threshold once body effect is in: at ss, -40 C an
NMOS finger with its source at 1.7 V conducts about a fortieth of what it
does with its source at ground.

s2's range at -40 C and 3.0 V is about 0.28 V wide: the input's 0.6 V of
common mode halved, less a little because s2's charge lifts the low end
more than the high end. Over that range an NMOS-only s2
could not be sized at fs_cold_low, because the weak end rises with every
finger. With the PMOS fingers the resistance stays between 290 ohm and
1.24 kohm from 1.40 to 1.70 V at fs_cold_low, -40 C, where three NMOS
fingers went from 0.5 to 16.5 kohm.

The CMFB's switches take a tenth of the settling row, 3 ns, because Cr has
the whole phase to settle and a smaller switch leaves less charge on it
(`doc/cmfb.md`). c4 takes a fifth, 6 ns. It joins Cr to the load gates,
and the charge it leaves there each cycle reaches the output common mode as
that charge over Cc (`doc/integrator.md`, "The outputs in the loop"). c1
to c4 are one finger a device.

## Proof

`gomtra/switch_proof.tcl` (part of `make proof`) takes the grid point where
a switch's predicted on-resistance is greatest, writes a deck with that
corner's models and temperature, the switch's fingers, the gates at the
rails and the node at its voltage, and reads the resistance from an
operating point with 25 mV across the switch. It fails beyond 20 % and on a
deck that prints no result. It proves s3, s1 and s2. The run on the
committed outputs (`tclsh gomtra/switch_proof.tcl` at 8e5c7c4, the first
step of `make proof`) gave:

| Switch | At | Node (V) | Predicted (ohm) | ngspice (ohm) | Error |
|---|---|---|---|---|---|
| s3, n 1 p 3 | ss_cold_low, -40 C, 3.0 V | 1.680 | 2009 | 1841 | +9.1 % |
| s1, n 3 p 0 | fs_cold_low, -40 C, 3.0 V | 1.568 | 1335 | 1334 | +0.0 % |
| s2, n 5 p 3 | fs_cold_low, -40 C, 3.0 V | 1.705 | 1243 | 1178 | +5.5 % |

The transmission gates read 6 to 9 % high for a reason other than the
tables. In the deck the other terminal is 25 mV above the node, so the PMOS
has its source there and 25 mV more gate drive than the prediction gives it.
For s3, with the 25 mV below the node instead, the NMOS gains it, and
ngspice reads 1822 ohm, and with 1 mV across the gate it reads 1866 ohm
(one-off edits of the proof's deck, not committed). The prediction is
therefore conservative by 5 to 10 % for a transmission gate near its
weakest point. For
a single device the proof places the 25 mV so that its source sits at the
node, as in the tables. A one-off run of the same script on the other
switches of the earlier sizes (`-switches "s2 s4 s5 s6 s7 c1 c2 c3 c4"`,
before the OTA's resizing) gave s2, s4, s5, s6, s7, c1 and c2 within 0.1 %
and c3 and c4, then both transmission gates, at +7.7 % and +7.6 %.

The levels vcmi, vcmo and vb3 set the node ranges. vcmi comes from the
OTA's replica formula, which `make proof` already compares with ngspice.
vb3 was compared once, by a one-off deck run with `signoff sim` at all 42
points (not committed), with the operating point of the bench's load-unit
replica in `benches/ota_bias.inc`: the prediction in
`cells/integrator_predictions.csv` was within 6.6 mV everywhere, worst at
ss, -40 C, 5.5 V.

## Limits

- The rule reads each device at 25 mV across it. A switch carries more at
  the start of a phase, where its resistance differs, and the rule does not
  model that part of the transient, only the time constant near the end.
- The drivers' rule counts only the PMOS gates. The inverter's own drain
  junctions and the wiring are left out, and an inverter leaves triode during
  its edge, so the real edges are slower than the figures above. Driver
  delay against the phase edges (DR-15) is left to the benches.
- s2's range is the summing node's level late in phase 2 in steady state.
  It leaves out the jumps at the phase edges, and the half-and-half split of
  the switch charge, which read up to 16 mV off in the transients above.
  The settling bench (`benches/int_settle.sp`) checks the whole transient.
