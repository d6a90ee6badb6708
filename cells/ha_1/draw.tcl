# ha_1: S = A ^ B, CO = A & B, twelve sites (5.76 um). Hand-placed coordinates in um; the
# template draws the rest. Run by scripts/magic/draw.tcl, which writes cells/ha_1/ha_1.mag.
namespace eval apc::draw {
    set w 5.76
    row $w
    islands [get island_edge]
    islands [expr {$w - [get island_edge] - [get island_w]}]

    # NMOS, one diffusion: b_n | B | VSS | B | both_n | A | S | a_n | none_n | b_n | VSS | b_n | CO | a_n | VSS | A | a_n
    rect ndiff 0.48 [get nmos_lo] 5.28 [get nmos_hi]
    foreach x {0.82 1.33 1.71 2.35 2.83 3.34 3.85 4.81} {
        rect poly $x 0.72 [expr {$x + 0.13}] 1.82
    }
    foreach x {0.55 2.08 3.58 5.05} {
        rect ndc $x 0.97 [expr {$x + 0.16}] 1.57
    }

    # VSS contacts sit low, so that b_n and a_n pass over them along the top of the diffusion
    foreach x {1.06 3.07 4.30} {
        rect ndc $x 0.97 [expr {$x + 0.16}] 1.13
        rect m1 $x -0.15 [expr {$x + 0.16}] 1.18
    }

    # NMOS gate pads: B on a bar, A, a_n, b_n on a bar, a_n, A
    foreach {x1 x2 cx} {0.82 1.46 0.89  1.64 1.94 1.71  2.35 2.65 2.42  2.83 3.47 3.24  3.85 4.15 3.92  4.64 4.94 4.71} {
        rect poly $x1 1.82 $x2 2.12
        rect pc $cx 1.89 [expr {$cx + 0.16}] 2.05
    }

    # PMOS, two diffusions:
    # b_n | B | VDD | B | aoi_p | b_n | S | a_n | aoi_p | A | VDD | a_n | co_p | b_n | CO, then a_n | A | VDD
    rect pdiff 0.48 [get pmos_lo] 4.26 [get pmos_hi]
    rect pdiff 4.47 [get pmos_lo] 5.28 [get pmos_hi]
    foreach x {0.82 1.33 1.84 2.35 2.86 3.37 3.79 4.81} {
        rect poly $x 3.64 [expr {$x + 0.13}] 5.16
    }
    foreach x {0.55 2.08 4.03 4.54} {
        rect pdc $x 3.89 [expr {$x + 0.16}] 4.91
    }

    # VDD and aoi_p contacts sit high, leaving a track for b_n and a_n along the bottom
    foreach x {1.06 1.57 2.59 3.10 5.05} {
        rect pdc $x 4.19 [expr {$x + 0.16}] 4.91
        rect m1 $x 4.14 [expr {$x + 0.16}] 4.96
    }
    foreach x {1.06 3.10} {
        rect m1 $x 4.96 [expr {$x + 0.16}] 6.03
    }
    # The right VDD strap sits 0.02 left of its contact, which keeps it 0.18 from the island.
    rect m1 5.03 4.14 5.19 6.03

    # PMOS gate pads: B on a bar, b_n, a_n, A, a_n, b_n, A
    foreach {x1 x2 cx} {0.82 1.46 0.89  1.64 1.97 1.71  2.35 2.65 2.42  2.83 3.13 2.90  3.31 3.61 3.38  3.79 4.09 3.86  4.64 4.94 4.71} {
        rect poly $x1 3.34 $x2 3.64
        rect pc $cx 3.41 [expr {$cx + 0.16}] 3.57
    }

    # aoi_p over the S drain
    rect m1 1.57 5.14 2.75 5.30
    rect m1 1.57 4.96 1.73 5.14
    rect m1 2.59 4.96 2.75 5.14
    net aoi_p m1 1.57 5.14 2.75 5.30

    # b_n joins its drains up the left edge and reaches the MP5 pad along the PMOS track. On the
    # NMOS side it drops under the S drain to the b_n bar, then climbs to the NOR's PMOS pad.
    rect m1 0.55 0.92 0.71 1.62
    rect m1 0.20 1.36 1.66 1.52
    rect m1 1.50 0.58 1.66 1.52
    rect m1 1.50 0.58 2.85 0.74
    rect m1 2.69 0.58 2.85 1.52
    rect m1 2.69 1.36 3.40 1.52
    rect m1 3.24 1.36 3.40 3.18
    rect m1 3.24 3.02 4.02 3.18
    rect m1 3.86 3.02 4.02 3.62
    rect m1 0.20 1.36 0.36 3.96
    rect m1 0.20 3.80 1.87 3.96
    rect m1 0.55 3.84 0.71 4.96
    rect m1 1.71 3.36 1.87 3.96
    net b_n m1 0.20 2.38 0.36 2.66

    # a_n rises from its drains at the right edge and crosses over CO in the top channel to
    # reach the NOR's PMOS pad and MP4. MN4 and MP4 share one strap.
    rect m1 5.05 0.92 5.21 3.96
    rect m1 3.92 1.36 5.21 1.52
    rect m1 3.92 1.36 4.08 2.10
    rect m1 4.54 3.80 5.21 3.96
    rect m1 4.54 3.84 4.70 5.30
    rect m1 3.44 5.14 4.70 5.30
    rect m1 3.44 3.80 3.60 5.30
    rect m1 2.42 3.80 3.60 3.96
    rect m1 3.38 3.36 3.54 3.96
    rect m1 2.42 1.84 2.58 3.96
    net a_n m1 3.80 5.14 4.10 5.30

    # S up the middle
    rect m1 2.08 0.92 2.24 4.96
    rect m1 2.08 1.10 2.505 1.39

    # B, both bars on one strap
    rect m1 0.89 1.84 1.05 3.62
    rect m1 0.855 2.38 1.065 2.67

    # A runs on a poly jumper in the middle band, under S, a_n, b_n and CO, out to MP2 and the
    # inverter at the right edge.
    rect poly 1.64 2.56 4.94 2.86
    foreach x {1.71 2.90 4.71} {
        rect pc $x 2.63 [expr {$x + 0.16}] 2.79
    }
    rect m1 1.71 1.84 1.87 2.84
    rect m1 1.335 2.32 1.87 2.61
    rect m1 2.90 2.58 3.06 3.62
    rect m1 4.71 1.84 4.87 3.62

    # CO from the NMOS drain between the NOR gates, over to a strap beside the PMOS drain
    rect m1 3.58 0.92 3.74 2.84
    rect m1 3.58 2.68 4.36 2.84
    rect m1 4.03 3.84 4.20 4.96
    # The strap joins only the lower part of the drain: merged over the full height they make
    # a line wider than 0.30 beside a_n for more than 1 um, and M1.e would want 0.22.
    rect m1 4.20 2.68 4.36 4.30
    rect m1 4.20 2.84 4.425 3.13

    # The series nodes have no metal, so their names sit on the diffusion
    net both_n ndiff 1.50 1.20 1.67 1.30
    net none_n ndiff 2.57 1.20 2.74 1.30
    net co_p pdiff 3.55 4.30 3.74 4.50

    pin A 0 m1 1.335 2.32 1.87 2.61 signal input
    pin B 1 m1 0.855 2.38 1.065 2.67 signal input
    pin S 2 m1 2.08 1.10 2.505 1.39 signal output
    pin CO 3 m1 4.20 2.84 4.425 3.13 signal output
    supplies $w 4
    boundary $w
}
