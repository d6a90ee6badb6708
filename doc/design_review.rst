==========================
The project's review table
==========================

One row for each finding of the plan's design review (P: found while planning; O, L, B: the
review round), and for each case of the second review of the plan. Each row names the test or
run that covers it, or says "open" with the part that will bring it. Open parts stand as rows of
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 30 62

   * - finding
     - what
     - covered by
   * - P1
     - cmp62_1 can't have Couts free of every Cin
     - ``tests/cells.test`` (cells-5, cells-7, cells-8): over all 32, 128 and 512 vectors, the cell table's functions sum, no Cin reaches a Cout of cmp42_1, cmp52_1 or cmp52fa_1, and only Cin2 and Cin3 reach cmp62_1's Cout3; cells-6 and cells-9 plant a wrong Carry and a Cin -> Cout path, and both are caught. The sweeps on the extracted netlists are open: they come with the compressors.
   * - P2
     - a Metal1 ring line beside the rail shorts the source straps
     - The template: the ring ties go up to their own Metal2 lines. signoff's lvs matches inv_1 with VNW and VPW apart from VDD and VSS.
   * - P3
     - nBuLay and an uncontacted n+ strip (NBL.e)
     - The template's rungs. The deck grows nBuLay only under an NWell wider than 2.99 um both ways, so ``apc.tcl check`` on a lone cell cannot show it: a four-site cell's NWell is 2.40 um wide (1.92 and 0.24 past each side). What does test it: signoff's drc, which places each cell between taps (three cells of 1.92 um or more side by side, an NWell over 5.7 um wide and 3.39 um tall, from 2.73 um to 0.24 um past the VDD edge), and signoff's abutment arrays, whose flipped rows share one NWell; and signoff's routed check on the block, whose rows run 97.92 um. All three run the deck's extra rules on every drawn cell and find no NBL violation.
   * - O1
     - inner strips without contacts break LU.d, LU.d1
     - As P3: signoff's drc, abutment and routed checks run LU.d and LU.d1 on every drawn cell and find nothing. The routed block first broke both, 20 times, in long runs of fill cells with no contact; the fill cells now carry an island each (The row template, section Fill cells).
   * - O2
     - char and benches must simulate signoff extract's netlist
     - char does: each session runs ``signoff extract`` into its own run folder and simulates that netlist; signoff's arcs check passes every item on it. ``tests/views.test`` holds our extracted view's capacitance to signoff extract's within 10%, net by net. Open: the benches, which come with the sweeps, chains and noise.
   * - O3
     - one routed block holding every row cell
     - ``tclsh apc.tcl block`` places and routes block/apc_block.v, which names every drawn cell with a function (``tests/block.test``, block-4 and block-5, refuses a top without one), with tap_1 and fill_1, fill_2 and fill_4 placed by the script, each fill at least once; signoff's routed check passes on it in every CI run (uses every row cell as drawn, DRC, LVS). ha_1 and fa_1 are in it from commit 644b601. Open: the reduction tree beside it, which comes with cmp42_1.
   * - O4
     - CI characterises from clean; [[rebuilt]] covers Liberty
     - Changed by the second review's case 2. ``.ci/run`` removes build/, builds every view and runs ``make verify``, which holds views/lib to its stamps and re-simulates three points of every timing group; it no longer characterises from clean. ``make release`` does, and signoff/release.toml adds [[rebuilt]] over views/lib to the everyday configuration, whose [[rebuilt]] covers views/lef and views/verilog.
   * - O5
     - Metal2 pin tracks at x = 0.48 k
     - ``tests/lef.test``: every signal pin of every committed LEF holds a Via1 on a Metal2 track and crosses a Metal1 track; A and Y cut 0.005 um short both fail. ``apc.tcl views`` refuses such a LEF.
   * - L3
     - the pending list could hide a regression
     - signoff/pending has no ``apc:*``: each open item has a row of its own, and signoff's lock check compares it with the locked list in every run.
   * - L5
     - the slowest side state may change across the table
     - The search is built (``apc.tcl char CELL -search``): every state at the middle point, the three slowest of each sense at the four table corners, each state slowest anywhere kept, tables the worst over them. An arc whose states differ in sense (an XOR's) keeps a state of each sense and gets one timing group a sense, with its ``when``, beside the default group, as the kit's XOR cells have; xor2_1 and xnor2_1 have one state of each sense, so every state is simulated. ``tests/char.test`` holds the pick (char-4), runs the search on the kit's mux2_1 (char-13) and runs xor2_1's every side state at the four table corners beside char's typ tables (char-14: the default group is the slowest state and each sense's group its own, within 1%). ``tests/liberty.test`` (liberty-13) holds xor2_1's and xnor2_1's groups equal to the kit's.
   * - B2
     - timings before the compressors are drawn
     - CI budget (the document) has views, check, ``make lib`` and ``char -verify`` for every drawn cell, fa_1 and ha_1 included, and the whole .ci/run of commit 644b601 on all cores (28.9 minutes) and under ``taskset -c 0,1`` (39.2 minutes), part by part.
   * - B3
     - the tree noise bench had no count
     - Open: the noise bench.
   * - B4
     - the CI budget left out signoff's own simulations
     - CI budget (the document): each part of .ci/run and each signoff check, from the logs of the runs it names.
   * - B5
     - abutment junctions over signoff's cap
     - CI budget, section Abutment: the ten row cells drawn now give 210 side-by-side junctions in 18 rows, all laid. A run on a scratch copy with sixteen row cells laid 500 of 528 and said so in a note; the release run lays up to 5,000.


