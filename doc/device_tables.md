# Device tables

Gomtra sizes from gm/ID tables of the two 5 V devices, nfet_g5v0d10v5 and
pfet_g5v0d10v5, measured by ngspice at every process corner and temperature
of the specification. `make tables` builds them under `build/tables` from
`tables/sweep.sp` and `tables/build.tcl`; they are rebuilt on every CI run
and never committed. The Tcl package in `gomtra/` reads them.

## What a table holds

There is one table for each device, process corner, temperature and length,
150 in all, and it serves both supplies: its VGS and VDS run to 5.5 V, and
a handle loaded for 3.0 V reads only the rows up to 3.0 V. Each row is one
operating point of one finger.

| Axis | Values |
|---|---|
| Device | nfet_g5v0d10v5, pfet_g5v0d10v5 |
| Process corner | tt, ss, ff, sf, fs (resistors and capacitors nominal, they do not touch the MOSFETs) |
| Temperature | -40, 27, 125 C |
| Supply | 3.0 and 5.5 V, from the same file |
| L | 0.5, 0.8, 1, 2, 4 um |
| VSB | 0, 0.25, 0.5, 1.0 V |
| VGS | 0 to 1.5 V in 50 mV steps, 1.6 to 2.5 V in 100 mV steps, 2.75 to 5.5 V in 250 mV steps |
| VDS | 25 mV to 1 V in 25 mV steps, 1.1 to 4.0 V in 100 mV steps, 4.25 to 5.5 V in 250 mV steps |
| W | 5 um, one finger (nf 1); a second set at 1 um, tt and 27 C only, built by `make accuracy` |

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
| CDG_W | F/um | cgdo - cdg, the drain's charge as the gate moves |
| CDS_W | F/um | cds, the drain's charge as the source moves |
| CSS_W | F/um | css + cgso + capbs |
| ISUB_ID | 1 | substrate current over ID, \|isub\| / \|id\| |
| GSUB_ID | 1/V | substrate conductance over ID, d\|isub\|/dVDS / \|id\| at fixed VGS and VSB |

ngspice reports the overlap capacitances (cgso, cgdo, cgbo) apart from the
intrinsic ones, and it reports the intrinsic cgs, cgd and cbd as negative
derivatives, which the formulas above turn into plain capacitances. The test
capacitance-ac in `tests/tables.test` checks them against an AC run that
drives each terminal in turn and reads the current into another (nfet, ss,
125 C, VGS 0.95 V, VDS 0.8 V, VSB 0.3 V): CGG, CGS, CGD, CDB, CDG, CDS and
CSS land within 2 % of the AC figures.

The models are loaded the way sign-off loads them, from the kit's
`combined/continuous` files plus the corner's `corners` and typical `rescap`
files, with sign-off's ngspice settings (one thread, `ngbehavior=hsa`). The
hsa mode moves these devices' currents and conductances slightly, so a table
made without it would not match what the benches simulate.

## Substrate current and the source node

The 5 V devices draw an impact-ionization current from drain to bulk that
rises steeply with VDS. BSIM4 reports it as `isub`, and its `id` and `gds`
are the channel's alone. Because the bulk is AC ground, the slope of that
current, gsub, sits straight across a cascode's output, where the cascode
does not multiply it, and at 5.5 V it can be most of the output conductance
(design review R4-1 and R4-10). The tables therefore keep gds and gsub apart.
ngspice gives no `gbds`, so the writer works out GSUB_ID from the ISUB_ID of
the rows either side in VDS at the same VGS and VSB: a three-point
difference of log(isub) on the uneven grid, times isub, which is exact for
an exponential, one-sided at the two ends of the grid, and a plain
difference where isub is not positive. The VDS step is 100 mV from 1.1 to
4.0 V because gsub rises fast there. On an NMOS of L = 2 um at ss, 125 C,
VGS 1.05 V and VSB 0.5 V, it grows 2.2 times from 2.0 to 2.1 V, 1.42 times
from 2.9 to 3.0 V and 1.26 times from 3.5 to 3.6 V, and it passes gds near
3.2 V (tables of commit ab6b687).

CGS_W is the capacitance seen from the gate. A cascode's source node sees its
own self-capacitance instead, with gate, drain and bulk held:
the intrinsic css, the gate overlap cgso and the source junction capbs, which
is CSS_W. At the AC check's bias above it reads 1.725 fF/um against 1.796
fF/um for CGS_W.

