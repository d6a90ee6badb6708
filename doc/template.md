# The row template

`template/template.tcl` holds every number below; `template/draw.tcl` draws the shared parts
(rails, lines, strips, half-rungs, islands, NWell) and `template/site.lef` defines the site.
Each number comes with the rule of the kit's DRC deck that sets it (names as in the kit's
`main_rules.md` and `extra_rules.md`). Lengths are in um; y is measured from the VSS edge.

The figures were checked by these runs, all on 2026-12-19: `signoff run signoff/apc.toml`
(drc: each cell between taps, extra rules included; abutment: every pair and flip) and
`tclsh apc.tcl check CELL` (the kit's `run_drc.py --no_density`, extra rules included, on the
cell with nothing beside it). Both found no violation in tap_1 and inv_1.

## Row and site

| number | value | why |
|---|---|---|
| height | 5.88 | 14 Metal1 tracks of 0.42. It holds an NMOS of 0.74 and a PMOS of 1.16 in one finger with both gate contacts inside the rings (the stack below sums to 3.98 + Wn + Wp). |
| site `apc_site` | 0.48 x 5.88 | The Metal2 pitch of the kit's technology LEF (VERTICAL, PITCH 0.48, OFFSET 0). CLASS CORE, SYMMETRY Y. Every cell is a whole number of sites. |
| Metal1 pin tracks | y = 0.42 k | The technology LEF's Metal1 pitch and offset. Every signal pin crosses one. |
| Metal2 pin tracks | x = 0.48 k, k >= 1 | Every signal pin holds a Via1 centred on one: Metal1 0.21 x 0.29 around the 0.19 cut (V1.c 0.01, V1.c1 0.05). `apc.tcl views` refuses a LEF that breaks this (`lib/lef.tcl`). |

## The stack, bottom row, normal orientation

| y | part | rule behind it |
|---|---|---|
| -0.15 .. 0.15 | VSS rail, Metal1, full width, centred on the edge | 0.30 wide at most, so that M1.b (0.18) applies beside it, not M1.e (0.22 beside lines wider than 0.30) |
| -0.535 .. 0.535 | VPW line, Metal2, full width, centred on the edge | covers the island Via1 (0.34 .. 0.53) with M2.c's 0.005; the 1.07 width follows |
| 0.27 .. 0.57 | outer p+ strip (tie Activ, pSD) | Cnt.c: 0.07 of Activ around the tie Cont at 0.34 .. 0.50 |
| 0.33 .. 0.64 | Metal1 islands, 0.30 x 0.31 | 0.18 above the rail (M1.b); area 0.093 (M1.d 0.09); Via1 0.01 inside at the bottom (V1.c) and 0.055 at the sides (V1.c1) |
| 0.90 | NMOS Activ starts | the strip's pSD ends at 0.60 (pSD.c1 0.03); pSD.j keeps 0.30 to an NFET gate |
| 1.64 | NMOS Activ ends (Wn 0.74 in one finger) | the gate-contact zone above it |
| 1.64 .. 2.19 | NMOS gate-contact zone, 0.55 | Gat.c 0.18 of gate-width poly past the Activ, a 0.30 pad (Cnt.a 0.16, Cnt.d 0.07), Gat.d 0.07 to the strip; the pad's Cont lies 0.25 from the Activ (Cnt.e 0.14) |
| 2.19 .. 2.49 | inner p+ strip | 0.30 tall, as the outer strip |
| 2.73 | NWell edge | NW.f: 0.24 from a P+ tie |
| 2.97 .. 3.27 | inner n+ strip | NW.e: 0.24 inside the NWell |
| 3.27 .. 3.82 | PMOS gate-contact zone, 0.55 | as the NMOS zone |
| 3.82 .. 4.98 | PMOS Activ (Wp 1.16 in one finger; inv_1 stops at 4.94 for the kit inverter's 1.12, see Results) | pSD.i: pSD 0.30 past the PFET gate ends at 5.28; pSD.d1: 0.03 to the n+ strip |
| 5.31 .. 5.61 | outer n+ strip | the outer p+ strip's mirror |
| 5.24 .. 5.55 | Metal1 islands | the VSS islands' mirror |
| 5.345 .. 6.415 | VNW line, Metal2 | the VPW line's mirror |
| 5.73 .. 6.03 | VDD rail, Metal1 | the VSS rail's mirror |
| 6.12 | NWell top | NW.e: 0.24 past the VDD edge, so the flipped row's NWell merges with it (NW.b) |

Wider devices take fingers: Wn + Wp <= 1.90 in one finger.

## Across the row

| number | value | why |
|---|---|---|
| half-rungs | Activ 0.25 wide at each side edge, outer strip to inner strip, both rings | pSD.a: 0.25 + 2 x 0.03 of pSD is 0.31 in a cell alone; two abutted halves make one rung of 0.50 |
| NWell past the side edges | 0.24 | NW.e around the n+ half-rung of a cell alone, as the kit's cells do |
| islands from the side edges | 0.09 | Cnt.b (0.18) and M1.b (0.18) across a junction with a mirrored neighbour |
| rings and ties | every cell | The rungs join each inner strip to its contacted outer strip: NBL.e (the deck grows nBuLay under an NWell over 2.99 both ways, and flags an n+ strip not joined to a contact within 1.0) and LU.d, LU.d1 (no tie Activ more than 6.00 from a Cont, along the Activ). A cell wider than about 8 um adds inner rungs or contacts on the inner strips (fa_1 has one on each, between its two diffusions). |
| bulks | every NMOS on VPW, every PMOS on VNW | The ties never touch the rails: the islands' Via1 go up to the VPW and VNW lines. Source straps reach the rails on Metal1 between the islands. |
| Metal2 inside a cell | y 2.39 .. 3.41 only, and only where Metal1 and poly can't carry a net (fa_1's A, B and CI) | It keeps M2.b (0.21) from the Metal2 that the router lands on fa_1's pins, whose Via1 spots are at y 1.97 (the NMOS pad row), and from the VPW and VNW lines. Such Metal2 is part of its pin in the LEF, so the router may land on it. |

