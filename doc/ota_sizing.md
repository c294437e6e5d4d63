# OTA sizing by Gomtra

The integrator's telescopic OTA is sized by Gomtra from `design/ota.tcl`,
which holds requirements and choices and no device size. `make sizes` runs

    tclsh gomtra/gomtra.tcl size design/ota.tcl

and writes two files, each with a first line naming its generator:
`cells/ota_sizes.tcl` (sizes, bias targets, capacitor sides and the step
bench's parameters, read by `cells/ota_netlist.tcl` and `layout/ota.tcl`)
and `cells/ota_predictions.csv` (grid point, figure, value). CI sizes again
and compares both with the committed copies. The circuit and its ports are
described in `doc/ota_hand_calc.md`, the hand calculation of the first OTA.

## The sizing input

| Entry | Value | Meaning |
|---|---|---|
| gain | 60 dB + 6 dB margin | worst predicted gain, at balanced outputs and at the swing, at least 66 dB |
| settle | 30 ns / 1.2, step 0.341 VDD, 0.1 %, tail at 90 % | the integrator's largest step (1.02 V at 3.0 V, 1.88 V at 5.5 V) settles within 25 ns at 90 % of the tail current |
| phase_margin | 60 + 5 degrees | worst predicted phase margin at least 65 degrees |
| drive | 0.5 ns edge, 2 kohm per switch | the step bench's drive, the switch in series with each of Cs and Cd |
| capacitors | Ci 1.25 pF, Cs 0.25 pF, Cd 0.25 pF, cl 0.25 pF per side | nominal values; cl is the output-load budget (CMFB 150 fF, comparator 50 fF, wiring 50 fF) |
| wiring | per node, a fixed part and a part per unit | the layout's wiring, fitted to six extractions (`doc/ota_layout.md`) |
| swing, vcmo | 0.341 VDD differential; 1.75 V + 0.5 (VDD - 3.0 V) | integrator swing at -3 dBFS and the output common mode |
| margins | 0.2 V tail, pair, load; 0.1 V cascodes | least VDS - Vdsat; the cascodes at the swing's extremes |
| ibias, tail_resolution | 25 uA; 5 % | mirror input, and the largest current step of one tail unit |
| lengths | pair 1, 2; cascodes 0.5, 0.8, 1, 2; loads 1, 2; tail 2, 4 um | lengths allowed |
| layout | units of two 5 um fingers, pair in groups of 4, at most 64 units | what `layout/ota.tcl` draws |
| known_misses | none | requirements allowed to stand unmet, each with its pending row |

The unit is two fingers of 5 um because the device tables measure one 5 um
finger (`doc/device_tables.md`), so the schematic device is the table's
device. The schematic gives every finger the junctions of a folded unit's
inner finger, as the tables and the layout have them.

The step is the integrator's own, not the specification's 1 V: at 5.5 V
the integrator moves its outputs by 1.88 V differential, and a tail sized
for 1 V slews too long there (design review R4-4). The locked row
ota_settle keeps its 1 V step at the design current, which is easier at
every supply.

## How the sizer works

At each grid point the sizer loads the tables of the point's process,
temperature and supply and builds the OTA as the benches bias it. The mirror
diode, and one-unit replicas of the pair and both cascodes fed their share of
the design current, give vcmi, vb1 and vb2 from the node targets vtail, vpair
and vload. The OTA's own nodes (tail, pair drains, load drains) are then
solved from those gate voltages at each device's own VDS and VSB, with the
tail current mirrored at the tail's own VDS. Every quantity is read from the
tables at the device's bias.

| Figure | How it is predicted |
|---|---|
| margins | VDS - Vdsat of each device at balanced outputs; the cascodes also with the outputs at vcmo -/+ 0.1705 VDD |
| gain | gm1 / (Gn + Gp), each side's output conductance from its half stack (below) |
| gain_swing | gm1 x 2 (RA \|\| RB), the two sides' resistances with one output at each edge of the swing |
| ugf_mhz | where gm1 into the load (Ci in series with Cs + Cd, cl, the cascodes' drains and the output wiring) crosses unity, past the pole and zeros below |
| pm_deg | 90 degrees less the lag of the cascode-source pole and of two right-half-plane zeros |
| settle_floor_ns | the step bench's half circuit stepped in time at 90 % of the tail current (below) |
| settle_ns, settle_1v_ns | the same at the design current, for the real step and for the locked row's 1 V step |

**Output conductance.** The 5 V devices draw an impact-ionization current
from drain to bulk that rises steeply with VDS, and the model's gds leaves
it out. The tables keep its slope, gsub, in a column of its own. The bulk is
AC ground, so a device's substrate current sits across its drain node: the
lower device's gsub adds to its gds, and the cascode's sits straight across
the output, where the cascode does not multiply it (design review R4-1,
R4-10):

    Gout = gsub3 + 1 / (r1 + r3 + (gm3 + gmb3) r3 r1),  r1 = 1 / (gds1 + gsub1),  r3 = 1 / gds3

At 5.5 V and 125 C, with the output at the high edge of the swing, the NMOS
half stack of the committed sizes reads 1.57e-7 S in this model against
1.555e-7 S in a DC sweep (+1.1 %), and 4.15e-8 S without gsub, 3.7 times too
low. These figures were printed by a one-off run of the procedures of test
half-stack-nmos in `tests/ota_model.test` at ss_cold_low, 125 C, 5.5 V; the
test itself holds the model within 5 % in CI. At the swing the
common-mode loop holds the two outputs' sum, so the differential gain takes
twice the two sides' resistances in parallel, not their mean.

**Phase margin.** Every capacitance on the NMOS cascode-source node enters
its pole (gm3 + gmb3) / C: the pair's drain (overlap, junction and the
intrinsic drain capacitance, CGD_W + CDB_W), the cascode's source as the
source sees it (CSS_W, which holds gate-source and source-bulk) and the
wiring there. Two couplings feed forward and add right-half-plane zeros:
the pair's drain charge follows its gate (CDG_W, about a third of its gate
capacitance in saturation, at gm1 / CDG), and the cascode's drain charge
follows its source (CDS_W, at (gm3 + gmb3) / CDS). The first model took the
pole alone and read 8 to 12 degrees high (`make proof` of the first sizer's
landing, `doc/ota_sizing.md` of that landing). In a copy of the ota_ac deck
on the first sizer's sizes at tt, 27 C, 3.0 V, with the devices' operating
points printed (not committed), the pair's zero gave 10.4 of the 17.0
degrees past 90. With
2 um cascodes (the long-cascode set's first sizing, ota_ac at tt, -40 C,
3.0 V) the cascode's zero gave 12.3 degrees more, and the three terms
together predicted 30.6 degrees against 31.0 in ngspice (design review
R4-3).

