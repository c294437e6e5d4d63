# Device tables

Gomtra sizes from gm/ID tables of the two 5 V devices, nfet_g5v0d10v5 and
pfet_g5v0d10v5, measured by ngspice at every process corner, temperature and
supply of the specification. `make tables` builds them under `build/tables`
from `tables/sweep.sp` and `tables/build.tcl`; they are rebuilt on every CI
run and never committed. The Tcl package in `gomtra/` reads them.

## What a table holds

There is one table for each device, process corner, temperature, supply and
length, 300 in all, plus 20 at a second width. Each row is one operating point
of one finger.

| Axis | Values |
|---|---|
| Device | nfet_g5v0d10v5, pfet_g5v0d10v5 |
| Process corner | tt, ss, ff, sf, fs (resistors and capacitors nominal, they do not touch the MOSFETs) |
| Temperature | -40, 27, 125 C |
| Supply | 3.0 and 5.5 V; VGS and VDS run up to it |
| L | 0.5, 0.8, 1, 2, 4 um |
| VSB | 0, 0.25, 0.5, 1.0 V |
| VGS | 0 to 2.5 V in 50 mV steps, then to the supply in 250 mV steps |
| VDS | 25 mV to 1 V in 25 mV steps, then to the supply in 250 mV steps |
| W | 5 um, one finger (nf 1); a second set at 1 um, tt and 27 C only |

The finger is the one a folded unit of the layout has inside: its source and
drain each share a 0.29 um contacted diffusion with the next finger, so it has
AD = AS = 0.145 W um2 and PD = PS = W + 0.29 um, as Magic extracts a two-finger
device. An outer finger of a unit has twice that drain junction. VDS starts at
25 mV because every ratio to ID is undefined at VDS = 0.

| Column | Unit | Meaning |
|---|---|---|
| VGS, VDS, VSB | V | for the PMOS, VSG, VSD and VBS |
| ID_W | A/um | drain current per width |
| GM_ID, GDS_ID, GMB_ID | 1/V | gm, gds and gmb over ID |
| FT | Hz | gm / (2 pi CGG) |
| VDSAT, VTH | V | BSIM4's vdsat and vth |
| CGG_W | F/um | cgg + cgso + cgdo + cgbo |
| CGS_W | F/um | cgso - cgs |
| CGD_W | F/um | cgdo - cgd |
| CDB_W | F/um | capbd - cbd |

ngspice reports the overlap capacitances (cgso, cgdo, cgbo) apart from the
intrinsic ones, and it reports the intrinsic cgs, cgd and cbd as negative
derivatives, which the formulas above turn into plain capacitances. The test
capacitance-ac in `tests/tables.test` checks them against an AC run that
drives each terminal in turn and reads the current into another (nfet, ss,
125 C, VGS 0.95 V, VDS 0.8 V, VSB 0.3 V): CGG, CGS, CGD and CDB land within
0.07 % of the AC figures.

The models are loaded the way sign-off loads them, from the kit's
`combined/continuous` files plus the corner's `corners` and typical `rescap`
files, with sign-off's ngspice settings (one thread, `ngbehavior=hsa`). The
hsa mode moves these devices' currents and conductances slightly, so a table
made without it would not match what the benches simulate.

## How they are built

`tables/build.tcl CORNER` writes a small deck for its corner (the model
includes, 40 devices for the two types, five lengths and four body biases, all
on one swept gate source and one swept drain source) and runs
`tables/sweep.sp` on it in one ngspice process, so the models load once per
corner. The control block loops over temperature, runs eight nested dc sweeps
at each, and writes one row file per device type and length. The four sweeps
that lie inside 3.0 V are written once and form the 3.0 V table; the 5.5 V
table is those rows and the rows of the other four. The two tables are
therefore the same simulation where they overlap, and the test built-overlap
compares every overlapping row as text.

The driver stops on an ngspice error line, on a log without the sweep's end
mark, on a table whose row count differs from the points ngspice reported, and
on a value ngspice could not compute. It compresses each table with xz.
`make tables` runs the five corners and the second width as separate workers
(`JOBS`, by default the number of cores), then the resistor table of
`doc/resistor_tc.md`.

| Measure (`taskset -c 0,1 make tables JOBS=2`, clean `build/tables`) | Figure | Budget |
|---|---|---|
| CPU, user and system | 177 s, 2.95 core-minutes | 3 core-minutes |
| Wall time on two cores | 95 s | |
| Size of the 320 tables | 94.5 MB | about 100 MB |

The VGS grid is coarser than the plan's 25 mV, and VDS steps 250 mV above
1 V. The plan's grid has 5.1 times as many points per 5.5 V table and would
not fit either budget. The reader's cubic interpolation keeps the error within
2 % on the coarser grid, as the next sections show.

## Reading a table

