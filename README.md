# Gomtra

Gomtra sizes analog blocks on the SKY130 5 V devices (nfet_g5v0d10v5 and
pfet_g5v0d10v5) and proves itself on a first-order, 1-bit, switched-capacitor
sigma-delta modulator with its own bias generator. The design and its budgets
are described in `doc/`; the specification is `signoff/sdm.limits.toml`.

## Getting started

On a fresh machine, from the repository root:

    make          # netlists from the sizes, layouts, benches at the typical corner
    make check    # what CI runs: unit tests, then signoff run signoff/sdm.toml

## Tools

| Tool | Used for |
|---|---|
| tclsh 8.6 with tcltest | netlist generators and unit tests |
| ngspice 45 | benches |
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
| design/ | sizes and operating targets, one Tcl dict per block |
| cells/ | generated SPICE subcircuits and their generators |
| layout/ | Magic Tcl layout generators |
| benches/ | ngspice decks and the measurement files they include |
| signoff/ | sdm.toml, the locked limits copy, pending |
| tests/ | tcltest suites, cases/ (own inputs), fixtures/, faults/ |
| doc/ | design notes and the design review table |