BSIM4's charges are not reciprocal, and the OTA's phase margin needs two
more of them. In saturation a device's drain charge follows its gate by
about a third of the gate capacitance, where the gate's charge hardly
follows the drain: CDG_W (the drain's view) reads several times CGD_W (the
gate's). For the input pair that feeds the input forward to the cascode's
source, a right-half-plane zero. CDS_W, the drain's charge as the source
moves, does the same for the cascode, and with 2 um cascodes it cost 12.3
degrees of phase margin at tt, -40 C, 3.0 V (a one-off ota_ac run on the
long-cascode set's first sizing; design review R4-3).

## How they are built

`tables/build.tcl CORNER` writes a small deck for its corner (the model
includes, 40 devices for the two types, five lengths and four body biases, all
on one swept gate source and one swept drain source) and runs
`tables/sweep.sp` on it in one ngspice process, so the models load once per
corner. The control block loops over temperature and runs nine nested dc
sweeps at each, one for each pair of a VGS part and a VDS part of the axes
above, each at its own step. It appends every sweep to one row file per
device type and length. The driver stops on an ngspice error line, on a log
without the sweep's end mark, on a sweep with a point count other than its
parts give, on a table whose row count differs from the points ngspice
reported, and on a value ngspice could not compute.

The writer then checks that every row is the one the sweep order puts there,
so a missing row or a missing VDS neighbour stops the build, appends
GSUB_ID, and compresses the table with zstd. It reads only the leading VGS,
VDS and VSB, ID_W and ISUB_ID of a row, at the fixed places where ngspice
prints them, and formats all slopes of a table in one call, because Tcl
spends most of this step on each row. We left xz for zstd: on the rows of
one corner (ss, measured on 2026-12-21) xz took 7.4 s against 1.5 s for
zstd, and its files were a sixth smaller. The switch tables below stay in
xz. `make tables` runs the five corners and
the switch tables as separate workers (`JOBS`, by default the number of
cores), then the resistor table of `doc/resistor_tc.md`.

| Measure (`taskset -c 0,1 make tables JOBS=2`, clean `build/tables`, commit 9d999a1) | Figure | Budget |
|---|---|---|
| CPU, user and system | 173.3 s, 2.89 core-minutes | 3 core-minutes |
| Wall time on two cores | 96.0 s | |
| Size of the 150 device tables and 60 switch tables | 93 MB (90 and 3 MB) | about 100 MB |

These are the tables with all 19 columns. With the 17 columns before CDG_W
and CDS_W, a clean run at commit ab6b687 took 153.9 s of CPU and 112.5 s of
wall time for 86.2 MB, and one at commit 5dc8c92 164.3 s of CPU and 91.0 s of
wall time. The machine is shared with other ngspice work, so the CPU time of
the same build moves by 15 % or more from run to run. Run back to back on 2026-12-21,
the tables before this layout (commit 4309191, 320 tables) took 177.0 s of
CPU and 132.8 s of wall time, and these 174.0 s and 127.8 s; a first run of
these, while the machine was busier, took 197.3 s. One corner's ngspice run
takes about 1.3 times as long as before (29.0 against 22.3 s, two runs each
on one core, alternating), because the grid has 10 % more points and the rows
two more columns. Writing one file per length instead of a 3.0 V file that
repeated the low rows of the 5.5 V file, zstd, and moving the second width to
`make accuracy` pay for it. The table writer spends about 6 s of a corner's
CPU, 3.6 s of it on the slopes. The test built-supplies in `tests/tables.test`
checks at three off-grid biases of every length, for one corner of each
device, that a 3.0 V handle and a 5.5 V handle read exactly the same values,
and that the 3.0 V handle refuses a VGS or VDS above 3.0 V.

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
    gomtra::look_up $nch GSUB_GDS VGS 1.05 L 2 VDS 3.2

An output is a column, VGS, or a ratio of two of ID, GM, GDS, GMB, ISUB, GSUB,
CGG, CGS, CGD, CDB, CDG, CDS, CSS and W (GM_CGG, GM_GDS, GDS_W, GSUB_GDS, ISUB_W).
`gomtra::operating_point` gives every quantity at one bias as a dict, with
CSS_W, ISUB_W (A/um) and GSUB_W (S/um) beside GDS_W. L must be a table
length. VDS defaults to half the supply and VSB to 0, as in the starter kit.
A file is parsed once and each supply's grid is kept apart.

Along VGS and VDS the reader uses cubic Hermite interpolation through the four
nearest grid points. ID/W, gds and fT are interpolated as logarithms along
VGS, because they rise exponentially in weak inversion, and gds also along
VDS, because it moves by decades near the saturation edge (design review DR-1).
The substrate current and its slope are logarithms along both, and across VSB
as well, because they rise exponentially with VDS. A quantity falls back to a
plain cubic where one of its four points is not positive. Along VDS the
current itself stays linear, since it is close to linear in triode. Between
VSB grid values each of the four VSB sheets is read at the same overdrive
VGS - VTH, and each quantity is interpolated across the four sheets. At a
fixed VGS the current in weak inversion follows the threshold, which moves
with the square root of VSB, so a plain interpolation across VSB would miss
it badly there.

The gm/ID lookup holds the branch above the gm/ID peak. Between VSB grid
values it is made the exact inverse of the VGS lookup by a few secant steps.
Near the peak gm/ID hardly moves with VGS, so a gm/ID there fixes VGS only
loosely.

These inputs stop the reader with one line that names the device, the corner,
the temperature, the supply and the input: an unknown device or kit, a corner,
temperature or supply with no table, a truncated file, a header that names
another corner, a column line that lacks a column, a row with a value missing
or garbled (the line is named), a grid with a hole, a length off the grid, and
a VGS, VDS, VSB or gm/ID outside the table.

## Accuracy

`make accuracy` compares the reader with direct ngspice operating points at
100 random biases per case (VGS 0.6 to 2.0 V, VDS 0.1 V to the supply, VSB 0
to 1 V, every length), at two corners other than tt for each device and at
-40 and 125 C. The substrate slope comes from two more instances of the same
device at VDS 1 mV above and below the bias. The table gives the largest
error in per cent, and for the gm/ID lookup the VGS error in mV at the
operating point's own gm/ID. The gm/ID lookup is compared where gm/ID falls
by at least 2 % over the next 10 mV of VGS; the count of those points is in
parentheses after the points. ISUB_W and GSUB_W are compared where gsub is
at least a fifth of gds, where it counts in the output conductance, with the
count of those points in parentheses.

| Device | Corner | Points | Region | ID_W | GM_ID | GDS_ID | GMB_ID | FT | VDSAT | VTH | CGG_W | CGS_W | CGD_W | CDB_W | CDG_W | CDS_W | CSS_W | ISUB_W | GSUB_W | VGS at gm/ID (mV) | ID_W at gm/ID |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet | ss, 125 C, 3 V | 86 (37) | saturation | 0.69 | 0.27 | 0.25 | 0.28 | 0.61 | 0.18 | 0.04 | 0.12 | 0.08 | 0.18 | 0.21 | 0.11 | 0.53 | 0.21 | 0.06 (2) | 0.25 (2) | 0.99 | 0.92 |
| nfet | ss, 125 C, 3 V | 14 (5) | triode | 0.07 | 0.09 | 0.10 | 0.21 | 0.07 | 0.02 | 0.04 | 0.03 | 0.08 | 0.07 | 0.23 | 0.03 | 0.17 | 0.19 | | | 0.33 | 0.02 |
| nfet | ff, -40 C, 5.5 V | 88 (39) | saturation | 0.97 | 0.43 | 0.16 | 0.64 | 0.88 | 0.27 | 0.09 | 0.06 | 0.06 | 0.04 | 0.08 | 0.08 | 0.10 | 0.11 | 1.00 (42) | 1.29 (42) | 0.86 | 1.62 |
| nfet | ff, -40 C, 5.5 V | 4 (2) | triode | 0.05 | 0.07 | 0.03 | 0.22 | 0.05 | 0.02 | 0.06 | 0.01 | 0.04 | 0.06 | 0.15 | 0.02 | 0.11 | 0.08 | | | 0.34 | 0.04 |
| nfet | ff, -40 C, 5.5 V | 8 (0) | weak inversion | 1.02 | 0.06 | 0.06 | 0.42 | 0.93 | 0.08 | 0.06 | 0.05 | 0.03 | 0.02 | 0.02 | 0.03 | 0.19 | 0.13 | 0.73 (2) | 0.97 (2) | | |
| pfet | fs, -40 C, 3 V | 58 (39) | saturation | 0.33 | 0.43 | 0.15 | 0.35 | 0.24 | 0.28 | 0.05 | 0.09 | 0.09 | 0.04 | 0.06 | 0.08 | 0.17 | 0.14 | | | 1.31 | 1.35 |
| pfet | fs, -40 C, 3 V | 8 (5) | triode | 0.06 | 0.21 | 0.44 | 0.55 | 0.09 | 0.05 | 0.07 | 0.02 | 0.23 | 0.29 | 0.28 | 0.10 | 0.57 | 0.09 | | | 0.60 | 0.16 |
| pfet | fs, -40 C, 3 V | 34 (0) | weak inversion | 1.59 | 0.07 | 0.11 | 0.34 | 1.29 | 0.09 | 0.05 | 0.52 | 0.25 | 0.05 | 0.05 | 0.15 | 2.40 | 0.26 | | | | |
| pfet | sf, 125 C, 5.5 V | 92 (32) | saturation | 0.86 | 0.13 | 0.10 | 0.24 | 0.51 | 0.11 | 0.10 | 0.45 | 0.12 | 0.06 | 0.13 | 0.15 | 0.82 | 0.43 | 0.37 (15) | 0.69 (15) | 0.54 | 0.38 |
| pfet | sf, 125 C, 5.5 V | 8 (2) | triode | 0.09 | 0.11 | 0.52 | 0.06 | 0.14 | 0.01 | 0.07 | 0.10 | 0.02 | 0.26 | 0.15 | 0.05 | 0.04 | 0.08 | | | 0.21 | 0.04 |

The figures are from `make accuracy` at commit 9d999a1. Saturation means VDS
at least VDSAT + 50 mV and gm/ID at most 25, weak inversion a gm/ID above 25,
and triode a VDS below VDSAT + 50 mV. Every quantity lands within 1.62 % over
the 400 points, so VGS keeps its 100 and 250 mV steps above 1.5 V, except
CDS_W on the PMOS in weak inversion, 2.40 %, where cds is small and no
cascode of the OTA works. Where gsub
is under a fifth of gds the substrate current is a tiny fraction of ID, and
the logarithmic reading can miss it badly: by up to 39.5 % in isub and by a
factor of 14 in gsub, at biases where isub is 2e-17 to 3e-13 of ID. There
VDS is barely above VDSAT, where BSIM4 replaces its exponential by a small
linear floor, so isub is not smooth in VDS and a finer grid would not help.

Tests in `tests/tables.test` hold single biases in CI. The errors below are
from the tables of the budget run at commit ab6b687, before CDG_W and CDS_W;
built-cdg holds CDG_W of an input-pair bias within 2 % of cgdo - cdg.

| Test | Device and bias | Quantity | Error | Limit |
|---|---|---|---|---|
| built-direct | nfet, ss, 125 C, 3 V, L 1 um, VGS 0.937 V, VDS 0.612 V, VSB 0.37 V | 14 of the quantities | 0.10 % at most (ID/W at its gm/ID) | 2 % |
| built-direct | pfet, fs, -40 C, 5.5 V, L 2 um, VGS 1.113 V, VDS 1.337 V, VSB 0.61 V | 14 of the quantities | 0.26 % at most (VDSAT) | 2 % |
| built-gsub | nfet, ss, 125 C, L 2 um, VGS 1.07 V, VDS 3.24 V, VSB 0.37 V (gsub 1.19 gds) | GSUB_W | +0.08 % | 2 % |
| built-gsub | pfet, ss, 125 C, L 2 um, VGS 1.33 V, VDS 2.57 V, VSB 0.37 V (gsub 2.67 gds) | GSUB_W | +0.16 % | 2 % |
| built-isub | pfet, ss, 125 C, L 2 um, VGS 1.313 V, VDS 4.37 V, VSB 0.13 V | ISUB_W | +0.004 % | 2 % |
| built-css | nfet, ff, 125 C, L 0.5 um, VGS 1.23 V, VDS 1.77 V, VSB 0.43 V | CSS_W | -0.014 % | 2 % |

The built-gsub biases lie where gsub exceeds gds at a VDS between grid
points; the NMOS slope rises 1.34 times per 100 mV there. Their limit is the
2 % every interpolated quantity is held to. The writer's slope is tested on
made-up rows with an exponential isub over steps of 0.1, 0.3 and 0.5 V
(within 0.5 %, the rounding of the four digits a row holds), with a zero
isub, and with a missing row, which must fail.

## Width error

The second width shows how far the per-width quantities move when a finger is
not 5 um wide. `make accuracy` builds its tables and runs
`tclsh tables/width_error.tcl build/tables`, which compares 1 um with 5 um at
tt, 27 C, 3 V, VDS 1 V and VSB 0, at equal gm/ID. The figures below are from
`make accuracy` at commit ea98ed6.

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