The reader follows the look_up convention of the gm/ID starter kit. The device,
corner, temperature and supply are chosen once, and each call names its output
and its inputs:

    lappend auto_path .
    package require gomtra
    set nch [gomtra::load_tables nfet_g5v0d10v5 -corner ss -temp 125 -vdd 3]
    gomtra::look_up $nch ID_W VGS 0.9 L 1 VDS 0.5 VSB 0.25
    gomtra::look_up $nch VGS GM_ID 12 L 1 VDS 0.5
    gomtra::look_up $nch GM_GDS GM_ID 12 L 1 VDS 0.5

An output is a column, VGS, or a ratio of two of ID, GM, GDS, GMB, CGG, CGS,
CGD, CDB and W (GM_CGG, GM_GDS, GDS_W). L must be a table length. VDS defaults
to half the supply and VSB to 0, as in the starter kit.

Along VGS and VDS the reader uses cubic Hermite interpolation through the four
nearest grid points. ID/W, gds and fT are interpolated as logarithms along
VGS, because they rise exponentially in weak inversion, and gds also along
VDS, because it moves by decades near the saturation edge (design review DR-1).
Along VDS the current itself stays linear, since it is close to linear in
triode. Between VSB grid values each of the four VSB sheets is read at the
same overdrive VGS - VTH, and each quantity is interpolated across the four
sheets. At a fixed VGS the current in weak inversion follows the threshold,
which moves with the square root of VSB, so a plain interpolation across VSB
would miss it badly there.

The gm/ID lookup holds the branch above the gm/ID peak. Between VSB grid
values it is made the exact inverse of the VGS lookup by a few secant steps.
Near the peak gm/ID hardly moves with VGS, so a gm/ID there fixes VGS only
loosely.

These inputs stop the reader with one line that names the device, the corner,
the temperature, the supply and the input: an unknown device or kit, a corner
or temperature with no table, a garbled row, a truncated file, a header that
names another corner, a grid with a hole, a length off the grid, and a VGS,
VDS, VSB or gm/ID outside the table.

## Accuracy

`make accuracy` compares the reader with direct ngspice operating points at
100 random biases per case (VGS 0.6 to 2.0 V, VDS 0.1 V to the supply, VSB 0
to 1 V, every length), at two corners other than tt for each device and at
-40 and 125 C. The table gives the largest error in per cent, and for the
gm/ID lookup the VGS error in mV at the operating point's own gm/ID. The gm/ID
lookup is compared where gm/ID falls by at least 2 % over the next 10 mV of
VGS; the count of those points is in parentheses.

| Device | Corner | Points | Region | ID_W | GM_ID | GDS_ID | GMB_ID | FT | VDSAT | VTH | CGG_W | CGS_W | CGD_W | CDB_W | VGS at gm/ID (mV) | ID_W at gm/ID |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet | ss, 125 C, 3 V | 86 (37) | saturation | 0.72 | 0.27 | 0.25 | 0.28 | 0.58 | 0.18 | 0.04 | 0.09 | 0.08 | 0.24 | 0.45 | 0.99 | 0.92 |
| nfet | ss, 125 C, 3 V | 14 (5) | triode | 0.07 | 0.08 | 0.04 | 0.21 | 0.05 | 0.02 | 0.04 | 0.04 | 0.09 | 0.06 | 0.23 | 0.32 | 0.03 |
| nfet | ff, -40 C, 5.5 V | 88 (39) | saturation | 0.97 | 0.43 | 0.23 | 0.64 | 0.88 | 0.27 | 0.09 | 0.06 | 0.05 | 0.17 | 0.40 | 0.86 | 1.62 |
| nfet | ff, -40 C, 5.5 V | 4 (2) | triode | 0.07 | 0.07 | 0.03 | 0.20 | 0.03 | 0.02 | 0.06 | 0.01 | 0.04 | 0.06 | 0.15 | 0.23 | 0.02 |
| nfet | ff, -40 C, 5.5 V | 8 (0) | weak inversion | 1.02 | 0.06 | 0.04 | 0.43 | 0.94 | 0.09 | 0.06 | 0.05 | 0.03 | 0.02 | 0.02 | | |
| pfet | fs, -40 C, 3 V | 58 (39) | saturation | 0.27 | 0.38 | 0.18 | 0.35 | 0.24 | 0.29 | 0.09 | 0.06 | 0.06 | 0.05 | 0.07 | 0.73 | 1.31 |
| pfet | fs, -40 C, 3 V | 8 (5) | triode | 0.05 | 0.05 | 0.14 | 0.30 | 0.04 | 0.06 | 0.07 | 0.03 | 0.16 | 0.10 | 0.10 | 0.24 | 0.05 |
| pfet | fs, -40 C, 3 V | 34 (0) | weak inversion | 1.60 | 0.07 | 0.11 | 0.34 | 1.27 | 0.09 | 0.05 | 0.52 | 0.25 | 0.05 | 0.07 | | |
| pfet | sf, 125 C, 5.5 V | 92 (32) | saturation | 0.85 | 0.13 | 0.09 | 0.24 | 0.55 | 0.11 | 0.09 | 0.45 | 0.12 | 0.05 | 0.13 | 0.42 | 0.38 |
| pfet | sf, 125 C, 5.5 V | 8 (2) | triode | 0.04 | 0.06 | 0.27 | 0.15 | 0.03 | 0.01 | 0.07 | 0.05 | 0.04 | 0.03 | 0.07 | 0.26 | 0.07 |

