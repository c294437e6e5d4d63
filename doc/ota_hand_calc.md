# OTA: headroom, gain and settling by hand

The integrator's OTA is a fully differential telescopic cascode. The NMOS
input pair (M1, M2) sits on one tail device (M9) that mirrors the bias
current from a diode (M10), NMOS cascodes (M3, M4) take vb1, PMOS cascodes
(M5, M6) take vb2, and the PMOS loads (M7, M8) take the common-mode feedback
on their gates. Because the CMFB drives the loads, the OTA's current is
exactly the mirror's, which is what the bias spread row will measure.

This note is the hand calculation of the first OTA, whose sizes are kept in
`doc/ota_hand_sizes.tcl`. Gomtra has since replaced them: `design/ota.tcl`
now holds requirements only, and the sizer writes `cells/ota_sizes.tcl`,
from which the schematic, the bench bias and the layout are generated.
`doc/ota_sizing.md` sets the two designs side by side. The figures below
are those of the hand sizes.

| Device | Role | W x m (um) | L (um) |
|---|---|---|---|
| M1, M2 | input pair | 15 x 4 | 1 |
| M3, M4 | NMOS cascodes | 10 x 4 | 1 |
| M5, M6 | PMOS cascodes | 30 x 4 | 1 |
| M7, M8 | PMOS loads | 30 x 4 | 1 |
| M9 | tail | 18 x 6 | 2 |
| M10 | mirror diode | 18 x 1 | 2 |

| Port | Use |
|---|---|
| vdd, vss | supply, 3.0 to 5.5 V |
| inp, inn | inputs (the summing nodes) |
| outp, outn | outputs; outp - outn = +A (inp - inn) |
| ibias | bias current in, 25 uA, mirrored 1:6 to a 150 uA tail |
| vb1, vb2 | NMOS and PMOS cascode gates |
| cmfb | PMOS load gates, from the common-mode feedback |

## Operating targets

Until the bias generator exists, the benches make the bias voltages from
replicas. Each replica is one unit of the device it biases, carries one
unit's share of the current, and has its source held at the node voltage we
want in the OTA. Its gate voltage then includes that corner's threshold and
body effect.

| Target | Value | Sets |
|---|---|---|
| vtail | 0.45 V | tail node; vcmi = vtail + VGS(M1) |
| vpair | 0.85 V | pair drains; vb1 = vpair + VGS(M3) |
| vload | 0.42 V | VSD of the loads; vb2 = VDD - vload - VSG(M5) |
| vcmo | 1.75 V + 0.5 (VDD - 3.0 V) | output common mode, 3.0 V at 5.5 V |

The output common mode rises with the supply because the integrator's swing
does. At -3 dBFS its largest differential step is about 0.2 (VDD + 0.707 VDD)
= 0.341 VDD, so ±0.51 V per side at 3.0 V and ±0.94 V at 5.5 V. With the
reference fixed at 1.75 V the low output would need 0.81 V at 5.5 V, below
the NMOS stack's floor of about 1.15 V (design review R2-2).

## Headroom at 3.0 V

