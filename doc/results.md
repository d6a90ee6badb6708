# Results

Every figure here names the run that made it. Commits are of this repository; "the kit's typ
Liberty" is `sg13g2_stdcell_typ_1p20V_25C.lib` of the IHP SG13G2 kit under PDK_ROOT.

## The routed block

`tclsh apc.tcl block` places and routes block/apc_block.v on our rows; The row template, section
The block, says how. The table is from the all-core CI run of commit 644b601 (fresh clone, empty
HOME), from build/block/openroad.log and apc_block.def, when the block first held ha_1 and fa_1.
Earlier runs: commit 822cf98 placed 34 inv_1, 2 buf_4, 2 tiehi and 2 tielo with 141 fill_4, 10
fill_2 and 14 fill_1 (448 um of route, 173 vias, signoff routed 10 of 10 items with 96 devices
matching), and from commit 48fc3ad on the block held xor2_1 and xnor2_1 too (497 um, 190 vias,
12 of 12 items with 120 devices).

| figure | value |
|---|---|
| die | 107.52 x 35.28 um; core 97.92 x 23.52 um, four rows |
| instances named by block/apc_block.v | 34 inv_1, 2 buf_4, 2 tiehi, 2 tielo, xor2_1, xnor2_1, ha_1, fa_1 |
| placed by the script | 12 tap_1 (three columns, 48 um apart, in every row), 123 fill_4, 17 fill_2, 24 fill_1 |
| utilisation | 27.8% of the core (global placement's figure, taps included as fixed) |
| detailed route | 615 um (Metal2 38, Metal3 291, Metal4 286), 205 vias; 3 violations after the router's first iteration, 0 after its second |
| OpenROAD's check_power_grid | VDD, VSS, VNW and VPW each in one piece |
| signoff routed | 14 of 14 items: every drawn row cell used as now drawn, LVS 164 devices match, the kit's DRC finds no violation |
| wall time | 13.8 s for `make block` in the CI run (OpenROAD, Magic, KLayout) |

Pictures, made by KLayout in batch mode (scripts/picture.py) in the kit's layer colours; PNG
files are build output and not committed:

- build/block/block.png: the routed block, written by `tclsh apc.tcl block`.
- build/pictures/CELL.png for each drawn cell: `make pictures`.

## xor2_1: the circuit

xor2_1 is the delay unit, so its circuit was chosen by simulation among four static CMOS
candidates that keep the library's rules (inputs on gates only, a static CMOS output stage).
`tclsh benches/xorstudy/run.tcl` simulates their schematics in the xorunit set-up: each input
driven by buf_4 through inv_1, the output loading an inv_1 (both extracted by `signoff extract`),
0.5 fF on every inner net and 1.0 fF on X for wiring, and the kit's extracted sg13g2_xor2_1 beside
them. The delay runs from the XOR's input at 50% to X at 50%, worst of the eight transitions.
The figures are from its run at commit 60d2fb8, with inv_1 as redrawn (below). Every device is one
finger; sites are estimated from the transistor columns (columns + 4).

| candidate | devices | widths (um) | sites | worst, typ | worst, slow | C of A, B |
|---|---|---|---|---|---|---|
| sg13g2_xor2_1 (the kit's, extracted) | 10 | | | 92.9 ps | 149.0 ps | 4.95, 4.66 fF |
| NOR2 + AOI21, the kit's circuit | 10 | NOR 0.55 / 1.00, AOI 0.74 / 1.12 | 10 | 109.5 ps | 173.8 ps | 6.05, 5.95 fF |
| inverters, transmission-gate mux, output inverter | 12 | 0.74 / 1.16 | 10 | 140.4 ps | 226.3 ps | 7.65, 3.82 fF |
| inverters, transmission gates with a PMOS pull-up, output inverter | 12 | 0.74 / 1.16 | 11 | 154.2 ps | 247.1 ps | 5.98, 5.98 fF |
| inverters on A and B, AOI22 | 12 | 0.74 / 1.16 | 10 | 99.3 ps | 156.5 ps | 7.58, 7.45 fF |

The inverters and AOI22 are fastest at both corners, 9% ahead of the kit's circuit at typ, at the
same estimated width, so xor2_1 takes it: X = !(A & B | !A & !B). It costs two devices and about
1.5 fF more input capacitance; measured from the driving inv_1's input it still leads, 134.1 ps
against 142.5 ps. The run before inv_1 was redrawn (commit 862b259) ranked them the same, each
delay 1 to 2% longer. The schematics carry the models' own pre-layout estimate of gate fringe and
junction areas, which the extracted kit cell does not: that is why the kit's circuit drawn as a
schematic reads 18% slower than the kit's cell. xnor2_1 takes the same circuit with the AOI22's
inputs crossed.

## fa_1: the circuit

fa_1's circuit was chosen by simulation between two static CMOS full adders. Both keep the
library's rules (inputs on gates only, S and CO from static CMOS stages), and every device is one
finger, NMOS 0.74 um and PMOS 1.16 um wide. The mirror adder (benches/fastudy/fa_mirror.cdl)
forms the inverted carry x = !maj(A, B, CI) in one mirrored gate and the inverted sum
s_n = !(A & B & CI | x & (A | B | CI)) in a second, and inverters on s_n and x give S and CO. The
XOR-XNOR core (fa_xorcore.cdl) forms A ^ B with xor2_1's circuit and its complement with an
inverter. A second AOI22 on these, CI and the inverted CI gives S, and a mirror majority gate on
the three inverted inputs gives CO.

`tclsh benches/fastudy/run.tcl` simulates both schematics in the set-up of the xor2_1 study above
(each input driven by buf_4 through inv_1, an inv_1 on S and on CO, 0.5 fF on every inner net and
1.0 fF on each output) over all 24 single-input toggles at typ and slow. The delay unit is
xor2_1's circuit as a schematic (benches/xorstudy/xor2_aoi22.cdl) in the same set-up, the worst of
its eight transitions, 99.3 ps at typ and 156.5 ps at slow. The extracted xor2_1 gives 92.4 and
147.5 ps. An output glitches when it should hold and leaves its level by more than 10% of VDD, or
when it changes and crosses 50% of VDD more than once. Energy is drawn from the cell's own VDD and
VNW sources, so that the drivers and loads are left out. Sites are estimated as in the xor2_1
study, from the columns. The figures are from its run at commit 6f3d7fe, which took 9.5 minutes
on one core. Delays in parentheses are in xor2_1 delays of the same corner, and capacitance and
energy are at typ.

| candidate | devices | sites | S worst, typ | S worst, slow | CO worst, typ | CO worst, slow | glitches | C of A, B, CI | energy mean, max |
|---|---|---|---|---|---|---|---|---|---|
| mirror adder | 28 | 18 | 267.2 ps (2.69) | 423.7 ps (2.71) | 169.2 ps (1.70) | 266.6 ps (1.70) | none | 12.51, 12.42, 9.22 fF | 21.9, 41.0 fJ |
| XOR-XNOR core | 34 | 21 | 252.1 ps (2.54) | 396.9 ps (2.54) | 138.8 ps (1.40) | 220.1 ps (1.41) | none | 7.58, 7.45, 7.45 fF | 28.7, 47.9 fJ |

Neither candidate glitches on any toggle at either corner. The largest excursion of an output
that holds is 65 mV on the core's CO when CI rises with A and B high, and 7 mV on the mirror
adder's CO.

Our aims are S within 2.0 xor2_1 delays and CO within 1.5. Neither candidate meets the aim on S,
at either corner. The core meets the aim on CO and the mirror adder does not. Both circuits were
simulated as first written, with no sizing for speed. The mirror adder's slowest S is B falling
with A high and CI low, where s_n can only fall once x has risen, which puts three stages
between B and S.

The rule was that the cell must fit the area goal of 17 sites (48.95 um2), keep the library's
rules and have no glitch, and among those the faster S wins. By the estimate neither candidate
fits: the mirror adder's 14 columns come to 18 sites and the core's 17 columns to 21. fa_1 takes
the mirror adder, the smaller of the two, so the choice is by area and not by speed. Its S is 6%
slower than the core's at typ and its CO 22% slower, but it has six devices fewer and draws 24%
less energy per toggle on average. Its A and B load the driving cell with 12.5 fF, 1.65 times
xor2_1's as a schematic. As drawn it takes 18 sites, one over the goal (fa_1 and ha_1 as drawn,
below).

## xor2_1 and xnor2_1 as drawn

Both cells are nine sites (4.32 x 5.88 um, 25.40 um2), twelve devices in one NMOS and one PMOS
diffusion each, every device at the one-finger maximum. One input crosses the output on a poly
jumper in the middle band, between the inner ring strips. The xorunit bench (signoff's
[[bench]] of that name, `tclsh benches/xorunit/run.tcl`) puts xor2_1 and the kit's sg13g2_xor2_1
in the set-up above, on their netlists from `signoff extract`, and walks both inputs through the
eight transitions in one transient. From signoff's run of that bench in the all-core CI run of
commit 48fc3ad:

| transition | xor2_1, typ | sg13g2_xor2_1, typ |
|---|---|---|
| A rise, B = 0 | 92.36 ps | 85.27 ps |
| A rise, B = 1 | 48.96 ps | 51.41 ps |
| A fall, B = 0 | 78.62 ps | 91.78 ps |
| A fall, B = 1 | 51.89 ps | 60.47 ps |
| B rise, A = 0 | 88.24 ps | 89.87 ps |
| B rise, A = 1 | 55.29 ps | 47.56 ps |
| B fall, A = 0 | 78.12 ps | 89.01 ps |
| B fall, A = 1 | 60.65 ps | 54.10 ps |
| worst | 92.36 ps | 91.78 ps |

The ratio, the specification's xor2_vs_kit (at most 1.1), is 1.0063 at typ and 0.9995 at slow.
xor2_1's input capacitance is larger than the kit cell's (7.6 fF on A against 5.7 fF, char's typ
tables and the kit's Liberty), because every device is at full width; the bench charges that to
the driving inv_1, not to xor2_1's delay. Its second simulation is OpenSTA on our typ Liberty at
the bench's mean input slew and with inv_1's input capacitance as the load (tests/xorunit.test,
xorunit-6): 88.7 ps against the bench's 92.4 ps; the kit's Liberty gives 95.9 ps against 91.8 ps.

The Liberty of both cells follows the kit's convention for XOR arcs: A -> X has a group `when "!B"`
(positive unate), one `when "B"` (negative unate), each with its sdf_cond, and a default
non-unate group, the slower of the two at every point; the same for B and for xnor2_1.

## fa_1 and ha_1 as drawn

ha_1 is xor2_1's circuit with a NOR2 of the inverted inputs for CO, sixteen devices in twelve
sites (5.76 x 5.88 um, 33.87 um2). Its PMOS needs two diffusions, because one strip of all eight
would have four diffusion ends. The inverter of B sits at the left with B's gates on one bar, and
the inverter of A in a short second PMOS diffusion at the right, which A reaches on a poly jumper
in the middle band. Eleven sites can't hold it: the two PMOS diffusions need at least 4.76 um,
and with 0.46 um from each side edge to the Activ (the half-rung and Act.b) that is 5.68 um.

fa_1 is the mirror adder, 28 devices in eighteen sites (8.64 x 5.88 um, 50.80 um2), 3.8% over
its area goal of 48.95 um2. Both diffusions hold the same order, with one break, and the PMOS
side has VDD and p1 .. p5 where the NMOS side has VSS and n1, n2, m3 .. m5:

    CO [x] VSS [B] n1 [A] x [CI] n2 [A] VSS [B] n2 | VSS [A] m3 [B] VSS [CI] m3 [x] s_n [A] m4 [B] m5 [CI] VSS [s_n] S

Gates are in brackets and diffusion nodes between them. The node `x` is the inverted carry, the
one that the sum stage and the CO inverter both hang on; the mirror adder has no A ^ B node, so
`x` is its equivalent for the fault fa_cut_xor. Seventeen sites can't hold this order on our
row. Between the half-rungs of a cell 17 sites wide (0.46 um from each side edge to the Activ,
pSD.d 0.18 past the rung's pSD) there is 7.24 um, and each diffusion needs 7.61 um:

| part | count | each | total |
|---|---|---|---|
| gates | 14 | 0.13 um (Gat.a) | 1.82 um |
| contacts between two gates | 10 | 0.38 um (Cnt.f 0.11, Cnt.a 0.16, Cnt.f 0.11) | 3.80 um |
| contacts at the ends of a diffusion | 4 | 0.34 um (Cnt.c 0.07, Cnt.a, Cnt.f) | 1.36 um |
| nodes with no contact (n1, m4) | 2 | 0.18 um (Gat.b) | 0.36 um |
| the break | 1 | 0.21 um (Act.b) | 0.21 um |
| room for the pads beside m4 | | | 0.055 um |

The pads are the reason for two of those figures. A 0.30 um pad must keep 0.18 um from the
gates beside it, so the middle one of three gates in series with no contact between them has no
room for a pad at all: m5 carries a contact with no wire. Two gates in series (n1 and m4) fit
with their pads moved 0.085 um apart, and beside m4 that takes 0.055 um more. The area goal
therefore stays open.

Each gate column joins its NMOS and PMOS pads on Metal1 across the middle band. A, B and CI run
across the columns on Metal2, between y 2.39 and 3.41 um, with one Via1 on each of their
columns, so fa_1 is the first cell with Metal2 of its own. Their pins hold the Via1 spot that the
router needs at y 1.97 um, 0.27 um below that Metal2. x reaches the sum stage's gate column on a
poly jumper in the middle band. The straps of n2 and m3, s_n from its drains to the S inverter,
and x from its drains to the CO inverter run on Metal1 tracks along the inner edges of the
diffusions (y 1.36 and 3.80 um), over the VSS and VDD contacts, which sit low and high. In a cell
this wide the inner ring strips would lie more than 6.00 um from a Cont along the Activ (LU.d,
LU.d1), so each inner strip has a contact in the break.

fa_1's first drawing had Via1 of 0.19 um on those columns. `apc.tcl check` matched it, because it
extracted the .mag, in which Magic joins the two metals, while signoff's lvs found the columns
cut off from A, B and CI: Magic writes no Via1 cut into the GDS for a contact narrower than
0.20 um. The Via1 are 0.20 um now, and `apc.tcl check` extracts the GDS that its DRC reads
(tests/check.test, check-4b, plants 0.19 um Via1 in a copy: LVS mismatch, DRC clean).

`tclsh benches/fastudy/run.tcl` runs the extracted fa_1 through the same 24 toggles as the
candidates, beside the extracted xor2_1 as the unit (92.4 ps at typ, 147.5 ps at slow). From its
run on the layout of commit e2b3c12, with the script of commit 6f3d7fe (15 minutes on one core):

| corner | S worst | CO worst | glitches | largest excursion of a holding output | C of A, B, CI | energy mean, max |
|---|---|---|---|---|---|---|
| typ | 219.3 ps (2.37) | 147.5 ps (1.60) | none | 5 mV on CO (CI fall, A = B = 1) | 14.09, 13.15, 10.42 fF | 18.4, 34.1 fJ |
| slow | 350.2 ps (2.37) | 235.1 ps (1.59) | none | 4 mV on CO (CI fall, A = B = 1) | | |

The extracted cell is faster than its schematic (219.3 against 267.2 ps in S at typ; the
schematic carries the models' pre-layout junction estimate and 0.5 fF on every inner net), but it
still misses both aims: S at 2.37 xor2_1 delays against 2.0, CO at 1.60 against 1.5. The
slowest S and CO are both A falling with B low and CI high, where x rises through two PMOS in
series. No output glitches on any single toggle at either corner, which is the aim that is met.

## inv_1 beside sg13g2_inv_1

inv_1 drives and loads every delay bench, so it should cost what the kit's inverter costs. The
bench `tclsh benches/inv1_vs_kit/bench.tcl` puts both netlists from `signoff extract` side by
side at typ (mos_tt, 1.20 V, 25 C), with a 50 ps input slew (20% to 80%), a 5 fF load and a
fan-out of four copies of the same cell. Input capacitance is the charge A takes in the copy
loaded by 5 fF, over vdd, from 0.1 ns before its ramp until 0.9 ns (rise) or 1.0 ns (fall, the
end of the run) after the ramp begins, Miller charge after the ramp included. The bench fails
unless Y is within 1% of its rail when the fall begins and at the end of the run. The figures
below are from its run at commit 399ebcf.

| figure | sg13g2_inv_1 | inv_1 | ratio |
|---|---|---|---|
| input capacitance, A rising and falling | 3.095 fF | 3.244 fF | 1.048 |
| delay at 5 fF, Y rising | 44.04 ps | 44.45 ps | 1.009 |
| delay at 5 fF, Y falling | 40.99 ps | 41.33 ps | 1.008 |
| delay at fan-out 4, Y rising | 54.55 ps | 56.79 ps | 1.041 |
| delay at fan-out 4, Y falling | 49.52 ps | 51.30 ps | 1.036 |
| slew at fan-out 4, Y rising | 71.14 ps | 73.98 ps | 1.040 |

The first inv_1 had 3.92 fF (1.27 times the kit's) and was 12% slower at fan-out 4. Most of it was
0.41 fF of coupling between the A and Y wires, 0.18 um apart across the middle band, which the
Miller effect doubles. A now crosses the band at the cell's left edge and Y at its right, which
leaves 0.065 fF (the kit cell has 0.072 fF). The rest came from the template: the two gate pads
and the Metal1 that joins them across the ring strips put 0.45 fF from A to the supplies, against
the kit's 0.29 fF. So the PMOS is 1.12 um, as the kit's, rather than the row's 1.16 um.
char's typ Liberty, a separate simulation at its middle point (0.3294 ns, 64.8 fF), gives inv_1's
A 3.244 fF too.

## Characterisation

`tclsh apc.tcl char CELL -corners {typ slow}` simulates the netlist that `signoff extract` writes
(design review O2) in one ngspice session per cell and corner: cornerMOSlv's mos_tt at 1.20 V and
25 C, mos_ss at 1.08 V and 125 C, VNW at vdd and VPW at 0. The input is a straight ramp whose
20-80% time is the table's slew, so the ramp lasts slew / 0.6. Delays are taken at 50%, slews
from 20% to 80%, as the kit's Liberty does. An output that is not measured carries the index's
first load, 0.001 pF. A heavier load there moves the measured output of ha_1 and fa_1 beyond their
tables (ha_1's CO is slower with S loaded), so the tables hold with the other output lightly
loaded.

The ramp is written as ten collinear PWL pieces, so that every piece end is a breakpoint and the
edge is resolved, and TMAX is min(g / 20, 10 ps), where g = 20 ps + 5 ns/pF x load / drive is a
guess of the output slew. A B source is true once the ramp is over, every output is within 0.1%
of vdd of its final level, and the current from VDD and VNW, less what charges the loads, is under
1 uA; `stop when` ends the run there. A run that has not met the rule by 16 times its first
guess of the stop time is an error that names the run.

The current term is ours. With the band alone, buf_4's fall at the smallest slew and load
stopped while its inner node was still charging the gates of the output stage, and the energy
came out 1.7 fJ (9%) under the 1 ps deck's 18.5 fJ. With the term, the largest energy gap over
every table point of every cell is 0.17 fJ (below). The band is 0.1% and not 1% for a like
reason: at 1% the rest of inv_1's output swing, through its capacitance to VDD and VNW, moved
its slow fall energy by 7 aJ (4%).

The other figures are measured like this:

| figure | how |
|---|---|
| input capacitance | the charge the input source delivers from before its ramp until the run stops (every output settled, the supply current died down), Miller charge after the ramp included, over vdd, at the middle point (slew 0.3294 ns, the fourth load); rise and fall apart, the largest over the pin's arcs |
| internal energy | the energy from VDD and VNW over the transient, less the leakage over that time and less what charging the load took from VDD (its capacitance times vdd times the swing the output made). An output fall can give a negative value: the input's edge pushes charge back into VDD through the PMOS gate. |
| leakage | an operating point for every input state; the power from every source, the input's gate current included |

Loads are the kit's index times the cell's drive past the first point, as the kit's own buf_4
(0.001 to 1.2 pF). Cells with one input have no side state, and neither have xor2_1, xnor2_1
and ha_1 more than one state of a sense on an arc. fa_1 is the first cell that needs the
side-state search (below).

### fa_1's side states

Every arc of fa_1 has two side states of each sense: A -> S is positive with B = CI and negative
with B != CI, and A -> CO is positive in both states with B != CI. `tclsh apc.tcl char fa_1
-search` simulates each of them at typ on the extracted netlist, at the middle point and the four
corners of the table, groups them (below), and keeps every state that is slowest in its group at
one of those points, by delay or slew, for either output edge. For fa_1 it kept all of them
(cells/fa_1/states.tcl, from the run on the layout of commit e2b3c12, 2 min 21 s on one core).

The search also writes how far apart the states lie (build/char/fa_1/search/spread.md), the
slowest against the fastest in percent of the slowest and in ps, at the middle point (slew and
load index 3) and the four corners of the index (i,j: slew index i, load index j):

| arc | sense | edge | figure | states | middle | 0,0 | 0,6 | 6,0 | 6,6 |
|---|---|---|---|---|---|---|---|---|---|
| A -> S | positive | rise | delay | 2 | 10.8% (42.3 ps) | 28.3% (30.5 ps) | 4.1% (37.9 ps) | 28.6% (135.3 ps) | 8.9% (118.8 ps) |
| A -> S | positive | rise | slew | 2 | 0.8% (2.2 ps) | 16.9% (4.4 ps) | 0.2% (2.4 ps) | 4.9% (3.5 ps) | 0.2% (2.1 ps) |
| A -> S | positive | fall | delay | 2 | 13.9% (55.7 ps) | 28.6% (38.9 ps) | 6.1% (50.2 ps) | 35.0% (166.9 ps) | 12.2% (147.9 ps) |
| A -> S | positive | fall | slew | 2 | 1.8% (3.9 ps) | 18.4% (5.5 ps) | 0.4% (4.1 ps) | 7.6% (5.5 ps) | 0.3% (2.8 ps) |
| A -> S | negative | rise | delay | 2 | 5.2% (25.3 ps) | 3.9% (7.9 ps) | 0.9% (9.2 ps) | 14.6% (86.3 ps) | 6.2% (87.3 ps) |
| A -> S | negative | rise | slew | 2 | 0.2% (0.4 ps) | 0.5% (0.1 ps) | 0.0% (0.4 ps) | 0.1% (0.0 ps) | 0.1% (1.6 ps) |
| A -> S | negative | fall | delay | 2 | 5.5% (24.6 ps) | 5.8% (10.6 ps) | 1.4% (12.3 ps) | 10.9% (65.9 ps) | 5.2% (67.0 ps) |
| A -> S | negative | fall | slew | 2 | 0.3% (0.6 ps) | 2.1% (0.5 ps) | 0.1% (0.5 ps) | 1.0% (0.3 ps) | 0.2% (2.1 ps) |
| B -> S | positive | rise | delay | 2 | 8.8% (34.5 ps) | 26.9% (29.2 ps) | 4.1% (38.0 ps) | 20.2% (94.6 ps) | 7.0% (92.6 ps) |
| B -> S | positive | rise | slew | 2 | 1.2% (3.1 ps) | 21.6% (5.6 ps) | 0.2% (2.4 ps) | 2.2% (1.5 ps) | 0.3% (3.8 ps) |
| B -> S | positive | fall | delay | 2 | 12.3% (48.4 ps) | 28.5% (39.5 ps) | 6.6% (54.5 ps) | 24.9% (112.6 ps) | 9.5% (113.3 ps) |
| B -> S | positive | fall | slew | 2 | 2.8% (6.0 ps) | 24.9% (7.4 ps) | 0.4% (3.9 ps) | 4.9% (3.3 ps) | 0.5% (4.6 ps) |
| B -> S | negative | rise | delay | 2 | 1.1% (5.0 ps) | 5.3% (10.6 ps) | 1.0% (10.2 ps) | 3.5% (19.1 ps) | 1.0% (14.2 ps) |
| B -> S | negative | rise | slew | 2 | 0.2% (0.6 ps) | 7.3% (1.8 ps) | 0.0% (0.5 ps) | 17.9% (6.5 ps) | 0.1% (0.8 ps) |
| B -> S | negative | fall | delay | 2 | 1.5% (6.6 ps) | 6.8% (12.3 ps) | 1.2% (10.1 ps) | 3.8% (22.5 ps) | 1.2% (15.7 ps) |
| B -> S | negative | fall | slew | 2 | 0.0% (0.1 ps) | 7.1% (1.8 ps) | 0.1% (0.6 ps) | 17.5% (6.1 ps) | 0.1% (1.0 ps) |
| CI -> S | positive | rise | delay | 2 | 4.8% (18.6 ps) | 22.2% (25.1 ps) | 3.4% (31.1 ps) | 5.3% (22.8 ps) | 2.0% (25.7 ps) |
| CI -> S | positive | rise | slew | 2 | 0.8% (2.0 ps) | 16.4% (4.3 ps) | 0.1% (1.7 ps) | 0.4% (0.2 ps) | 0.2% (2.3 ps) |
| CI -> S | positive | fall | delay | 2 | 8.1% (31.6 ps) | 24.6% (35.8 ps) | 5.8% (48.1 ps) | 5.9% (23.2 ps) | 2.7% (31.1 ps) |
| CI -> S | positive | fall | slew | 2 | 2.4% (5.1 ps) | 21.8% (6.5 ps) | 0.3% (3.0 ps) | 1.3% (0.8 ps) | 0.5% (4.2 ps) |
| CI -> S | negative | rise | delay | 2 | 0.1% (0.6 ps) | 1.8% (3.3 ps) | 0.2% (1.5 ps) | 0.8% (4.7 ps) | 0.1% (0.8 ps) |
| CI -> S | negative | rise | slew | 2 | 0.1% (0.2 ps) | 11.6% (3.0 ps) | 0.0% (0.2 ps) | 14.6% (5.9 ps) | 0.0% (0.2 ps) |
| CI -> S | negative | fall | delay | 2 | 1.2% (5.2 ps) | 0.5% (0.8 ps) | 0.4% (3.4 ps) | 0.7% (4.0 ps) | 0.8% (9.6 ps) |
| CI -> S | negative | fall | slew | 2 | 0.3% (0.5 ps) | 14.0% (3.7 ps) | 0.0% (0.4 ps) | 15.5% (6.0 ps) | 0.0% (0.3 ps) |
| A -> CO | positive | rise | delay | 2 | 3.7% (14.7 ps) | 4.9% (5.1 ps) | 0.5% (4.9 ps) | 12.0% (58.6 ps) | 3.6% (48.7 ps) |
| A -> CO | positive | rise | slew | 2 | 0.0% (0.1 ps) | 2.3% (0.6 ps) | 0.1% (0.6 ps) | 4.9% (3.7 ps) | 0.0% (0.2 ps) |
| A -> CO | positive | fall | delay | 2 | 3.4% (13.6 ps) | 3.0% (3.8 ps) | 0.1% (0.7 ps) | 16.1% (77.0 ps) | 5.1% (63.5 ps) |
| A -> CO | positive | fall | slew | 2 | 0.5% (1.0 ps) | 4.9% (1.4 ps) | 0.1% (0.9 ps) | 6.0% (4.6 ps) | 0.2% (1.5 ps) |
| B -> CO | positive | rise | delay | 2 | 0.2% (0.9 ps) | 1.6% (1.6 ps) | 0.3% (2.8 ps) | 3.2% (15.1 ps) | 0.7% (9.3 ps) |
| B -> CO | positive | rise | slew | 2 | 0.2% (0.6 ps) | 1.4% (0.4 ps) | 0.0% (0.4 ps) | 3.3% (2.3 ps) | 0.0% (0.4 ps) |
| B -> CO | positive | fall | delay | 2 | 0.8% (3.2 ps) | 0.3% (0.3 ps) | 0.1% (1.1 ps) | 2.0% (8.7 ps) | 0.2% (1.9 ps) |
| B -> CO | positive | fall | slew | 2 | 0.3% (0.7 ps) | 0.0% (0.0 ps) | 0.1% (0.5 ps) | 4.6% (3.2 ps) | 0.0% (0.4 ps) |
| CI -> CO | positive | rise | delay | 2 | 0.3% (1.2 ps) | 3.0% (2.7 ps) | 0.1% (0.8 ps) | 2.8% (12.4 ps) | 0.1% (0.8 ps) |
| CI -> CO | positive | rise | slew | 2 | 0.1% (0.2 ps) | 7.9% (2.1 ps) | 0.0% (0.2 ps) | 10.9% (9.7 ps) | 0.0% (0.2 ps) |
| CI -> CO | positive | fall | delay | 2 | 0.6% (2.5 ps) | 2.1% (2.4 ps) | 0.3% (2.6 ps) | 1.3% (5.7 ps) | 0.8% (9.8 ps) |
| CI -> CO | positive | fall | slew | 2 | 0.7% (1.4 ps) | 10.3% (3.2 ps) | 0.0% (0.3 ps) | 10.6% (9.6 ps) | 0.0% (0.1 ps) |

Within a sense the states differ most on S's positive arcs, up to 35.0% (167 ps) in A -> S fall
delay at the longest slew and smallest load.

### Conditional timing groups

Hold analysis needs an arc's fastest state and setup its slowest, and which state is fastest can
change across the table. So the search groups the states of each arc and sense: within a group
the slowest and the fastest lie at most 5% of the slowest, or 2 ps, apart at the middle point and
the four table corners, for both output edges, in delay and in slew. The states are taken
slowest first (by delay at the middle point) and each joins the first group it fits, or starts
one. Every group is written as a timing group and an internal_power group whose `when` and
`sdf_cond` cover exactly its states, with the worst of its states' tables; a default group with
no `when`, the worst of all states, comes last for tools that ignore conditions. An arc whose
states all fall in one group keeps one group without a `when`. The Liberty writer refuses a
`when` that covers no state of the arc, a state in two groups and a state in none.

fa_1's groups, from the search above:

| arc | side states | groups | timing groups written |
|---|---|---|---|
| A -> S, B -> S, CI -> S | 4 each (2 a sense) | 4 each | 5 each |
| A -> CO, CI -> CO | 2 each | 2 each | 3 each |
| B -> CO | 2 | 1 | 1 |
| all six arcs | 18 | 17 | 22 (12 before) |

Every table starts from the DC operating point, the only start char has, so a group serves
min and max alike. The faster start after a recent toggle is given as an early derate for hold
(Input history, below).

A single group of the state fastest at the middle point would not do. On the kit's own
sg13g2_a21oi_2, B1 -> Y, the state fastest at the middle point (`!A1 & !A2`, 339.4 ps cell_fall)
gives 119.8 ps at slew 2.51 ns and 0.001 pF, where `!A1 & A2` gives 109.2 ps, so that group would
be 9.6% optimistic there. The rule puts the three states in three groups, and the least over the
groups then equals the least over the states at every point of the four tables
(tests/groups.test, groups-9 and groups-10, on the kit's typ Liberty).

The rule splits nearly every state of a small cell. Over the kit's own conditional tables (every
arc and sense of the typ Liberty's combinational cells with two or more `when` groups) it makes
38 groups of 41 states in 15 arc-senses (groups-12), and of fa_1's 18 states 17. The CI budget,
section Timing groups, takes that rate to cmp42_1 and cmp62_1.

### Against the 1 ps deck

The reference is the deck that char used up to commit 8e01b96: a single ramp, `tran 1e-12` to a
stop time that doubles until every output ends within a band of vdd, 1% then and 0.1% from
commit 644b601 on (see below). tests/step.test runs both decks on every table point of inv_1 and on the middle
point and the four corners of every arc of buf_4, ha_1 and fa_1 (each side state that the tables
take), at both corners, and fails at 0.5% in delay or slew or at 2% and 0.2 fJ in energy. Its
printout in the all-core CI run of commit 644b601, the largest gaps:

| cell | corner | delay | slew | energy |
|---|---|---|---|---|
| inv_1 | typ | 0.030% | 0.387% | 0.011 fJ |
| inv_1 | slow | 0.026% | 0.076% | 0.007 fJ |
| buf_4 | typ | 0.014% | 0.029% | 0.032 fJ |
| buf_4 | slow | 0.004% | 0.008% | 0.026 fJ |
| ha_1 | typ | 0.026% | 0.084% | 0.053 fJ |
| ha_1 | slow | 0.011% | 0.028% | 0.068 fJ |
| fa_1 | typ | 0.029% | 0.074% | 0.153 fJ |
| fa_1 | slow | 0.012% | 0.022% | 0.148 fJ |

inv_1's worst slew is its fastest fall into the smallest load (9.41 ps against 9.37 ps), where
TMAX is 1.25 ps.

The reference's band was 1% of vdd until fa_1 joined the test. Its first run with fa_1 failed at
slow, at the smallest slew and load, on energy alone: CI -> CO rise by 6.1% (0.58 fJ) and A -> S
fall by 2.1% (0.30 fJ). The 1 ps deck was at fault. On the twelve runs of A -> S and CI -> CO at
that point (run outside the repository), CI -> CO rise with A = 1 and B = 0 drew 10.23 fC from
VDD on the 1% deck, 10.75 fC on the same deck run to 0.1% and to 0.001% of vdd, and 10.68 fC on
char's deck, whose band is 0.1%. The 1% deck had stopped at 446 ps, before the supply current
had died down. The reference now runs to 0.1%, char's own band; the tolerance is unchanged.

Every table of every cell was compared the same way once, outside the repository: the
build/char tables that `make lib` wrote for commit 8e01b96 (1 ps deck) beside those of a
`tclsh apc.tcl char` run of each cell and corner on the deck of commit b2e2cfa, every point of
every timing group. The largest gaps, with each session's simulated time:

| cell | corner | delay | slew | energy | pin capacitance | simulated, 1 ps deck | simulated, now |
|---|---|---|---|---|---|---|---|
| inv_1 | typ | 0.030% | 0.331% | 0.011 fJ | 0.02% | 307.0 ns | 228.1 ns |
| inv_1 | slow | 0.026% | 0.077% | 0.013 fJ | 0.02% | 307.0 ns | 292.7 ns |
| buf_4 | typ | 0.050% | 0.188% | 0.189 fJ | 0.03% | 306.8 ns | 223.5 ns |
| buf_4 | slow | 0.016% | 0.063% | 0.107 fJ | 0.01% | 306.8 ns | 290.0 ns |
| xor2_1 | typ | 0.258% | 0.076% | 0.113 fJ | 0.10% | 1531.5 ns | 1349.8 ns |
| xor2_1 | slow | 0.057% | 0.032% | 0.061 fJ | 0.15% | 2038.6 ns | 1873.2 ns |
| xnor2_1 | typ | 0.171% | 0.078% | 0.103 fJ | 0.16% | 1534.5 ns | 1382.4 ns |
| xnor2_1 | slow | 0.043% | 0.027% | 0.084 fJ | 0.15% | 2039.4 ns | 1876.3 ns |

xor2_1 at typ agrees with the study that chose the step (Simulation notes, Transient step:
0.258% in delay). buf_4's largest energy gap, 0.189 fJ of 15.3 fJ at slew 0.0966 ns and 1.2 pF,
is char's own: a 1 ps deck run on to 0.001% of vdd gives 15.28 fJ there, against the reference's
15.27 fJ and char's 15.46 fJ. Fewer ns are simulated, but each ns costs less still; the time of a
session is in CI budget (the document).

### In CI

`make -j"$(nproc)" lib` writes views/lib and a stamp of each cell and corner
(views/lib/stamps/CELL.CORNER.stamp), one line a part:

| part | the sha256 of |
|---|---|
| netlist | the netlist that `signoff extract` writes, less its comment and blank lines |
| models | cornerMOSlv.lib with the corner's section name, and each file that the section pulls in through .include and .lib (sg13g2_moslv_mod.lib, sg13g2_moslv_parm.lib) |
| osdi | psp103.osdi, which every session loads |
| ngspice | the version line of `ngspice -v` |
| char | lib/char.tcl, lib/liberty.tcl, scripts/liberty.tcl, the cell's entry in the cell table and the corner |
| states | cells/CELL/states.tcl, or nothing |
| liberty | the cell group in the corner's Liberty, as char wrote it |

`tclsh apc.tcl char CELL -corners CORNER -verify` recomputes every part on a fresh extraction
and the committed Liberty, then simulates the middle point (3,3) and the two ends of the
diagonal (0,0) and (6,6) of every state of every arc, both edges, and every leakage state. Each
timing group's sampled values are the worst over its own states, as in the full tables, and are
held to the committed ones: delay and slew to 1% or 0.5 ps, energy to 2% or 0.2 fJ, pin
capacitance and leakage to 1%. inv_1 gives 23 values a corner, xor2_1 117. In `make verify` in
the CI runs of commit b2e2cfa every sampled value equalled the committed one to the Liberty's six
digits, because both come from the same deck and netlist.

## Input history: an early derate for hold

Every Liberty timing group keeps the start from the DC operating point, the slower one, because
a group has one table for min and max and exactly one group is enabled under case analysis or a
tie cell on a side input, so no faster group could stand in for hold (signoff's arcs check
expects the DC start too). A state in which an inner net floats, or is held only at a threshold,
is faster after a recent toggle than from the DC point, because the net still holds the level
the last state left on it. Hold checks therefore take that gap as an early derate.

`tclsh benches/history/run.tcl` finds those states and measures them. A switch-level pass over
each cell's schematic (cells/CELL/CELL.cdl) takes every input vector and marks the nets that no
path of ON devices ties firmly to VDD or VSS. A net that no path reaches is floating, and one
reached only through a device that passes its level badly (a PMOS passing a low, an NMOS a high)
is weak. Inner stages are handled by repeating the pass until the gate levels stop changing. In
xor2_1 at A = B = 1, for example, MN4 and MN5 are both off, so none_n floats, and aoi_p sits
between PMOS devices that are off towards VDD and on towards X = 0, so it is only pulled down to
a threshold (weak low). inv_1 and buf_4 have no such net in any vector. The other four cells
have one in every arc, state and input edge:

| cell | arcs | states (arc, side inputs) | cases (state, input edge) |
|---|---|---|---|
| xor2_1 | 2 | 4 | 8 |
| xnor2_1 | 2 | 4 | 8 |
| ha_1 | 4 | 6 | 12 |
| fa_1 | 6 | 18 | 36 |

Each case is simulated on the netlist that `signoff extract` writes, at typ and slow, at the
smallest point of the index (slew 0.0186 ns, load 0.001 pF) and the middle one (slew 0.3294 ns,
load 0.0648 pF times the drive), twice: once from the DC point of the start vector, and once
starting at the end vector with the input ending the opposite edge 1 ns before the measured
edge begins. Inputs are straight ramps of slew / 0.6 as in char, delays are taken at 50% and
slews from 20% to 80%, and the step is a fixed 1 ps. On the xor2_1 case below, 0.5 ps and
0.25 ps moved both ratios by 0.0001 (run outside the repository), which rules out step
error. Counting the 1 ns from the start of the opposite edge did not work at slow. In the
bench's first run, which counted that way, xor2_1's X was still at 0.50 V when the measured edge
began at the middle point, and its 80% crossing never came.

The figures are from the run at commit 81ffd60 (build/history/report.md). The bench ran in
319 s with three sessions at once, 842 s of sessions in all, fa_1's two taking 305 s and 314 s.
The independent run of Simulation notes (History) found, for xor2_1 `when "B"` A -> X at the
smallest point at typ, X rising 6.4% sooner with a 10.8% shorter rise_transition after A had
toggled 1 ns before. The bench gives 6.1% and 9.8% for the same case (39.02 ps against 36.65 ps
in delay, 32.59 ps against 29.41 ps in slew). There, aoi_p starts the edge at 0.189 V from the
DC point and at 0.410 V after the toggle, because it has not yet leaked down to its threshold,
and the PMOS pull-up reaches X sooner. At the middle point the same case gives 1.9%.

All 32 states measured show a ratio history / DC under 0.99 in delay or slew at some point. The
table gives, for each, the least ratio over both input edges, both points and both corners, with
where it occurs (corner, input -> output edge, slew index, load index). The middle point needs
care. When the measured edge began, the output of 43 of the 128 history runs at slow and 14 of
the 128 at typ was still more than 1% of vdd from its level (up to 218 mV at slow), because at
that load the output's own slew (up to 0.83 ns at slow) is not over 1 ns after the input's ramp.
Those figures hold the unfinished output swing as well as the inner nets. The column "delay,
settled" is the least over the points whose output was within 1% of vdd, which isolates the
inner nets. Of the 32 states, 31 are under 0.99 there too (ha_1 B -> CO with A = 1 is not).

| cell | arc | state | delay | slew | delay, settled | floating or weak, input low | floating or weak, input high |
|---|---|---|---|---|---|---|---|
| xor2_1 | A -> X | B = 0 | 0.9073 (slow, fall -> fall, 3,3) | 0.9999 (typ, rise -> rise, 3,3) | 0.9725 (slow, rise -> rise, 0,0) | both_n floating | both_n weak high |
| xor2_1 | A -> X | B = 1 | 0.8519 (slow, rise -> fall, 3,3) | 0.9022 (typ, fall -> rise, 0,0) | 0.9363 (slow, fall -> rise, 0,0) | none_n weak high | aoi_p weak low, none_n floating |
| xor2_1 | B -> X | A = 0 | 0.9018 (slow, fall -> fall, 3,3) | 1.0000 (typ, rise -> rise, 0,0) | 0.9801 (slow, fall -> fall, 0,0) | both_n floating | none_n weak high |
| xor2_1 | B -> X | A = 1 | 0.8419 (slow, rise -> fall, 3,3) | 0.9925 (typ, rise -> fall, 0,0) | 0.9526 (typ, fall -> rise, 0,0) | both_n weak high | aoi_p weak low, none_n floating |
| xnor2_1 | A -> Y | B = 0 | 0.8512 (slow, rise -> fall, 3,3) | 0.9051 (typ, fall -> rise, 0,0) | 0.9335 (slow, fall -> rise, 0,0) | na weak high | aoi_p weak low, na floating |
| xnor2_1 | A -> Y | B = 1 | 0.9053 (slow, fall -> fall, 3,3) | 0.9998 (typ, rise -> rise, 3,3) | 0.9579 (slow, rise -> rise, 0,0) | nb floating | nb weak high |
| xnor2_1 | B -> Y | A = 0 | 0.8443 (slow, rise -> fall, 3,3) | 0.9962 (typ, rise -> fall, 0,0) | 0.9757 (typ, rise -> fall, 0,0) | na weak high | nb floating |
| xnor2_1 | B -> Y | A = 1 | 0.8963 (slow, fall -> fall, 3,3) | 0.9998 (typ, fall -> fall, 3,3) | 0.9630 (typ, rise -> rise, 0,0) | aoi_p weak low, na floating | nb weak high |
| ha_1 | A -> S | B = 0 | 0.9109 (slow, fall -> fall, 3,3) | 1.0000 (typ, rise -> rise, 3,3) | 0.9842 (slow, rise -> rise, 0,0) | both_n floating, co_p floating | both_n weak high |
| ha_1 | A -> S | B = 1 | 0.8523 (slow, rise -> fall, 3,3) | 0.9428 (slow, fall -> rise, 0,0) | 0.9421 (typ, fall -> rise, 0,0) | co_p weak low, none_n weak high | aoi_p weak low, none_n floating |
| ha_1 | B -> S | A = 0 | 0.9045 (slow, fall -> fall, 3,3) | 1.0000 (slow, fall -> fall, 3,3) | 0.9832 (slow, fall -> fall, 0,0) | both_n floating, co_p floating | co_p weak low, none_n weak high |
| ha_1 | B -> S | A = 1 | 0.8422 (slow, rise -> fall, 3,3) | 0.9935 (slow, fall -> rise, 0,0) | 0.9493 (typ, fall -> rise, 0,0) | both_n weak high | aoi_p weak low, none_n floating |
| ha_1 | A -> CO | B = 1 | 0.9303 (slow, fall -> fall, 3,3) | 0.9996 (slow, rise -> rise, 0,0) | 0.9830 (typ, rise -> rise, 0,0) | co_p weak low, none_n weak high | aoi_p weak low, none_n floating |
| ha_1 | B -> CO | A = 1 | 0.9269 (slow, fall -> fall, 3,3) | 0.9972 (typ, fall -> fall, 0,0) | 0.9990 (slow, fall -> fall, 0,0) | both_n weak high | aoi_p weak low, none_n floating |
| fa_1 | A -> S | B = 0, CI = 0 | 0.9399 (slow, rise -> rise, 0,0) | 0.9895 (slow, rise -> rise, 0,0) | 0.9399 (slow, rise -> rise, 0,0) | m3 weak high, m4 floating, m5 floating, n1 floating, n2 floating | m5 floating, n1 weak high |
| fa_1 | A -> S | B = 1, CI = 0 | 0.9750 (typ, fall -> rise, 0,0) | 1.0000 (typ, rise -> fall, 3,3) | 0.9750 (typ, fall -> rise, 0,0) | m4 floating, m5 floating, p4 weak low | m4 weak high, m5 weak high, p1 floating, p2 weak low, p4 floating |
| fa_1 | A -> S | B = 0, CI = 1 | 0.9796 (slow, rise -> fall, 0,0) | 1.0000 (typ, fall -> rise, 3,3) | 0.9796 (slow, rise -> fall, 0,0) | m4 floating, n1 floating, n2 weak high, p4 weak low, p5 weak low | m4 weak high, p4 floating, p5 floating |
| fa_1 | A -> S | B = 1, CI = 1 | 0.9401 (slow, fall -> fall, 0,0) | 0.9938 (slow, fall -> fall, 0,0) | 0.9401 (slow, fall -> fall, 0,0) | p1 weak low, p5 floating | p1 floating, p2 floating, p3 weak low, p4 floating, p5 floating |
| fa_1 | B -> S | A = 0, CI = 0 | 0.9700 (slow, rise -> rise, 0,0) | 0.9945 (slow, fall -> fall, 0,0) | 0.9700 (slow, rise -> rise, 0,0) | m3 weak high, m4 floating, m5 floating, n1 floating, n2 floating | m4 floating, m5 floating, p4 weak low |
| fa_1 | B -> S | A = 1, CI = 0 | 0.9884 (typ, fall -> rise, 0,0) | 0.9999 (typ, fall -> rise, 0,0) | 0.9884 (typ, fall -> rise, 0,0) | m5 floating, n1 weak high | m4 weak high, m5 weak high, p1 floating, p2 weak low, p4 floating |
| fa_1 | B -> S | A = 0, CI = 1 | 0.9897 (slow, rise -> fall, 0,0) | 0.9993 (typ, rise -> fall, 0,0) | 0.9897 (slow, rise -> fall, 0,0) | m4 floating, n1 floating, n2 weak high, p4 weak low, p5 weak low | p1 weak low, p5 floating |
| fa_1 | B -> S | A = 1, CI = 1 | 0.9716 (slow, fall -> fall, 0,0) | 0.9947 (slow, rise -> rise, 0,0) | 0.9716 (slow, fall -> fall, 0,0) | m4 weak high, p4 floating, p5 floating | p1 floating, p2 floating, p3 weak low, p4 floating, p5 floating |
| fa_1 | CI -> S | A = 0, B = 0 | 0.9400 (slow, rise -> rise, 0,0) | 0.9846 (typ, rise -> rise, 0,0) | 0.9400 (slow, rise -> rise, 0,0) | m3 weak high, m4 floating, m5 floating, n1 floating, n2 floating | m4 floating, n1 floating, n2 weak high, p4 weak low, p5 weak low |
| fa_1 | CI -> S | A = 1, B = 0 | 0.9935 (slow, rise -> fall, 0,0) | 0.9649 (typ, fall -> rise, 0,0) | 0.9935 (slow, rise -> fall, 0,0) | m5 floating, n1 weak high | m4 weak high, p4 floating, p5 floating |
| fa_1 | CI -> S | A = 0, B = 1 | 0.9908 (typ, fall -> rise, 0,0) | 0.9567 (typ, rise -> fall, 0,0) | 0.9908 (typ, fall -> rise, 0,0) | m4 floating, m5 floating, p4 weak low | p1 weak low, p5 floating |
| fa_1 | CI -> S | A = 1, B = 1 | 0.9502 (slow, fall -> fall, 0,0) | 0.9941 (slow, fall -> fall, 0,0) | 0.9502 (slow, fall -> fall, 0,0) | m4 weak high, m5 weak high, p1 floating, p2 weak low, p4 floating | p1 floating, p2 floating, p3 weak low, p4 floating, p5 floating |
| fa_1 | A -> CO | B = 1, CI = 0 | 0.9647 (slow, fall -> fall, 0,0) | 0.9980 (slow, fall -> fall, 0,0) | 0.9647 (slow, fall -> fall, 0,0) | m4 floating, m5 floating, p4 weak low | m4 weak high, m5 weak high, p1 floating, p2 weak low, p4 floating |
| fa_1 | A -> CO | B = 0, CI = 1 | 0.9668 (slow, rise -> rise, 0,0) | 0.9983 (slow, rise -> rise, 0,0) | 0.9668 (slow, rise -> rise, 0,0) | m4 floating, n1 floating, n2 weak high, p4 weak low, p5 weak low | m4 weak high, p4 floating, p5 floating |
| fa_1 | B -> CO | A = 1, CI = 0 | 0.9833 (typ, fall -> fall, 0,0) | 0.9998 (typ, rise -> rise, 0,0) | 0.9833 (typ, fall -> fall, 0,0) | m5 floating, n1 weak high | m4 weak high, m5 weak high, p1 floating, p2 weak low, p4 floating |
| fa_1 | B -> CO | A = 0, CI = 1 | 0.9843 (slow, rise -> rise, 0,0) | 0.9996 (typ, fall -> fall, 0,0) | 0.9843 (slow, rise -> rise, 0,0) | m4 floating, n1 floating, n2 weak high, p4 weak low, p5 weak low | p1 weak low, p5 floating |
| fa_1 | CI -> CO | A = 1, B = 0 | 0.9907 (slow, rise -> rise, 0,0) | 0.9709 (slow, rise -> rise, 0,0) | 0.9907 (slow, rise -> rise, 0,0) | m5 floating, n1 weak high | m4 weak high, p4 floating, p5 floating |
| fa_1 | CI -> CO | A = 0, B = 1 | 0.9895 (typ, fall -> fall, 0,0) | 0.9633 (typ, fall -> fall, 0,0) | 0.9895 (typ, fall -> fall, 0,0) | m4 floating, m5 floating, p4 weak low | p1 weak low, p5 floating |

The derate for hold is the least history / DC delay over every point measured, per cell and
corner. inv_1 and buf_4 need none (1.0). The slew figures are given for a tool that derates
transitions as well.

| cell | corner | delay derate | slew | delay, settled points only |
|---|---|---|---|---|
| xor2_1 | typ | 0.9392 | 0.9022 | 0.9392 |
| xor2_1 | slow | 0.8419 | 0.9036 | 0.9363 |
| xnor2_1 | typ | 0.9368 | 0.9051 | 0.9368 |
| xnor2_1 | slow | 0.8443 | 0.9083 | 0.9335 |
| ha_1 | typ | 0.9421 | 0.9429 | 0.9421 |
| ha_1 | slow | 0.8422 | 0.9428 | 0.9421 |
| fa_1 | typ | 0.9411 | 0.9567 | 0.9411 |
| fa_1 | slow | 0.9399 | 0.9613 | 0.9399 |
| every cell | typ | 0.9368 | 0.9022 | 0.9368 |
| every cell | slow | 0.8419 | 0.9036 | 0.9335 |

So a library-wide early derate of 0.936 at typ and 0.841 at slow covers every point measured.
The slow figure is set by xor2_1, xnor2_1 and ha_1 at the middle point, where the output had
not settled. The inner nets alone need 0.933. fa_1's least ratio at the middle point is 0.981
(with its outputs up to 33 mV from their level), and its derate comes from the smallest point.
Only two points of the index were measured. The effect falls as slew and load grow (at the far
corner the independent run found 0.3%), and it is largest at the smallest point.

## Our cells beside the kit's, like for like

Both cells by char at typ, the middle point (slew 0.3294 ns, load 0.0648 pF times the drive),
from `make kitscore` at commit c6379c6. Areas are from the LEF and the kit's Liberty.

| cell | area (um2) | A capacitance (fF) | cell_rise (ps) | cell_fall (ps) | leakage, mean of states (pW) |
|---|---|---|---|---|---|
| inv_1 | 11.29 | 3.92 | 327.3 | 302.7 | 59.1 |
| sg13g2_inv_1 | 5.44 | 3.10 | 331.3 | 300.6 | 58.0 |
| buf_4 | 25.40 | 3.52 | 354.2 | 337.3 | 295.7 |
| sg13g2_buf_4 | 14.52 | 4.14 | 361.1 | 302.6 | 310.2 |

The area is what the taller guard-ringed row costs. inv_1 takes 27% more input capacitance than
the kit's, most of it from the Metal1 coupling between A and Y (0.41 fF against the kit's 0.07 fF
in the extracted netlists). buf_4's first stage is a single finger, so its fall, which waits for
that stage to charge the four output gates, is 11% slower than the kit's, whose first PMOS has
two fingers (1.68 um); in exchange its input capacitance is 15% lower.

## Second simulation

Each kind of figure that char reports was measured again by a hand-written deck of inv_1
(tests/cases/inv_1_hand_typ.sp and inv_1_hand_slow.sp): one transient with a pulse source that
gives both edges, `meas` in the deck, energy integrated from a behavioural source that multiplies
supply voltage and current, and leakage from a two-point DC sweep. Both decks run at the middle
point. The figures are the printout of `tclsh tests/second.test` at commit c6379c6, which holds
each to 5%.

| corner | figure | char | hand deck | difference |
|---|---|---|---|---|
| typ | cell_rise | 327.32 ps | 327.32 ps | 0.00% |
| typ | cell_fall | 302.69 ps | 302.69 ps | 0.00% |
| typ | rise_transition | 270.89 ps | 270.89 ps | 0.00% |
| typ | fall_transition | 213.91 ps | 213.91 ps | 0.00% |
| typ | rise_capacitance | 3.9228 fF | 3.9228 fF | 0.00% |
| typ | fall_capacitance | 3.9229 fF | 3.9230 fF | 0.00% |
| typ | rise_power | 5.0567 fJ | 5.0571 fJ | -0.01% |
| typ | fall_power | -0.4534 fJ | -0.4531 fJ | -0.07% |
| typ | leakage, A = 0 | 38.20 pW | 38.20 pW | 0.00% |
| typ | leakage, A = 1 | 80.08 pW | 80.08 pW | 0.00% |
| slow | cell_rise | 439.01 ps | 439.01 ps | 0.00% |
| slow | cell_fall | 408.86 ps | 408.86 ps | 0.00% |
| slow | rise_transition | 401.31 ps | 401.31 ps | 0.00% |
| slow | fall_transition | 331.67 ps | 331.67 ps | 0.00% |
| slow | rise_capacitance | 3.8024 fF | 3.8024 fF | 0.00% |
| slow | fall_capacitance | 3.8011 fF | 3.8025 fF | -0.04% |
| slow | rise_power | 4.0439 fJ | 4.0479 fJ | -0.10% |
| slow | fall_power | -0.2570 fJ | -0.2546 fJ | -0.96% |
| slow | leakage, A = 0 | 132.12 pW | 132.12 pW | 0.00% |
| slow | leakage, A = 1 | 491.48 pW | 491.48 pW | 0.00% |

The two agree closely because they simulate the same netlist with the same models and input
waveform; what the deck checks is char's own code (thresholds, edges, senses, units and the
energy bookkeeping). A swapped edge would show as 8% (cell_rise against cell_fall) and fail. The
largest difference, 0.96% in the slow corner's fall_power, was not traced further; char's window
ends sooner after the edge than the deck's.

signoff's arcs check simulates again one delay and slew point of each table, the capacitance,
the leakage states and the rise plus fall energy of each cell. In the CI run of commit c6379c6
every item passed (36 of 36): the delays within 0.3%, the slews within 0.8%, the capacitances
within 0.2% and the energies within 0.3% of its own ngspice runs.

## Score against the kit's tables

char run on the kit's sg13g2_inv_1 and sg13g2_buf_4 (netlists from `signoff extract`) beside
the kit's typ Liberty, all 49 points of each delay and slew table. From `make kitscore` at
commit c6379c6. The error is (char - kit) / kit.

| cell | table | median error | worst error | worst at (slew, load) |
|---|---|---|---|---|
| sg13g2_inv_1 | cell_rise | 4.0% | -9.4% | 0.0966 ns, 0.0234 pF |
| sg13g2_inv_1 | cell_fall | 6.1% | -12.6% | 0.0966 ns, 0.0234 pF |
| sg13g2_inv_1 | rise_transition | 4.5% | -13.4% | 2.5074 ns, 0.3 pF |
| sg13g2_inv_1 | fall_transition | 6.7% | -18.7% | 1.263 ns, 0.18 pF |
| sg13g2_buf_4 | cell_rise | 5.6% | -16.2% | 0.0966 ns, 0.001 pF |
| sg13g2_buf_4 | cell_fall | 7.7% | -15.7% | 0.0186 ns, 0.001 pF |
| sg13g2_buf_4 | rise_transition | 1.7% | -23.4% | 0.0966 ns, 0.001 pF |
| sg13g2_buf_4 | fall_transition | 2.8% | -18.4% | 0.0966 ns, 0.001 pF |
| both | every delay (196 points) | 6.0% | -16.2% | |
| both | every slew (196 points) | 3.3% | -23.4% | |

char reads faster than the kit's Liberty almost everywhere, most at the lightest loads and
fastest slews. The kit's Liberty names neither its input waveform nor its extraction, and the
cause of the difference was not looked into. The middle-point delays above are both by char, so
this offset does not enter that comparison.