Saturation means VDS at least VDSAT + 50 mV and gm/ID at most 25, weak
inversion a gm/ID above 25, and triode a VDS below VDSAT + 50 mV. Every
quantity lands within 1.62 % over the 400 points. The test built-direct in
`tests/tables.test` holds one fixed bias of each device within 2 % in CI:
nfet at ss, 125 C, 3 V, L 1 um, VGS 0.937 V, VDS 0.612 V, VSB 0.37 V, whose
largest error is 0.10 % (ID/W at its gm/ID), and pfet at fs, -40 C, 5.5 V,
L 2 um, VGS 1.113 V, VDS 1.337 V, VSB 0.61 V, whose largest is 0.26 % (VDSAT).

## Width error

The second width shows how far the per-width quantities move when a finger is
not 5 um wide. `tclsh tables/width_error.tcl build/tables` compares 1 um with
5 um at tt, 27 C, 3 V, VDS 1 V and VSB 0, at equal gm/ID.

| Device | L (um) | gm/ID (1/V) | ID/W | VGS (mV) | gds/ID | fT | CGG/W | CDB/W |
|---|---|---|---|---|---|---|---|---|
| nfet | 0.5 | 10 | -11.9 % | -2.6 | +2.6 % | -11.9 % | -0.1 % | +15.5 % |
| nfet | 1 | 10 | -0.5 % | +8.3 | +183.8 % | -0.7 % | +0.2 % | +15.4 % |
| nfet | 4 | 10 | -17.0 % | -0.1 | +160.1 % | -18.8 % | +2.3 % | +15.2 % |
| pfet | 0.5 | 10 | -14.0 % | -82.2 | +7.7 % | -13.1 % | -0.9 % | +9.4 % |
| pfet | 1 | 10 | -9.7 % | -76.2 | +6.4 % | -10.1 % | +0.5 % | +9.7 % |
| pfet | 4 | 10 | -9.8 % | -76.9 | +1.6 % | -9.8 % | +0.1 % | +9.7 % |

The script prints gm/ID 5, 15 and 20 as well; they tell the same story. A
1 um finger is far from the 5 um table: the NMOS output conductance nearly
triples at L = 1 and 4 um, and the PMOS needs 75 to 80 mV more VGS. So the
sizer must count devices in 5 um fingers, the width these tables hold. The
OTA's present layout folds its units into 5, 7.5 and 9 um fingers; the error
between 5 and 9 um is not measured here.

## Switch tables

A switch works at small VDS with its body at a rail, so its VSB runs up to
the supply, far past the 1 V of the tables above. `tables/switch.tcl CORNER`
therefore writes a second, smaller set from `tables/switch.sp`: one finger of
each device at L = 0.5 um, the same 5 um finger with the same diffusion,
model files and ngspice settings, swept over VGS and VSB from 0 to 5.5 V in
50 mV steps at VDS = 25 mV and the three temperatures, in one ngspice process
per corner. The 3.0 V table holds the rows of the same sweep inside 3.0 V, and
the test table-overlap in `tests/switches.test` compares them as text. The
files are named like `switch_nfet_g5v0d10v5_ss_t-40_v3.tbl.xz`.

| Column | Unit | Meaning |
|---|---|---|
| VGS, VSB | V | for the PMOS, VSG and VBS |
| G_W | S/um | ID / (25 mV W), the conductance the switch shows with 25 mV across it |
| CGG_W | F/um | cgg + cgso + cgdo + cgbo, as above |

The 60 files take 2.7 MB. One corner took 4.0 s on one core, and the five
corners 19.9 s of CPU (`make table-runs JOBS=3` with only the switch tables
missing). `make tables` runs them as five more workers.

`gomtra::switch_table` reads a table with the same checks as the reader
above, and `gomtra::switch_look_up HANDLE G_W VGS VSB` interpolates it: a
cubic along VGS on the four nearest VSB rows, then a cubic across them, with
G_W taken as a logarithm because it falls by decades below threshold. On an
NMOS or a PMOS alone the reading lands within 0.1 % of a direct ngspice
operating point at the grid points where the switch sizing binds
(`doc/switch_sizing.md`).
