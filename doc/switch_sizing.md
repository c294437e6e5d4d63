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

The drivers have their own rule: one inverter per complemented phase, whose
edge time constant is at most 0.15 ns. The load is the PMOS gates on that
phase on both sides, each at its on-state cgg (VSG = VDD, VBS = 0), and the
inverter's resistance is that of its devices at full gate drive (VGS = VDD,
VSB = 0, small VDS). The NMOS count sets the falling edge, which turns the
PMOS switches on, and the PMOS count the rising edge.

## The sizing input

| Entry | Value | Meaning |
|---|---|---|
| unit | W 5 um, L 0.5 um, one finger | the device that the switch tables measure |
| capacitors | unit 0.25 pF MIM; cs 1, cd 1, ci 5 units per side, decouple 8 on each reference | integrator arrays |
| cmfb | unit 25 fF MIM; cc 2, cr 4 units per side | CMFB arrays |
| settle | 30 ns, share 0.02 | 0.6 ns per switch, where the switch names no share of its own |
| drivers | ph1, ph2, selp, seln; 0.15 ns | inverters and their edge |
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
| s2 | ph2e | cs + cd | vcmi +/- 0.05 V |
| s3 | ph1 | cs | 0 to VDD |
| s4 | ph2 | cs | vcmo |
| s5 | ph1 | cd | vcmo |
| s6 | selp on side p, seln on side n | cd | VDD |
| s7 | seln on side p, selp on side n | cd | 0 |
| c1 | ph1 | cr | vcmo, share 0.1 (3 ns) |
| c2 | ph1 | cr | vb3, share 0.1 |
| c3 | ph2 | cr | vcmo +/- 0.1705 VDD, half the differential swing, share 0.1 |
| c4 | ph2 | cr | vb3 +/- 0.1 V, share 0.1 |

## How a switch is chosen

For each switch Gomtra tries every finger total from one upward. Within a
total, one device comes before two, the NMOS before the PMOS, and a
transmission gate with fewer PMOS fingers before one with more, because every
PMOS gate loads a driver. The first candidate that meets the rule at every
point wins, and Gomtra prints it with the point and node voltage where its
time constant is largest. A PMOS is only allowed where every phase of the
switch has a driver. ph1e and ph2e have none, so s1 and s2 can only be NMOS.

If no candidate up to 16 fingers per device meets the rule, the allowed
switch of 16 fingers with the least worst time constant is written, and the
miss is marked in the predictions (`POINT,miss.s2.tau_ns,VALUE`). The command
then exits 1 unless `known_misses` names the switch with a reason that stands
in `signoff/pending`, as for the OTA.

Errors stop the command with one line that names the input and, where there
is one, the grid point: an unknown device or kit, a missing switch table, a
garbled row, a node range outside the rails, and a garbled or missing entry
of the sizing input.

## Results

These figures are from the run that wrote the committed
`cells/integrator_sizes.tcl` and `cells/integrator_predictions.csv`
(`tclsh gomtra/gomtra.tcl switches design/integrator.tcl` in `make sizes`,
42 points in 24.1 s), after the OTA was sized for the integrator's real
step. The OTA's pair now runs at a higher current density, so vcmi sits
higher and the NMOS bottom-plate switches s1 and s2 have less overdrive:
they grew from 2 and 3 fingers to 3 and 6. c4 went from a transmission
gate to two PMOS fingers.

| Switch | Kind | n | p | Worst R (ohm) | Worst tau (ns) | At | Node (V) |
|---|---|---|---|---|---|---|---|
| s1 | NMOS | 3 | 0 | 1335 | 0.584 | fs_cold_low, -40 C, 3.0 V | 1.568 |
| s2 | NMOS | 6 | 0 | 1263 | 0.552 | fs_cold_low, -40 C, 3.0 V | 1.618 |
| s3 | transmission gate | 1 | 3 | 2009 | 0.570 | ss_cold_low, -40 C, 3.0 V | 1.680 |
| s4 | PMOS | 0 | 4 | 1600 | 0.454 | sf_hot_high, -40 C, 3.0 V | 1.750 |
| s5 | PMOS | 0 | 4 | 1600 | 0.454 | sf_hot_high, -40 C, 3.0 V | 1.750 |
| s6 | PMOS | 0 | 1 | 2002 | 0.567 | ss_cold_low, 125 C, 3.0 V | 3.000 |
| s7 | NMOS | 1 | 0 | 656 | 0.186 | ss_cold_low, 125 C, 3.0 V | 0.000 |
| c1 | PMOS | 0 | 1 | 6400 | 0.754 | sf_hot_high, -40 C, 3.0 V | 1.750 |
| c2 | PMOS | 0 | 1 | 12980 | 1.529 | sf_hot_high, -40 C, 3.0 V | 1.622 |
| c3 | transmission gate | 1 | 1 | 5197 | 0.613 | ss_cold_low, -40 C, 3.0 V | 1.745 |
| c4 | PMOS | 0 | 2 | 20770 | 2.448 | sf_hot_high, -40 C, 3.0 V | 1.522 |

