# OTA layout

`layout/ota.tcl` draws the OTA with Magic's sky130 device generators from the
generated sizes file `cells/ota_sizes.tcl`, the same file the netlist is
written from, so a new sizing redraws the cell without edits. `make layouts`
runs it and writes `build/gds/ota.gds`; no layout output is committed. With
the sizer's sizes (5 um fingers, two to a unit, 202 devices in the
extraction) `signoff run signoff/sdm.toml` reports ota.area_um2 = 6202.1,
against 2630 for the hand sizes.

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
multiple of 4 for its common-centroid rows. The dummies have gate, drain and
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

| Fault | Patch | Must fail | Seen in the faults check of `signoff run signoff/sdm.toml` |
|---|---|---|---|
| cascode_short | metal2 from the outn drain track to the ndn source track, shorting M3 | ota_gain | 46.98 dB at ff, 125 C, 3.0 V |
| spacing_cut | the ndn metal2 track runs on to 0.12 um from the ndp track | drc | KLayout m2.2 and Magic met2.2 |
