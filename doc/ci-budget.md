# CI budget

CI must end within 60 minutes on the machine kind's 2 cores, and we aim for 50 minutes of wall
time there, about 100 core-minutes for everything. Each figure below comes from a named run on
this machine (8 cores); "2 cores" means the same run under `taskset -c 0,1`, where `nproc` says 2.
CPU is user plus system time.

## .ci/run, a fresh clone with an empty HOME

Two runs of commit 3882280 (the twelve row cells drawn, eight of them characterised, fa_1 with
its conditional timing groups, the routed block, the xorunit bench), one on all cores and one
under `taskset -c 0,1`, each as `HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone, from
their `build/ci-times.txt` and `/usr/bin/time`. Both printed "228 passed, 0 failed" and
"SIGNOFF OPEN apc (not signed off): 13 passed; open: spec, goals".

CI does not characterise. `make test` first runs `make verify`, which holds the committed Liberty
to its stamps and re-simulates three points of every timing group (Results, section
Characterisation); the full tables are rebuilt only by `make lib` and `make release`. An everyday
run therefore does not rebuild views/lib, because the compressors' full tables at two corners
cost more than CI has on two cores (the reckoning below).

| part | all cores: wall | CPU | 2 cores: wall | CPU |
|---|---|---|---|---|
| tools: check, install what is missing | not timed | | not timed | |
| build from clean (`make -j views`) | 5.1 s | 27.3 s | 12.6 s | 23.6 s |
| the routed block (`make block`) | 14.9 s | 18.0 s | 14.3 s | 17.4 s |
| `make -j test` (verify, tests, signoff run) | 1833.5 s | 3802.2 s | 2058.3 s | 3220.7 s |
| the whole of .ci/run | 1855 s | | 2086 s | |

On 2 cores the whole run takes 34.8 minutes of the 60 allowed. The runs of commit 644b601, before
the timing groups, took 28.9 minutes on all cores and 39.2 on 2; the machine's speed varies by
that much from hour to hour (step.test alone took 1576 s on 2 cores then and 1357 s now), so the
groups' own cost is read from the parts: tests/groups.test, tests/sta.test and
tests/history.test add 12.5 s on 2 cores, and signoff's arcs check has 80 items more (below).
The tests run one file after another; step.test alone runs its cells and corners side by side.

`make verify` alone, in the clones of commit 644b601 after their runs: 88.1 s wall and 238.8 s
CPU on all cores, 141.4 s wall and 232.6 s CPU under `taskset -c 0,1`. fa_1 is 121 s CPU of it.
The groups left its runs as they were (Timing groups, below).

The wall time of each test file as `tests/all.tcl` prints it:

| file | all cores | 2 cores | what costs |
|---|---|---|---|
| step.test | 1249.8 s | 1356.9 s | design review R12: char's deck beside the 1 ps deck, inv_1's 49 points and the five of every arc of buf_4, ha_1 and fa_1 at two corners, eight processes side by side; fa_1's 180 transients at slow on the 1 ps deck, one process, set the wall time on all cores |
| check.test | 181.5 s | 136.1 s | whole `apc.tcl check` runs, check-4b on fa_1 among them; the kit's DRC deck is most of each |
| verdicts.test | 119.8 s | 137.2 s | two whole `apc.tcl check` runs (a folder with a space, an X card) and the planted faults |
| char.test | 39.4 s | 31.1 s | char-13, the search on the kit's mux2_1; char-14, xor2_1's every side state at the table's corners |
| xorunit.test | 28.2 s | 43.8 s | xorunit-6: the bench at typ and OpenSTA twice |
| views.test | 28.2 s | 32.7 s | `signoff extract` of each cell |
| stamp.test | 19.8 s | 12.6 s | five `char -verify` runs on copies, each with its own extraction |
| groups.test | 12.7 s | 10.7 s | groups-12 reads every combinational cell of the kit's typ Liberty |
| cli.test, template.test | 11.2 s | 11.1 s | |
| second.test | 7.3 s | 5.2 s | `signoff extract` of inv_1 and the two hand-written decks |
| lef.test | 5.2 s | 3.3 s | OpenROAD reads every LEF twice |
| block, cells, liberty, verilog, sta, history | 10.1 s | 7.0 s | sta.test runs OpenSTA six times |

## Each signoff check

The wall seconds that report.json gives for each check in the two runs above. signoff runs
checks side by side, so on 2 cores each waits for the others.

| check | all cores | 2 cores |
|---|---|---|
| abutment (300 junctions in 22 rows) | 35.5 s | 88.5 s |
| arcs (435 items) | 32.8 s | 134.8 s |
| spec (the xorunit bench at typ and slow) | 37.9 s | 40.4 s |
| logic | 21.6 s | 108.1 s |
| drc | 21.5 s | 100.9 s |
| routed (the block's DRC and LVS) | 13.6 s | 80.4 s |
| faults (via1_on_rail and fa_cut_xor's two entries) | 9.9 s | 22.3 s |
| lvs, pex | 3.4 s each | 12.0 s each |
| lef, original | 2.0 s, 1.9 s | 10.4 s, 10.2 s |
| liberty | 1.1 s | 1.5 s |
| rebuilt, lock, goals | 0.2 s, 0.2 s, 0.0 s | 0.4 s, 0.0 s, 0.0 s |

signoff's arcs check per cell, run alone under `taskset -c 0,1` with a private configuration of
the clone of commit b2e2cfa that lists tap_1 and the cell (not committed): inv_1 18 items in 2.8 s wall and 3.6 s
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
| ha_1 | typ | 588 | 1947.0 ns | 203.6 s | 202.8 s | 16.2 s | 16.1 s |
| ha_1 | slow | 588 | 2679.5 ns | 230.6 s | 229.9 s | 15.7 s | 15.7 s |
| fa_1 | typ | 1764 | 4228.6 ns | 889.5 s | 885.9 s | 58.0 s | 57.7 s |
| fa_1 | slow | 1764 | 5439.1 ns | 995.7 s | 993.6 s | 61.1 s | 60.9 s |

ha_1 and fa_1 ran the same way in a clone of commit 644b601, char and then -verify, each cell and
corner on one of cores 2 to 5 while its 2-core CI run held cores 0 and 1. fa_1's transient costs
0.50 s at typ and 0.56 s at slow, with 28 devices, as much as Simulation notes give for about
60 transistors, so the upper ends of the reckoning below are the likelier ones.

-verify simulates 12 transients for inv_1 and buf_4 and 24 for xor2_1 and xnor2_1, beside every
leakage state; the rest of its time is `signoff extract` and the stamp (`ngspice -v`, the hashes).
`make -j lib` on all cores, views included, took 1 min 44 s wall and 7.3 min CPU (the run that
wrote views/lib for commit b2e2cfa). With ha_1 and fa_1, `make -j8 lib` took 15 min 14 s wall and
42.0 min CPU (the run that wrote the stamps of commit 644b601; the views are no longer part of
it); fa_1's two sessions are its wall time. `make -j release` on all cores, in the all-core clone after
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

## fa_1 and ha_1 (design-review B2)

In the clone of commit 644b601 above, each step on core 6 (`taskset -c 6 /usr/bin/time`) while
the 2-core CI run held cores 0 and 1; char and -verify are in the table above.

| step | wall | CPU |
|---|---|---|
| `tclsh apc.tcl views fa_1` | 3.1 s | 3.1 s |
| `tclsh apc.tcl views ha_1` | 2.5 s | 2.5 s |
| `tclsh apc.tcl check fa_1` | 28.8 s | 28.3 s |
| `tclsh apc.tcl check ha_1` | 30.2 s | 29.9 s |
| `tclsh apc.tcl char fa_1 -search` (its first run, on the layout of commit e2b3c12, not pinned to a core) | 185.5 s | 185.0 s |

In CI, fa_1 adds 121 s CPU to `make verify`, and tests/step.test's ha_1 and fa_1 are most of that
file's time: on all cores its wall time is the one process that runs fa_1 at slow.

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
slowest for each group and point (Timing groups, below). In the same way tests/step.test cannot take every later cell's middle point
and corners on the 1 ps deck, which costs about four times char's: for cmp42_1 that would be
9 to 25 core-minutes a corner, so the compressors need a smaller draw there.

## Timing groups (design-review R1)

The search groups the side states of each arc and sense so that a group spans at most 5% or
2 ps (Results, section Conditional timing groups). The timing groups of the committed Liberty
written by `make -j8 lib` for commit 94f16fc, a cell at each corner, and signoff's arcs check on
them (`signoff run signoff/apc.toml --only liberty,arcs` in the working tree of that commit, all
cores):

| cell | arcs | side states | timing groups | before the grouping |
|---|---|---|---|---|
| inv_1, buf_4 | 1 | 1 | 1 | 1 |
| xor2_1, xnor2_1 | 2 | 4 | 6 | 6 |
| ha_1 | 4 | 6 | 8 | 8 |
| fa_1 | 6 | 18 | 22 | 12 |

Only fa_1 has more than one state of a sense, so only its count grew. signoff's arcs check
went from 355 to 435 items (the 80 are fa_1's ten new groups, both edges, delay and slew, at
two corners) and took 16 s wall on all cores. `make -j8 lib` took 14 min 43 s wall and
37.2 min CPU, fa_1's two sessions again its wall time, since fa_1 already simulated every state
in full. `char -verify` simulates the same runs as before (each kept state at three points) and
compares every group; the `make -j8 verify` of that commit took 1 min 0 s wall and 3.1 min CPU.

The rule splits nearly every state of a small cell: 17 groups from fa_1's 18 states, and 38 from
the 41 states of the kit's own conditional tables (tests/groups.test, groups-12). At that rate,
about 0.93 groups a state:

| | side states | conditional groups | timing groups with defaults | make lib, full tables of the kept states, a corner |
|---|---|---|---|---|
| cmp42_1 | 126 in 21 arc-senses | about 117 | about 138 | 11,500 transients, 96 to 190 core-minutes at 0.5 to 1.0 s each |
| cmp62_1 | 3,508 in 49 arc-senses | about 3,260 | about 3,310 | 320,000 transients, 7,500 to 12,300 core-minutes at 1.4 to 2.3 s each |

A group needs at least one kept state, whose full tables take 98 transients (49 points, two
edges). cmp42_1 stays within `make lib` on all cores, but its sample in CI (each kept state at
three points and both edges, about 700 transients a corner) takes 12 to 23 core-minutes for both
corners, more than the 10 core-minutes planned for characterisation in CI and above the upper
end of the reckoning in the section above, which took one to three states a sense. cmp62_1 is out of reach at that rate, both for `make lib` and for signoff's arcs
check, which simulates every group. Its count has to come down before it is characterised, for
example by grouping over the states of the inputs that share a stage with the arc's input only,
and that stands in cell:cmp62_1's row of signoff/pending. cmp42_1's own count is measured when it
is drawn.

## Abutment (design-review B5)

signoff's abutment check lays every pair of row cells side by side in every flip. With the twelve
row cells drawn now it lays 300 junctions in 22 rows, all of them (the runs of commit 644b601
above); with ten it laid 210 in 18 rows (commit b2e2cfa) and with eight 136 in 16 rows (commit
822cf98). These counts, and 528 for sixteen (below), fit n (2n + 1) for n row cells.

To see what an ordinary run does past 500, `signoff run signoff/apc.toml --only abutment` ran on
a scratch copy of commit 822cf98 (outside the repository, not kept) with eight more row cells,
copies of inv_1 and fill_2 under new names, sixteen in all. It passed and noted "500 of 528
side-by-side junctions were laid; a release lays up to 5000": an ordinary run lays the first 500
and leaves the other 28 to the release run (`signoff run --release`), which lays up to 5,000 and
so every junction of the sixteen planned row cells. That run took 22.7 s wall, 34.7 s CPU on all
cores. Which 28 junctions an ordinary run leaves out is signoff's choice and was not read.