**Settling.** `gomtra/settle.tcl` steps one side of the step bench in time:
each of Cs and Cd through its switch resistance from the drive, the pair's
input capacitance on the summing node, Ci to the output and the output's
load. The pair gives gm vx, clipped at half the tail current while it slews,
through the cascode-source pole and both zeros. The state equations are
linear in each of three pieces (linear, slewing up, slewing down), so each
piece is stepped with its exact matrix exponential, 10 ps steps while the
drive ramps and around a change of piece, 200 ps elsewhere. The switch
resistance is part of the network, so it slows the charge transfer with Cs
and Cd instead of adding a delay (design review R4-2).

While the pair slews, the tail node follows the summing node up through
the on device. The tail's drain-gate capacitance then kicks the mirror's
gate up, and the tail carries more current until the mirror diode pulls the
gate back. In a copy of the step bench's deck at ff_hot_low, -40 C, 5.5 V,
on sizes with a 35-unit tail, with ammeters added in series with the tail
and the cascodes (not committed), the tail current rose from 193 to 398 uA
for half a nanosecond and stayed above 220 uA for 5 ns. The model
carries the mirror gate as a state for this, and while slewing it leaves
out the pair's intrinsic gate-source capacitance and the intrinsic part of
its drain-gate coupling, because the on device's source follows its gate
and the off device has no channel. Without the kick the model read up to
11 % slow at cold, fast corners (the proof on those 35-unit sizes, `make
proof` in a working copy); with it the committed sizes read -6.7 % to
-3.1 % against the bench (`make proof` in the CI run of this landing).

The choices are made in this order, and repeated until none moves:

1. Unit counts from the VDS budget. Each device's Vdsat is read at its
   current density; while the NMOS side (tail, pair, cascode under the low
   output) or the PMOS side (load, cascode above the high output) does not
   fit with its margins at some grid point, the device with the largest
   Vdsat on that side gets more units. The targets split the slack, and a
   pass with the full model then moves a target by what its margin still
   misses, at least one 5 mV step.
2. Tail current and pair size at the grid point where settling is slowest:
   for each pair size, the least tail units that settle within the goal at
   90 % of the current. A pair that keeps the phase margin at its worst
   point wins, then the one that needs the least current.
