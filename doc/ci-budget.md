# CI budget

CI must end within 60 minutes on the machine kind's 2 cores, and we aim for 50 minutes of wall
time there, about 100 core-minutes for everything. Each figure below comes from a named run on
this machine (8 cores); "2 cores" means the same run under `taskset -c 0,1`, where `nproc` says 2.
CPU is user plus system time.

## .ci/run, a fresh clone with an empty HOME

Two runs of commit b2e2cfa (the ten row cells drawn, six of them characterised, the routed block,
the xorunit bench), one on all cores and one under `taskset -c 0,1`, each as
`HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone, from their
`build/ci-times.txt` and `/usr/bin/time`. Both printed "180 passed, 0 failed" and
"SIGNOFF OPEN apc (not signed off): 13 passed; open: spec, goals".

Since that commit CI no longer characterises. `make test` first runs `make verify`, which holds
the committed Liberty to its stamps and re-simulates three points of every timing group
(Results, section Characterisation); the full tables are rebuilt only by `make lib` and
`make release`. An everyday run therefore does not rebuild views/lib, because the compressors'
full tables at two corners cost more than CI has on two cores (the reckoning below).

| part | all cores: wall | CPU | 2 cores: wall | CPU |
|---|---|---|---|---|
| tools: check, install what is missing | not timed | | not timed | |
| build from clean (`make -j views`) | 4.8 s | 22.8 s | 9.7 s | 18.6 s |
| the routed block (`make block`) | 8.9 s | 9.7 s | 8.7 s | 9.5 s |
| `make -j test` (verify, tests, signoff run) | 533.5 s | 798.6 s | 564.7 s | 696.2 s |
| the whole of .ci/run | 548 s | | 584 s | |

On 2 cores the whole run takes 9.7 minutes of the 60 allowed, against 17.3 minutes for commit
48fc3ad, which characterised from clean (741.8 s wall for its build there). The tests are now
most of it, and they run one file after another.

`make verify` alone, in the clones after those runs: 14.5 s wall and 60.2 s CPU on all cores,
27.5 s wall and 52.0 s CPU under `taskset -c 0,1`.

The wall time of each test file as `tests/all.tcl` prints it:

| file | all cores | 2 cores | what costs |
|---|---|---|---|
| check.test | 137.7 s | 116.5 s | whole `apc.tcl check` runs; the kit's DRC deck is most of each |
| verdicts.test | 119.1 s | 117.4 s | two whole `apc.tcl check` runs (a folder with a space, an X card) and the planted faults |
| step.test | 85.5 s | 77.3 s | design review R12: char's deck beside the 1 ps deck, inv_1's 49 points and buf_4's five at two corners; the 1 ps sessions are most of it |
| char.test | 42.7 s | 39.7 s | char-13, the search on the kit's mux2_1; char-14, xor2_1's every side state at the table's corners |
| xorunit.test | 27.3 s | 24.2 s | xorunit-6: the bench at typ and OpenSTA twice |
| views.test | 23.2 s | 21.2 s | `signoff extract` of each cell |
| stamp.test | 18.3 s | 14.6 s | five `char -verify` runs on copies, each with its own extraction |
| second.test | 7.8 s | 6.1 s | `signoff extract` of inv_1 and the two hand-written decks |
| cli.test, template.test | 10.1 s | 9.0 s | |
| lef.test | 2.0 s | 1.7 s | OpenROAD reads every LEF twice |
| block, cells, liberty, verilog | 3.5 s | 3.2 s | |

## Each signoff check

The wall seconds that report.json gives for each check in the two runs above. signoff runs
checks side by side, so on 2 cores each waits for the others.

| check | all cores | 2 cores |
|---|---|---|
| spec (the xorunit bench at typ and slow) | 36.8 s | 33.2 s |
| abutment (210 junctions in 18 rows) | 28.4 s | 62.3 s |
| drc | 20.3 s | 73.6 s |
| arcs (164 items) | 18.4 s | 89.3 s |
| routed (the block's DRC and LVS) | 14.3 s | 81.6 s |
| logic | 11.9 s | 82.0 s |
| faults (via1_on_rail) | 3.3 s | 8.0 s |
| lvs, pex | 2.5 s, 2.6 s | 8.2 s each |
| lef, original | 1.7 s, 1.5 s | 6.4 s, 6.3 s |
| liberty | 0.9 s | 1.2 s |
| rebuilt, lock, goals | 0.2 s, 0.1 s, 0.0 s | 0.1 s, 0.6 s, 0.0 s |

signoff's arcs check per cell, run alone under `taskset -c 0,1` with a private configuration of
that clone that lists tap_1 and the cell (not committed): inv_1 18 items in 2.8 s wall and 3.6 s
CPU, buf_4 18 items in 4.6 s and 6.2 s, xor2_1 66 items in 5.6 s and 8.1 s, xnor2_1 62 items in
6.1 s and 9.0 s.

## char: make lib and char -verify, per cell and corner

In a clone of commit b2e2cfa, each `tclsh apc.tcl char CELL -corners CORNER`, then the same with
-verify, under `taskset -c N /usr/bin/time`, one at a time on each of cores 2 to 7 while the
2-core CI run above held cores 0 and 1. The counts are what char prints; the tie cells' seconds
are `signoff extract`, one operating point and the stamp.

| cell | corner | transients | simulated | char: wall | CPU | -verify: wall | CPU |
|---|---|---|---|---|---|---|---|
| inv_1 | typ | 98 | 228.1 ns | 5.5 s | 5.4 s | 2.4 s | 2.2 s |
| inv_1 | slow | 98 | 292.7 ns | 7.7 s | 7.7 s | 2.5 s | 2.4 s |
| buf_4 | typ | 98 | 223.5 ns | 17.8 s | 17.6 s | 3.4 s | 3.3 s |
| buf_4 | slow | 98 | 290.0 ns | 23.3 s | 23.1 s | 4.6 s | 4.6 s |
| tiehi, tielo | each corner | 0 | | 2.2 to 2.9 s | 2.0 to 2.8 s | 2.2 to 3.1 s | 2.2 to 3.0 s |
| xor2_1 | typ | 392 | 1349.8 ns | 89.5 s | 89.3 s | 6.4 s | 6.3 s |
| xor2_1 | slow | 392 | 1873.2 ns | 98.1 s | 97.8 s | 8.4 s | 8.3 s |
| xnor2_1 | typ | 392 | 1382.4 ns | 87.2 s | 87.0 s | 7.8 s | 7.8 s |
| xnor2_1 | slow | 392 | 1876.3 ns | 110.6 s | 110.2 s | 7.7 s | 7.7 s |

-verify simulates 12 transients for inv_1 and buf_4 and 24 for xor2_1 and xnor2_1, beside every
leakage state; the rest of its time is `signoff extract` and the stamp (`ngspice -v`, the hashes).
`make -j lib` on all cores, views included, took 1 min 44 s wall and 7.3 min CPU (the run that
wrote views/lib for commit b2e2cfa). `make -j release` on all cores, in the all-core clone after
its CI run, took 2 min 21 s wall and 9.8 min CPU: every table again from clean, then signoff on
signoff/release.toml, whose rebuilt passed 22 of 22 items, the two Liberty files among them; the
rebuilt Liberty was byte for byte the committed one.

For the step itself, xor2_1's whole session (392 transients) ran once with char's deck and once
with the 1 ps deck, each pinned to a core of its own, the four sessions started together in a
scratch folder outside the repository: ngspice took 70.4 s against 457.8 s at typ (6.5 times
less) and 87.2 s against 652.8 s at slow (7.5 times less). The machine was slower in that hour
than for commit 48fc3ad, when char took 284.8 s CPU at typ and 427.9 s at slow on the 1 ps deck
(below), so only the ratios carry over.

## xor2_1 (design-review B2)

In the clone of the all-core run of commit 48fc3ad, after it, each step on one core
(`taskset -c N /usr/bin/time`), other work running on other cores:

| step | wall | CPU |
|---|---|---|
| `tclsh apc.tcl views xor2_1` | 0.9 s | 0.9 s |
| `tclsh apc.tcl check xor2_1` | 11.7 s | 11.6 s |
| `tclsh apc.tcl char xor2_1 -corners typ`, 1 ps deck (392 transients, 1531.5 ns simulated) | 285.0 s | 284.8 s |
| `tclsh apc.tcl char xor2_1 -corners slow`, 1 ps deck (392 transients, 2038.6 ns simulated) | 428.4 s | 427.9 s |

signoff's drc, abutment, lvs, pex, lef, original, logic and arcs on tap_1 and xor2_1 alone (a
private configuration of the clone, not committed): 6.6 s wall and 31.5 s CPU on all cores,
17.4 s wall and 29.4 s CPU under `taskset -c 0,1`. char of xor2_1 at char's present step is in
the table above (89.3 s and 97.8 s CPU).

## Reckoned for cmp42_1 and cmp62_1

From the cell table's functions: cmp42_1 has 21 arc-senses, 126 sensitising side states in all
and 32 input states; cmp62_1 has 49 arc-senses, 3,508 side states and 512 input states. The
search keeps at least one state of each sense and at most each state that is slowest at some
probe point; we reckon with one to three a sense, so cmp42_1 keeps 21 to 60 states and cmp62_1
49 to 141. A transient at the new step costs 0.18 s (typ) to 0.22 s (slow) in xor2_1's 12
devices, and, by Simulation notes (Transient step), 0.5 to 0.6 s at about 60 transistors and
1.4 to 2.3 s at 130.

| | make lib, full tables, a corner | char -verify, a corner | both corners in CI |
|---|---|---|---|
| cmp42_1 (about 70 transistors) | 2,058 to 5,880 transients, 17 to 59 core-minutes | 126 to 360 transients, 1.1 to 3.6 core-minutes | 2.2 to 7.2 core-minutes |
| cmp62_1 (about 130 transistors) | 4,802 to 13,818 transients, 112 to 530 core-minutes | 294 to 846 transients, 7 to 32 core-minutes | 14 to 66 core-minutes |

Full tables of cmp62_1 fit no CI run at all, which is why CI samples. The sample as built takes
every kept state at three points, and for cmp62_1 that alone could take the whole planned share
of characterisation in CI (10 core-minutes) several times over. Before cmp62_1 is
characterised the sample must shrink, for example to the one state that the full tables found
slowest for each group and point; that count comes with the grouping (review:R1 in
signoff/pending). In the same way tests/step.test cannot take every later cell's middle point
and corners on the 1 ps deck, which costs about four times char's: for cmp42_1 that would be
9 to 25 core-minutes a corner, so the compressors need a smaller draw there.

## Abutment (design-review B5)

signoff's abutment check lays every pair of row cells side by side in every flip. With the ten
row cells drawn now it lays 210 junctions in 18 rows, all of them (the runs of commit b2e2cfa
above, as of 48fc3ad before); with eight it laid 136 in 16 rows (the runs of commit 822cf98). Both counts, and 528 for
sixteen (below), fit n (2n + 1) for n row cells.

To see what an ordinary run does past 500, `signoff run signoff/apc.toml --only abutment` ran on
a scratch copy of commit 822cf98 (outside the repository, not kept) with eight more row cells,
copies of inv_1 and fill_2 under new names, sixteen in all. It passed and noted "500 of 528
side-by-side junctions were laid; a release lays up to 5000": an ordinary run lays the first 500
and leaves the other 28 to the release run (`signoff run --release`), which lays up to 5,000 and
so every junction of the sixteen planned row cells. That run took 22.7 s wall, 34.7 s CPU on all
cores. Which 28 junctions an ordinary run leaves out is signoff's choice and was not read.