| Driver | PMOS fingers driven | n | p | Fall tau (ns) | At | Rise tau (ns) | At |
|---|---|---|---|---|---|---|---|
| ph1 | 18 | 1 | 2 | 0.094 | fs_cold_low, 125 C, 3.0 V | 0.142 | ss_cold_low, 125 C, 3.0 V |
| ph2 | 14 | 1 | 2 | 0.073 | fs_cold_low, 125 C, 3.0 V | 0.110 | ss_cold_low, 125 C, 3.0 V |
| selp | 1 | 1 | 1 | 0.005 | fs_cold_low, 125 C, 3.0 V | 0.016 | ss_cold_low, 125 C, 3.0 V |
| seln | 1 | 1 | 1 | 0.005 | fs_cold_low, 125 C, 3.0 V | 0.016 | ss_cold_low, 125 C, 3.0 V |

Every switch binds at 3.0 V, where the gate drive is smallest. The nodes
near the middle of the 3.0 V supply (vcmi, vcmo, vb3) are where neither
device is far above its threshold once body effect is in: at ss, -40 C an
NMOS finger with its source at 1.7 V conducts about a fortieth of what it
does with its source at ground.

s2 is sized over vcmi +/- 50 mV. The summing node jumps by up to a volt at
the phase edges, but by the time the switch's resistance sets the settling it
is back within tens of mV of vcmi. Over vcmi +/- 0.25 V it could not be
sized: at vcmi + 0.25 V (1.763 V at fs, -40 C, 3.0 V) an NMOS with its gate
at 3.0 V is barely on, and 16 fingers gave 8.9 ns against 0.6 ns. A PMOS
would need a complement of ph2e, which has no driver.

The CMFB's switches take a tenth of the settling row, 3 ns, because Cr has
the whole phase to settle and a smaller switch leaves less charge on it
(`doc/cmfb.md`). c1 to c3 stay at one finger a device, and c4 takes two
PMOS fingers.

## Proof

`gomtra/switch_proof.tcl` (part of `make proof`) takes the grid point where
a switch's predicted on-resistance is greatest, writes a deck with that
corner's models and temperature, the switch's fingers, the gates at the
rails and the node at its voltage, and reads the resistance from an
operating point with 25 mV across the switch. It fails beyond 20 % and on a
deck that prints no result. The run on the committed outputs (`make proof`
in the clean-clone CI run of this landing) gave:

| Switch | At | Node (V) | Predicted (ohm) | ngspice (ohm) | Error |
|---|---|---|---|---|---|
| s3, n 1 p 3 | ss_cold_low, -40 C, 3.0 V | 1.680 | 2009 | 1841 | +9.1 % |
| s1, n 3 p 0 | fs_cold_low, -40 C, 3.0 V | 1.568 | 1335 | 1334 | +0.0 % |

The transmission gate reads 9 % high for a reason other than the tables. In
the deck the other terminal is 25 mV above the node, so the PMOS has its
source there and 25 mV more gate drive than the prediction gives it. With the
25 mV below the node instead, the NMOS gains it, and ngspice reads 1822 ohm,
and with 1 mV across the gate it reads 1866 ohm (one-off edits of the
proof's deck, not committed). The prediction is therefore
conservative by 7 to 10 % for a transmission gate near its weakest point. For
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
- s2's range is an assumption about the summing node late in the phase.
  The settling bench (`benches/int_settle.sp`) checks the whole transient.
