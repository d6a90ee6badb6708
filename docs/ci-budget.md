# CI budget

CI must end within 60 minutes on the machine kind's 2 cores, and we aim for 50 minutes of wall
time there, about 100 core-minutes for everything. Each figure below comes from a named run on
this machine (8 cores); "2 cores" means the same run under `taskset -c 0,1`, where `nproc` says 2.
CPU is user plus system time.

## .ci/run, a fresh clone with an empty HOME

Two runs of commit 1531e39 (tap_1, inv_1, buf_4, tiehi, tielo drawn and characterised), one on
all cores and one under `taskset -c 0,1`, from their `build/ci-times.txt`. Both printed
"99 passed, 0 failed" and "SIGNOFF OPEN ... 12 passed; open: routed, spec, goals".

| part | all cores: wall | CPU | 2 cores: wall | CPU | core-minutes |
|---|---|---|---|---|---|
| tools: check, install what is missing | not timed | | not timed | | nothing was missing, so it only looked up paths |
| build from clean (`make -j all`: views, char at typ and slow, Liberty) | 35.6 s | 99.9 s | 59.2 s | 94.5 s | 1.6 to 1.7 |
| `make test` (tests, then signoff run) | 105.4 s | 146.2 s | 111.1 s | 128.8 s | 2.1 to 2.4 |
| the whole of .ci/run (`time`) | 141 s | | 171 s | | |

Within `make test`, the wall time of each test file as `tests/all.tcl` prints it (they run one
after another):

| file | all cores | 2 cores | what costs |
|---|---|---|---|
| check.test | 57.9 s | 53.5 s | five whole `apc.tcl check` runs; the kit's DRC deck is most of each |
| char.test | 27.1 s | 26.8 s | char-13, the side-state search on the kit's xor2_1 (40 transients) |
| views.test | 5.5 s | 5.3 s | `signoff extract` of each cell |
| second.test | 3.3 s | 3.0 s | `signoff extract` of inv_1 and the two hand-written decks |
| cli.test, template.test | 3.2 s | 3.0 s | |
| cells, lef, liberty, verilog | 0.9 s | 0.8 s | |

## Each signoff check

The wall seconds that report.json gives for each check in the two runs above. signoff runs
checks side by side, so on 2 cores each waits for the others. The last column is the check run
alone (`signoff run signoff/apc.toml --only CHECK` under `taskset -c 0,1` and `/usr/bin/time`,
after the 2-core run); each such run carries about 0.5 s of signoff's own start.

| check | all cores | 2 cores | alone on 2 cores: wall, CPU |
|---|---|---|---|
| drc | 5.3 s | 13.1 s | |
| abutment (55 junctions in 12 rows) | 5.6 s | 15.7 s | |
| arcs | 3.2 s | 15.3 s | 3.0 s, 4.0 s |
| logic | 2.6 s | 13.9 s | 3.7 s, 4.2 s |
| faults (via1_on_rail) | 1.3 s | 2.4 s | |
| lvs, pex | 0.9 s each | 2.0 s each | |
| lef, original | 0.4 s each | 1.5 s each | |
| liberty | 0.3 s | 0.4 s | 0.7 s, 0.8 s |
| rebuilt | 0.1 s | 0.0 s | 0.5 s, 0.6 s |
| lock, spec, goals, routed | 0.1 s or less | | nothing to run yet: no bench or block |

## char, per cell and corner

`tclsh apc.tcl char CELL -corners CORNER` run one at a time under `taskset -c 0` in the clone of
commit 1531e39, after its 2-core CI run. The counts are what char prints. The few seconds of a
tie cell are `signoff extract` and one operating point.

| cell | corner | transients | simulated | wall | CPU | core-minutes |
|---|---|---|---|---|---|---|
| inv_1 | typ | 98 | 307.0 ns | 9.0 s | 9.0 s | 0.15 |
| inv_1 | slow | 98 | 307.0 ns | 9.1 s | 9.1 s | 0.15 |
| buf_4 | typ | 98 | 306.8 ns | 32.6 s | 32.6 s | 0.54 |
| buf_4 | slow | 98 | 306.8 ns | 33.6 s | 33.5 s | 0.56 |
| tiehi, tielo | each corner | 0 | | 1.1 to 1.3 s | 1.1 s | 0.02 |

A transient costs about 0.09 s in inv_1 and 0.33 s in buf_4: the time step is held at 1 ps or
less, and buf_4's netlist has five times the devices and two stages. At these rates the
cells of this issue cost 1.5 core-minutes of CI, against the 10 planned for characterisation.
Full tables of cmp62_1 (49 arc-senses of 49 points each, at two corners) would be far more,
which is why the stamped mode must come before it (signoff/pending, command:char:budget).