3. Gain at the point where it is lowest: if it is short of the goal, the
   device whose next allowed length raises the least gain over the points
   most is lengthened. A length that does not raise it is not taken; at
   5.5 V a longer cascode can lower the gain, because its substrate current
   grows: with the PMOS cascodes at 2 um the long-cascode set's sizes
   predict 44.8 dB at the swing at ss, 125 C, 5.5 V (one-off `gomtra.tcl
   predict` runs on edited sizes). No length may take the phase margin
   under its goal.
4. Phase margin: where it is short, a shorter NMOS cascode, if the gain
   stays above its goal.

The choices are made on the points where some figure was worst, then checked
at all 42 points. A point that binds there joins the others and the choices
are made again. Once the grid is checked, each choice names the point where
its figure is worst, so it names the point of any miss it leads to. Every
figure prints in its requirement's unit, with the goal bare and with its
margin:

    gomtra: tail 32 units on 4 mirror units and pair 8 units, from settle_floor_ns, bound at ss_cold_low temp=125.0 vdd=5.5
    gomtra: load lengthened to 2 um, from gain, bound at ff_hot_low temp=125.0 vdd=3.0
    gomtra: worst gain_swing_db 66.96 dB; goal 60 dB, 66 dB with its 6 dB margin, at ff_hot_low temp=125.0 vdd=3.0
    gomtra: worst settle_floor_ns 24.41 ns; goal 30 ns, 25 ns with its 20 % margin, at ss_cold_low temp=125.0 vdd=5.5
    gomtra: worst pm_deg 70.6 deg; goal 60 deg, 65 deg with its 5 deg margin, at fs_cold_low temp=-40.0 vdd=3.0
    gomtra: vpair 0.845 V, from pair_margin and ncas_swing_margin, bound at ss_cold_low temp=125.0 vdd=3.0

The grid is the specification's seven corners at -40, 27 and 125 C and at
3.0 and 5.5 V (`gomtra/grid.tcl`), and the test grid-equals-limits in
`tests/sizer.test` holds it equal to `signoff/sdm.limits.toml`. Each corner
brings its capacitor corner, and the MIM capacitance is computed from the
kit's own parameter file for that corner. The sizing took 160.8 s in
`make check-generated` of the clean-clone CI run of this landing, against
70 s before the settling model stepped the network in time.

## Errors and misses

An unknown device or kit, a missing corner or temperature in the tables, a
garbled table row and a request outside a table's range each stop the sizer
with one line that names the sizing input, the grid point and the figure
being worked out, and exit 2:

    gomtra: design/ota.tcl: at ss_hot_low temp=125.0 vdd=3.0, the device tables: load_tables: no table for nfet_g5v0d10v5 at corner ss, 125 C, 3.0 V in build/tables (make tables builds them)

A requirement that no size in range meets is not an input error. The sizer
then writes its best sizes, adds a row `miss.REQUIREMENT.FIGURE` with the best
figure at its grid point to the prediction table, prints the miss in the
requirement's unit, and exits 1, unless `known_misses` in the sizing input
names the requirement with a reason that also stands as the reason of a row
in `signoff/pending` (design review R3-4):

    gomtra: MISS gain: gain_swing_db 66.9 dB; goal 70 dB, 76 dB with its 6 dB margin, at ss_cold_low temp=125.0 vdd=5.5

`tests/sizer.test` puts a settling row 1 % past and 1 % inside the best the
sizer reaches with a 24-unit limit, and names the miss as known with and
without its pending row. `tests/ota_model.test` does the same for the phase
margin 0.05 degrees either side of what fixed sizes give, checks that a gain
miss prints in dB with both goals, and that the tail's binding point is the
point of its settling miss.

## The sizes

| Device | Hand (W x m, L) | First sizer, 1 V step (units, L) | Sizer now (units, L) |
|---|---|---|---|
| M1, M2 pair | 15 x 4 = 60 um, 1 um | 12, 1 um | 8 = 80 um, 1 um |
| M3, M4 NMOS cascodes | 10 x 4 = 40 um, 1 um | 4, 0.5 um | 4 = 40 um, 0.8 um |
| M5, M6 PMOS cascodes | 30 x 4 = 120 um, 1 um | 5, 0.5 um | 12 = 120 um, 0.8 um |
| M7, M8 PMOS loads | 30 x 4 = 120 um, 1 um | 15, 2 um | 27 = 270 um, 2 um |
| M9 tail | 18 x 6 = 108 um, 2 um | 21, 2 um | 32 = 320 um, 2 um |
| M10 mirror | 18 um, 2 um | 4, 2 um | 4 = 40 um, 2 um |
| tail current | 150 uA | 131.25 uA | 200 uA |
| vtail, vpair, vload | 0.45, 0.85, 0.42 V | 0.37, 0.855, 0.44 V | 0.375, 0.845, 0.425 V |

