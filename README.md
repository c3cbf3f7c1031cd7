# ratcsa

ratcsa is a Tcl library of Magic 8.3 layout generators for the SkyWater sky130A process, and the first block built with it: the PASA, the preamplifier and shaping amplifier at the front of a gaseous-detector readout channel. The generators draw multi-finger and interdigitated MOSFETs, current mirrors, common-centroid pairs, cap_mim_m3_1 arrays, res_high_po and res_xhigh_po strings, p+ guard rings and n-well rings straight from the kit's layers, from one table of design rules, and the block's cells are laid out with them, extracted and signed off. doc/ratcsa.rst describes the generators.

The whole chain exists as hand-written schematics: the charge-sensitive preamplifier (CSA), the pole-zero network, the CR stage with its reference replica, the fully differential RC stage and the bias cell. Every cell of the chain is laid out and passes drc, lvs and pex on its own, and the CSA's own rows and stage B's common-mode loop are met on their extracted netlists; the PASA's top cell, which assembles them, follows. doc/pasa.rst is the datasheet and doc/design_review.rst the project's design review table.

## Requirements

| Tool | Use |
|---|---|
| Magic 8.3 | runs the generators, the layout scripts and the Tcl test suites |
| netgen | LVS inside `signoff` |
| ngspice 45 | benches, the project's own checks and the kit test of the resistors |
| KLayout | the kit's DRC deck inside `signoff`, and its Python module (in `$PYTHON_EXE`, else `python3`) for `make views` and `layout/fill.py` |
| Tcl 8.6 | tclsh runs the test runner and the own checks, and the suites use its tcltest package |
| GNU make | the commands below |
| script (util-linux) | runs `signoff` in `make test` on a terminal of its own, so its groups print as they end |
| patch and git | `signoff` plants the faults of tests/faults with patch and copies the files that git tracks |
| the sky130A kit in `$PDK_ROOT` | layers, rules, device models |
| `signoff` | the project's sign-off command |

`signoff` is the sign-off of this project. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## Commands

    make                            # builds every layout under build/ and runs signoff run signoff/pasa.toml
    make test                       # builds the layouts, runs every Tcl suite, then signoff run
    make check                      # the level checks of the CSA and of the whole chain
    make views                      # renders each cell's GDS to doc/views/CELL.png
    make test-suite SUITE=mos       # runs the suite tests/mos.test alone
    tclsh tests/all.tcl mos runner  # runs the suites named, as does SUITE="mos runner"

The test runner prints each suite's name as it starts and one line for each test, and writes Magic's own messages to build/test/magic.log. A suite name that has no file in tests/ fails the run. `make test` then says that `signoff run` is starting and prints its groups. Its last two lines are the test summary (`N passed, N failed`) and the verdict of `signoff run`, and it exits non-zero when a test or the sign-off fails.

.ci/run installs tcl, make and patch from Debian, checks that the other tools are on PATH and that Python has the klayout module, and calls `make test` with an empty HOME.

## Layout

| Folder | Contents |
|---|---|
| ratcsa/ | the Tcl package: design rules, generators and routing helpers |
| cells/ | hand-written SPICE schematics, one per cell |
| layout/ | one Magic Tcl script per cell, building its layout with ratcsa, and the KLayout scripts that render the views and measure the fill |
| benches/ | ngspice benches with their control scripts, and study/ (the input-device study and the signal levels of the chain) |
| checks/ | the project's own checks in Tcl |
| signoff/ | pasa.toml, the locked specification pasa.limits.toml, and pending |
| tests/ | all.tcl (the runner), tcltest suites, cases/ (inputs the project writes, among them the generators' test cells), faults/ (planted faults) and misses (failing cases kept) |
| doc/ | datasheet, design review and the generator library |

Nothing under build/ is committed.
