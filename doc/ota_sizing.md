# OTA sizing by Gomtra

The integrator's telescopic OTA is sized by Gomtra from `design/ota.tcl`,
which holds requirements and choices and no device size. `make sizes` runs

    tclsh gomtra/gomtra.tcl size design/ota.tcl

and writes two files, each with a first line naming its generator:
`cells/ota_sizes.tcl` (sizes, bias targets and capacitor sides, read by
`cells/ota_netlist.tcl` and `layout/ota.tcl`) and `cells/ota_predictions.csv`
(grid point, figure, value). CI sizes again and compares both with the
committed copies. The circuit and its ports are described in
`doc/ota_hand_calc.md`, the hand calculation of the first OTA.

## The sizing input

| Entry | Value | Meaning |
|---|---|---|
| gain | 60 dB + 6 dB margin | worst predicted gain over the grid at least 66 dB |
| settle | 30 ns / 1.2, 1 V step, 0.1 %, tail at 90 % | worst settling time at 90 % of the tail current at most 25 ns |
| drive | 0.5 ns edge, 2 kohm per switch | the step bench's drive |
| capacitors | Ci 1.25 pF, Cs 0.25 pF, Cd 0.25 pF, cl 0.25 pF per side | nominal values; the sizer takes each corner's value from the kit |
| swing, vcmo | 0.341 VDD differential; 1.75 V + 0.5 (VDD - 3.0 V) | integrator swing at -3 dBFS and the output common mode |
| margins | 0.2 V tail, pair, load; 0.1 V cascodes | least VDS - Vdsat; the cascodes at the swing's extremes |
| ibias, tail_resolution | 25 uA; 5 % | mirror input, and the largest current step of one tail unit |
| lengths | pair 1, 2; cascodes 0.5, 0.8, 1, 2; loads 1, 2; tail 2, 4 um | lengths allowed |
| layout | units of two 5 um fingers, pair in groups of 4, at most 64 units | what `layout/ota.tcl` draws |
| known_misses | none | requirements allowed to stand unmet, each with its pending row |

The unit is two fingers of 5 um because the device tables measure one 5 um
finger. Between 1 um and 5 um the tables differ by up to 184 % in NMOS gds/ID
(`doc/device_tables.md`), and the hand sizes below, read from the 5 um table
with 15 to 30 um fingers, are predicted up to 15 % high in gain. With every finger
at 5 um, the schematic device is the table's device.

## How the sizer works

At each grid point the sizer loads the tables of the point's process,
temperature and supply and builds the OTA as the benches bias it. The mirror
diode, and one-unit replicas of the pair and both cascodes fed their share of
the design current, give vcmi, vb1 and vb2 from the node targets vtail, vpair
and vload. The OTA's own nodes (tail, pair drains, load drains) are then
solved from those gate voltages at each device's own VDS and VSB, with the
tail current mirrored at the tail's own VDS. Every quantity is read from the
tables at the device's bias, so body effect and the VDS dependence of gds
are in.

| Figure | How it is predicted |
|---|---|
| margins | VDS - Vdsat of each device at balanced outputs; the cascodes also with the outputs at vcmo -/+ 0.1705 VDD |
| gain | gm1 (Rn \|\| Rp), Rn = ro1 + ro3 + (gm3 + gmb3) ro3 ro1, Rp likewise with the PMOS cascode and load |
| ugf_mhz | gm1 / (2 pi C), with C = Ci in series with Cs + Cd, plus cl and the cascodes' drain capacitances, reduced by the pole at the NMOS cascode source |
| pm_deg | 90 degrees less the phase of the NMOS cascode-source pole |
| settle_ns | the charge-sharing kick, slewing of the whole tail into C_L until the pair is within its linear range, then tau ln(error), tau = C_L / (beta gm1), plus the drive's edge and switch RC |

Settling is predicted twice, at the design current (settle_ns, which the
step bench sees) and at 90 % of it (settle_floor_ns, which the sizer sizes
to), because the bias generator will give less than nominal at some grid
points (design review R2-1 and R3-3).

The choices are made in this order, and repeated until none moves:

1. Unit counts from the VDS budget. Each device's Vdsat is read at its
   current density; while the NMOS side (tail, pair, cascode under the low
   output) or the PMOS side (load, cascode above the high output) does not
   fit with its margins at some grid point, the device with the largest
   Vdsat on that side gets more units. The targets then split the slack
   equally: vtail takes the tail's Vdsat plus 0.2 V, vpair sits midway
   between the pair's floor and the NMOS cascode's ceiling, and vload
   likewise on the PMOS side. A pass with the full model then moves a target
   by what its margin still misses.