Second review
-------------

Cases read from the plan and the specification. Each was checked by the shortest run or
reckoning that would show it.

.. list-table::
   :header-rows: 1
   :widths: 6 24 30 40

   * - case
     - what
     - held?
     - done
   * - 1
     - VDD and VSS can't be reached from the upper grid: a Via1 on a rail lands on the VNW or VPW line
     - Held: ``tests/template.test`` (template-4) finds every Via1 position on inv_1's rails under a line; a probe run of pdngen drew such a Via1 stack, a short.
     - Fixed in the template: tap_1 carries Metal1 branches from each rail to a Metal2 pad in the middle band (VDD at x 0.48, VSS at x 1.44), template-5 holds them clear of the lines; the pitch is set by electromigration and IR drop in The row template, section Tap distance. The case stays as a [[fault]] row of signoff/apc.toml, via1_on_rail: a Via1 on inv_1's VSS rail, which signoff's lvs catches as VSS shorted to VPW. The block's grid reaches VDD and VSS only at the tap pads (The row template, section The block); signoff's routed check passes LVS on it, where VDD, VSS, VNW and VPW are four nets. No Via1 on a rail has been planted in the block to see that check fail; the [[fault]] above plants one in inv_1.
   * - 2
     - characterising cmp62_1 overruns CI on two cores
     - Held as reckoned: 50 groups x 49 points x 3.3 s is 135 core-minutes a corner, 270 for typ and slow, against 220 on two cores.
     - Built: CI no longer characterises. ``make lib`` builds the full tables on all cores and writes views/lib with a stamp of each cell and corner, and ``make verify`` (``apc.tcl char CELL -verify``) holds the committed Liberty to its stamps and re-simulates three points of every timing group, pin capacitance and leakage. ``make release`` rebuilds every table from clean and signoff's rebuilt holds views/lib to it (signoff/release.toml). The transients are about five times cheaper (``tests/step.test``). Tests: ``tests/stamp.test``. CI budget (the document) has the costs and the reckoning for cmp42_1 and cmp62_1.
   * - 3
     - Liberty keeps only the slowest side state, so hold analysis is optimistic
     - Held by reasoning: Cout1 = (I1^I2^I3^I4) ? I5 : I4 is one mux delay from I4 with the select settled, three levels with it switching; a table of the slowest state gives both.
     - Built: every arc with two or more side states of a sense gets conditional timing groups, each within 5% or 2 ps of its fastest state at the middle point and the four table corners, and a default group, the slowest of all, last (Results, section Conditional timing groups). ``tests/groups.test`` holds the rule and the grouping; ``tests/sta.test`` runs OpenSTA through fa_1's A -> CO, where max takes the slowest group, min the fastest, and case analysis on B and CI leaves exactly one group enabled.

Review of the plan's changes
----------------------------

