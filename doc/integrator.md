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
Cs = Cd = 0.25 pF and Ci = 1.25 pF per side, so full scale is +/-VDD
differential at the input and one step of the DAC is 0.2 VDD at the output.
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
| selp or seln (window dacwin) | 43.81 ns | 75.88 ns |

The early phases rise 0.5 ns ahead of their phases, not with them. An NMOS
on ph2 that takes Cd to vss starts to conduct at a gate voltage near 0.8 V,
while the bottom-plate NMOS on the summing node, with its source near vcmi,
needs about 2.3 V. With a common edge, the top plate would start to move
while the bottom plate still floats, which is the kick of DR-15. The pins
keep 2.5 ns between phases, so that 2 ns remain once the inverters have
delayed the complements.

The DAC selects rise 4 ns after ph2. At 5.5 V the input plate of Cs can fall
by 1.7 V and the DAC plate by 3.0 V on the same side at the same edge, and
the summing node takes that charge before the OTA can slew. In scratch
runs of the ideal loop at ss, 125 C, 5.5 V (not committed), the summing node
went to -0.11 V before the cell had its reference decoupling and junctions,
and to +0.002 V with them. With the DAC 4 ns later the OTA has absorbed most
of the Cs charge first, and the second run read +0.22 V. The lag counts in the settling time, which is measured
from the start of phase 2.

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
| int_settle | three idle periods, then one phase 2 that integrates a 1 V differential step from the input and seln | settle_ns, from the start of phase 2 to within 0.1 % of the phase's last value |
| int_vsum | the ideal loop at a DC input of +0.707 VDD and of -0.707 VDD, eight periods each after four | vsum_min and vsum_room (VDD less the highest) of the summing nodes and the shared bottom plates |
| int_edges | three periods of the pins' phases with each select once | rise_lead_ns, fall_lead_ns, gap_ns (DR-15) |
| cmfb_loop | Tian's probe at the load gates, held in phase 2 (`doc/cmfb.md`) | cm_gain_db, cm_ugf_mhz, cm_pm_deg and the step check |

The benches start the floating nodes at their levels with bench switches
that open after 2 ns, and int_settle and int_vsum take the loop's comparator
and DAC control from `benches/int_loop.inc` as ideal bench elements.

| Row | Limit | Worst on the schematic | Where |
|---|---|---|---|
| int_settle | 30 ns at most | 20.21 ns | ss_cold_low, 125 C, 5.5 V |
| int_vsum_min | 0 V at least | 0.262 V | sf_hot_high, 125 C, 5.5 V |
| int_vsum_room | 0 V at least | 0.805 V | fs_cold_low, -40 C, 3.0 V |
| cm_pm | 45 degrees at least | 93.0 degrees | sf_hot_high, -40 C, 3.0 V |
| int_rise_lead | 0 ns at least | 0.5 ns | every point |
| int_fall_lead | 0 ns at least | 1.0 ns | every point |
| int_gap | 2 ns at least | 2.24 ns | sf_hot_high, 125 C, 3.0 V |

The figures are from `make integrator JOBS=2` at 8e5c7c4, 42 points, 11.0
minutes on 2 cores (20.8 core-minutes). The benches still hold the input's
common mode at VDD/2 (int_vsum) and at vcmo (int_settle), not at the ends of
its range. int_edges reads the pins and the drivers of ph1, ph2, selp and
seln, not the ph2e driver, so the PMOS fingers of s2 are not in its leads.

### Plates past the rails

The rows watch the summing nodes and the bottom plates. The other plates of
Cs and Cd float for the gap after ph2e opens, and the charge of the switches
that open after it (s4, s6, s7) lands on that small floating node. A scratch
run of the ideal loop (not committed) at ss, 125 C, 5.5 V, with the switch
sizes of 6738e2a, put the DAC plate at 6.1 V, 0.6 V over the supply, before
phase 1 took it back. A DAC plate left at vss still floats when the bottom
plate dips at the start of phase 1, and follows it to -0.6 V. The switches'
junctions conduct briefly there. No row covers these plates yet,
and charge-cancelling dummies or a different end of phase 2 for the top
plates are not built (`unbuilt:cell:sdm:top_plates` in `signoff/pending`).
