# apc: compressor cells for IHP SG13G2

Standard cells for multiply-accumulate datapaths that share a die with an RF front end: 4-2, 6-2
and 5-2 compressors with their full adders, XOR gates and helpers, on a taller row (5.88 um) whose
every cell closes its own guard rings. The wells are biased apart from the rails (VNW, VPW).
Cells and their state: `cells/cells.tcl` is the cell table; signoff/pending lists what is not
built yet. Drawn now: tap_1, fill_1, fill_2, fill_4, and, characterised, inv_1, buf_4, tiehi,
tielo, xor2_1, xnor2_1, ha_1 and fa_1 (doc/cells.md lists them). They place and route in a block
(`tclsh apc.tcl block`) that signoff's routed check passes. xor2_1, the delay unit, is within 1%
of the kit's sg13g2_xor2_1 in the xorunit bench.

## Commands

    make -j                          every view of every drawn cell and the block
    make -j"$(nproc)" lib            characterise every cell at typ and slow: views/lib and its stamps
    make test                        make verify, the tests, then signoff; what CI runs
    make -j"$(nproc)" release        every table rebuilt from clean, signoff on signoff/release.toml
    tclsh apc.tcl char CELL -corners {typ slow}
                                     NLDM tables, capacitance, energy, leakage into build/char/CELL/CORNER/
    tclsh apc.tcl char CELL -verify  the committed Liberty held to its stamp and a re-simulated sample
    tclsh apc.tcl views CELL         GDS, LEF, extracted netlist with parasitic capacitance, Verilog
                                     with a specify block from the committed typ Liberty (views/lib)
    tclsh apc.tcl check CELL         the kit's DRC (run_drc.py --no_density), then netgen LVS on
                                     the netlist that Magic extracts from the same GDS
    tclsh apc.tcl block              OpenROAD places and routes block/apc_block.v on our rows (taps,
                                     power grid, fill), Magic writes its GDS: build/block/
    tclsh apc.tcl help               the commands; 'help CMD' for one
    make layouts                     redraw cells/CELL/CELL.mag from cells/CELL/draw.tcl
    make update-views                copy built LEF and Verilog into views/ for a commit
    make kitscore                    char on the kit's inv_1 and buf_4 beside the kit's typ Liberty
    make pictures                    a PNG of each drawn cell in build/pictures/ (KLayout)
    tclsh benches/xorunit/run.tcl CORNER DIR   xor2_1 beside sg13g2_xor2_1 (signoff runs it as a bench)
    tclsh benches/inv1_vs_kit/bench.tcl        inv_1 beside sg13g2_inv_1 at typ
    tclsh benches/xorstudy/run.tcl             the XOR candidates that chose xor2_1's circuit
    tclsh benches/fastudy/run.tcl              the full-adder candidates that chose fa_1's circuit
    tclsh benches/history/run.tcl              states with a floating or weak inner net, from the DC point and
                                               after a recent opposite edge: the early derate for hold

A bad call (unknown cell, missing .mag or CDL, a garbled CDL, a corner other than typ and slow)
prints one line and exits 2 with nothing written. A garbled CDL includes a parameter that is no
number (w, l, m, ng take a SPICE scale: 740.00n, 2u), a `+` line before any card, and an X card
calling a subcircuit that is neither in the file nor a cell's cells/NAME/NAME.cdl. A tool that
fails, or cannot start, prints why, its log's path and last lines, and exits 1; build/ stays as
it was. A .mag that Magic does not read whole stops the run, naming the .mag and Magic's line.
`apc.tcl check` exits 1 on a DRC violation or an LVS mismatch, a device of another size
included (it names the device and both values); it prints its verdict before it writes
build/check/. `apc.tcl views` exits 1 when the LEF's pins or the extracted netlist's ports are
not the cell table's, in order. Each command writes its run beside its folder under build/ and
swaps it in with one rename (`mv --exchange`), so two runs at once never nest. A project whose
path holds a space works.

## Characterisation

char simulates the netlist that `signoff extract` writes, one ngspice session per cell and
corner (typ: mos_tt, 1.20 V, 25 C; slow: mos_ss, 1.08 V, 125 C), on the kit's 7 x 7 index with
the loads scaled by the cell's drive. These are the only corners characterised. At 1.08 V the
cells are slower cold than hot, and at mos_ss, 1.08 V and -40 C every logic cell was seen slower
than the slow Liberty, so that Liberty does not bound a chip that runs below 125 C. Each input
ramp is written in ten PWL pieces, the time step is held under a twentieth of a guess of the
output slew (at most 10 ps), and a run stops once the ramp is over, every output is within 0.1%
of its final level and the supply current has died down. tests/step.test holds this to a 1 ps
deck. scripts/liberty.tcl writes the Liberty of each corner (library `apc`).

`make -j"$(nproc)" lib` characterises every cell at both corners and writes
views/lib/apc_typ_1p20V_25C.lib and views/lib/apc_slow_1p08V_125C.lib, which are committed, with
a stamp of each cell and corner in views/lib/stamps/: the sha256 of the extracted netlist, the
model section and every file it pulls in, the OSDI files, ngspice's version line, char's
sources, the cell's states.tcl and the Liberty cell group as char wrote it. Run it after any
change to a layout, to char or to the kit, and commit views/lib with the stamps.

