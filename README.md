# NATRIM

NATRIM holds matched-layout primitives in Magic Tcl for the sky130A 3.3 V thick-oxide devices, and the blocks of a chopped strain-gauge bridge front end built from them: a chopper-stabilized differential difference amplifier followed by a trimmed comparator. Each primitive draws one cell and writes a record of its drawn intent to `build/intent/`, so that a layout checker can hold the cell to that intent.

## 1. Commands

Every command is run from the project's root. The table below lists the make targets.

| Command | What it does |
|---|---|
| `make` | builds every layout (`build/gds/`) and schematic netlist (`build/netlist/`), runs the layout checker, then runs `signoff run signoff/natrim.toml` |
| `make check-layout` | extracts every example cell in Magic, compares its devices with its schematic netlist through netgen, and holds it to its intent records with `checker/check_layout.tcl` |
| `make switch-ron` | simulates the chopper switches and checks their on-resistance |
| `make char` | sweeps both thick-oxide transistors at every locked corner and writes the device tables to `build/char/` |
| `make sizing` | sizes the DDA from the device tables, writes `build/dda/params.tcl` and the corner report `build/dda/sizing.rst`, and checks the predictions against their limits |
| `make sizing-report` | copies the fresh corner report to `blocks/dda/sizing.rst`, which is committed |
| `make mismatch` | runs 30 fixed-seed mismatch samples of the DDA's matched groups at their sized dimensions |
| `make test` | builds the device tables, the sizing and the mismatch samples, runs the project's own tests (tcltest), `make switch-ron`, `make check-layout` and the sign-off on fresh layouts and netlists, then prints a summary |

Layouts and netlists are built by any target that reads them, from an empty folder, whenever one of their sources has changed. A fresh clone can therefore start with any target, and `make test` builds each of them once. While a step runs it prints one line per cell or suite (for example `layout: natrim_abba_pair_ex`), and the whole tool output is kept in the logs under `build/` (`layout.log`, `char.log`, `sizing.log`, `mismatch.log`, `checker.log`, `check_layout.log`, `unit.log`, `switch_ron.log`, `signoff.log`).

`make test` runs every step even when one of them fails. Only a step whose layouts or netlists could not be built is left out. It exits non-zero when any step failed. CI runs `.ci/run`, which installs what is missing, calls `make test`, prints the open items of `signoff/pending` and repeats the summary.

## 2. Summary

`make test` ends on one line per step, and the verdict line of `signoff run` comes last. The table below gives the meaning of each line.

| Line | Meaning |
|---|---|
| `layout`, `netlist` | PASS when every example cell was drawn or netlisted |
| `char` | PASS when every device table was written and read back |
| `sizing` | the verdict of the sizing checks, with the count of checks |
| `mismatch` | the verdict of the mismatch run and its hand check |
| `unit` | the count of the own tests (`N passed, N failed`), followed by the listed misses and any failure that is not listed |
| `switch-ron` | the verdict of the on-resistance checks, with the names of the checks that failed |
| `check-layout` | the verdict of the layout checker over every example cell |
| `SIGNOFF ...` | the verdict of the sign-off (`SIGNOFF PASS`, `SIGNOFF OPEN` or `SIGNOFF FAIL`) |

A step that was left out is shown as `not run`.

## 3. Sign-off and open items

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the open-items list in `signoff/pending`. It is the normal state while that list holds rows. No release is cut while the list holds a row. `SIGNOFF FAIL` means that a check failed that is not on the list, and `SIGNOFF ERROR` that the configuration could not be read.

A `miss:CASE` row of `signoff/pending` is the project's own. It names an own test case that fails today, with the reason. The case stays in the suite, is printed in the summary as a listed miss, and does not fail CI. A test case that fails without such a row fails CI.

## 4. Tools

The flow needs Magic, netgen, xschem, ngspice, KLayout, Tcl 8.6, the sky130A PDK under `$PDK_ROOT`, and a Python with the klayout module in `$PYTHON_EXE`, which the GDS tests use. `.ci/run` sets it to python3 when it is unset and python3 has the module. It also needs `signoff`, the sign-off command of this machine, which runs the kit's DRC in KLayout and Magic, LVS in netgen, parasitic extraction and the specification's benches.

`make` stops before any tool runs when PDK_ROOT is unset or holds no sky130A, and the Magic scripts stop when Magic has not loaded the sky130A technology. xschem keeps its settings in `$HOME/.xschem`, so `build/home` stands in for an unset or empty HOME.

## 5. Layout

The table below lists the folders of the project.

| Folder | Holds |
|---|---|
| `primitives/` | one Magic Tcl procedure per primitive, the shared rules in `natrim.tcl`, and in `compose.tcl` the words that place, join and label primitive cells in um |
| `char/` | device tables (`make char`), mismatch samples (`make mismatch`), the switch on-resistance check (`make switch-ron`) and the study include that restores the poly resistors' temperature law |
| `blocks/dda/` | the DDA's sizing script, its committed corner report, design notes and the direct runs that check the predictions |
| `checker/` | the layout checker and its Magic extraction step |
| `examples/` | example cells of each primitive, with their xschem schematics or the device tables that `examples/schematic.tcl` turns into schematics |
| `signoff/` | sign-off configuration, the locked limits copy and the open-items list |
| `tests/` | tcltest suites, `cases/` for inputs the project writes, `fixtures/` for files from elsewhere, `faults/` for planted patches |
| `doc/` | design review table, the primitive datasheet (`doc/primitives.rst`) and reports |

`signoff/natrim.limits.toml` is a copy of the locked specification and is never edited here.