2. Tail current and pair size at the grid point where settling is slowest:
   for each pair size (4 units at a time), the least tail units that settle
   within the goal at 90 % of the current. The pair that needs the least
   current wins.
3. Gain at the point where it is lowest: if it is short of the goal, the
   device whose next allowed length raises it most is lengthened, and the
   budget is fitted again.

The choices are made on the points where some figure was worst, then checked
at all 42 points. A point that binds there joins the others and the choices
are made again. The sizer prints each choice with the point that bound it:

    gomtra: tail 21 units on 4 mirror units and pair 12 units, from settle_floor_ns, bound at ss_cold_low temp=125.0 vdd=3.0
    gomtra: load lengthened to 2 um, from gain, bound at ff_hot_low temp=125.0 vdd=3.0
    gomtra: vtail 0.370 V, from tail_margin, bound at ss_cold_low temp=125.0 vdd=3.0
    gomtra: vpair 0.855 V, from pair_margin and ncas_swing_margin, bound at fs_cold_low temp=125.0 vdd=3.0
    gomtra: vload 0.440 V, from load_margin and pcas_swing_margin, bound at sf_hot_high temp=125.0 vdd=3.0

The grid is the specification's seven corners at -40, 27 and 125 C and at
3.0 and 5.5 V (`gomtra/grid.tcl`), and the test grid-equals-limits in
`tests/sizer.test` holds it equal to `signoff/sdm.limits.toml`. Each corner
brings its capacitor corner, and the MIM capacitance is computed from the
kit's own parameter file for that corner.

## Errors and misses

An unknown device or kit, a missing corner or temperature in the tables, a
garbled table row and a request outside a table's range each stop the sizer
with one line that names the sizing input, the grid point and the figure
being worked out, and exit 2:

    gomtra: design/ota.tcl: at ss_hot_low temp=125.0 vdd=3.0, the device tables: load_tables: no table for nfet_g5v0d10v5 at corner ss, 125 C, 3.0 V in build/tables (make tables builds them)

A requirement that no size in range meets is not an input error. The sizer
then writes its best sizes, adds a row `miss.REQUIREMENT.FIGURE` with the best
figure at its grid point to the prediction table, and exits 1, unless
`known_misses` in the sizing input names the requirement with a reason that
also stands as the reason of a row in `signoff/pending` (design review R3-4).
The tests in `tests/sizer.test` put a settling row 1 % past the best the
sizer reaches with a 24-unit limit (exit 1, miss marked), 1 % inside it
(exit 0), and the same miss named as known with and without its pending row.

## Hand sizes and the sizer's sizes

| Device | Hand (W x m, L) | Sizer (units x 2 x 5 um, L) |
|---|---|---|
| M1, M2 pair | 15 x 4 = 60 um, 1 um | 12 units = 120 um, 1 um |
| M3, M4 NMOS cascodes | 10 x 4 = 40 um, 1 um | 4 units = 40 um, 0.5 um |
| M5, M6 PMOS cascodes | 30 x 4 = 120 um, 1 um | 5 units = 50 um, 0.5 um |
| M7, M8 PMOS loads | 30 x 4 = 120 um, 1 um | 15 units = 150 um, 2 um |
| M9 tail | 18 x 6 = 108 um, 2 um | 21 units = 210 um, 2 um |
| M10 mirror | 18 um, 2 um | 4 units = 40 um, 2 um |
| tail current | 150 uA | 131.25 uA |
| vtail, vpair, vload | 0.45, 0.85, 0.42 V | 0.37, 0.855, 0.44 V |

The sizer spends its length on the loads, which set most of the output
resistance, and keeps the cascodes short, where the gain is already high
enough. It makes the pair twice as wide, which raises gm1 and lets the tail
drop to 131 uA, and it widens the mirror and tail to bring the tail's Vdsat
down, so vtail can drop from 0.45 V to 0.37 V.

| Figure, worst over the grid | Hand, schematic | Hand, extracted | Sizer, predicted | Sizer, schematic | Sizer, extracted |
|---|---|---|---|---|---|
| gain (dB), ff, 125 C, 3.0 V | 70.1 | 70.6 | 66.35 | 66.31 | 66.31 |
| settling (ns), ss, caps high, 125 C, 3.0 V | 21.8 | 22.5 | 22.74 | 22.81 | 23.00 |
| least margin of tail, pair, loads (V) | 0.214 | 0.212 | 0.200 | 0.200 | 0.200 |
| least cascode margin at the swing (V) | 0.114 | 0.103 | 0.115 | 0.115 | 0.115 |
| gain at the integrator's swing (dB), ff, 125 C, 3.0 V | not run | 63.8 | not predicted | not run | 64.38 |
| tail current (uA) | 150 | 150 | 131.25 | 131.25 | 131.25 |