We need Vdsat + 0.2 V on the tail, pair and loads, and Vdsat + 0.1 V on the
cascodes at the output extremes (1.75 V ± 0.51 V). The table gives Vdsat and
the VDS - Vdsat margin from ngspice's operating point, with body effect, at
each corner's own temperature and 3.0 V (`signoff sim signoff/sdm.toml
ota_op --schematic --at vdd=3.0`). The cascode margins are taken at the swing
extremes, so 0.51 V is subtracted from the balanced value. The last columns
give the output range that keeps the cascodes at Vdsat + 0.1 V, and the
input common mode the replica makes.

| Corner | Tail Vdsat / margin | Pair | NMOS cascode at 1.24 V | PMOS cascode at 2.26 V | Load | Output range (V) | vcmi (V) |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 0.182 / 0.27 | 0.135 / 0.27 | 0.156 / 0.23 | 0.162 / 0.16 | 0.158 / 0.26 | 1.11 to 2.32 | 1.53 |
| ss_cold_low, -40 C | 0.147 / 0.30 | 0.108 / 0.29 | 0.124 / 0.27 | 0.135 / 0.19 | 0.131 / 0.29 | 1.07 to 2.35 | 1.62 |
| ss_hot_low, 125 C | 0.234 / 0.21 | 0.177 / 0.23 | 0.205 / 0.18 | 0.204 / 0.12 | 0.199 / 0.22 | 1.15 to 2.28 | 1.48 |
| ff_hot_low, 125 C | 0.231 / 0.22 | 0.174 / 0.23 | 0.201 / 0.19 | 0.200 / 0.12 | 0.195 / 0.22 | 1.15 to 2.28 | 1.41 |
| fs_cold_low, -40 C | 0.147 / 0.30 | 0.108 / 0.29 | 0.123 / 0.27 | 0.131 / 0.19 | 0.128 / 0.29 | 1.07 to 2.35 | 1.66 |
| sf_hot_high, 125 C | 0.232 / 0.22 | 0.174 / 0.23 | 0.202 / 0.19 | 0.204 / 0.12 | 0.199 / 0.22 | 1.15 to 2.28 | 1.37 |
| ff_cold_high, -40 C | 0.146 / 0.30 | 0.107 / 0.29 | 0.122 / 0.27 | 0.131 / 0.19 | 0.127 / 0.29 | 1.07 to 2.35 | 1.56 |

Every margin holds at every corner. Note that ngspice's Vdsat grows with
temperature at these currents, so the hot corners bind, not the cold ones the
plan expected. The tightest are the PMOS cascode at the top of the swing
(0.12 V) and the tail at ss, 125 C (0.21 V). The first sizing, with 20 um
PMOS units, an 8 um tail unit and vload at 0.45 V, failed both, which is why
the PMOS and tail units were widened and vload lowered to 0.42 V.

The replica sets the input common mode, so vcmi moves from 1.37 V (sf, 125 C)
to 1.66 V (fs, -40 C) while the tail node stays at 0.45 V.

## Gain

The differential gain is gm1 times the output resistance, with each device's
own gm, gmb and gds at its own VDS:

    Rout,n = (gm3 + gmb3) / gds3 / gds1
    Rout,p = (gm5 + gmb5) / gds5 / gds7
    A = gm1 (Rout,n || Rout,p)

At ff_hot_low, 125 C, 3.0 V, where gain binds, the operating point gives
(same command, `--corner ff_hot_low`):

| Device | gm (mS) | gmb (mS) | gds (uS) |
|---|---|---|---|
| M1 | 0.723 | 0.229 | 12.13 |
| M3 | 0.632 | 0.172 | 4.445 |
| M5 | 0.722 | 0.195 | 8.571 |
| M7 | 0.692 | 0.214 | 17.14 |

Rout,n = 180.9 x 82.4 kohm = 14.9 Mohm, Rout,p = 107.0 x 58.3 kohm =
6.24 Mohm, so Rout = 4.40 Mohm and A = 3180, or 70.0 dB. The bench
(`signoff sim signoff/sdm.toml ota_ac --schematic --corner ff_hot_low --at
vdd=3.0 --at temp=125`) reads 70.1 dB. The PMOS side sets most of the output
resistance, because the loads sit at only 0.42 V of VSD.

## Unity-gain frequency and phase margin

In the AC bench each output carries Ci in series with Cs + Cd, plus 0.25 pF
for the CMFB capacitors, the comparator and wiring. At ff_hot_low the
capacitors are at their low corner (1.78 fF/um2), so Ci = 1.104 pF,
Cs + Cd = 0.442 pF and the rest 0.219 pF, and C_L = 0.534 pF. Then
gm1 / (2 pi C_L) = 215 MHz, against 191 MHz from the bench. The second pole
and the device capacitances at the outputs take the rest.

The non-dominant poles sit at the cascode sources. At the NMOS cascode source
(gm3 + gmb3) / (2 pi 90 fF) = 1.42 GHz, and at the PMOS cascode source
(gm5 + gmb5) / (2 pi 180 fF) = 0.81 GHz, with the capacitances from the
operating point (Cgs of the cascode plus the junction and overlap
capacitances on that node). The phase margin is then about
90 - atan(191/1420) - atan(191/811) = 69 degrees, against 73.8 degrees from
the bench.

## Settling

The step bench drives Cs and Cd of each side by 1.25 V in 0.5 ns through
2 kohm, which moves 1.0 V of differential charge onto Ci. At ss_hot_low,
125 C, 3.0 V (capacitors high, 2.23 fF/um2): Cs + Cd = 0.567 pF,
Ci = 1.404 pF, Cgs1 = 0.088 pF and the rest 0.284 pF.

- Feedback factor: β = Ci / (Ci + Cs + Cd + Cgs1) = 0.682.
- Load during settling: C_L = 0.284 + Ci (1 - β) = 0.730 pF.
- Kick: before the OTA responds, charge sharing moves the summing node by
  0.795 V and the output by 0.662 V per side the wrong way, so the
  differential output starts at -1.32 V.
- Slewing: one side carries the whole tail, so each output moves at
  73.6 uA / 0.730 pF = 101 V/us, 0.202 V/ns differential. The pair leaves
  slewing within √2 x 2 ID / gm = 0.29 V at its input, which is
  0.29 / β = 0.43 V at the output. Slewing from -1.32 V to 1.0 - 0.43 V takes
  9.4 ns.
- Linear settling: τ = C_L / (β gm1) = 0.730 pF / (0.682 x 0.710 mS) =
  1.51 ns, and from 0.43 V to 1 mV takes τ ln(430) = 9.2 ns.

With the 0.5 ns edge that is 19.0 ns, against 21.8 ns from the bench
(`signoff sim signoff/sdm.toml ota_step --schematic --corner ss_hot_low
--at vdd=3.0 --at temp=125`). Slewing takes half the time, so the tail
current matters more than the pair's gm. The 150 uA tail leaves about 25 %
margin to the 30 ns row at this corner on the schematic. The first sizing at
120 uA read 27.3 ns there (`signoff sim signoff/sdm.toml ota_step
--schematic`, ss_hot_low, 125 C, 3.0 V), which was too little once extraction
adds its capacitance.

A halved tail (`tests/faults/tail_halved.patch`) halves the slew rate and
lowers gm. With it applied, `signoff sim signoff/sdm.toml ota_step
--schematic` reads 37.5 ns at ss_cold_low, 125 C, 3.0 V, so the fault fails
the settling row.

## Gain at the integrator's swing

`benches/ota_swing.sp` holds the outputs 0.341 VDD apart with a DC-only loop
and reads the small-signal gain there, once for each sign. Its first version
swept the differential input in DC and took the slope at the same output
voltage. Both read 73.07 dB at tt, 27 C, 5.5 V (`signoff sim
signoff/sdm.toml ota_swing --schematic --corner tt --at vdd=5.5`), and
41.74 dB when the run's deck was rerun with vcmo_ref set to 1.75 V, so the
faster AC form replaced the sweep. The measurement itself is in
`benches/swing_figures.inc`, with its cases in `tests/benches.test`.

## After extraction

`signoff run signoff/sdm.toml` simulates the benches on Magic's extraction
of `build/gds/ota.gds` (2630 um2) at all seven corners, each at -40, 27 and
125 C and at 3.0 and 5.5 V.

| Row | Worst | Where | Limit |
|---|---|---|---|
| ota_gain | 70.6 dB | ff, 125 C, 3.0 V | 60 dB at least |
| ota_settle | 22.5 ns | ss, capacitors high, 125 C, 3.0 V | 30 ns at most |
| ota_swing_gain | 63.8 dB | ff, 125 C, 3.0 V | 60 dB at least |

## Margins after extraction

These figures were taken with the hand sizes. `benches/ota_op.sp` solves three operating points (balanced outputs, and the
outputs held 0.3414 VDD apart either way by a DC-only loop) and has ngspice
`show` every MOSFET after each. Its post script, `benches/op_margins.tcl`,
finds each device of the ota subcircuit by its nets in the run's
`cells.spice`, so it reads the schematic and Magic's renumbered extraction
alike. It leaves out dummies and takes |VDS| - |Vdsat|, because some
extracted units have drain and source swapped. The tables above were read
from the bench's earlier form, which named each schematic device with @m and
so ran on the schematic only. Over the grid, `signoff run signoff/sdm.toml
--only spec` reads 0.212 V for ota_margin (the tail) and 0.103 V for
ota_cascode_margin (the PMOS cascode at the top of the swing), both at ss,
125 C, 3.0 V, against 0.214 V and 0.114 V on the schematic (`signoff sim
signoff/sdm.toml ota_op --schematic --at temp=-40,27,125 --at vdd=3.0,5.5`).
The extraction holds only capacitance, so the difference comes from the
layout drawing each unit as two fingers of half the width, which the models
bin differently. At that point the extracted run gives v(xdut.ndn) -
v(xdut.tail) = 0.408 V, and the pair unit's own Vdsat, read with @m in a copy
of the run's deck, is 0.167 V, so the pair margin is 0.241 V against the
bench's 0.2405 V. With the schematic's Vdsat (0.177 V) it would be 0.231 V.
A doubled or halved margin, or a swapped unit read with its sign, would be
off by 0.12 V or more.