The tail grows by half, as the real step asks: the 1.88 V step at 5.5 V
slews for most of its time, so the slowest point moved from 3.0 V to 5.5 V
(ss, 125 C). The pair shrinks to 8 units, because a smaller pair loads the
summing node less and keeps the cascode-source pole and the pair's zero
away from the unity-gain frequency at the higher current. The cascodes are
0.8 um, where the gain at the swing reaches its goal; the wider loads
carry the larger current at the same margin.

| Figure, worst over the grid | Predicted (layout) | Schematic | Extracted |
|---|---|---|---|
| gain (dB), ff, 125 C, 3.0 V | 70.50 | 70.43 | 70.43 |
| gain at the swing (dB), ff, 125 C, 3.0 V | 66.96 | 66.43 | 66.43 |
| phase margin (degrees), fs, -40 C, 3.0 V | 70.60 | 72.95 | 70.55 |
| settling of the 1 V step (ns), ss, caps high, 125 C, 3.0 V | 17.05 | 17.35 | 17.55 |
| settling of the real step at 90 % (ns), ss, caps high, 125 C, 5.5 V | 24.41 | 25.47 | 25.56 |
| least margin of tail, pair, loads (V) | 0.2049 | | 0.2048 |
| least cascode margin at the swing (V) | 0.1076 | | 0.1064 |
| area (um2) | | | 11051 |

The predicted figures are `cells/ota_predictions.csv` (layout view, with
the wiring). The schematic has none of the layout's wiring, so its phase
margin is 2.4 degrees higher. The schematic's figures are from `make proof`
and the extracted ones from `signoff run signoff/sdm.toml`, both in the
clean-clone CI run of this landing (2026-12-21), with every OTA row met at
all 42 points.

## Planted faults on the sizes

Three faults patch `cells/ota_sizes.tcl` as the sizer wrote it, and their
build remakes the netlists and layouts from the patched file without sizing
again (`make netlists layouts`). The faults check of the same `signoff run`
read:

| Fault | Patch | Must fail | Worst figure, extracted |
|---|---|---|---|
| tail_halved | tail fingers 5 um to 2.5 um | ota_settle_real | 44.13 ns at ss, caps high, 125 C, 5.5 V |
| load_third | PMOS load units 27 to 9 | ota_margin | 0.061 V at sf, 125 C, 3.0 V |
| tail_node_low | vtail 0.375 V to 0.2 V | ota_margin | 0.036 V at ss, 125 C, 3.0 V |

The halved tail is aimed at the real-step row. The tail is sized for the
1.88 V step, so at half current the 1 V step nearly settles in time: on the
schematic it read 30.89 ns at ss, 125 C, 3.0 V, 0.9 ns past its row, where
the real step read 44.10 ns (`signoff sim signoff/sdm.toml ota_step
--schematic` on the patched copy). A fault on the 1 V row would rest on that
0.9 ns.

## The proof

The committed predictions include the layout's wiring, which the schematic
does not have, so `make proof` first predicts the schematic view of the
committed sizes (`tclsh gomtra/gomtra.tcl predict design/ota.tcl
cells/ota_sizes.tcl build/proof/ota_schematic.csv -view schematic`). It then
simulates ota_ac, ota_op, ota_step and ota_swing on the schematic at all 42
points and runs `gomtra/proof.tcl`, which compares every prediction with
ngspice, prints every point and the worst of each figure, and fails on a
figure past its limit, a missing point or an unparsed line.

| Prediction | Bench figure | Limit |
|---|---|---|
| gain (ratio) | ota_ac gain_db | 20 % |
| ugf_mhz | ota_ac ugf_mhz | 20 % |
| pm_deg | ota_ac pm_deg | 5 degrees |
| tail, pair, cascode and load margins, cascode margins at the swing | ota_op, from post.log | 20 % |
| vb1, vb2, vcmi | ota_op vb1_v, vb2_v, vcmi_v | 20 mV |
| settle_1v_ns | ota_step settle_ns, the 1 V step at the design current | 10 % |
| settle_floor_ns | ota_step settle_real_ns, the 0.341 VDD step at 90 % of the tail current, out from balance and back | 10 % |
| gain_swing (ratio) | ota_swing gain_swing_db | 20 % |