An everyday CI run does not rebuild the tables, because the compressors' full tables at two
corners cost more than CI has on two cores. Instead `make verify` runs
`tclsh apc.tcl char CELL -corners CORNER -verify` on every cell and corner: it extracts afresh,
recomputes the stamp and fails on any difference, naming the part and `make lib`, then
re-simulates the middle point and both ends of the diagonal of every timing group, the pin
capacitance and the leakage, and holds the committed values to 1% or 0.5 ps (energy 2% or
0.2 fJ). `make release` rebuilds every table from clean and runs signoff on
signoff/release.toml, which adds [[rebuilt]] over views/lib to the everyday configuration.

An arc with more than one side state of a sense needs cells/CELL/states.tcl, which
`tclsh apc.tcl char CELL -search` writes and which is committed. The search simulates every
such state at the middle point and the four corners of the table and groups them: within a group
the slowest and the fastest differ by at most 5% or 2 ps at each of those points, for both edges,
in delay and in slew. Each group becomes a timing group with a `when` and an `sdf_cond` that
cover exactly its states and the tables of its slowest state, from the DC operating point. A
default group without a `when`, the slowest of all, comes last. Static timing then takes the
slowest for setup and, for hold, a group within 5% or 2 ps of the fastest state; under case
analysis on the side inputs exactly one group stays enabled (tests/sta.test). Where every state
falls in one group the arc keeps one group with no `when`. The search also writes
build/char/CELL/search/spread.md, how far apart each arc's states lie at those points. Results
(doc/) has the figures and how each is measured.

## How to add a cell

1. The cell table, cells/cells.tcl: its entry (kind, inputs, outputs, function, drive, symmetry)
   is there for every planned cell; check it.
2. cells/CELL/draw.tcl: the layout in Magic Tcl on the template's procs (row, islands, pin, net,
   supplies, boundary; template/draw.tcl), with hand-placed coordinates in um; `make layouts`
   writes cells/CELL/CELL.mag. Signal pins cross a Metal1 track (y = 0.42 k) and hold a Via1 on
   a Metal2 track (x = 0.48 k, k >= 1). Label inner nets with the CDL's names.
3. cells/CELL/CELL.cdl: the schematic written apart from the layout, ports in the table's order
   (signals, then VDD VSS VNW VPW), NMOS bulks on VPW, PMOS bulks on VNW.
4. `tclsh apc.tcl check CELL` (the kit's DRC, netgen LVS) until it prints "DRC clean; LVS match".
5. signoff/apc.toml: add the cell to [library] cells. char simulates the netlist that
   `signoff extract` writes, which needs the cell listed, and tests/cells.test holds that list
   equal to the drawn cells.
6. A cell with more than one side state of one sense on an arc: `tclsh apc.tcl char CELL -search`
   writes cells/CELL/states.tcl, which is committed.
7. `make -j"$(nproc)" lib` (views/lib and the cell's stamps), then `make -j` and
   `make update-views` (views/lef, views/verilog and doc/cells.md). The Liberty takes the
   cell's area from its .mag, so a new cell's first `make lib` needs no LEF; its views need
   that Liberty. tests/step.test gets the cell's middle point and table corners.
8. A cell with a function goes into block/apc_block.v; `apc.tcl block` refuses a top that leaves
   a drawn cell out.
9. signoff/pending: drop the row `cell:CELL` and any other row the cell closes; run
   `signoff run signoff/apc.toml` and `make test`.

## Sign-off

`signoff run signoff/apc.toml` is the project's sign-off; `signoff help` is its manual. Its
last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands on signoff/pending. CI fails on SIGNOFF FAIL and SIGNOFF ERROR.

## Tools

Magic, netgen, KLayout with the kit's DRC deck, ngspice with OSDI (the kit's PSP model), OpenROAD,
Icarus Verilog, Tcl 8.6, GNU make, patch, sha256sum, `signoff`, and the IHP SG13G2 kit under PDK_ROOT
(default /opt/pdk). `.ci/run` installs what is
missing from Debian's packages and fails when a tool is still missing. PYTHON_EXE names a
Python with the klayout module, for the kit's run_drc.py.

## Where things are

    apc.tcl, lib/                 the command (Tcl package apc)
    template/                     the row template: numbers, Magic drawing procs, site.lef
    cells/CELL/                   draw.tcl (hand-placed coordinates), CELL.mag, CELL.cdl, states.tcl
    scripts/magic/                one Magic batch script per view: draw, gds, lef, ext
    scripts/verilog.tcl           the functional model, from the cell table, with specify
    scripts/liberty.tcl           the Liberty of one corner, from char's tables
    scripts/kitscore.tcl          char on kit cells beside the kit's Liberty (make kitscore)
    scripts/block/                the block's OpenROAD script: floorplan, taps, power grid, fill, route
    scripts/picture.py            a PNG of a GDS cell (KLayout)
    block/                        the block's structural Verilog top
    benches/                      SPICE benches: xorunit, inv1_vs_kit, xorstudy, fastudy
    views/lef, views/verilog, views/lib   committed views; each names its generator
    views/lib/stamps/             the stamp of each cell and corner (make lib; char -verify reads it)
    lib/stamp.tcl                 stamps, make lib's commit of views/lib, char -verify
    signoff/                      apc.toml, release.toml (adds [[rebuilt]] over views/lib), the
                                  locked apc.limits.toml, pending
    tests/                        tcltest files; cases/ (own inputs), faults/ (planted bugs)
    doc/                          template.md, design_review.rst (the review table), results.md,
                                  ci-budget.md, cells.md (generated: every cell and its state)
    scripts/cells_doc.tcl         writes doc/cells.md (make update-views)