## tap_1 and the power grid

A Via1 anywhere on a rail lands on the VNW or VPW line above it (second review, case 1;
`tests/template.test` shows it on inv_1's LEF). So the block's grid can't reach VDD and VSS
through the rails' edges. tap_1 (four sites) gives it a way in:

- A VSS branch of Metal1 (0.30 wide) rises from the rail to a Metal2 pad at x 1.44, y 2.10 .. 2.80;
  a VDD branch falls from its rail to a Metal2 pad at x 0.48, y 3.08 .. 3.78. Each branch reaches
  its pad through two Via1.
- The pads are 0.30 x 0.70, on Metal2 tracks 0.96 apart, so that a Via2 and a Via3 of two cuts
  each fit (0.19 cuts, 0.22 apart, 0.05 end enclosure), and two Metal4 stripes over one tap
  stay apart.
- tap_1 has SYMMETRY X alone: a tap is never mirrored left to right, so VDD stays at x 0.48.
- Its middle column ties both rings: a p+ column contacted from the outer to the inner strip,
  strapped to the VPW Via1, and an n+ column the same toward VNW.

A probe run of OpenROAD's pdngen on a few rows of inv_1 and tap_1 (out of the repository) found
that a plain Metal1-to-Metal4 connection drops a Via1 on the rails under the lines, a short that
`check_power_grid` does not see. Built in two passes, the grid held all four nets with no
short: VNW and VPW as their own domain first (Metal2 followpins on the lines), then VDD and VSS
with Metal4 stripes over the tap pads. The block's script (below) builds it so.

### Tap distance

`tap_pitch` is 48.00 (100 sites) in every row. The rails are fed only at the taps, so the pitch
is set by the current through the whole feed path: Metal4 stripe, Via3, Via2, the tap's Metal2
pad, two Via1, the tap's Metal1 branch (0.30 wide, about 2.0 long from the Via1 to the rail)
and the rail (0.30 wide).

Bounds and resistances:

- Metal1 carries 1 mA per um of width (the technology LEF's DCCURRENTDENSITY AVERAGE 1), so
  the rail and the branch carry 0.30 mA each. The kit's process specification (SG13G2 Process
  Specification, 2.15 Maximum Current Densities, 11 years at 105 C) allows 0.36 mA for Metal1
  0.16 to 0.36 wide; the tighter 0.30 mA is held here.
- A Via1, Via2 or Via3 cut carries 0.4 mA (the technology LEF's DCCURRENTDENSITY AVERAGE 0.4,
  which the process specification gives as mA per via) and has 20 ohm (the technology LEF's
  RESISTANCE).
- Metal1 has 0.135 ohm per square (RPERSQ): 0.45 ohm per um of rail or branch.

Assumed load: 1.5 uA per um of row. That is 5 fF per um switched with activity 0.5 at 1.2 V and
500 MHz. It is an assumption, not a measurement; the noise benches will replace it. A rail is
shared by two rows, so it feeds 3.0 uA per um.

Two arrangements give 48 um in every row, and a branch carries 72 uA (1.5 uA x 48 um) in both:

- The block's (The block, below): taps at the same x in every row. Each feed point of a shared
  rail has two branches, one from each row, 48 um from the next; the rail carries 72 uA on each
  side of it.
- tapcell's with `-distance 24`: taps staggered by 24 um from row to row. The feed points of a
  shared rail alternate between the rows every 24 um, one branch each; the rail carries 36 uA on
  each side.

| element | current | bound | share of the bound |
|---|---|---|---|
| rail, 0.30 Metal1 (the block's arrangement) | 72 uA | 0.30 mA | 0.24 |
| branch, 0.30 Metal1 | 72 uA | 0.30 mA | 0.24 |
| two Via1 | 36 uA a cut | 0.4 mA a cut | 0.09 |
| one Via2 (pdngen may place only one on a pad) | 72 uA | 0.4 mA | 0.18 |
| one Via3 | 72 uA | 0.4 mA | 0.18 |

The narrowest elements are the 0.30 Metal1 rail and branch, at 0.24 of their bound: that keeps
four times the bound for cells that draw more than assumed and for peak currents.
`tests/template.test` (template-6) reckons the table from the technology LEF, the template and
tap_1's LEF, and holds the narrowest element under a quarter; template-7 shows that 51 um,
which gives 0.255, fails.

IR drop from the Metal4 stripe to the middle of a rail span, at 72 uA a branch:

| arrangement | Via3 | Via2 | Via1 | branch | rail, mid-span | total |
|---|---|---|---|---|---|---|
| the block's: two cuts of Via2 and of Via3 (as pdngen placed them in the block) | 0.72 mV | 0.72 mV | 0.72 mV | 0.06 mV | 0.39 mV | 2.6 mV |
| tapcell's, one cut of Via2 and of Via3 | 1.44 mV | 1.44 mV | 0.72 mV | 0.06 mV | 0.10 mV | 3.8 mV |

The rail's mid-span drop is 3.0 uA/um x 0.45 ohm/um x L^2 / 8 for feed points L apart (48 um
in the block, 24 um staggered). The cuts cost more than the rail: the whole path drops 0.3% of
1.2 V at most.

## Fill cells

fill_1, fill_2 and fill_4 (one, two and four sites) are the template and one Metal1 island in the
middle of each outer strip, tied by Via1 to its line: rails, Metal2 lines, the four strips, the
half-rungs and the NWell, and no device. The LEF's CLASS is CORE SPACER, as the kit's fill cells
have, and the Liberty gives each its area with dont_touch, dont_use and is_filler_cell.

- Every gap needs one. Two cells two sites apart leave 0.48 between their NWells (each 0.24 past
  its sides), under NW.b's 0.62; a probe block of 300 inv_1 on this row, routed with no fill,
  had 32 NW.b and 3 NW.a violations, every one at such a gap.
- The island is needed. The first fill cells had none (strips only). The routed block (22%
  utilisation, long runs of fill) then failed the kit's deck with LU.d 11 times and LU.d1 9
  times: tie Activ more than 6.00 from a Cont along the Activ. With the island, a run of fill
  has a Cont on each outer strip every 1.92 at most, and the kit's deck finds no LU.d or LU.d1
  in the routed block (signoff routed on the block of `tclsh apc.tcl block`).
- The island keeps island_edge 0.09 from both side edges, so fill_1 (0.48 wide) holds exactly
  one 0.30 island: 0.09 + 0.30 + 0.09.

## The block

`tclsh apc.tcl block` runs scripts/block/block.tcl in OpenROAD and writes build/block/. What it
does, and why where it differs from the kit's flow:

- Rows of apc_site, four of them, alternately R0 and MX; the core's corner snaps to whole rows,
  so the margins are one row (5.88) in y and 10 Metal2 pitches (4.80) in x.
- Tracks of its own on Metal1 to Metal5: x = 0.48 k and y = 0.42 k, offset 0 (design-review O5).
- Taps: tap_1 at the start of every row, every `tap_pitch` (48.00) and at the end, FIXED. The
  script places them itself, at the same x in every row, rather than with `tapcell`, which
  staggers taps from row to row and puts the top and bottom rows' taps on columns of their own.
  With one set of columns, one Metal4 pair a column lands on every tap's pads. A row is
  columns x 48.00 + 1.92 long (two columns: 97.92).
- Power grid in two passes. First VNW and VPW: Metal2 followpins 1.07 wide on the lines, Metal4
  stripes half way between the tap columns, Metal5 straps, Via2 to Via4 between them. Then VDD
  and VSS: Metal1 followpins on the rails with no via on them, Metal4 stripes over the tap pads
  (x 0.48 and 1.44 in the tap), Metal5 straps, and the taps as pdngen instance grids that join
  their Metal2 pads to the Metal4 stripes. pdngen puts two cuts of Via2 and of Via3 on each pad.
  OpenROAD's check_power_grid then finds all four nets whole.
- Place (global placement at density 0.5, detailed placement), then one fill_4, fill_2 and
  fill_1 in the first gaps that fit them, then filler placement for the rest.
- Route Metal2 to Metal5 (TritonRoute, seed 1, 2 threads); the command fails if the router
  leaves a violation. No signal Metal2 crosses a row edge: the lines there are pins.
- Magic reads the DEF with the kit's technology LEF and each cell's .mag and writes the GDS;
  KLayout draws build/block/block.png.