The four findings of the review of the plan's changes after the first landing (R: that
review's numbering). Open parts stand as rows of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 30 62

   * - finding
     - what
     - covered by
   * - R1
     - splitting every multi-state arc doubles the timing groups and breaks the 2-core budget
     - The search splits an arc and sense only where its states differ by more than 5% and more than 2 ps at the middle point or a table corner (``tests/groups.test``, groups-1 to groups-3). Counted: fa_1 has 17 conditional groups from 18 side states and 22 timing groups in all against 12 before, and the same rule on the kit's own conditional tables gives 38 groups from 41 states. The CI budget, section Timing groups, extrapolates to cmp42_1 and cmp62_1: cmp62_1 is out of reach at that rate, so its group count and the sample of ``char -verify`` stand in its cell's row of signoff/pending, and cmp42_1's count comes with its cell.
   * - R2
     - with stamps on the inputs only, a hand-edited table passes CI
     - Each stamp holds the sha256 of the Liberty cell group as char wrote it, and ``char -verify`` fails on a committed group whose text differs. ``tests/stamp.test`` applies tests/faults/lib_typ_inv_1_cell_rise.patch (one cell_rise value of inv_1 raised 4.9%) to a copy of views/lib and expects -verify to fail naming the liberty part and ``make lib``.
   * - R3
     - one fastest-state group does not give the minimum for hold
     - ``tests/groups.test`` (groups-9 to groups-11) reads sg13g2_a21oi_2's B1 -> Y tables from the kit's typ Liberty. A group of the state fastest at the middle point alone is 9.6% optimistic at slew 2.51 ns and 0.001 pF (cell_fall), and the rule gives three groups, whose least lies within 5% of the least over all states at every point of the four tables, whichever order the states come in.
   * - R4
     - the tap distance left out the via stack and the staggered taps
     - The block places its taps at 48 um in every row, at the same x in every row (The row template, section The block), and The row template, section Tap distance, reckons the IR drop and electromigration over the whole feed path: rail, branch, Via1 to Via3 cuts. ``tests/template.test`` (template-6) holds the narrowest element of that path under its bound at the template's tap pitch.

Review of the plan's changes after the second landing
-----------------------------------------------------

The findings of the review of the plan's changes after the second landing (R5 to R14).

.. list-table::
   :header-rows: 1
   :widths: 8 30 62

   * - finding
     - what
     - covered by
   * - R5
     - nothing held char's energy to the 1 ps deck
     - ``tests/step.test`` holds every table point of inv_1 and the middle point and four corners of every buf_4 arc, at typ and slow, to the 1 ps reference deck within 0.5% in delay and slew and within 2% or 0.2 fJ in energy. The sample of ``char -verify`` holds energy to 2% or 0.2 fJ. The stop rule as first planned left 1.7 fJ of buf_4's 18.5 fJ (9%) when its inner node was still charging, so the rule also waits for the supply current less the load's to fall under 1 uA (Results, section Characterisation).
   * - R6
     - a faster-start table in a ``when`` group would serve setup too
     - Every group's tables start from the DC operating point; char has no other start. ``tests/sta.test`` (sta-10) sets B and CI by case analysis in each of A -> CO's states, and OpenSTA times the path with exactly that state's group, for max and min. The history effect is measured by benches/history and written as an early derate for hold in Results, section Input history.
   * - R7
     - multiplexer Couts glitch on single toggles
     - Open: comes with cmp62_1 and cmp52_1.
   * - R8
     - 32 vectors in one transient miss most single toggles
     - Open: comes with the sweep (``command:sweep``).
   * - R9
     - the stamp left out the files that the model section pulls in
     - The stamp hashes the model file and section, every file that the section pulls in through .include and .lib, the OSDI files and ngspice's version line. ``tests/stamp.test`` (stamp-2) changes one parameter in a copy of sg13g2_moslv_parm.lib, and (stamp-8) runs ``char -verify`` on a kit whose models folder holds that copy, which fails naming the models part.
   * - R10
     - iverilog drops SDF COND entries
     - Open: comes with the conditional specify paths.
   * - R11
     - a runt glitch that turns back before 50% is not counted
     - Open: comes with the sweeps and the noise bench.
   * - R12
     - the budget's planned shares left the new tests out
     - CI budget (the document) has rows for the 1 ps comparison (``tests/step.test``) and the stamp tests; the space test and the noise toggles come with their parts.
   * - R13
     - fa_1 and ha_1 would land at the 1 ps step
     - The faster transients and the stamps were built before fa_1 and ha_1, tested on inv_1 and buf_4; both cells landed at the faster step, stamped, and ``tests/step.test`` holds their middle points and table corners to the 1 ps deck.
   * - R14
     - the Cells section named the Liberty library ``apc``
     - Open: each corner's file still declares ``library (apc)``; the names per corner come with the Liberty repairs.