The predicted settle_ns, the integrator's step at the design current, has no
bench and is not compared.

A model that holds only on the requirements it was tuned on proves little,
so the proof also runs on three requirement sets in `tests/cases`, each a
copy of `design/ota.tcl` with a few requirements changed:

| Set | Changed | Run by |
|---|---|---|
| ota_long_cascode.tcl | cascodes 1 or 2 um only, gain at least 70 dB | `make proof` |
| ota_heavy_load.tcl | Ci 2.5 pF, Cs, Cd and cl 0.5 pF | `make proof-sets` |
| ota_slow_settle.tcl | settling within 60 ns | `make proof-sets` |

`tclsh gomtra/proof_set.tcl SET build/proof/NAME` sizes the set, predicts
its schematic view, writes its netlist and bench bias with
`cells/ota_netlist.tcl`, copies the four OTA benches and their includes next
to them and writes the configuration `build/proof/NAME/ota.toml` (named
proof_NAME). It then runs `signoff sim` over the grid and `gomtra/proof.tcl`,
and leaves the table in `build/proof/NAME/proof.txt`. A set may ask for more
than any size gives: the sizing then writes its best sizes, the proof runs
on them, and the miss is printed beside the proof's verdict, which is the
set's.

Worst error of each figure, schematic against the schematic view:

| Figure | Committed | Long cascodes | Heavy load | Slow settling |
|---|---|---|---|---|
| gain | +0.93 % | +1.23 % | +0.92 % | +0.59 % |
| ugf_mhz | +1.89 % | +1.77 % | +1.90 % | +1.24 % |
| pm_deg | -0.75 deg | -0.78 deg | -1.09 deg | -0.44 deg |
| margins at balance | +0.12 % | +0.13 % | +0.11 % | +0.12 % |
| cascode margins at the swing | +1.15 % | +1.06 % | -2.37 % | -1.69 % |
| vb1, vb2, vcmi | -0.42 mV | -0.47 mV | -0.24 mV | -0.38 mV |
| settle_1v_ns | -4.39 % | -4.71 % | -3.23 % | -3.42 % |
| settle_floor_ns | -6.73 % | -6.79 % | -7.69 % | +9.03 % |
| gain_swing | +6.47 % | +5.51 % | -13.21 % | -16.45 % |

The points and runs behind each column are in the section "Runs" below.
The sets' sizes and their misses:

| Set | Sizes (pair, ncas, pcas, load, tail units and L) | Tail | Misses of the set's own requirements |
|---|---|---|---|
| long cascodes | 8 L1, 4 L1, 15 L1, 27 L2, 32 L2 | 200 uA | gain at the swing 66.9 dB at ss, 125 C, 5.5 V against 76 dB (named by the set) |
| heavy load | 24 L1, 4 L0.5, 27 L1, 63 L2, 64 L2 | 400 uA | the tail at its 64-unit limit: settling 25.21 ns against 25 ns, gain at the swing 65.01 dB against 66 dB, both inside the rows |
| slow settling | 8 L1, 4 L0.8, 5 L0.5, 10 L2, 22 L2 on a 6-unit mirror | 91.7 uA | none |

The long-cascode set shows where the gain goes at 5.5 V: with 1 um
cascodes the gain at balance reaches 76.8 dB at ff, 125 C, 3.0 V, but at
the swing's high edge at ss, 125 C, 5.5 V the NMOS cascode's substrate
current holds it at 66.9 dB, and no allowed length raises it.

### Runs

- Committed and long cascodes: `make proof` in the clean-clone CI run of
  this landing.
- Heavy load and slow settling: `make proof-sets` on the tree of this
  landing (2026-12-21).

## Limits

- The settling model is optimistic by up to 7.7 % at ss, 125 C, 5.5 V,
  where the tail is sized, and pessimistic by up to 9 % for the slow set's
  smaller tail. The 20 % design margin covers both; the proof holds 10 %.
- The cascode's drain-source zero and the tail's kick of the mirror gate
  are modelled from the tables at the balanced operating point; at the
  swing's edge they are not recomputed.
- The ibias node in the benches is fed by an ideal current source. The bias
  generator will feed it through its own output, which changes how fast the
  mirror gate recovers from the tail's kick.
- The margin bench leaves out devices whose drain and source share a net, as
  dummies are. A cascode shorted from drain to source looks the same, so
  ota_margin cannot see the cascode_short fault; ota_gain catches it.
