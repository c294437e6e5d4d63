# OTA layout

`layout/ota.tcl` draws the OTA with Magic's sky130 device generators from the
generated sizes file `cells/ota_sizes.tcl`, the same file the netlist is
written from, so a new sizing redraws the cell without edits. `make layouts`
runs it and writes `build/gds/ota.gds`; no layout output is committed. With
the sizer's sizes for the integrator's real step (5 um fingers, two to a
unit) `signoff run signoff/sdm.toml` reports ota.area_um2 = 11051 (CI run
of this landing), against 6202.1 for the first sizer's sizes and 2630 for
the hand sizes.

The cell is stacked on its vertical axis, from vss at the bottom to vdd at the
top:

| Row | Contents |
|---|---|
| tail | M9's units with the mirror diode M10's units in the middle, one ibias gate bar |
| input pair | two rows, A B B A over B A A B, a dummy at each end of each row, in a closed P+ guard ring |
| NMOS cascodes | M3 left, M4 right, one vb1 gate bar |
| PMOS cascodes | M5 left, M6 right, one vb2 gate bar, in the n-well |
| loads | M7 and M8 sharing a centre source, one cmfb gate bar |

All NMOS devices sit inside an outer P+ ring whose bottom side is the vss
rail, and the guard ring around the pair is strapped to it on both sides. The
PMOS devices share one n-well with a closed N+ ring whose top side is the vdd
rail. Only vss taps the substrate.

Every unit is drawn as nf fingers of exactly w um, as the sizes file gives
them, and neighbouring units of one device share their source diffusion
(nf is even, so a unit starts and ends on its source). The netlist writes
each device as nf times m copies of one finger of w, so LVS merges the
layout's fingers onto it as parallel devices. The input pair needs m to be a
multiple of 4 for its common-centroid rows. The tail row is kept a mirror
image for every count. An odd tail count puts one M9 unit on the axis between
the two halves of M10. When M10's count is odd as well, no whole units can
mirror, so that M9 unit is split into its two fingers, which are placed at the
ends of the row with their drains outermost. The dummies have gate, drain and
source on vss, which LVS drops, and Magic's extraction warns once for each of
their fingers that a terminal is missing.

Metal2 runs along each row and metal3 risers carry the nets between rows. The
risers are placed in mirrored pairs about the axis: the tail node on the axis,
ndn and ndp at ∓1 um, outn and outp at ∓2 um, pdn and pdp at ∓3 um.
Everything outside the input pair is an exact mirror image. Inside the pair
the cross-coupled pattern maps A units onto A units, so inp comes in on the
bottom gate pads and the left side and inn on the top pads and the right
side, and the pair drain tracks sit at different heights in each row. The two
halves see the same kinds of wiring, but not a mirror image of each other.

Every port is labelled on metal in the top cell: vss and vdd on their rings,
inp, inn, outp and outn on metal3, and ibias, vb1, vb2 and cmfb on their gate
bars.

## Planted faults

Two patches on the generator check that sign-off sees a broken layout. Each
is applied to a copy by the faults check of `signoff run signoff/sdm.toml`.

| Fault | Patch | Must fail | Seen in the faults check of `signoff run signoff/sdm.toml` (CI run of this landing) |
|---|---|---|---|
| cascode_short | metal2 from the outn drain track to the ndn source track, shorting M3 | ota_gain | 42.94 dB at ff, 125 C, 3.0 V |
| spacing_cut | the ndn metal2 track runs on to 0.12 um from the ndp track | drc | KLayout m2.2 and Magic met2.2 |

## Wiring by size

These figures were taken for the sizer's wiring model at commit 282eae2. For
each size set, its sizes were written into cells/ota_sizes.tcl, and `make netlists
layouts`, `signoff run signoff/sdm.toml --only drc,lvs,pex` (DRC and LVS
passed for every set) and `signoff extract signoff/sdm.toml ota` were run.
Each figure sums the wiring capacitors (the Cw lines) of
build/extracted/ota.spice that touch the net, or those between the two nets
named, and is followed by its ratio to the pair's unit count. Sizes are
units/length in um for pair, ncas, pcas, load, tail and mirror. The other
side's figures (ndp, inn, outp) are within 0.7 fF of these. Note that outn
follows the cascode rows rather than the pair, at 1.57 to 1.75 fF per ncas
plus pcas unit.

| Sizes | ota.area_um2 | ndn (fF) | ndn to inp (fF) | inp (fF) | inp to inn (fF) | outn (fF) |
|---|---|---|---|---|---|---|
| 12/1, 4/0.5, 5/0.5, 15/2, 21/2, 4/2 | 6202.1 | 33.66 (2.81) | 10.31 (0.86) | 39.96 (3.33) | 8.50 (0.71) | 15.06 (1.26) |
| 8/1, 4/0.8, 12/0.8, 33/2, 35/2, 4/2 | 13476 | 24.99 (3.12) | 6.77 (0.85) | 27.24 (3.41) | 5.50 (0.69) | 25.76 (3.22) |
| 16/1, 8/1, 10/1, 40/2, 48/2, 4/2 | 16304 | 47.80 (2.99) | 13.81 (0.86) | 52.62 (3.29) | 11.50 (0.72) | 28.39 (1.77) |
| 8/2, 6/2, 8/2, 24/1, 30/4, 5/4 | 13370 | 31.10 (3.89) | 9.75 (1.22) | 42.95 (5.37) | 9.59 (1.20) | 23.87 (2.98) |
| 4/1, 2/0.5, 2/0.5, 6/1, 10/2, 2/2 | 2547.2 | 13.71 (3.43) | 3.25 (0.81) | 14.51 (3.63) | 2.49 (0.62) | 6.99 (1.75) |
| 24/1, 12/0.8, 16/0.8, 64/2, 64/2, 6/2 | 26003 | 70.68 (2.95) | 20.85 (0.87) | 78.01 (3.25) | 17.50 (0.73) | 44.08 (1.84) |
