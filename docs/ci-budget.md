# CI budget

The target: `.ci/run` within 45 minutes on 8 cores and 110 on 2, from a fresh clone. Figures
come from the logs of runs on 2026-12-19, on this machine (8 cores). CPU is user plus system
time. A figure for 2 cores is extrapolated, not measured, and says so.

## .ci/run, a fresh clone with an empty HOME

From `build/ci-times.txt` of the last such run, at the commit that added the via1_on_rail
fault (tap_1 and inv_1 drawn).

| part | wall | CPU | core-minutes |
|---|---|---|---|
| tools: check, install what is missing | not timed | not timed | nothing was missing, so it only looked up paths |
| views from clean (`make -j views`, 2 cells) | 1.9 s | 3.6 s | 0.06 |
| `make test` (tests, then signoff run) | 138.3 s | 196.3 s | 3.3 |
| views and tests | 140.2 s | 199.9 s | 3.3 |

Within `make test`, per test file (the wall times that `tests/all.tcl` prints):

| file | wall | what costs |
|---|---|---|
| check.test | 115.0 s | five whole `apc.tcl check` runs, about 23 s each, one after another; the kit's DRC deck is most of each |
| views.test | 3.5 s | `signoff extract` of each cell |
| cli.test | 2.0 s | one `apc.tcl views` |
| template.test | 0.9 s | a redraw of every cell |
| cells.test, lef.test, verilog.test | 0.7 s together | |

signoff run took the rest, about 16 s of wall time; its drc and abutment checks run side by side.

## Each signoff check

Each check run alone, `signoff run signoff/apc.toml --only CHECK` under `/usr/bin/time`.
Every such run carries about 1 s of wall time and 2 s of CPU to start signoff.

| check | wall | CPU | note |
|---|---|---|---|
| drc | 15.5 s | 33.3 s | KLayout, three decks on one array of both cells |
| abutment | 13.4 s | 29.0 s | KLayout, 10 junctions in 7 rows |
| logic | 2.7 s | 4.0 s | ngspice and Icarus on inv_1 |
| lvs | 2.5 s | 4.3 s | Magic and the comparison |
| pex | 2.2 s | 4.0 s | |
| lef, original | 1.7 s each | 3.1 s each | |
| lock, rebuilt | 1.5 s, 1.2 s | 2.3 s, 2.1 s | |
| faults | 4.5 s | 8.6 s | via1_on_rail: Magic and lvs on a patched copy |
| liberty, arcs, spec, goals, routed | about 1 s each | about 2 s each | nothing to run yet: no Liberty, bench or block |

## Per cell

| command | wall | CPU | run |
|---|---|---|---|
| `tclsh apc.tcl views inv_1` | 1.6 s | 1.6 s | four Magic and Tcl runs |
| `tclsh apc.tcl check inv_1` | 32.0 s | 36.7 s | `time`; run_drc.py alone on inv_1's GDS took 30.2 s of wall time |

## On 2 cores (extrapolated)

The tests run one after another on one core, so their wall time does not grow. signoff runs
drc and abutment side by side, which 2 cores still allow. About 3 minutes, against 110.
