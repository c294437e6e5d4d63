# Gomtra

Gomtra sizes analog blocks on the SKY130 5 V devices (nfet_g5v0d10v5 and
pfet_g5v0d10v5) and proves itself on a first-order, 1-bit, switched-capacitor
sigma-delta modulator with its own bias generator. The design and its budgets
are described in `doc/`; the specification is `signoff/sdm.limits.toml`.

## Getting started

On a fresh machine, from the repository root:

    make          # device tables, sizing, netlists, layouts, benches at the typical corner
    make check    # what CI runs: tables, unit tests, the sizer's proof, the integrator's rows, then signoff run signoff/sdm.toml
    make integrator-faults  # the integrator's planted faults, each in a patched copy on the schematic; make check runs it after the rows

`make tables` alone builds the device tables under `build/tables`, one
ngspice worker per process corner (`JOBS=N` sets the number of workers),
compressed with zstd;
`doc/device_tables.md` gives what they hold and what they cost. `make accuracy` compares the table reader with direct
ngspice operating points, and `make study` reruns the ideal-loop study behind
`doc/thesis_numbers.md`.

`make sizes` runs the sizer on `design/ota.tcl` (`tclsh gomtra/gomtra.tcl
size design/ota.tcl`) and writes `cells/ota_sizes.tcl` and
`cells/ota_predictions.csv`. The netlist and layout generators read the
sizes file, and `make proof` compares the predictions with ngspice at every
grid point, for the OTA's own requirements and for a set with long
cascodes that asks for more gain. `make proof-sets` does the same for two
more requirement sets, a heavy load and a slow settling row, outside CI. `doc/ota_sizing.md` describes the sizer and its results.
`make sizes` also sizes the integrator's switches and their drivers
(`tclsh gomtra/gomtra.tcl switches design/integrator.tcl`, writing
`cells/integrator_sizes.tcl` and `cells/integrator_predictions.csv`), as
`doc/switch_sizing.md` describes.

The integrator (`doc/integrator.md`) and its switched-capacitor common-mode
feedback (`doc/cmfb.md`) have no layout yet, so signoff cannot judge their
rows. `make integrator` runs them on the schematic over the grid from
`signoff/integrator.toml` and fails on any miss.

`make cost` runs the integrator in an ideal loop for 256 cycles under several
simulator options and writes the processor time of each to
`build/cost/cost.md`; `doc/transient_cost.md` gives the figures. CI leaves it
out.

## Tools

| Tool | Used for |
|---|---|
| tclsh 8.6 with tcltest | Gomtra, netlist generators and unit tests |
| python3 with numpy | SNDR measurement, ideal-loop study and their tests |
| ngspice 45 | benches |
| zstd, xz | the device tables and the switch tables |
| Magic 8.3 | layout generators, extraction |
| netgen, KLayout | LVS and DRC, run by signoff |
| signoff | the project's sign-off (`signoff help`) |
| SKY130A PDK in `$PDK_ROOT` | device models and Magic technology |

The project needs the `signoff` command. Its last line is the verdict, and only
a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing
item is on the open list, `signoff/pending`, which names each row, cell, view
and fault that is not built or not met yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| gomtra/ | the Tcl package: device-table reader, the OTA sizer, the switch sizing, their command line and proofs |
| tables/ | ngspice sweeps of the devices and resistors, and their checks |
| design/ | sizing inputs: requirements and choices, one file per block |
| cells/ | generated sizes, predictions and SPICE subcircuits, and the netlist generator |
| layout/ | Magic Tcl layout generators |
| benches/ | ngspice decks and the measurement files they include |
| signoff/ | sdm.toml, integrator.toml (rows held on the schematic), the locked limits copy, pending |
| tests/ | tcltest suites, cases/ (own inputs), fixtures/, faults/ |
| doc/ | design notes and the design review table |