The hand figures come from `doc/ota_hand_calc.md` and its runs. The sizer's
predictions are `cells/ota_predictions.csv`, its schematic figures are from
`signoff sim signoff/sdm.toml ota_ac ota_op --schematic --at
temp=-40,27,125 --at vdd=3.0,5.5` (the run behind `make proof`) and from the
same command for ota_step, and its extracted figures from `signoff run
signoff/sdm.toml`. The sizer's design meets both OTA rows at every grid point
with 12.5 % less tail current, at less gain, because the sizer stops where
the gain has its stated margin.

## Planted faults on the sizes

Three faults patch `cells/ota_sizes.tcl` as the sizer wrote it, and their
build remakes the netlists and layouts from the patched file without sizing
again (`make netlists layouts`). The faults check of `signoff run
signoff/sdm.toml` read:

| Fault | Patch | Must fail | Worst figure, extracted |
|---|---|---|---|
| tail_halved | tail fingers 5 um to 2.5 um | ota_settle | 43.92 ns at ss, caps high, 125 C, 3.0 V |
| load_third | PMOS load units 15 to 5 | ota_margin | 0.042 V at sf, 125 C, 3.0 V |
| tail_node_low | vtail 0.37 V to 0.2 V | ota_margin | 0.035 V at ss, 125 C, 3.0 V |

The last two repeat, on the sizer's sizes, the two design mutants of the
first OTA (load units 30 to 10 um, tail node 0.45 to 0.2 V) that passed every
row then. The margin rows ota_margin and ota_cascode_margin were added for
them; whether the mutants of the new sizes also pass the other rows was not
run.

## The proof

`make proof` simulates ota_ac and ota_op on the schematic at all 42 points and
runs `gomtra/proof.tcl`, which compares every prediction with ngspice, prints
every point and the worst of each figure, and fails past 20 % (20 mV for the
bias voltages) or on a missing point or an unparsed line. The run that
landed with the sizer gave:

| Figure | Worst error | Where |
|---|---|---|
| gain (ratio) | +1.01 % | ss_cold_low, -40 C, 5.5 V |
| ugf_mhz | -2.77 % | fs_cold_low, -40 C, 5.5 V |
| tail, pair, NMOS cascode, PMOS cascode, load margin | +0.06, +0.03, +0.03, +0.10, +0.17 % | several |
| NMOS and PMOS cascode margin at the swing | -3.06, -1.05 % | ff_hot_low, 125 C and -40 C, 3.0 V |
| vb1, vb2, vcmi | -0.23, -0.11, +0.17 mV | several |

Settling is not part of the proof, but the ota_step run above reads within
-0.6 % to +2.6 % of settle_ns at every grid point (22.81 ns measured against
22.74 ns predicted at the slowest point). The phase margin is predicted 8 to
12 degrees high (81.3 against 70.4 degrees at the lowest point). In a copy
of the ota_ac deck from `make proof` at ss_cold_low, 125 C, 3.0 V, with
measures of the cascode-source nodes added (not committed), the voltage at
the NMOS cascode sources lags 15.1 degrees at the ugf against its low-frequency
phase, where the predicted pole (1.46 GHz) gives 6.5 degrees, so nearly all of
the bench's excess phase is at that node and the sizer's model of it is short
by more than half. The sizer does not size for phase margin.

The hand sizes were predicted the same way (`tclsh gomtra/gomtra.tcl predict
design/ota.tcl doc/ota_hand_sizes.tcl OUT.csv`) and compared with `signoff
sim` of ota_ac, ota_op and ota_step on the schematic at commit 54cde50, by a
one-off script that was not committed. Gain read up to 14.9 % high (ss,
125 C, 3.0 V), ugf_mhz 6.7 % low, the margins within 2.3 %, and vb2 22.5 mV
high at fs, -40 C, 3.0 V, past the proof's 20 mV. These are the width error
of 15 to 30 um fingers read from the 5 um table, which the 5 um units avoid.

## Limits

- The step is the 1 V differential step of the specification's row. At
  5.5 V the integrator's own step reaches 1.88 V, which neither the sizer
  nor any row checks yet.
- The sizer's run for the 42 points took 70.1 s on one core in the CI run of
  this landing (`make check-generated`), most of it in reading the tables and
  in the first full evaluation.
- The margin bench leaves out devices whose drain and source share a net, as
  dummies are. A cascode shorted from drain to source looks the same, so
  ota_margin cannot see the cascode_short fault; ota_gain catches it.
